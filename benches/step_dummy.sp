* step_dummy: rgc_source under a pair device whose gate steps by 50 mV, on rgc_source_dummy (written by benches/make_dummy_decks.py)

VDD VDD 0 {vdd}
VSS VSS 0 0
IB VDD IBIAS 10u
IBX VDD VXR 10u
XRX VXR VSS VSS rppd w=0.5u l=34u
EVX VX 0 VXR 0 1
* one pair device, diode-connected, stepped 20 ns into the run with a 1 ns edge
VG G 0 pulse(0.8 0.85 20n 1n 1n 1 2)
XMP G G TAIL VSS sg13_lv_nmos w=60u l=0.5u ng=6
* the rest of the tail node: the second pair device and wiring, an estimate until the folder is extracted
CTAIL TAIL 0 150f
VM TAIL OUT 0
XDUT OUT VX IBIAS VDD VSS rgc_source_dummy

.control
set wr_vecnames
set wr_singlescale
tran 20p 220n
wrdata step.dat i(vm) v(tail)
.endc
.end
