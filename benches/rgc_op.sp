* rgc_op: operating point, loop gain and power-up of rgc_source, run by python3 -m autra.loop

VDDA VDDA 0 dc {vdd} pwl(0 0 1u {vdd})
VSS VSS 0 0
IB VDDA IBIAS dc 10u pwl(0 0 1u 10u)
IBX VDDA VX dc 10u pwl(0 0 1u 10u)
XRX VX VSS VSS rppd w=0.5u l=34u
VO OUT 0 dc 0.5
* the cell's supply, which feeds only its amplifier and bias
VCELL VDDA VDD 0
* the loop probe at the cut between G2 and the gate of M2, and ammeters under the folding cascodes
VLOOP G2 G2B dc 0 ac 0
ILOOP 0 G2B dc 0 ac 0
VC1 F1C F1 0
VC2 F2C F2 0
XDUT OUT VX IBIAS VDD VSS G2 G2B F1 F1C F2 F2C rgc_source_loop

.control
set wr_vecnames
set appendwrite

* at 0.5 V on the output
op
let tail_ua = -1e6 * i(vo)
let amplifier_ua = 1e6 * i(vcell)
let cascode1_ua = 1e6 * i(vc1)
let cascode2_ua = 1e6 * i(vc2)
let x_v = v(xdut.x)
let g2_v = v(g2)
print tail_ua amplifier_ua cascode1_ua cascode2_ua x_v g2_v
set start_tail = "$&tail_ua"
let low = v(xdut.x) + 0.15
set vout = "$&low"
alter @vloop[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop.dat v(g2) v(g2b) i(vloop)
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop.dat v(g2) v(g2b) i(vloop)
alter @iloop[acmag] = 0

* at the low end of the rout bench's range, V(X) + 0.15 V
alter VO dc = $vout
op
let low_cascode1_ua = 1e6 * i(vc1)
let low_cascode2_ua = 1e6 * i(vc2)
let m1_margin_mv = 1e3 * (@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1e3 * (@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
let mp1_margin_mv = 1e3 * (abs(@n.xdut.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))
let mp2_margin_mv = 1e3 * (abs(@n.xdut.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss]))
let mn1_margin_mv = 1e3 * (@n.xdut.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xmn1.nsg13_lv_nmos[vdss])
let mnc1_margin_mv = 1e3 * (@n.xdut.xmnc1.nsg13_lv_nmos[vds] - @n.xdut.xmnc1.nsg13_lv_nmos[vdss])
let low_x_v = v(xdut.x)
let low_g2_v = v(g2)
print low_cascode1_ua low_cascode2_ua m1_margin_mv m2_margin_mv mp1_margin_mv mp2_margin_mv mn1_margin_mv mnc1_margin_mv
print low_x_v low_g2_v
alter @vloop[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop.dat v(g2) v(g2b) i(vloop)
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop.dat v(g2) v(g2b) i(vloop)

* power-up from every node at 0 V, with the output held at 0.5 V
alter VO dc = 0.5
tran 5n 10u uic
let end_tail = -1e6 * i(vo)[length(time) - 1]
let startup_error_pct = 100 * abs(end_tail - $start_tail) / $start_tail
print startup_error_pct
.endc
.end
