* two devices of one kind but unequal widths

.subckt pair_unequal DA DB G S VSS
XMA DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMB DB G S VSS sg13_lv_nmos w=4.2u l=0.5u ng=2 m=1
.ends
