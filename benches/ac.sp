* ac: bandwidth of the folding amplifier at each crossing, found by a dc sweep in the same run

VDD VDD 0 {vdd}
VSS VSS 0 0
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}
IB VDD IBIAS 10u
VIN VIN 0 dc {vrefn} ac 1
CLP OUTP 0 50f
CLN OUTN 0 50f
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 folder

.control
set wr_vecnames
set wr_singlescale
set appendwrite
dc VIN $&sweep_low $&sweep_high 1m
let vd = v(outp) - v(outn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
set first = "$&first"
set second = "$&second"

* the crossings used, for the record
setplot new
let index = vector(2)
setscale index
let vin = vector(2)
let vin[0] = $first
let vin[1] = $second
wrdata crossings.dat vin

alter VIN dc = $first
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
wrdata ac.dat vd
alter VIN dc = $second
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
wrdata ac.dat vd
.endc
.end
