* dc_meas: the dc bench at typical, with ngspice's own measures of the same sweep

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include cells.sp
.include bench_body.sp

.control
set wr_vecnames
set wr_singlescale
dc VIN 0.6 1.14 0.5m
wrdata dc.dat v(outp) v(outn) v(t1) v(t2) v(t3) i(vdd) i(vrp) v(xdut.tail0) v(xdut.tail1) v(xdut.xt0.x) v(xdut.xt1.x) v(xdut.fp) v(xdut.fn) v(xdut.rs)
let vd = v(outp) - v(outn)
let magnitude = abs(vd)
let level = (v(xdut.fp) + v(xdut.fn)) / 2 - v(xdut.rs)
let split = v(xdut.fp) - v(xdut.fn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
meas dc first_level find level when vd=0 cross=1
meas dc second_level find level when vd=0 cross=2
meas dc first_split find split when vd=0 cross=1
meas dc second_split find split when vd=0 cross=2
meas dc low_peak max magnitude from=0.6 to=first
meas dc middle_peak max magnitude from=first to=second
meas dc high_peak max magnitude from=second to=1.14
.endc
.end
