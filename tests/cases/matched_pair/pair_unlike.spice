* two devices of unlike kinds, which no matched pair can hold

.subckt pair_unlike DA DB G S VDD
XMP DA G S VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMN DB G S VDD sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
