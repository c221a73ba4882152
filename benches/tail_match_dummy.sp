* tail_match_dummy: two rgc_source tails on one IBIAS, as the folder's tails are, and the difference of their currents, the second tail replaced by rgc_source_dummy (written by benches/make_dummy_decks.py)

VDD VDD 0 {vdd}
VSS VSS 0 0
* one bias current for both tails, so their M0 form one reference and only M1 and the amplifiers differ
IB VDD IBIAS 20u
IBX VDD VX 10u
XRX VX VSS VSS rppd w=0.5u l=34u
VO1 OUT1 0 0.5
VO2 OUT2 0 0.5
XT1 OUT1 VX IBIAS VDD VSS rgc_source
XT2 OUT2 VX IBIAS VDD VSS rgc_source_dummy

.control
op
let tail_ua = -1e6 * i(vo1)
let current_diff_pct = 100 * (i(vo1) - i(vo2)) / i(vo1)
print tail_ua current_diff_pct
.endc
.end
