* ends of the string, placed by the sizing study, and the input sweep between them
* sizes: sizing study steering-seed4, trial 75 of 80 (seed 4, ranges steering)
.param vrefn=0.63 vrefp=1.175
.csparam sweep_low={vrefn}
.csparam sweep_high={vrefp}
