* rppd resistor string: four equal segments from BOTTOM (VREFN) to TOP (VREFP), taps T1 to T3
* the layout adds a dummy segment at each end with both terminals on SUB
* sizes: sizing study steering-seed4, trial 75 of 80 (seed 4, ranges steering)

.subckt resistor_string TOP BOTTOM T1 T2 T3 SUB
XR1 T1 BOTTOM SUB rppd w=5.8u l=13u m=1 b=0
XR2 T2 T1 SUB rppd w=5.8u l=13u m=1 b=0
XR3 T3 T2 SUB rppd w=5.8u l=13u m=1 b=0
XR4 TOP T3 SUB rppd w=5.8u l=13u m=1 b=0
.ends
