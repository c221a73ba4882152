* source pair at the first sizing of the folding amplifier, a reader case

.subckt source_pair DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=60u l=0.5u ng=6 m=1
XMB DB GB S B sg13_lv_nmos w=60u l=0.5u ng=6 m=1
.ends
