* rgc_op: saturation margins of rgc_source at the low end of its output range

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
let start = v(xdut.x) + 0.15
set vout = "$&start"
alter VO dc = $vout
op

* margins are vds - vdsat, in magnitude for the pmos inputs
let m1_margin_mv = 1e3 * (@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1e3 * (@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
let mp1_margin_mv = 1e3 * (abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))
let mp2_margin_mv = 1e3 * (abs(@n.xdut.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss]))
let x_v = v(xdut.x)
let g2_v = v(xdut.g2)
let vout_v = v(out)
print m1_margin_mv m2_margin_mv mp1_margin_mv mp2_margin_mv
print x_v g2_v vout_v
.endc
.end
