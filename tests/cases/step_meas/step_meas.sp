* step_meas: the step bench at typical, with ngspice's own measures of the same record

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include rgc_source.spice
.temp 27
.param vdd=1.2
.include step_body.sp

.control
set wr_vecnames
set wr_singlescale
tran 20p 220n
wrdata step.dat i(vm) v(tail)
meas tran final avg i(vm) from=200n to=220n
meas tran high max i(vm) from=20n to=220n
meas tran low min i(vm) from=20n to=220n
let excursion = 100 * max(abs(high - final), abs(final - low)) / abs(final)
print excursion
.endc
.end
