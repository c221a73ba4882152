* dummy source of the folding amplifier: rgc_source with the fingers of M1 narrower, so that it sinks
* slightly less than a tail and cancels the far pair's residue on FP
* sizes: sizing study steering-seed4, trial 75 of 80 (seed 4, ranges steering)

.subckt rgc_source_dummy OUT VX IBIAS VDD VSS
* current device and its reference
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=30u l=1.2u ng=3 m=1
XM1 X IBIAS VSS VSS sg13_lv_nmos w=418.86u l=1.2u ng=39 m=1
* cascode, short and narrow to keep G2 and the output light
XM2 OUT G2 X VSS sg13_lv_nmos w=10u l=0.16u ng=2 m=1
* error amplifier: pmos inputs folded into nmos cascodes, long pmos mirror load
XMP1 F1 X CS VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1
XMP2 F2 VX CS VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1
XMPT CS PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=1
XMN1 F1 IBIAS VSS VSS sg13_lv_nmos w=26u l=1.6u ng=4 m=1
XMN2 F2 IBIAS VSS VSS sg13_lv_nmos w=26u l=1.6u ng=4 m=1
XMNC1 G2 VNC F1 VSS sg13_lv_nmos w=2.3u l=1u ng=1 m=1
XMNC2 D2 VNC F2 VSS sg13_lv_nmos w=2.3u l=1u ng=1 m=1
XMPL1 G2 D2 VDD VDD sg13_lv_pmos w=4.8u l=9u ng=2 m=1
XMPL2 D2 D2 VDD VDD sg13_lv_pmos w=4.8u l=9u ng=2 m=1
* compensation: gate capacitance on G2, and on CS, which lets MP1 alone drive F1 near the loop's unity gain
XMCC VSS G2 VSS VSS sg13_lv_nmos w=1.8u l=1.6u ng=1 m=1
XMCS VDD CS VDD VDD sg13_lv_pmos w=5.4u l=2u ng=1 m=1
* amplifier bias
XMN5 PB IBIAS VSS VSS sg13_lv_nmos w=3.8u l=1.2u ng=1 m=1
XMP5 PB PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
* cascode bias: two stacked diodes, whose opposite temperature slopes keep F1 within 0.32 to 0.38 V
XMP7 VNC PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMN7 VNC VNC N7 VSS sg13_lv_nmos w=0.5u l=2.4u ng=1 m=1
XMN8 N7 N7 VSS VSS sg13_lv_nmos w=3u l=1.2u ng=1 m=1
.ends
