* XRB is two devices in parallel

.subckt resistor_pair_multiplied P N Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XRB N Q VSS rppd w=0.5u l=24u m=2 b=0
.ends
