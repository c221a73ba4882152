* load resistors, XRLP and XRLN of the folding amplifier, as a cell of their own
* written by python3 -m autra.groups from cells/folder.spice; sizes are edited there

.subckt resistor_pair_load OUTP OUTN VSS
XRLP OUTP VSS VSS rppd w=3.5u l=20u m=1 b=0
XRLN OUTN VSS VSS rppd w=3.5u l=20u m=1 b=0
.ends
