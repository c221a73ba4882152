* pair drawn with the wrong device

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_pmos w=60u l=0.5u ng=6
XMB DB GB S B sg13_lv_pmos w=60u l=0.5u ng=6
.ends
