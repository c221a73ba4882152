* pair whose devices differ, which the generator must refuse

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=60u l=0.5u ng=6
XMB DB GB S B sg13_lv_nmos w=40u l=0.5u ng=6
.ends
