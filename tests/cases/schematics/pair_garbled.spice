* pair with a width that is no number

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=sixty l=0.5u ng=6
XMB DB GB S B sg13_lv_nmos w=60u l=0.5u ng=6
.ends
