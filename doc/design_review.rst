Design review
=============

The folding amplifier was reviewed in two rounds before any of it was built, and again
after the first cells and the folder's schematic (fourth and fifth versions of the plan).
Each fault below was shown with a failing case and fixed in the architecture. The last column names
the test or sign-off run that covers the fault in this project. Where that test does not
exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The ac bench placed VIN at T2, where the two pairs' currents cancel, so the response has no -3 dB point and every ac run is void.
     - blocks sign-off
     - The ac run finds each crossing with a DC sweep in the same ngspice run and places VIN there.
     - ``benches/ac.sp`` finds both crossings with a dc sweep and runs the ac analysis there, never at T2; it ran at every corner on the schematic (``doc/sizing.rst``). ``autra/measure.py`` rejects a response that rises more than 3 dB or never falls 3 dB (``tests/test_ac_measure.py``), and its figure agrees with ngspice's own -3 dB measure within 2 % at typical (``tests/test_folder_second.py``).
   * - DR2
     - Without the dummy source the output never crosses zero, every mismatch sample gives the same crossing error, and a void run is no catch.
     - blocks sign-off
     - drop_dummy_source is judged by spec:crossings, a count at every corner with no samples.
     - The fault drop_dummy_source is caught by spec:crossings on the schematic: 0 crossings at every corner (``signoff run``, faults check). The dc bench no longer probes the dummy's node X, which the fault removes, so the run of the fault is not voided; the dummy's headroom is printed by the folder_op bench instead (at least 737 mV).
   * - DR3
     - The dummy's cascode drain on OUTP lowered the bandwidth to 513 to 577 MHz at the slow hot corners.
     - breaks bandwidth
     - The current-mode readout moves the pair drains and the dummy onto the folding nodes.
     - The ac bench at every corner on the schematic: 536 MHz at slow_hot and fast_slow_hot with the first tails, 548 and 545 MHz with the lean ones (commit e7501ff), so the row is open. Not covered after extraction yet: the folder has no layout.
   * - DR4
     - crossing_error was simulated at the typical corner only and reached about 5.1 mV at slow_hot unseen.
     - hides a binding row
     - The locked row lists all seven corners.
     - The locked row lists the seven corners, and ``signoff run`` simulates it on 30 samples at each of them (on the folder's schematic until it is laid out). At the sizing study's chosen point (commit b681047) the row reads 3.71 to 4.63 mV over the corners, the worst at fast_hot and slow_hot, so it is open on the pending list with that figure; the figures per corner are in ``doc/sizing.rst``. Covered for the schematic; the extracted run comes with the folder's layout.
   * - DR5
     - The swing formula held only at the ends, and the end-interval peak fell to 75 mV with the top pair in triode.
     - breaks swing
     - Corrected formulas, the readout, all corners in every trial, and a second method for the swing figure.
     - The dc bench at every corner on the schematic (smallest swing 107.1 mV at fast_hot, ``doc/sizing.rst``). ``tests/test_dc_measure.py`` holds unequal peaks in both orders, and the fault swing_largest_peak (a patch that takes the largest peak) is caught by those tests in ``signoff run``. The swing agrees with ngspice's max measures in each interval within 1 mV at typical (``tests/test_folder_second.py``).
   * - DR6
     - Body effect left the pair 0 tail at 0.239 V at slow_cold, below what the cascode needs.
     - breaks rgc_rout
     - The input range moves up and a headroom row holds the tail voltage.
     - tail_headroom_mv (at least 150 mV) from the dc bench at every corner on the schematic: 137.8 mV at slow_cold with the first sizing and 139.2 mV with the lean tails (commit e7501ff). The sizing study moved VREFN to 0.63 V, and the chosen point holds 208.7 mV at slow_cold (``signoff run`` on commit b681047), so the fault is covered on the schematic; the row waits for the extracted folder.
   * - DR7
     - M1 in moderate inversion had Vdsat above VX, and the RGC gave 0.17 to 0.56 MOhm.
     - breaks rgc_rout
     - Weak-inversion M1, long M2, error amplifier gain of at least 40 dB.
     - The rout bench (``benches/rout.sp``) at every corner after extraction: lowest figure 2.58 MOhm at slow_hot and 2.61 MOhm at fast_hot, both at the low end of the sweep, for the lean tail (``signoff run`` on commit e7501ff; the first tail gave 2.53 MOhm at fast_hot on commit 9de676b). The 10 Hz output resistance agrees with gm2 ro2 ro1 A at typical in ``tests/test_rout_hand.py`` (36.56 against 36.43 MOhm on the lean tail).
   * - DR8
     - The error amplifier's inputs leave saturation below the cascode gate voltage, so the loop loses its gain.
     - breaks the RGC
     - Long, narrow amplifier inputs sized at slow_fast_cold, and an x_shift_mv row.
     - The rgc_op bench (``benches/rgc_op.sp`` through ``python3 -m autra.loop``) prints the margins at the low end of the rout sweep at every corner after extraction: the inputs MP1 and MP2 of the lean tail are saturated by at least 59 mV (fast_hot), and by 36 mV in the worst of 30 mismatch samples there. The row x_shift holds X within 0.29 mV over the rout sweep at every corner after extraction. The amplifier is a folded cascode rather than the plan's simple pair, to reach the loop gain that rout needs at 1 MHz. rout at slow_cold at the low end is 4.75 MOhm after extraction (``signoff run`` on commit e7501ff).
   * - DR9
     - The offset budget left out the amplifier offset and the far pair's end effect, and took the worse of two crossings as one.
     - breaks crossing_error
     - Weak-inversion pairs behind the readout, the amplifier term budgeted, the statistic taken as 3.1 sigma.
     - The dc bench on 30 samples at every corner, on the schematic: mean plus 3 sigma reaches 10.05 mV at fast_hot with the first sizing, 8.98 mV with the lean tails (commit e7501ff) and 4.63 mV at the sizing study's chosen point (commit b681047). The study budgets every term one by one at every corner: the tails' amplifier inputs and M1, the dummy and the far pair's end effect (the nominal crossing error, at most 0.46 mV at the chosen point's hot corners, after the dummy's ratio of 0.994) enter each trial's score. The row stays open: four attempts found no sizing within 4 mV that holds its other rows (``doc/sizing.rst``).
   * - DR10
     - At a crossing the balanced pair splits a tail disturbance equally, so the differential ac response cannot show a badly damped RGC.
     - weakens a check
     - A step bench on one tail with the tail-node capacitance, and rgc_overshoot_pct at most 10 %.
     - The step bench (``benches/step.sp``) at every corner after extraction: at most 3.29 % at slow_cold for the lean tail (commit e7501ff; 4.02 % for the first tail on commit 9de676b). The tail-node capacitance is an estimate of 150 fF until the folder is extracted. The loop's own damping is held by the row rgc_phase_margin (at least 45 degrees, with the loop cut at the gate of M2): 52.9 to 60.4 degrees in the same run.
   * - DR11
     - With a fixed cascode gate the folding node moved from 0.885 V to 1.07 V, and the top pair took back 15 % of its tail at fast_hot.
     - breaks swing
     - The stack is one inequality per corner, S is 270 mV, VREFP is 1.14 V, and the replica bias holds the folding node.
     - The dc bench at every corner on the schematic, and the folder_op bench, which prints the top pair's VIN-side Vds at VIN = VREFP: at least 127 mV (fast_slow_hot); the folding nodes stay between 0.93 and 1.03 V (``doc/sizing.rst``). Not covered after extraction yet: the folder has no layout.
   * - DR12
     - MB had too little Vds at the slow corners, and its conductance took half the signal at slow_hot.
     - breaks swing
     - A replica of MC from VDD through rppd sets MC's gate, so MB sees the same drop at every corner.
     - The folder_op bench prints MB's Vds, Vdsat and gds and MC's gm at every corner (``doc/sizing.rst``). With the first sizing MB's Vdsat was 231 to 319 mV against 200 to 270 mV of Vds, and its gds 16 to 29 % of MC's gm. At the sizing study's chosen point (MB 208/0.8 um, commit b681047) MB's Vds of 197 to 258 mV meets or exceeds its Vdsat at five corners and falls 1 and 30 mV short at slow_hot and fast_hot, and its gds is 12 to 29 % of MC's gm; the swing is at least 172 mV. The swing row holds, so the fault is covered on the schematic, though MB is still not saturated at slow_hot and fast_hot.
   * - DR13
     - The offset budget left out MC, whose mismatch moves the crossing 0.49 mV per mV, and was taken at typical only.
     - breaks crossing_error
     - Every term budgeted at every corner from simulated sensitivities.
     - The sizing study's estimate places a source on every matched device, MC included, at every corner of every trial (``sizing/sensitivity.py``, DR17), and the dc bench runs 30 samples at every corner. At the chosen point MC's term is 0.40 mV of crossing sigma at fast_hot, against 1.02 mV from MB (``doc/sizing.rst``). Covered; the crossing rows stay open with the chosen point's figures (slow_hot 4.63 mV, fast_slow_hot 4.45 mV).
   * - DR14
     - VX reaches 0.191 V at the hot wcs corners, so a tail needs about 0.29 V, but the headroom row and the rout bench started at 0.25 V.
     - weakens a check
     - tail_headroom_mv of at least 150 mV, and the rout bench starts at V(X) + 0.15 V read in the same run.
     - The rout bench starts at V(X) + 0.15 V read in the same run and prints x_low_v and vds2_low_v at the low end (slow_hot: X at 0.194 V, rout 2.58 MOhm; fast_slow_hot: X at 0.195 V, rout 2.99 MOhm, after extraction on commit e7501ff). tail_headroom_mv is measured by the dc bench on the schematic (139.2 mV at slow_cold with the lean tails, on the pending list).

Not examined in either round: delete_guard_ring, the 1.08 V stretch rows and the CI
time. delete_guard_ring is covered by the project's guard-ring check: ``signoff run
signoff/folder.toml`` reports it caught, with the check printing that the pair's devices
lie outside any closed p+ ring.

The fourth version followed the first drawn cells and the folder's schematic with real
tails. Of its faults, those below are covered so far. DR18 (the folder's crossover)
comes with the folder's layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR15
     - The crossing error takes the larger absolute error of two crossings as mean plus 3 sigma, which is only 2.6 to 2.9 sigma of the signed error, so a row at 4 mV can pass an error of 4.03 mV at 3 sigma.
     - hides a binding row
     - The locked table adds crossing_error_t1 and crossing_error_t3, each crossing's signed error held within -4 and +4 mV as mean minus and plus 3 sigma.
     - ``autra/measure.py`` prints crossing_error_t1_mv and crossing_error_t3_mv (crossing minus its own tap in the same run, the whole range for a missing crossing). ``tests/test_dc_measure.py`` holds cases either side of both limits in both senses, and ``tests/test_folder_second.py`` checks both against ngspice's own crossing measures within 0.02 mV at typical. ``signoff run`` on commit e7501ff simulates both rows on 30 samples at every corner on the schematic: -7.48 to +10.64 mV at T1 and -11.25 to +8.03 mV at T3 at fast_hot, 1.5 to 2.3 mV beyond the absolute row's reading at every corner (``doc/sizing.rst``). Both are on the pending list.
   * - DR16
     - The area budget had no margin, priced the lean tail at 3.3 um2 drawn per um2 of gate against the first tail's 4.8, and had no line for tap capacitors.
     - breaks area
     - Block budget 18,900 um2 with a tap-capacitor line; each tail at most 2,500 um2 drawn on rows of shared diffusion, held by a ``[[goal]]``.
     - The shared-diffusion rows of ``autra/rows.py`` draw rgc_source at 2292.7 um2 for 746.8 um2 of gate (3.07 um2 per um2), and source_pair at 267.0 um2 instead of 380.9 um2 (``signoff run`` on commit e7501ff). The goal on rgc_source.area_um2 (at most 2,500 um2) passes in that run. The folder's area row waits for its layout.
   * - DR17
     - The study's sensitivity estimate put one source on one device of each group, although crossing 1 does not depend on tail 0 to first order, so the tails' share and half of each two-device group's variance vanished, and a 20 % comparison with the absolute error's Monte Carlo figure could not tell the right estimate from the wrong one. Trials that raised the tail current never ran the rout bench.
     - weakens a check
     - One source on every device; the comparison on each crossing's signed sigma with the chi-square tolerance of 30 samples; trials that move M1's width run the rout bench at fast_hot and fast_slow_hot.
     - ``sizing/sensitivity.py`` places 33 sources, one on every matched device (each device of each pair, MB, MC, the boosters and their sinks, the shift sinks and resistors, the servo's inputs, M1 and both amplifier inputs of each tail and of the dummy, each load and each string segment). ``tests/test_sizing_study.py`` compares each crossing's estimated sigma with the sample sigma of 30 fixed-seed mismatch runs of the whole folder at typical and fast_hot, within the 99 % chi-square spread of 30 samples (0.67 to 1.34), on the committed sizing; on the chosen sizing the 30 samples give 1.07 to 1.14 times the estimate (``doc/sizing.rst``). The same file checks one gate step and one segment step against hand values. A trial whose M1 differs from the committed rgc_source runs the rout bench at fast_hot and fast_slow_hot (``sizing/study.py``).
   * - DR19
     - shrink_tail was judged by spec:crossing_error, a sampled row, which would add 210 dc runs on a rebuilt copy to every CI run.
     - breaks CI time
     - shrink_tail fails spec:position_error, a nominal row.
     - The fault shrink_tail (``tests/faults/shrink_tail.patch``, written by ``tests/faults/make_tail_copies.py``) gives tail 0 a copy of rgc_source with M1 at half width, and ``signoff run`` on commit e7501ff reports it caught by spec:position_error on the schematic, where the position error reaches 59.7 to 90.7 mV. ``tests/test_folder_schematic.py`` fails while the patch differs from the one that the script writes from the present cells. The layout part of the fault comes with the folder's layout.

The fifth version adds the regulated readout. Its faults are covered below, except DR21,
which the sizing study leaves open, and the drawn area of DR22, which comes with the
folder's layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR20
     - The readout's crossing figures were the absolute statistic that DR15 retired, which reads 0.4 to 0.6 mV low, so the steering point's signed error was 3.80 to 3.96 mV, 1 to 5 % under the limit.
     - hides a binding row
     - Signed figures throughout; the study scores the signed rows.
     - crossing_error_t1 and crossing_error_t3 on 30 samples at every corner on the regulated folder's schematic (``signoff sim ... --out build/signoff/regulated`` on commit a97f1a4, ``doc/sizing.rst``): -7.50 to +10.06 mV at T1 and -10.46 to +7.86 mV at T3 at fast_hot, beside 8.27 mV for the absolute row at the same corner. The sizing study scores the signed rows, each crossing at its nominal error plus and minus 3 sigma (``sizing/score.py``, with tests just past each limit). At its chosen point (commit b681047) the rows read -5.24 to +4.78 mV at T1 and -4.29 to +5.09 mV at T3 at fast_hot, beside 4.63 mV for the absolute row. All three rows are on the pending list.
   * - DR21
     - The steering point of the readout could not pass the 10 % gate, and its supply of 1.455 mA assumed lean tail amplifiers of 16 uA while the tail table allowed 30 uA.
     - blocks sign-off
     - The tail's amplifier and bias budget is 20 uA at typical; the string's current is a lever of the study.
     - The row rgc_amplifier_current (at most 20 uA at typical) on the rgc_op bench, which measures everything that the cell's VDD feeds: 16.17 uA at typical after extraction, 15.4 to 18.0 uA over the corners (``signoff run`` on commit e7501ff). The sizing study (``sizing/``, ``doc/sizing.rst``) treats the string's segments, the tail current and the booster current as levers and scores the supply, the regulation's current and the area in every trial. Its four attempts (300 trials) found no point that passes the 10 % gate or even meets every row: the best (steering-seed4 trial 75) misses the signed crossing errors (-5.24 to +5.09 mV at fast_hot), readout_settle (2.37 ns), readout_current (64.1 uA) and the tail's mismatch rows, and draws 1.45 mA. The fault stays open and blocks sign-off; a change of readout is for its own review.
   * - DR22
     - The readout's area line counted device area only, and the bypass capacitor cannot shrink, because its divider with the booster's input leaves a slow tail in the step that grows as it shrinks.
     - breaks area margin
     - Area line 2,000 um2 drawn; the slow tail is held inside 1 % over 2 us by the step bench.
     - The regulation takes 1196.8 um2 of W times L with its rppd and MIM capacitors (``cells/folder.spice``). The settle bench steps VIN by 10 mV across each crossing and holds OUTP-OUTN within 1 % of its step from 2 ns to 2 us after the edge (row readout_settle): 0.86 to 1.75 ns on the schematic at every corner. A larger booster deepens the tail (24/0.2 um gave 9.1 ns at fast_hot). ``tests/test_settle_measure.py`` checks the measure against tau ln 100 on an RC deck. The drawn area comes with the folder's layout.
   * - DR23
     - No check held the servo in range: the power-up bench compared FP with the circuit's own operating point, so a railed servo passed every bench.
     - weakens a check
     - The dc bench prints the mean of FP and FN minus RS and a bench prints the shift current, with bounds; the power-up bench compares with RS to the end of a long run; a loop with no unity-gain crossing fails.
     - Rows readout_level (within 5 mV, dc bench), readout_shift (at least 0.5 uA, readout bench), readout_powerup (within 5 mV of RS from 5 to 20 us) and the two loop margins, whose bench exits non-zero for a loop that never reaches unity gain (``tests/test_readout.py``, ``tests/test_loop_measure.py``). On the regulated schematic the level is -1.7 to -3.0 mV and the power-up error at most 3.0 mV. The fault servo_out_of_range weakens MSV so the servo rails: the folding nodes sit 37 to 150 mV below RS while the crossings barely move, and readout_level fails at every corner (``signoff run``, faults check). The folder without regulation fails readout_level and readout_powerup at every corner (32.8 to 64.7 mV). The shift current is printed by the readout bench rather than the dc bench, because the dc bench also runs on the folder without regulation, where no shift sink exists.
   * - DR24
     - The guard-ring check's list left out the readout's matched groups, so a booster drawn without its ring would pass.
     - weakens a check
     - The check covers every matched group of the readout, with a unit case that removes the booster's ring.
     - ``checks/guard_rings.py`` requires a ring of the right kind around every device, so it has no list to extend. ``tests/test_guard_ring_check.py`` draws two boosters in their n+ ring beside the shift resistors in a p+ ring (passes), and the same with the boosters' ring left out or with the boosters inside the resistors' ring (each fails with a line for each booster). The folder's own layout, with all the readout's groups, is not drawn yet.

A second reading of the plan, made without simulation, gave one more case, which the
project keeps as its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - A tail sized in the folder's own schematic could differ from the rgc_source that the rout and step benches measure, and LVS would pass on both, so a folder could ship with a tail that no bench measured.
     - hides a binding row
     - ``cells/folder.spice`` holds no tail devices: its two tails and the dummy are instances of the subcircuit rgc_source from ``cells/rgc_source.spice``, the one file that the rout, step and zout benches and signoff's LVS of rgc_source read. A sizing study changes the tail in that file. A fault that needs one different tail uses a renamed copy of the subcircuit.
     - ``tests/test_folder_schematic.py`` requires all three tails to be instances of rgc_source and the folder schematic to define no other subcircuit; the fault tail_copy_in_folder (a local copy with a narrower cascode for tail 0) is caught by it in ``signoff run``. Both faults that carry a copy of the cell are written from ``cells/rgc_source.spice`` by ``tests/faults/make_tail_copies.py``, and the same test fails while a copy is out of date.
