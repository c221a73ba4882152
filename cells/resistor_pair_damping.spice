* damping resistors, XRDP and XRDN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt resistor_pair_damping GP GN DAMP VSS
XRDP GP DAMP VSS rppd w=0.5u l=24u m=1 b=0
XRDN GN DAMP VSS rppd w=0.5u l=24u m=1 b=0
.ends
