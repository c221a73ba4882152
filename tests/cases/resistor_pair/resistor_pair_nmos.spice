* one device is a transistor

.subckt resistor_pair_nmos P N Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XMB N Q VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends
