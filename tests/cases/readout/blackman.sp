* blackman: loop gains of the readout from node impedances, T = Z(loop opened) / Z(loop closed) - 1

.include header.spice
.include cells.spice
.include links.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
VRP VREFP 0 1.14
VRN VREFN 0 0.6
IB VDD IBIAS 10u
VIN VIN 0 dc 0.6
CLP OUTP 0 50f
CLN OUTN 0 50f
* differential current into the folding nodes, and a current into the servo's output
IFP 0 FP dc 0 ac 0
IFN 0 FN dc 0 ac 0 180
ISV 0 SERVO dc 0 ac 0
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 SP SPB SN SNB SERVO SERVOB RS RSB FP FN folder_readout

.control
set wr_vecnames
set appendwrite
dc VIN 0.6 1.14 0.5m
let vd = v(outp) - v(outn)
meas dc first when vd=0 cross=1
alter VIN dc = $&first
op
alter @ifp[acmag] = 1
alter @ifn[acmag] = 1
ac dec 20 10e6 1e11
wrdata blackman.dat v(fp)
alter @ifp[acmag] = 0
alter @ifn[acmag] = 0
alter @isv[acmag] = 1
ac dec 20 10 1e11
wrdata blackman.dat v(servo)
.endc
.end
