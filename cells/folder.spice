* R-string folding amplifier with two pairs and the regulated readout
* sizes: sizing study steering-seed4, trial 75 of 80 (seed 4, ranges steering)

.subckt folder VDD VSS VIN VREFP VREFN IBIAS OUTP OUTN T1 T2 T3
* string
XS VREFP VREFN T1 T2 T3 VSS resistor_string

* MOS decoupling of the taps that the pairs read
XCT1 VSS T1 VSS VSS sg13_lv_nmos w=2.64u l=5u ng=1 m=1
XCT3 VSS T3 VSS VSS sg13_lv_nmos w=2.64u l=5u ng=1 m=1

* pairs; the VIN-side drain of the even pair goes to FN, that of the odd pair to FP
XP0 FN FP VIN T1 TAIL0 VSS source_pair
XP1 FP FN VIN T3 TAIL1 VSS source_pair

* tails, and the dummy source that sinks one tail current from FP
XT0 TAIL0 VX TB VDD VSS rgc_source
XT1 TAIL1 VX TB VDD VSS rgc_source
XTD FP VX TB VDD VSS rgc_source_dummy

* folding-node sources, common-gate readout and loads
XMBP FP VBP VDD VDD sg13_lv_pmos w=208u l=0.8u ng=26 m=1
XMBN FN VBP VDD VDD sg13_lv_pmos w=208u l=0.8u ng=26 m=1
XMCP OUTP GP FP VDD sg13_lv_pmos w=18u l=0.14u ng=4 m=1
XMCN OUTN GN FN VDD sg13_lv_pmos w=18u l=0.14u ng=4 m=1
XRLP OUTP VSS VSS rppd w=3.5u l=20u m=1 b=0
XRLN OUTN VSS VSS rppd w=3.5u l=20u m=1 b=0

* replica of MC from VDD through rppd, which sets the level RS of the folding nodes
XRREP VDD RS VSS rppd w=1u l=28u m=1 b=0
XMCR VCASP VCASP RS VDD sg13_lv_pmos w=5u l=0.15u ng=1 m=1
XMNR VCASP IBIAS VSS VSS sg13_lv_nmos w=31.2u l=4u ng=4 m=1

* bias from IBIAS
XMNB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=1 m=1
XMNB1 PBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=1 m=1
XMPB0 PBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XMPB1 TB PBIAS VDD VDD sg13_lv_pmos w=24u l=4u ng=3 m=1
XMPB2 VX PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XRX VX VSS VSS rppd w=0.5u l=32u m=1 b=0
XMNB2 VBP IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=3 m=1
XMBR VBP VBP VDD VDD sg13_lv_pmos w=13.28u l=0.8u ng=2 m=1

* readout regulation: a booster on each folding node drives the gate of its MC
XMBOP GP SP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 m=1
XMBON GN SN VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 m=1
XMBSP GP IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 m=1
XMBSN GN IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 m=1

* level shifts from the folding nodes to the booster gates, bypassed above a few MHz
XRSP FP SP VSS rppd w=0.5u l=100u m=1 b=0
XRSN FN SN VSS rppd w=0.5u l=100u m=1 b=0
XCSP FP SP cap_cmim w=17u l=17u
XCSN FN SN cap_cmim w=17u l=17u
XMSSP SP SHIFT VSS VSS sg13_lv_nmos w=3u l=12u ng=2 m=1
XMSSN SN SHIFT VSS VSS sg13_lv_nmos w=3u l=12u ng=2 m=1

* averaging
XMAP FP VSS AVG VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XMAN FN VSS AVG VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1

* damping; the midpoint DAMP is held by its gate capacitor only, so at DC no current leaves the MC gates
XRDP GP DAMP VSS rppd w=0.5u l=24u m=1 b=0
XRDN GN DAMP VSS rppd w=0.5u l=24u m=1 b=0
XMCD VDD DAMP VDD VDD sg13_lv_pmos w=4u l=10u ng=2 m=1

* servo: AVG against RS, integrated on SERVO, which sets the shift current of both sides
XMSA SD AVG ST VSS sg13_lv_nmos w=0.5u l=20u ng=2 m=1
XMSB SERVO RS ST VSS sg13_lv_nmos w=0.5u l=20u ng=2 m=1
XMSL1 SD SD VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMSL2 SERVO SD VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMST ST IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 m=1
XMSC VDD SERVO VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
XMSV SHIFT SERVO VDD VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
XMSD SHIFT SHIFT VSS VSS sg13_lv_nmos w=1.5u l=12u ng=1 m=1
.ends
