* the bodies are on two nets

.subckt resistor_pair_bodies P N Q VSS SUB
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XRB N Q SUB rppd w=0.5u l=24u m=1 b=0
.ends
