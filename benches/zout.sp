* zout: output impedance of rgc_source from 1 MHz to 3 GHz, at 0.45 V on the output

VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
IBX VDD VXR 10u
XRX VXR VSS VSS rppd w=0.5u l=34u
EVX VX 0 VXR 0 1
VO OUT 0 dc 0.45 ac 1
XDUT OUT VX IBIAS VDD VSS rgc_source

.control
ac dec 40 1e6 3e9
let zmag = 1 / mag(i(vo))
let ceq = 1 / (2 * pi * frequency * zmag)
meas ac zout_low_ohm min zmag from=50e6 to=1.5e9
meas ac ceq_high max ceq from=50e6 to=1.5e9
let zout_low_kohm = zout_low_ohm / 1e3
let ceq_high_ff = ceq_high * 1e15
print zout_low_kohm ceq_high_ff
.endc
.end
