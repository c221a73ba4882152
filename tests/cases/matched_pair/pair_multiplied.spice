* fingers given as a multiplier instead of ng

.subckt pair_multiplied DA DB G S VSS
XMA DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XMB DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
.ends
