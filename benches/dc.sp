* dc: folding amplifier transfer over the input range

VDD VDD 0 {vdd}
VSS VSS 0 0
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}
IB VDD IBIAS 10u
VIN VIN 0 {vrefn}
CLP OUTP 0 50f
CLN OUTN 0 50f
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 folder

.control
set wr_vecnames
set wr_singlescale
dc VIN $&sweep_low $&sweep_high 0.5m
wrdata dc.dat v(outp) v(outn) v(t1) v(t2) v(t3) i(vdd) i(vrp) v(xdut.tail0) v(xdut.tail1) v(xdut.xt0.x) v(xdut.xt1.x) v(xdut.fp) v(xdut.fn) v(xdut.rs)
.endc
.end
