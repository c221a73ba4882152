* level shifts of the folder, four series segments of 25 um

.subckt resistor_pair_shift FP FN SP SN VSS
XRSP FP SP VSS rppd w=0.5u l=100u m=1 b=0
XRSN FN SN VSS rppd w=0.5u l=100u m=1 b=0
.ends
