* two bodies, which one ring cannot carry

.subckt pair_bodies DA DB G S BA BB
XMA DA G S BA sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMB DB G S BB sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
