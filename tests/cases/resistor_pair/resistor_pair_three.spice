* three resistors

.subckt resistor_pair_three P N M Q VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XRB N Q VSS rppd w=0.5u l=24u m=1 b=0
XRC M Q VSS rppd w=0.5u l=24u m=1 b=0
.ends
