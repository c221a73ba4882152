* common-centroid NMOS source-coupled pair, 120/0.5 um per device in 12 fingers

.subckt source_pair_w120_l0p5 DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=120u l=0.5u ng=12 m=1
XMB DB GB S B sg13_lv_nmos w=120u l=0.5u ng=12 m=1
.ends
