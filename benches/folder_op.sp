* folder_op: bias currents, the readout at VIN = VREFP and the folding-node range of the folding amplifier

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
op
let vx_v = v(xdut.vx)
let tb_v = v(xdut.tb)
let tail0_ua = 1e6 * @n.xdut.xt0.xm1.nsg13_lv_nmos[ids]
let mb_ua = 1e6 * abs(@n.xdut.xmbp.nsg13_lv_pmos[ids])
let mc_ua = 1e6 * abs(@n.xdut.xmcp.nsg13_lv_pmos[ids])
let rep_ua = 1e6 * abs(@n.xdut.xmcr.nsg13_lv_pmos[ids])
let dummy_headroom_mv = 1e3 * (v(xdut.fp) - v(xdut.xtd.x))
print vx_v tb_v tail0_ua mb_ua mc_ua rep_ua dummy_headroom_mv
alter VIN dc = $&sweep_high
op
let fp_top_v = v(xdut.fp)
let fn_top_v = v(xdut.fn)
let mb_vds_mv = 1e3 * abs(@n.xdut.xmbp.nsg13_lv_pmos[vds])
let mb_vdsat_mv = 1e3 * abs(@n.xdut.xmbp.nsg13_lv_pmos[vdss])
let mb_gds_us = 1e6 * @n.xdut.xmbp.nsg13_lv_pmos[gds]
let mc_gm_us = 1e6 * @n.xdut.xmcp.nsg13_lv_pmos[gm]
let top_vds_mv = 1e3 * @n.xdut.xp1.xma.nsg13_lv_nmos[vds]
print fp_top_v fn_top_v mb_vds_mv mb_vdsat_mv mb_gds_us mc_gm_us top_vds_mv
dc VIN $&sweep_low $&sweep_high 1m
let fold_low_v = min(vecmin(v(xdut.fp)), vecmin(v(xdut.fn)))
let fold_high_v = max(vecmax(v(xdut.fp)), vecmax(v(xdut.fn)))
print fold_low_v fold_high_v
.endc
.end
