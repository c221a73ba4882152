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
     - Not covered yet: the ac bench and its unit case with a rising response are not built.
   * - DR2
     - Without the dummy source the output never crosses zero, every mismatch sample gives the same crossing error, and a void run is no catch.
     - blocks sign-off
     - drop_dummy_source is judged by spec:crossings, a count at every corner with no samples.
     - Not covered yet: the fault comes with the folding amplifier benches.
   * - DR3
     - The dummy's cascode drain on OUTP lowered the bandwidth to 513 to 577 MHz at the slow hot corners.
     - breaks bandwidth
     - The current-mode readout moves the pair drains and the dummy onto the folding nodes.
     - Not covered yet: needs the ac bench after extraction at slow_hot and fast_slow_hot.
   * - DR4
     - crossing_error was simulated at the typical corner only and reached about 5.1 mV at slow_hot unseen.
     - hides a binding row
     - The locked row lists all seven corners.
     - The locked specification table lists the seven corners; the dc bench is not built yet.
   * - DR5
     - The swing formula held only at the ends, and the end-interval peak fell to 75 mV with the top pair in triode.
     - breaks swing
     - Corrected formulas, the readout, all corners in every trial, and a second method for the swing figure.
     - Not covered yet: the dc bench, its unequal-peak cases and the largest-peak patch are not built.
   * - DR6
     - Body effect left the pair 0 tail at 0.239 V at slow_cold, below what the cascode needs.
     - breaks rgc_rout
     - The input range moves up and a headroom row holds the tail voltage.
     - Not covered yet: tail_headroom_mv comes with the dc bench.
   * - DR7
     - M1 in moderate inversion had Vdsat above VX, and the RGC gave 0.17 to 0.56 MOhm.
     - breaks rgc_rout
     - Weak-inversion M1, long M2, error amplifier gain of at least 40 dB.
     - The rout bench (``benches/rout.sp``) at every corner after extraction: lowest figure 2.88 MOhm at fast_hot and 3.13 MOhm at fast_slow_hot, both at the low end of the sweep (``signoff run`` on commit d014a73). The 10 Hz output resistance agrees with gm2 ro2 ro1 A at typical in ``tests/test_rout_hand.py``.
   * - DR8
     - The error amplifier's inputs leave saturation below the cascode gate voltage, so the loop loses its gain.
     - breaks the RGC
     - Long, narrow amplifier inputs sized at slow_fast_cold, and an x_shift_mv row.
     - ``benches/rgc_op.sp`` at every corner on the schematic (``signoff sim signoff/folder.toml rgc_op --schematic``): the inputs MP1 and MP2 are saturated by at least 125 mV (fast_hot). The row x_shift holds X within 0.28 mV over the rout sweep at every corner after extraction. The amplifier is a folded cascode rather than the plan's simple pair, to reach the loop gain that rout needs at 1 MHz. rout at slow_cold at the low end is 4.87 MOhm.
   * - DR9
     - The offset budget left out the amplifier offset and the far pair's end effect, and took the worse of two crossings as one.
     - breaks crossing_error
     - Weak-inversion pairs behind the readout, the amplifier term budgeted, the statistic taken as 3.1 sigma.
     - Not covered yet: the 30-sample dc runs come with the dc bench.
   * - DR10
     - At a crossing the balanced pair splits a tail disturbance equally, so the differential ac response cannot show a badly damped RGC.
     - weakens a check
     - A step bench on one tail with the tail-node capacitance, and rgc_overshoot_pct at most 10 %.
     - The step bench (``benches/step.sp``) at every corner after extraction: at most 5.25 % at slow_cold. The tail-node capacitance is an estimate of 150 fF until the folder is extracted.
   * - DR11
     - With a fixed cascode gate the folding node moved from 0.885 V to 1.07 V, and the top pair took back 15 % of its tail at fast_hot.
     - breaks swing
     - The stack is one inequality per corner, S is 270 mV, VREFP is 1.14 V, and the replica bias holds the folding node.
     - Not covered yet: the dc bench with the top pair's Vds printed.
   * - DR12
     - MB had too little Vds at the slow corners, and its conductance took half the signal at slow_hot.
     - breaks swing
     - A replica of MC from VDD through rppd sets MC's gate, so MB sees the same drop at every corner.
     - Not covered yet: the operating-point table of MB comes with the folder schematic.
   * - DR13
     - The offset budget left out MC, whose mismatch moves the crossing 0.49 mV per mV, and was taken at typical only.
     - breaks crossing_error
     - Every term budgeted at every corner from simulated sensitivities.
     - Not covered yet: the 30-sample dc runs at every corner.
   * - DR14
     - VX reaches 0.191 V at the hot wcs corners, so a tail needs about 0.29 V, but the headroom row and the rout bench started at 0.25 V.
     - weakens a check
     - tail_headroom_mv of at least 150 mV, and the rout bench starts at V(X) + 0.15 V read in the same run.
     - The rout bench starts at V(X) + 0.15 V read in the same run and prints x_low_v and vds2_low_v at the low end (slow_hot: X at 0.194 V, rout 3.12 MOhm; fast_slow_hot: X at 0.195 V, rout 3.13 MOhm, after extraction). tail_headroom_mv is not covered yet: it comes with the dc bench.

Not examined in either round: delete_guard_ring, the 1.08 V stretch rows and the CI
time. delete_guard_ring is covered by the project's guard-ring check: ``signoff run
signoff/folder.toml`` reports it caught, with the check printing that the pair's devices
lie outside any closed p+ ring.
