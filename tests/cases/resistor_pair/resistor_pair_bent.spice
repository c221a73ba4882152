* XRA is bent once

.subckt resistor_pair_bent P N Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=1
XRB N Q VSS rppd w=0.5u l=24u m=1 b=0
.ends
