* pair with an odd finger count

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=30u l=0.5u ng=3
XMB DB GB S B sg13_lv_nmos w=30u l=0.5u ng=3
.ends
