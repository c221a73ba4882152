* p+ guard ring on the substrate around one nmos, whose body is the ring's net

.subckt guard_ring D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends
