* a third device beside the pair

.subckt pair_three DA DB DC G S VSS
XMA DA G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMB DB G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMC DC G S VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
