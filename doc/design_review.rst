Design review
=============

The folding amplifier was reviewed in two rounds before any of it was built. Each fault
below was shown with a failing case and fixed in the architecture. The last column names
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
     - The ac bench at every corner on the schematic: 536 MHz at slow_hot and fast_slow_hot, so the row is open. Not covered after extraction yet: the folder has no layout.
   * - DR4
     - crossing_error was simulated at the typical corner only and reached about 5.1 mV at slow_hot unseen.
     - hides a binding row
     - The locked row lists all seven corners.
     - The locked row lists the seven corners, and ``signoff run`` simulates it on 30 samples at each of them (on the folder's schematic until it is laid out); the figures per corner are in ``doc/sizing.rst``.
   * - DR5
     - The swing formula held only at the ends, and the end-interval peak fell to 75 mV with the top pair in triode.
     - breaks swing
     - Corrected formulas, the readout, all corners in every trial, and a second method for the swing figure.
     - The dc bench at every corner on the schematic (smallest swing 107.1 mV at fast_hot, ``doc/sizing.rst``). ``tests/test_dc_measure.py`` holds unequal peaks in both orders, and the fault swing_largest_peak (a patch that takes the largest peak) is caught by those tests in ``signoff run``. The swing agrees with ngspice's max measures in each interval within 1 mV at typical (``tests/test_folder_second.py``).
   * - DR6
     - Body effect left the pair 0 tail at 0.239 V at slow_cold, below what the cascode needs.
     - breaks rgc_rout
     - The input range moves up and a headroom row holds the tail voltage.
     - tail_headroom_mv (at least 150 mV) from the dc bench at every corner on the schematic: 137.8 mV at slow_cold with the first sizing, so the row is on the pending list.
   * - DR7
     - M1 in moderate inversion had Vdsat above VX, and the RGC gave 0.17 to 0.56 MOhm.
     - breaks rgc_rout
     - Weak-inversion M1, long M2, error amplifier gain of at least 40 dB.
     - The rout bench (``benches/rout.sp``) at every corner after extraction: lowest figure 2.53 MOhm at fast_hot and 2.75 MOhm at fast_slow_hot, both at the low end of the sweep (``signoff run`` on commit 9de676b). The 10 Hz output resistance agrees with gm2 ro2 ro1 A at typical in ``tests/test_rout_hand.py``.
   * - DR8
     - The error amplifier's inputs leave saturation below the cascode gate voltage, so the loop loses its gain.
     - breaks the RGC
     - Long, narrow amplifier inputs sized at slow_fast_cold, and an x_shift_mv row.
     - ``benches/rgc_op.sp`` at every corner on the schematic (``signoff sim signoff/folder.toml rgc_op --schematic``): the inputs MP1 and MP2 are saturated by at least 125 mV (fast_hot). The row x_shift holds X within 0.28 mV over the rout sweep at every corner after extraction. The amplifier is a folded cascode rather than the plan's simple pair, to reach the loop gain that rout needs at 1 MHz. rout at slow_cold at the low end is 4.49 MOhm after extraction.
   * - DR9
     - The offset budget left out the amplifier offset and the far pair's end effect, and took the worse of two crossings as one.
     - breaks crossing_error
     - Weak-inversion pairs behind the readout, the amplifier term budgeted, the statistic taken as 3.1 sigma.
     - The dc bench on 30 samples at every corner, on the schematic: mean plus 3 sigma reaches 10.05 mV at fast_hot with the first sizing, so the row is open for the sizing study. The amplifier's and the far pair's terms are not yet budgeted one by one.
   * - DR10
     - At a crossing the balanced pair splits a tail disturbance equally, so the differential ac response cannot show a badly damped RGC.
     - weakens a check
     - A step bench on one tail with the tail-node capacitance, and rgc_overshoot_pct at most 10 %.
     - The step bench (``benches/step.sp``) at every corner after extraction: at most 4.02 % at slow_cold (commit 9de676b). The tail-node capacitance is an estimate of 150 fF until the folder is extracted.
   * - DR11
     - With a fixed cascode gate the folding node moved from 0.885 V to 1.07 V, and the top pair took back 15 % of its tail at fast_hot.
     - breaks swing
     - The stack is one inequality per corner, S is 270 mV, VREFP is 1.14 V, and the replica bias holds the folding node.
     - The dc bench at every corner on the schematic, and the folder_op bench, which prints the top pair's VIN-side Vds at VIN = VREFP: at least 127 mV (fast_slow_hot); the folding nodes stay between 0.93 and 1.03 V (``doc/sizing.rst``). Not covered after extraction yet: the folder has no layout.
   * - DR12
     - MB had too little Vds at the slow corners, and its conductance took half the signal at slow_hot.
     - breaks swing
     - A replica of MC from VDD through rppd sets MC's gate, so MB sees the same drop at every corner.
     - The folder_op bench prints MB's Vds, Vdsat and gds and MC's gm at every corner (``doc/sizing.rst``). The replica holds MB's Vds at 200 to 270 mV, but with the first sizing MB's Vdsat is 231 to 319 mV, so MB is not saturated and its gds is 16 to 29 % of MC's gm. The fault is still open for the sizing study.
   * - DR13
     - The offset budget left out MC, whose mismatch moves the crossing 0.49 mV per mV, and was taken at typical only.
     - breaks crossing_error
     - Every term budgeted at every corner from simulated sensitivities.
     - The dc bench on 30 samples at every corner on the schematic, slow_hot 8.32 mV and fast_slow_hot 8.34 mV (``doc/sizing.rst``); open for the sizing study.
   * - DR14
     - VX reaches 0.191 V at the hot wcs corners, so a tail needs about 0.29 V, but the headroom row and the rout bench started at 0.25 V.
     - weakens a check
     - tail_headroom_mv of at least 150 mV, and the rout bench starts at V(X) + 0.15 V read in the same run.
     - The rout bench starts at V(X) + 0.15 V read in the same run and prints x_low_v and vds2_low_v at the low end (slow_hot: X at 0.194 V, rout 2.76 MOhm; fast_slow_hot: X at 0.195 V, rout 2.75 MOhm, after extraction on commit 9de676b). tail_headroom_mv is measured by the dc bench on the schematic (137.8 mV at slow_cold, on the pending list).

Not examined in either round: delete_guard_ring, the 1.08 V stretch rows and the CI
time. delete_guard_ring is covered by the project's guard-ring check: ``signoff run
signoff/folder.toml`` reports it caught, with the check printing that the pair's devices
lie outside any closed p+ ring.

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
     - ``tests/test_folder_schematic.py`` requires all three tails to be instances of rgc_source and the folder schematic to define no other subcircuit; the fault tail_copy_in_folder (a local copy with a smaller cascode for tail 0) is caught by it in ``signoff run``. shrink_tail is not built yet: it must fail spec:crossing_error, which the first sizing misses already.
