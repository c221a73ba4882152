* boosters of the readout regulation, XMBOP and XMBON of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_booster GP GN SP SN VDD
XMBOP GP SP VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 m=1
XMBON GN SN VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 m=1
.ends
