* readout_meas: a behavioural folder whose readout level and FP - FN at the crossings are known

VDD VDD 0 1.2
VRP VREFP 0 1.14
VIN VIN 0 0.6
RDD VDD 0 1.2k
RRP VREFP 0 12k
XDUT VIN OUTP OUTN T1 T2 T3 folder

.subckt tail TAIL
RT TAIL 0 1meg
VX X 0 0.17
.ends

* crossings at 0.737 V and 1.002 V, 2 mV above T1 and 3 mV below T3
* level 4 mV at the first crossing and -6.6 mV at the second, FP - FN 3 mV and -2.3 mV
.subckt folder VIN OUTP OUTN T1 T2 T3
VT1 T1 0 0.735
VT2 T2 0 0.87
VT3 T3 0 1.005
VTAIL0 TAIL0 0 0.5
VTAIL1 TAIL1 0 0.52
XT0 TAIL0 tail
XT1 TAIL1 tail
BD D 0 V = 2 * (V(VIN) - 0.737) * (V(VIN) - 1.002)
BOP OUTP 0 V = 0.2 + V(D) / 2
BON OUTN 0 V = 0.2 - V(D) / 2
VRS RS 0 0.98
BLEVEL LEVEL 0 V = 4m - 40m * (V(VIN) - 0.737)
BSPLIT SPLIT 0 V = 3m - 20m * (V(VIN) - 0.737)
BFP FP 0 V = V(RS) + V(LEVEL) + V(SPLIT) / 2
BFN FN 0 V = V(RS) + V(LEVEL) - V(SPLIT) / 2
.ends

.control
set wr_vecnames
set wr_singlescale
dc VIN 0.6 1.14 0.5m
wrdata dc.dat v(outp) v(outn) v(t1) v(t2) v(t3) i(vdd) i(vrp) v(xdut.tail0) v(xdut.tail1) v(xdut.xt0.x) v(xdut.xt1.x) v(xdut.fp) v(xdut.fn) v(xdut.rs)
let vd = v(outp) - v(outn)
let level = (v(xdut.fp) + v(xdut.fn)) / 2 - v(xdut.rs)
let split = v(xdut.fp) - v(xdut.fn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
meas dc first_level find level when vd=0 cross=1
meas dc second_level find level when vd=0 cross=2
meas dc first_split find split when vd=0 cross=1
meas dc second_split find split when vd=0 cross=2
.endc
.end
