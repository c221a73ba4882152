* powerup: the folding nodes against the replica node after VDD, the bias and the references ramp up from 0 V

VDD VDD 0 dc {vdd} pwl(0 0 1u {vdd})
VSS VSS 0 0
VRP VREFP 0 dc {vrefp} pwl(0 0 1u {vrefp})
VRN VREFN 0 dc {vrefn} pwl(0 0 1u {vrefn})
IB VDD IBIAS dc 10u pwl(0 0 1u 10u)
VIN VIN 0 0.87
CLP OUTP 0 50f
CLN OUTN 0 50f
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 folder

.control
set wr_vecnames
set wr_singlescale
* every node from 0 V, and 2 ns steps so that a slow ring of the readout's servo is seen
tran 2n 20u 0 2n uic
wrdata powerup.dat v(xdut.fp) v(xdut.fn) v(xdut.rs)
.endc
.end
