* common-centroid NMOS source-coupled pair, 20/1 um per device in 4 fingers

.subckt source_pair_w20_l1 DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=20u l=1u ng=4 m=1
XMB DB GB S B sg13_lv_nmos w=20u l=1u ng=4 m=1
.ends
