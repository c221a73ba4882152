* common-gate readout devices MC, XMCP and XMCN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_mc OUTP OUTN GP GN FP FN VDD
XMCP OUTP GP FP VDD sg13_lv_pmos w=18u l=0.14u ng=4 m=1
XMCN OUTN GN FN VDD sg13_lv_pmos w=18u l=0.14u ng=4 m=1
.ends
