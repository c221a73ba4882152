* the boosters' current sinks, XMBSP and XMBSN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt matched_pair_booster_sink GP GN IBIAS VSS
XMBSP GP IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 m=1
XMBSN GN IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 m=1
.ends
