* settle: OUTP-OUTN after a 10 mV step of VIN across each crossing, found by a dc sweep in the same run

VDD VDD 0 {vdd}
VSS VSS 0 0
VRP VREFP 0 {vrefp}
VRN VREFN 0 {vrefn}
IB VDD IBIAS 10u
VIN VIN 0 dc {vrefn} pulse({vrefn} {vrefn} 5n 20p 20p 10u 20u)
CLP OUTP 0 50f
CLN OUTN 0 50f
XDUT VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3 folder

.control
set wr_singlescale
set appendwrite
dc VIN $&sweep_low $&sweep_high 1m
let vd = v(outp) - v(outn)
meas dc first when vd=0 cross=1
meas dc second when vd=0 cross=2
set first = "$&first"
set second = "$&second"

* the crossings used, for the record
setplot new
let index = vector(2)
setscale index
let vin = vector(2)
let vin[0] = $first
let vin[1] = $second
set wr_vecnames
wrdata crossings.dat vin

* VIN from 5 mV below to 5 mV above the crossing, the edge 5 ns into the run
foreach crossing $first $second
  let low = $crossing - 5m
  let high = $crossing + 5m
  set low = "$&low"
  set high = "$&high"
  alter @vin[pulse] = [ $low $high 5n 20p 20p 10u 20u ]

  * one record of 10 ps steps up to 50 ns after the edge and the rest of a second run with 1 ns steps,
  * because 10 ps steps over all 2 us take minutes for each crossing
  tran 10p 55n 0 10p
  let vd = v(outp) - v(outn)
  set wr_vecnames
  wrdata settle.dat vd
  tran 1n 2.005u 0 1n
  let vd = v(outp) - v(outn)
  let first_late = floor(length(time) * (1 - mean(time gt 55n)) + 0.5)
  let last = length(time) - 1
  let late_time = time[first_late, last]
  let late_vd = vd[first_late, last]
  set long = $curplot
  setplot new
  let time = {$long}.late_time
  let vd = {$long}.late_vd
  setscale time
  unset wr_vecnames
  wrdata settle.dat vd
end
.endc
.end
