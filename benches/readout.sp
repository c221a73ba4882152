* readout: booster and servo loops of the folding amplifier at each crossing, and how FP - FN moves the crossings; run by python3 -m autra.readout

VDD VDD 0 {vdd}
VSS VSS 0 0
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}
IB VDD IBIAS 10u
VIN VIN 0 dc {vrefn}
CLP OUTP 0 50f
CLN OUTN 0 50f
* probes at the cuts, between the shift node and the booster's gate and between the servo and MSV's gate
VLP SP SPB dc 0 ac 0
VLN SN SNB dc 0 ac 0
ILP 0 SPB dc 0 ac 0
ILN 0 SNB dc 0 ac 0
VLS SERVO SERVOB dc 0 ac 0
ILS 0 SERVOB dc 0 ac 0
* an offset source in series with the servo's input on RS
VOS RSB RS dc 0
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 SP SPB SN SNB SERVO SERVOB RS RSB folder_readout

.control
set wr_vecnames
set wr_singlescale
set appendwrite

* the crossings, again with the FP side's booster gate 1 mV below its shift node, and again with 1 mV at the
* servo's input
dc VIN $&sweep_low $&sweep_high 0.5m
wrdata offset.dat v(outp) v(outn) v(xdut.fp) v(xdut.fn)
let vd = v(outp) - v(outn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
set first = "$&first"
set second = "$&second"
alter VLP dc = 1m
dc VIN $&sweep_low $&sweep_high 0.5m
wrdata offset.dat v(outp) v(outn) v(xdut.fp) v(xdut.fn)
alter VLP dc = 0
alter VOS dc = 1m
dc VIN $&sweep_low $&sweep_high 0.5m
wrdata offset.dat v(outp) v(outn) v(xdut.fp) v(xdut.fn)
alter VOS dc = 0

* at each crossing: the shift currents and the current of the whole regulation, which all flows through its
* NMOS sinks, then the common-mode and the differential booster loop and the servo loop,
* each by a voltage and a current injection. The booster loops start at 10 MHz, a decade above the servo's unity
* gain, because below it the servo holds the common mode of FP and FN and the booster loop alone is not seen.
foreach crossing $first $second
  alter VIN dc = $crossing
  op
  let shift_p_ua = 1e6 * @n.xdut.xmssp.nsg13_lv_nmos[ids]
  let shift_n_ua = 1e6 * @n.xdut.xmssn.nsg13_lv_nmos[ids]
  let readout_ua = 1e6 * (@n.xdut.xmbsp.nsg13_lv_nmos[ids] + @n.xdut.xmbsn.nsg13_lv_nmos[ids]
  + + @n.xdut.xmssp.nsg13_lv_nmos[ids] + @n.xdut.xmssn.nsg13_lv_nmos[ids] + @n.xdut.xmst.nsg13_lv_nmos[ids]
  + + @n.xdut.xmsd.nsg13_lv_nmos[ids])
  print shift_p_ua shift_n_ua readout_ua

  alter @vlp[acmag] = 1
  alter @vln[acmag] = 1
  ac dec 20 10e6 1e11
  wrdata readout.dat v(sp) v(spb) i(vlp)
  alter @vlp[acmag] = 0
  alter @vln[acmag] = 0
  alter @ilp[acmag] = 1
  alter @iln[acmag] = 1
  ac dec 20 10e6 1e11
  wrdata readout.dat v(sp) v(spb) i(vlp)
  alter @ilp[acmag] = 0
  alter @iln[acmag] = 0

  alter @vln[acphase] = 180
  alter @iln[acphase] = 180
  alter @vlp[acmag] = 1
  alter @vln[acmag] = 1
  ac dec 20 10e6 1e11
  wrdata readout.dat v(sp) v(spb) i(vlp)
  alter @vlp[acmag] = 0
  alter @vln[acmag] = 0
  alter @ilp[acmag] = 1
  alter @iln[acmag] = 1
  ac dec 20 10e6 1e11
  wrdata readout.dat v(sp) v(spb) i(vlp)
  alter @ilp[acmag] = 0
  alter @iln[acmag] = 0
  alter @vln[acphase] = 0
  alter @iln[acphase] = 0

  alter @vls[acmag] = 1
  ac dec 20 10 1e11
  wrdata readout.dat v(servo) v(servob) i(vls)
  alter @vls[acmag] = 0
  alter @ils[acmag] = 1
  ac dec 20 10 1e11
  wrdata readout.dat v(servo) v(servob) i(vls)
  alter @ils[acmag] = 0
end
.endc
.end
