* input pair of the servo, XMSA and XMSB of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_servo SD SERVO AVG RS ST VSS
XMSA SD AVG ST VSS sg13_lv_nmos w=0.5u l=20u ng=2 m=1
XMSB SERVO RS ST VSS sg13_lv_nmos w=0.5u l=20u ng=2 m=1
.ends
