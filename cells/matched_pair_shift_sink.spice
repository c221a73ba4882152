* the level shifts' current sinks, XMSSP and XMSSN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_shift_sink SP SN SHIFT VSS
XMSSP SP SHIFT VSS VSS sg13_lv_nmos w=3u l=12u ng=2 m=1
XMSSN SN SHIFT VSS VSS sg13_lv_nmos w=3u l=12u ng=2 m=1
.ends
