* loads of the folder, wide and short enough for two parallel halves

.subckt resistor_pair_load OUTP OUTN VSS
XRLP OUTP VSS VSS rppd w=3.5u l=20u m=1 b=0
XRLN OUTN VSS VSS rppd w=3.5u l=20u m=1 b=0
.ends
