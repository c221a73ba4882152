* folding-node current sources MB, XMBP and XMBN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_mb FP FN VBP VDD
XMBP FP VBP VDD VDD sg13_lv_pmos w=208u l=0.8u ng=26 m=1
XMBN FN VBP VDD VDD sg13_lv_pmos w=208u l=0.8u ng=26 m=1
.ends
