* ac_meas: the ac bench at typical, with ngspice's own -3 dB measure of each run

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
set appendwrite
dc VIN 0.6 1.14 1m
let vd = v(outp) - v(outn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
set first = "$&first"
set second = "$&second"
alter VIN dc = $first
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
wrdata ac.dat vd
let gain = db(vd)
let edge = gain[0] - 20 * log10(sqrt(2))
meas ac first_edge when gain=edge fall=1
alter VIN dc = $second
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
wrdata ac.dat vd
let gain = db(vd)
let edge = gain[0] - 20 * log10(sqrt(2))
meas ac second_edge when gain=edge fall=1
.endc
.end
