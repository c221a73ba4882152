* rout_dummy: output impedance of rgc_source at 1 MHz over its output range, on rgc_source_dummy (written by benches/make_dummy_decks.py)

VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
* VX as the folder makes it: a bias copy through rppd
IBX VDD VXR 10u
XRX VXR VSS VSS rppd w=0.5u l=34u
EVX VX 0 VXR 0 1
VO OUT 0 dc 0.5 ac 1
XDUT OUT VX IBIAS VDD VSS rgc_source_dummy

.control
set appendwrite
set wr_vecnames
op
let start = v(xdut.x) + 0.15
set vout = "$&start"
while $vout le 1.0001
  alter VO dc = $vout
  op
  wrdata rout_op.dat v(out) v(xdut.x)
  ac lin 1 1e6 1e6
  wrdata rout_ac.dat i(vo)
  let next = $vout + 0.05
  set vout = "$&next"
end
.endc
.end
