* Q is not a port

.subckt resistor_pair_ports P N VSS
XRA P Q VSS rppd w=0.5u l=24u m=1 b=0
XRB N Q VSS rppd w=0.5u l=24u m=1 b=0
.ends
