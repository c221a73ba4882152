* ends of the string, placed by the sizing study, and the input sweep between them
.param vrefn=0.6 vrefp=1.14
.csparam sweep_low={vrefn}
.csparam sweep_high={vrefp}
