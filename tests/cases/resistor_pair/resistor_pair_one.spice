* one resistor

.subckt resistor_pair_one P Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
.ends
