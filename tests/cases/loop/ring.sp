* ring: rgc_source at 0.5 V with a 1 uA current step into node X, for the damping of its loop

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include rgc_source.spice
.temp 27
.param vdd=1.2

VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
IBX VDD VX 10u
XRX VX VSS VSS rppd w=0.5u l=34u
VO OUT 0 dc 0.5
IINJ 0 xdut.x dc 0 pulse(0 1u 10n 0.1n 0.1n 1 2)
XDUT OUT VX IBIAS VDD VSS rgc_source

.control
set wr_vecnames
set wr_singlescale
tran 0.02n 100n
wrdata ring.dat v(xdut.x)
.endc
.end
