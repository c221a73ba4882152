* XRB is shorter than XRA

.subckt resistor_pair_unequal P N Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XRB N Q VSS rppd w=0.5u l=20u m=1 b=0
.ends
