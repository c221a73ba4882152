* damping resistors of the folder, both ending on DAMP

.subckt resistor_pair_damping GP GN DAMP VSS
XRDP GP DAMP VSS rppd w=0.5u l=24u m=1 b=0
XRDN GN DAMP VSS rppd w=0.5u l=24u m=1 b=0
.ends
