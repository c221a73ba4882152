* common-centroid NMOS source-coupled pair of the folding amplifier
* sizes: sizing study steering-seed4, trial 75 of 80 (seed 4, ranges steering)

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=210u l=0.55u ng=20 m=1
XMB DB GB S B sg13_lv_nmos w=210u l=0.55u ng=20 m=1
.ends
