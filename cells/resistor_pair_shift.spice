* level-shift resistors, XRSP and XRSN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt resistor_pair_shift FP FN SP SN VSS
XRSP FP SP VSS rppd w=0.5u l=100u m=1 b=0
XRSN FN SN VSS rppd w=0.5u l=100u m=1 b=0
.ends
