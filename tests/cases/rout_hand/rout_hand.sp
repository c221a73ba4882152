* rout_hand: rgc_source at 0.5 V, operating point of M1 and M2 and the 10 Hz output admittance

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include rgc_source.spice
.temp 27
.param vdd=1.2

VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
IBX VDD VXR 10u
XRX VXR VSS VSS rppd w=0.5u l=34u
EVX VX 0 VXR 0 1
VO OUT 0 dc 0.5 ac 1
XDUT OUT VX IBIAS VDD VSS rgc_source

.control
op
let gm2 = @n.xdut.xm2.nsg13_lv_nmos[gm]
let gds2 = @n.xdut.xm2.nsg13_lv_nmos[gds]
let gds1 = @n.xdut.xm1.nsg13_lv_nmos[gds]
let vout = v(out)
print gm2 gds2 gds1 vout

ac lin 1 10 10
let zout = 1 / abs(i(vo))
let gain = abs(v(xdut.g2) / v(xdut.x))
print zout gain
.endc
.end
