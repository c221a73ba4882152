* mirror load of the servo, XMSL1 and XMSL2 of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_servo_load SD SERVO VDD
XMSL1 SD SD VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMSL2 SERVO SD VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
.ends
