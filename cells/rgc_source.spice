* regulated-cascode tail: M1 mirrored from IBIAS, cascode M2, and a folded-cascode error
* amplifier that holds node X at VX by driving the gate of M2

.subckt rgc_source OUT VX IBIAS VDD VSS
* current device and its reference
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=30u l=1.2u ng=3 m=1
XM1 X IBIAS VSS VSS sg13_lv_nmos w=390u l=1.2u ng=39 m=1
* cascode
XM2 OUT G2 X VSS sg13_lv_nmos w=20u l=0.25u ng=4 m=1
* error amplifier: pmos inputs folded into nmos cascodes, pmos mirror load
XMP1 F1 X CS VDD sg13_lv_pmos w=48u l=0.5u ng=6 m=1
XMP2 F2 VX CS VDD sg13_lv_pmos w=48u l=0.5u ng=6 m=1
XMPT CS PB VDD VDD sg13_lv_pmos w=32u l=1u ng=4 m=1
XMN1 F1 IBIAS VSS VSS sg13_lv_nmos w=80u l=1.2u ng=8 m=1
XMN2 F2 IBIAS VSS VSS sg13_lv_nmos w=80u l=1.2u ng=8 m=1
XMNC1 G2 VNC F1 VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XMNC2 D2 VNC F2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 m=1
XMPL1 G2 D2 VDD VDD sg13_lv_pmos w=16u l=6u ng=2 m=1
XMPL2 D2 D2 VDD VDD sg13_lv_pmos w=16u l=6u ng=2 m=1
* compensation: gate capacitance on G2, which keeps the loop well damped
XMCC VSS G2 VSS VSS sg13_lv_nmos w=4u l=1.6u ng=1 m=1
* amplifier bias
XMN5 PB IBIAS VSS VSS sg13_lv_nmos w=20u l=1.2u ng=2 m=1
XMP5 PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1 m=1
XMP7 VNC PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMN7 VNC VNC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends
