Sizing and run times
====================

First sizing on the schematic
-----------------------------

The folding amplifier in ``cells/folder.spice`` carries the plan's first sizing: pairs of
60/0.5 um in 6 fingers, MB 80/0.6 um in 8 fingers, MC 40/0.15 um in 8 fingers, loads of
rppd 2/12 um, VREFN 0.6 V and VREFP 1.14 V, with the real ``rgc_source`` tails (about
130 uA each) and a real bias section. The folder has no layout yet, so every figure
below comes from its schematic. The commands were::

    signoff sim signoff/folder.toml dc --schematic
    signoff sim signoff/folder.toml ac --schematic
    signoff sim signoff/folder.toml folder_op --schematic

and the same figures, with the crossing error on 30 mismatch samples at every corner,
came from ``signoff run signoff/folder.toml`` on commit e1bce7e (the dc and ac runs of
that commit's schematic, ``build/signoff/folder/spec/values.csv``).

==============  =========  ==========  =========  =======  =========  ========  ========
corner          crossing   crossing    position   swing    bandwidth  supply    tail
                error (1)  error (2)   error                          current   headroom
                (mV)       (mV)        (mV)       (mV)     (MHz)      (mA)      (mV)
==============  =========  ==========  =========  =======  =========  ========  ========
typical         0.10       6.73        0.10       141.9    624.3      1.287     220.4
slow_cold       0.01       5.71        0.01       162.4    606.9      1.236     137.8
slow_hot        0.95       8.32        0.95       122.7    536.5      1.272     214.2
fast_cold       0.01       6.02        0.01       143.8    701.9      1.323     241.1
fast_hot        1.08       10.05       1.08       107.1    615.1      1.353     316.9
slow_fast_cold  0.01       6.23        0.01       129.8    707.4      1.269     187.4
fast_slow_hot   1.07       8.34        1.07       132.9    536.4      1.321     266.7
limit           at most 4  at most 4   at most 4  >= 100   >= 600     <= 1.5    >= 150
==============  =========  ==========  =========  =======  =========  ========  ========

(1) without mismatch. (2) mean plus 3 sigma of 30 samples. Both crossings were found at
every corner. At 1.08 V the smallest swing is 101.9 mV (fast_hot) and the lowest
bandwidth 524.2 MHz (fast_slow_hot).

Three rows miss. The crossing error misses everywhere on mismatch, as the plan's budget
foresaw (its slow_hot estimate was 5.2 mV; the real tails and bias add to it). The
bandwidth misses at the two slow-NMOS hot corners. The tail headroom misses at slow_cold,
where VX is 0.184 V (wcs resistors) and the lowest tail 0.32 V. These stay on the pending
list for the sizing study.

Readout at VIN = VREFP, and the lowest and highest of FP and FN over the sweep (design
review DR11, DR12), from the folder_op bench:

==============  =========  =========  =========  =========  =========  =========  ==========
corner          MB Vds     MB Vdsat   MB gds     MC gm      fold low   fold high  top pair
                (mV)       (mV)       (uS)       (uS)       (V)        (V)        Vds (mV)
==============  =========  =========  =========  =========  =========  =========  ==========
typical         230.1      268.1      501        2349       0.970      1.006      224.0
slow_cold       219.8      230.8      427        2734       0.980      1.014      301.5
slow_hot        257.6      318.2      479        1980       0.942      0.981      192.9
fast_cold       210.8      233.4      526        2697       0.989      1.023      231.8
fast_hot        245.6      314.3      556        1921       0.954      0.994      130.4
slow_fast_cold  200.2      232.0      593        2739       1.000      1.030      300.0
fast_slow_hot   269.7      318.5      424        1933       0.930      0.973      126.9
==============  =========  =========  =========  =========  =========  =========  ==========

The replica holds the folding nodes between 0.93 and 1.03 V at every corner, and the top
pair's VIN-side device keeps at least 127 mV across it at VIN = VREFP. MB, however,
runs below its Vdsat at every corner with the first sizing: its output conductance is 16
to 29 % of MC's transconductance, and that share of the signal current is lost in MB.
The second sizing of the plan (MB 160/1.2 um) is the next candidate.

The RGC tails brought one more effect into the ac bench. At the crossing of the upper
pair, the lower pair is fully steered to its VIN side and follows VIN as a source
follower, so the current that its tail's output admittance draws at high frequency
reaches FN. The zout bench (``signoff sim signoff/folder.toml zout --schematic``)
measures that admittance between 50 MHz and 1.5 GHz. Run on a scratch copy of the
schematic without the gate capacitor MCC, the tail's output impedance fell to 0.37 to
1.47 kOhm near 300 to 400 MHz (it looked like up to 1.15 pF), and the ac bench gave
384 MHz at typical. With MCC on G2, which damps the loop, it stays above 3.53 kOhm and
looks like at most 102 fF at every corner, and the ac bench gives 624 MHz at typical.
MCC costs rout at 1 MHz: 2.97 MOhm instead of 3.39 MOhm at fast_hot on the schematic
(``rout --schematic --corner fast_hot``, both runs).

The single-pole estimate 1/(2 pi R C) from the load (1.59 kOhm at typical) and the 50 fF
load capacitor alone gives 2.0 GHz, three times the simulated bandwidth, because the
folding node's pole (gm of MC against the pair drains, MB and the dummy tail) dominates.
The bandwidth figure is therefore checked against ngspice's own -3 dB measure of the same
run (``tests/test_folder_second.py``).

The folder with lean tails
--------------------------------------------------------------------------------------------

The tails were then redrawn lean (``rgc_source`` in ``doc/primitives.rst``): the same
M0 and M1, and an amplifier and bias of 16.2 uA at typical in place of 66 uA. The rest
of the folder keeps the first sizing. Figures of the folder's schematic with the lean
tails, from ``signoff run signoff/folder.toml -j 6`` on commit e7501ff
(``build/signoff/folder/spec/values.csv``); the crossing errors are over 30 mismatch
samples, as mean minus and plus 3 sigma for the signed figures of T1 and T3 and as mean
plus 3 sigma for the larger absolute one.

==============  ===============  ===============  =========  =======  =========  ========  ========
corner          crossing error   crossing error   crossing   swing    bandwidth  supply    tail
                T1 (mV)          T3 (mV)          error                          current   headroom
                                                  (mV)       (mV)     (MHz)      (mA)      (mV)
==============  ===============  ===============  =========  =======  =========  ========  ========
typical         -6.68 .. 7.44    -8.06 .. 7.24    6.35       141.8    633.5      1.129     221.0
slow_cold       -6.03 .. 6.34    -7.04 .. 6.66    5.53       162.2    616.5      1.102     139.2
slow_hot        -7.21 .. 9.51    -10.17 .. 7.83   8.03       122.7    547.5      1.108     215.0
fast_cold       -5.99 .. 6.62    -7.17 .. 6.48    5.69       143.8    711.2      1.162     241.6
fast_hot        -7.48 .. 10.64   -11.25 .. 8.03   8.98       107.0    622.7      1.161     317.4
slow_fast_cold  -6.21 .. 6.85    -7.40 .. 6.68    5.84       129.7    716.7      1.125     188.2
fast_slow_hot   -6.77 .. 9.37    -10.03 .. 7.40   8.12       132.9    545.1      1.142     267.0
limit           -4 .. 4          -4 .. 4          at most 4  >= 100   >= 600     <= 1.5    >= 150
==============  ===============  ===============  =========  =======  =========  ========  ========

The supply current falls by 150 to 190 uA at every corner, three tails of about 50 uA
each, and the largest is now 1.162 mA at fast_cold. The bandwidth at the two slow-NMOS
hot corners rises from 536 to 545 and 548 MHz, because the lean tail's output admittance
near those frequencies is lower (an M2 of 14 um, tried on the same schematic, gave 522 and
523 MHz). Without mismatch both crossings sit within 1.08 mV of their taps. With it the
signed figures read 1.5 to 2.3 mV beyond the absolute one at every corner (for example
-11.25 mV at T3 against 8.98 mV at fast_hot), the low reading of the absolute statistic
that the signed rows were added for (design review DR15). The crossing error, the
bandwidth and the tail headroom stay on the pending list for the sizing study. The stretch
rows at 1.08 V give a smallest swing of 101.9 mV (fast_hot) and a lowest bandwidth of
536.0 MHz (fast_slow_hot).

The fault shrink_tail gives tail 0 a copy of rgc_source with M1 at half width. On the
same schematic its dc bench moves a crossing 60 to 91 mV from its ideal place (position
error 59.7 mV at fast_cold to 90.7 mV at slow_hot, ``signoff sim signoff/folder.toml dc
--schematic --samples 0`` on a patched copy of commit e7501ff), and ``signoff run`` reports it caught by
spec:position_error, a nominal row that adds seven dc runs (design review DR19).

The regulated readout
---------------------------------------------------------------------------------------------------

The folding nodes set the bandwidth of the first sizing, so the readout is regulated. On
each side a PMOS booster (MBOP, MBON, 16/0.13 um in 4 fingers) senses its folding node
through a level shift and drives the gate of its MC, which lowers the node's impedance
by one plus the booster's gain. The booster runs from VDD into an NMOS sink of 24 uA that
mirrors IBIAS. The level shift is an rppd resistor of 0.5/100 um from the folding node to
the booster's gate (SP, SN), bypassed by a 17/17 um MIM capacitor (about 430 fF) and
loaded by a shift sink. Two long PMOS devices in triode average FP and FN into AVG. A
servo with a 0.25 uA NMOS input pair compares AVG with the replica node RS, integrates on
a 100 um2 PMOS gate capacitor (SERVO), and sets the shift current of both sides through
MSV and one mirror. An rppd resistor of 0.5/24 um from each MC gate to a midpoint DAMP,
held only by a PMOS gate capacitor, damps the booster loop. DAMP has no other connection,
so at DC no current leaves the MC gates and the common mode is set by the servo alone.
MC is narrowed to 16/0.15 um in 4 fingers, because its gate is now the booster's load.
The regulation takes 1196.8 um2 of W times L (rppd and capacitors included), summed from
``cells/folder.spice``.

The booster is active at DC, so its level follows its own VSG and the shift current.
The servo trims the shift from 59 mV at fast_hot to 307 mV at slow_cold, so that the mean
of FP and FN lies 1.7 to 3.0 mV below RS at every corner with no trim. Above a few MHz
the bypass capacitor carries the signal, and its divider with the booster's input leaves
a slow tail in the step of the output, which the settle bench holds inside 1 % over 2 us.
A larger booster, for a smaller offset, deepens that tail: 24/0.2 um gave a settling time
of 9.1 ns and 32/0.26 um 16.4 ns at fast_hot (``settle --schematic`` on
``-D folder_schematic`` copies of commit a97f1a4), against 1.75 ns for 16/0.13 um.

The readout rows come from four benches. The step of VIN (settle), the power-up from
every node at 0 V compared with RS to 20 us (powerup), and the mean of FP and FN minus
RS at each crossing (dc, level_error_mv) run on any folder. The readout bench runs on a
copy of the folder whose booster gates, servo output and servo input are cut, made by
``python3 -m autra.readout`` from the netlist under test. It measures the common-mode
and the differential booster loop and the servo loop at each crossing by double
injection, and fails when a loop never reaches unity gain. The booster loops are swept
from 10 MHz, because below that the servo holds the common mode. The bench also prints
the shift current and the current of the whole regulation, and how far 1 mV at the FP
side's booster gate or at the servo's input moves each crossing.

With and without regulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification and of the project at every corner on the schematic,
with the regulation (``signoff sim signoff/folder.toml dc ac folder_op settle powerup
readout --schematic -j 5 --out build/signoff/regulated``) and without it at the same
sizes (the same command without the readout bench and with ``-D
folder_schematic=build/unregulated/folder.spice``, the copy that ``python3 -m
autra.unregulated`` writes, with both MC gates on VCASP), both on commit a97f1a4. The
crossing errors are over 30 mismatch samples, as mean minus and plus 3 sigma for T1 and T3
and mean plus 3 sigma for the larger absolute one.

==============  ===============  ===============  =========  =======  =========  ========  ========
corner          crossing error   crossing error   crossing   swing    bandwidth  supply    tail
                T1 (mV)          T3 (mV)          error                          current   headroom
                                                  (mV)       (mV)     (MHz)      (mA)      (mV)
==============  ===============  ===============  =========  =======  =========  ========  ========
with regulation
---------------------------------------------------------------------------------------------------
typical         -6.26 .. 6.83    -7.47 .. 6.84    6.19       163.7    771.8      1.173     221.3
slow_cold       -6.14 .. 6.56    -7.37 .. 6.87    5.96       184.8    807.4      1.156     139.1
slow_hot        -7.04 .. 9.37    -10.18 .. 7.80   8.28       143.7    641.9      1.151     215.5
fast_cold       -5.54 .. 5.93    -6.41 .. 5.96    5.27       163.6    875.0      1.204     242.0
fast_hot        -7.50 .. 10.06   -10.46 .. 7.86   8.27       123.1    684.2      1.177     318.8
slow_fast_cold  -5.86 .. 6.32    -6.82 .. 6.29    5.64       149.6    879.6      1.170     188.4
fast_slow_hot   -6.38 .. 8.84    -9.58 .. 7.09    7.97       153.9    646.6      1.180     267.7
without regulation
---------------------------------------------------------------------------------------------------
typical         -8.82 .. 10.44   -10.60 .. 8.90   8.63       102.6    653.8      1.028     222.8
slow_cold       -6.75 .. 7.53    -7.70 .. 6.84    6.06       119.0    648.1      1.011     140.6
slow_hot        -9.07 .. 12.32   -12.56 .. 9.24   10.02      88.6     566.3      1.008     217.5
fast_cold       -8.01 .. 9.40    -9.49 .. 8.03    7.77       104.5    731.3      1.062     243.1
fast_hot        -11.31 .. 15.73  -15.99 .. 11.51  12.74      76.8     632.2      1.057     319.8
slow_fast_cold  -8.36 .. 9.78    -9.82 .. 8.30    7.92       92.8     738.8      1.019     189.5
fast_slow_hot   -8.73 .. 12.28   -12.56 .. 8.97   9.95       97.0     563.5      1.047     269.6
limit           -4 .. 4          -4 .. 4          at most 4  >= 100   >= 600     <= 1.5    >= 150
==============  ===============  ===============  =========  =======  =========  ========  ========

==============  =======  ==========  ========  =========  =========  ========  ========  =========
corner          settle   power-up    level     booster    servo      shift     readout   position
                (ns)     error (mV)  (mV)      margin     margin     current   current   error
                                               (deg)      (deg)      (uA)      (uA)      (mV)
==============  =======  ==========  ========  =========  =========  ========  ========  =========
with regulation
--------------------------------------------------------------------------------------------------
typical         1.03     2.82        -2.78     95.9       70.3       4.01      51.5      0.10
slow_cold       0.94     2.71        -2.68     86.3       61.1       5.53      51.1      0.01
slow_hot        1.41     3.01        -2.97     100.6      72.9       3.03      49.7      0.95
fast_cold       0.89     2.37        -2.35     94.5       69.0       4.56      53.1      0.01
fast_hot        1.75     1.92        -1.67     113.9      78.9       1.47      49.4      1.08
slow_fast_cold  0.86     2.45        -2.43     94.6       67.8       5.35      53.2      0.01
fast_slow_hot   1.46     2.62        -2.58     99.9       74.1       2.32      49.3      1.07
without regulation
--------------------------------------------------------------------------------------------------
typical         3.23     50.62       51.88     n/a        n/a        n/a       n/a       0.10
slow_cold       2.73     63.46       64.71     n/a        n/a        n/a       n/a       0.01
slow_hot        3.88     54.77       55.68     n/a        n/a        n/a       n/a       0.94
fast_cold       2.80     44.82       46.20     n/a        n/a        n/a       n/a       0.01
fast_hot        3.99     31.72       32.77     n/a        n/a        n/a       n/a       1.07
slow_fast_cold  2.82     47.03       48.15     n/a        n/a        n/a       n/a       0.01
fast_slow_hot   3.93     51.03       52.13     n/a        n/a        n/a       n/a       1.06
limit           <= 2     <= 5        -5 .. 5   >= 45      >= 45      >= 0.5    <= 60     at most 4
==============  =======  ==========  ========  =========  =========  ========  ========  =========

Both crossings were found at every corner in both runs. The readout bench does not run
without the regulation, which has no loops to cut (n/a in the table). The stretch rows at
1.08 V give a smallest swing of 119.1 mV (fast_hot) and a lowest bandwidth of 440.7 MHz
(slow_hot) with the regulation, and 73.1 mV and 554.9 MHz without it. At 1.08 V the MC
gates sit near 0.3 V at the hot slow corners, the booster's sink leaves saturation, and the
booster loop's unity gain falls to 74 MHz at slow_hot (``readout --at vdd=1.08``), so the
regulation costs bandwidth there.

With the regulation, the bandwidth rises from 563.5 to 641.9 MHz at the worst corner and
passes, the swing rises from 76.8 to 123.1 mV, and the settling time falls from 3.99 to
1.75 ns. The supply current rises by 120 to 151 uA. The regulation draws 49 to 53 uA of
it, and each MB carries 17 to 34 uA more (folder_op at typical, fast_hot and slow_cold),
because without the regulation the narrowed MC lets the folding nodes rise 33 to 65 mV
above RS, which MB's Vds pays.
The first sizing with MC at 40/0.15 um and no regulation, above, gave 545.1 MHz and
107.0 mV. The crossing error still misses at every corner, and the bandwidth margin over
600 MHz is 7 %, short of the study's 10 % gate. The settling time of 1.75 ns at fast_hot
leaves 12 %.

Offsets of the readout
~~~~~~~~~~~~~~~~~~~~~~

The booster's offset reaches FP minus FN directly, and the servo's offset moves the mean
of FP and FN. The readout bench's offset figures (same run as above) and the spread of the
dc bench's 30 samples at each corner, computed from the ``fp_fn_t1_mv`` and
``level_error_mv`` lines of each sample's ``post.log``:

==============  ============  ============  ==========  ==========  ===========  ===========
corner          crossing T1   crossing T3   FP - FN     FP - FN     level, mean  level, sigma
                per mV of     per mV of     sigma (mV)  largest     of 30 (mV)   of 30 (mV)
                FP - FN       FP - FN                   (mV)
==============  ============  ============  ==========  ==========  ===========  ===========
typical         0.517         -0.539        2.43        5.64        -3.27        3.20
slow_cold       0.322         -0.342        2.21        4.82        -3.19        3.28
slow_hot        0.650         -0.671        1.98        4.19        -3.56        3.27
fast_cold       0.448         -0.470        2.75        6.28        -2.78        3.24
fast_hot        0.841         -0.861        3.12        8.85        -2.16        3.18
slow_fast_cold  0.496         -0.520        2.52        5.32        -2.93        3.29
fast_slow_hot   0.594         -0.615        2.25        5.65        -3.10        3.20
==============  ============  ============  ==========  ==========  ===========  ===========

An offset on the FP side moves the two crossings in opposite directions, because FP
carries the VIN-side drain of one pair and the tap-side drain of the other. The figure is
largest at fast_hot, where MB runs deepest below its Vdsat, so FP's voltage reaches the
crossing through MB's conductance. There, FP minus FN alone contributes about 2.6 mV of
sigma to each crossing (3.12 mV times 0.84), most of the crossing's 2.9 mV. FP minus FN is
the same at both crossings to within 0.1 uV, so it is the readout's own offset. Without the
regulation, at the same sizes, its sigma is 1.75 to 3.47 mV (MC's mismatch). The servo's
offset moves the crossings by less than 0.0002 mV per mV at every corner, because it moves
both folding nodes together. Its spread (3.2 mV sigma, -10.9 to +2.7 mV over the samples)
lies outside the 5 mV of the row readout_level in some samples, but that row judges the
nominal corners, where the servo's range is at stake, and the crossing does not see it.
Both offset figures agree with other disturbances of the same nodes within 0.1 % and 2 %
(``tests/test_readout.py``: 2 % more shift resistance on the FP side, 1 % more replica
resistance).

The specification's faults with the servo in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each circuit fault of the specification was applied to a copy of ``cells/folder.spice`` and run with
``signoff sim signoff/folder.toml dc readout --schematic --samples 0 -D
folder_schematic=...`` on commit 3f9ccea. drop_dummy_source leaves no crossing at any
corner (crossings 0), short_string_tap moves a crossing 45.3 to 56.0 mV from its place,
and shrink_tail 59.8 to 90.7 mV, each caught by its row. In all three the servo stays in
range: the level lies between -3.5 and -1.6 mV at every corner, so no fault is hidden by
a shift of the folding nodes. The project's fault servo_out_of_range cuts MSV to 1/8 um.
The servo then rails, the folding nodes sit 37 to 150 mV below RS while the crossings stay
within 1.1 mV of their taps, the readout bench refuses the servo loop (no unity-gain
crossing), and readout_level fails at every corner.

The sizing study
----------------

The folder is sized by ``sizing/``, an Optuna study with the TPE sampler on a fixed seed
and a fixed trial count, which drives batch ngspice. A trial takes one value for each
lever below, writes the five schematics of the folder with those sizes into its own
folder under ``build/sizing/trials/`` (only the w, l and ng fields of the named
instances change), adds the plan's wiring estimate (40 fF on FP and FN, 20 fF on OUTP,
OUTN and both tail nodes, as ideal capacitors in the trial's copy only) and the trial's
VREFN and VREFP, and runs every bench below with one ngspice thread a run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - lever
     - what it sets
   * - pair_fingers, pair_finger_um, pair_l_um
     - both devices of each source_pair
   * - mb_fingers, mb_finger_um, mb_l_um, mb_ua
     - MB; mb_ua sets MB's current (and so MC's) through the width of MB's reference MBR, which mirrors 30 uA at MB's length
   * - mc_fingers, mc_finger_um, mc_l_um
     - MC, its length included
   * - load_w_um, load_l_um
     - the rppd loads
   * - string_w_um, string_l_um
     - the four string segments, lengthened where needed to keep 40 um2 a segment
   * - m1_finger_um
     - M1 of rgc_source in 39 fingers, and so the tail current
   * - dummy_ratio
     - M1 of rgc_source_dummy, fingers narrower by this ratio on the 10 nm grid
   * - replica_l_um
     - the replica resistor RREP, which sets RS and MB's drop
   * - vrefn, span
     - VREFN and VREFP - VREFN, between 0.50 and 0.56 V (tap spacing 250 to 280 mV)
   * - tap_cap_um2
     - the MOS capacitors CT1 and CT3 on T1 and T3, 5 um long
   * - booster_fingers, booster_finger_um, booster_l_um, booster_ua
     - the boosters MBOP and MBON, and the current of their sinks MBSP and MBSN

At each of the seven corners a trial runs the dc and ac benches and the sensitivity run
below, at the three hot corners also the settle bench (the regulation trades settling for
bandwidth), and at fast_hot and fast_slow_hot the rout bench whenever M1 differs from the
committed rgc_source. The benches are the project's own decks from ``benches/``, and their
figures come from ``autra/measure.py``, as in sign-off.

The crossing sigma is estimated from sensitivities. The folder is flattened to one
level, and one behavioural source is placed in series with the gate of each matched MOS
device (both devices of each pair, MB, MC, the boosters and their sinks, the shift sinks,
the servo's inputs, M1 and the amplifier inputs of each tail and of the dummy) and with
the first terminal of each matched resistor (the loads, the shift resistors and the four
string segments): 33 sources in all. At each crossing a dc sweep of one slot node steps
VIN by 0.5 mV and then each source in turn (1 mV on a gate, 1 % of its own drop on a
resistor), so one run gives every device's shift of both crossings. Each device's own
sigma (of its gate voltage at its operating current, or of its resistance) comes from 64
copies of that device alone on the kit's mismatch models, held at the terminal voltages of
the same crossing, with a fixed seed. A crossing's sigma is the root sum of squares, and
the signed crossing rows are judged at the nominal error plus and minus 3 sigma. The same
run gives the current of the regulation and the least shift current.

A trial's score is the worst normalised margin, (figure - min) / min or (max - figure) /
max, over every row of ``signoff/folder.limits.toml`` and ``signoff/folder.toml`` that
its runs can judge, at every corner, and over the area. A count row (crossings) has no
margin and scores -1 when missed. A trial whose bench fails or prints a garbled figure is
failed, not scored. The rows that no trial run judges (the tail rows of rgc_op, step and
tail_match, the loop margins and the power-up) are checked by ``signoff run`` on the
chosen point.

The area is taken from the generators for the cells that have one (two source_pair, two
rgc_source, rgc_source_dummy and resistor_string, each built from the trial's schematic
and measured by its bounding box). The folder's own devices have no layout yet, so they
are estimated: MOS devices at W times L times the drawn area per um2 of gate of the
trial's pairs and tails together, rppd resistors at the string's factor, MIM capacitors at
their plate area. The plan's wiring share (2,900 um2 on 16,000, 18.1 %) is added on top.

Attempts
~~~~~~~~

Four attempts were run, each a study of its own in the journal ``build/sizing/journal.log``
(``python3 -m sizing run --trials N --seed S --ranges R``; the first started from the
sizing in ``cells/`` at the time, the third from the second's best trial with ``--start
matching-seed2:0``, the fourth from the plan's steering point with ``--start steering``).
The plan ranges are the levers' own but for the lengths of the pairs, MB and the boosters,
the loads and M1; the matching ranges force large pairs, MB and loads; the refine ranges
narrow around the matching attempt's region; the steering ranges lie around the plan's
steering point (pairs of 160 um, MB of 200 um, segments of about 550 Ohm).
``sizing/design.py`` holds every range. Up to three attempts ran side by side on the 8
cores, so their wall times overlap; the four together took 2 h 19 min of wall time
(2026-12-21, 02:57 to 05:16), 28 s a trial on average.

===============  ====  =======  ========  ======  ==========  ===========  =========  ===========
study            seed  trials   complete  failed  best score  its error    its        wall time
                                                              (mV, 3 sig)  bandwidth  (min)
===============  ====  =======  ========  ======  ==========  ===========  =========  ===========
plan-seed1       1     80       80        0       -0.348      5.20         396 MHz    91.7
matching-seed2   2     70       65        5       -0.295      5.18         478 MHz    73.2
refine-seed3     3     70       68        2       -0.230      4.60         473 MHz    81.0
steering-seed4   4     80       80        0       -0.227      4.85         587 MHz    66.7
===============  ====  =======  ========  ======  ==========  ===========  =========  ===========

A failed trial is one that was not scored: five drew VREFN and VREFP - VREFN that put
VREFP above VDD, which the design refuses, one gave an ac response that rises more than
3 dB, and in one the settle bench's step moved the output by less than 1 mV (both are
refusals of the measurement code). The trials, with their headline figures and worst rows, are in
``doc/sizing_trials.csv`` (written by ``python3 -m sizing report --csv``), and
``doc/sizing_trials.png`` plots them (``python3 doc/plot_trials.py doc/sizing_trials.csv
doc/sizing_trials.png``).

.. image:: sizing_trials.png

No trial reached a positive score, so no sizing meets every row at every corner, and the
gate (every row with 10 % margin) is missed by a wide margin. Of 293 completed trials only
one, the steering point itself (steering-seed4 trial 0, crossing error 7.83 mV, 617 MHz),
held every row but the crossing errors and the bandwidth. Settling, the crossing errors
and the regulation's current miss together: a larger booster lowers its offset but slows
the step (the plan saw the same), and a larger MB lowers its term but loads FP.

Frontier
~~~~~~~~

The best lowest bandwidth among the trials whose estimated signed crossing error is within
each level, with the estimated wiring, and the same crossing error from 30 fixed-seed
mismatch samples of the whole folder (wiring included) at every corner (``python3 -m
sizing check --study NAME --trial K``):

=====  ====================  ==============  =============  =========  ======  =========  ==================
level  trial                 estimated       30 samples     bandwidth  supply  area       worst other row
(mV)                         error (mV)      (mV, corner)              (mA)    (um2)
=====  ====================  ==============  =============  =========  ======  =========  ==================
3.6    refine-seed3 44       3.44            3.74 fh        425 MHz    1.214   17,581     readout_settle
4.0    refine-seed3 36       3.83            3.83 fh        434 MHz    1.093   17,275     readout_settle
4.5    steering-seed4 28     4.45            4.87 fh        607 MHz    1.477   17,022     readout_settle
=====  ====================  ==============  =============  =========  ======  =========  ==================

(fh: fast_hot.) Checked with samples, the 3.6 mV point reads 3.74 mV, so no trial is
within 3.6 mV on 30 samples; the 4.0 mV point reads 3.83 mV.

Every one of them misses readout_settle at a hot corner as well, and none holds all its
other rows. Where the other rows are required to hold, no trial lies within 4.5 mV. The
best crossing error that any trial reached is 3.44 mV (refine-seed3 trial 44, 425 MHz),
and the best bandwidth 740 MHz at 5.4 mV. This is the frontier that the plan's steering
searches drew, moved down by the wiring estimate: about 430 MHz at 3.6 to 4 mV and about
600 MHz at 4.5 mV, where the plan saw 512 MHz at 3.65 mV and 578 MHz at 4.62 mV without
wiring.

The chosen point
~~~~~~~~~~~~~~~~

The best trial, steering-seed4 trial 75, is written into the schematics by ``python3 -m
sizing write --study steering-seed4``, and each schematic and ``benches/references.spice``
names it in a ``* sizes:`` line.

===============================  ======================  ======================
part                             first sizing            chosen (trial 75)
===============================  ======================  ======================
pairs                            60/0.5 um, 6 fingers    210/0.55 um, 20 fingers
MB                               80/0.6 um, 8 fingers    208/0.8 um, 26 fingers
MB's reference MBR               5/0.6 um                13.28/0.8 um, 2 fingers
MC                               16/0.15 um, 4 fingers   18/0.14 um, 3 fingers
loads (rppd)                     2/12 um                 3.5/20 um
string segments (rppd)           2.8/16 um               5.8/13 um
M1 of rgc_source                 390/1.2 um, 39 fingers  421.2/1.2 um, 39 fingers
M1 of rgc_source_dummy           388.44/1.2 um           418.86/1.2 um (ratio 0.994)
replica resistor RREP            1/27 um                 1/28 um
tap capacitors CT1, CT3          0.2/5 um                2.64/5 um
boosters MBOP, MBON              16/0.13 um, 4 fingers   24/0.2 um, 6 fingers
booster sinks MBSP, MBSN         24/4 um (24 uA)         30/4 um (30 uA)
VREFN, VREFP                     0.6 V, 1.14 V           0.63 V, 1.175 V
===============================  ======================  ======================

The study's area estimate of the chosen point is 17,156 um2 against the 20,000 um2 limit:
the generators draw the two pairs at 1,277 um2, the two tails at 4,695 um2, the dummy at
2,342 um2 and the string at 736 um2; the folder's own MOS devices are estimated at 4,143
um2 (2.94 um2 drawn per um2 of gate, the factor of the trial's drawn pairs and tails), its
rppd at 752 um2 (2.44, the string's factor) and its MIM plates at 578 um2, and the wiring
share adds 2,632 um2.

Figures of the chosen point on the schematic, without wiring, from ``signoff run
signoff/folder.toml -j 8`` on commit b681047 (``build/signoff/folder/spec/values.csv``);
the crossing errors are over 30 mismatch samples at every corner:

==============  ===============  ===============  ==========  =======  =========  ========  =============
corner          crossing error   crossing error   crossing    swing    bandwidth  supply    tail
                T1 (mV)          T3 (mV)          error (mV)  (mV)     (MHz)      (mA)      headroom (mV)
==============  ===============  ===============  ==========  =======  =========  ========  =============
typical         -4.64 .. +3.76   -3.38 .. +4.59   4.11        199.5    776.9      1.402     298.9
slow_cold       -4.21 .. +3.40   -3.06 .. +4.16   3.78        211.3    827.0      1.351     208.7
slow_hot        -5.13 .. +4.67   -4.28 .. +5.04   4.63        195.9    636.9      1.369     304.9
fast_cold       -4.17 .. +3.34   -2.95 .. +4.11   3.71        190.1    892.9      1.450     311.8
fast_hot        -5.24 .. +4.78   -4.29 .. +5.09   4.63        172.2    673.5      1.446     408.2
slow_fast_cold  -4.32 .. +3.51   -3.13 .. +4.24   3.81        174.3    892.8      1.416     258.1
fast_slow_hot   -4.90 .. +4.49   -4.10 .. +4.85   4.45        210.6    643.7      1.397     357.1
limit           -4 .. 4          -4 .. 4          at most 4   >= 100   >= 600     <= 1.5    >= 150
==============  ===============  ===============  ==========  =======  =========  ========  =============

==============  =======  =======  =========  =========  =========  =======  ==========  ==========
corner          settle   level    power-up   booster    servo      shift    regulation  position
                (ns)     (mV)     (mV)       PM (deg)   PM (deg)   (uA)     (uA)        error (mV)
==============  =======  =======  =========  =========  =========  =======  ==========  ==========
typical         1.97     -2.72    2.75       71.6       69.2       4.08     62.2        0.62
slow_cold       1.81     -2.40    2.42       66.8       60.4       5.13     59.6        0.57
slow_hot        2.35     -2.73    2.78       75.6       72.1       2.88     59.8        0.46
fast_cold       1.74     -2.38    2.40       70.6       67.7       4.76     64.1        0.56
fast_hot        2.34     -2.29    2.36       82.9       77.1       2.02     62.2        0.40
slow_fast_cold  1.73     -2.42    2.44       70.0       66.7       5.40     63.4        0.57
fast_slow_hot   2.37     -2.50    2.55       75.4       73.1       2.35     60.4        0.41
limit           <= 2     +-5      <= 5       >= 45      >= 45      >= 0.5   <= 60       <= 4
==============  =======  =======  =========  =========  =========  =======  ==========  ==========

The tail rows, measured on rgc_source and on the dummy after extraction, worst over the corners
(tail_mismatch is dummy_mismatch for the dummy, a tail against the dummy on one IBIAS):

======================  ==============================  ==============================  ============
row                     rgc_source                      rgc_source_dummy                limit
======================  ==============================  ==============================  ============
rgc_rout                2.11 MOhm (slow_hot)            2.14 MOhm (slow_hot)            >= 2 MOhm
x_shift                 0.317 mV (slow_hot)             0.315 mV (slow_hot)             <= 10 mV
rgc_overshoot           3.19 % (slow_cold)              3.2 % (slow_cold)               <= 10 %
rgc_phase_margin        53.1 deg (fast_hot)             53.1 deg (fast_hot)             >= 45 deg
rgc_cascode_current     1.53 uA (fast_hot sample 17)    1.72 uA (fast_hot sample 28)    >= 1 uA
rgc_amplifier_current   16.2 uA (typical)               16.2 uA (typical)               <= 20 uA
rgc_startup             0.000265 % (fast_hot)           0.000333 % (fast_cold)          <= 1 %
tail_mismatch           0.819 % (slow_fast_cold)        0.744 % (slow_fast_cold)        <= 0.77 %
======================  ==============================  ==============================  ============

Against the gate, with 10 % margin, the chosen point misses the signed crossing errors
(-5.24 to +5.09 mV at 3 sigma at fast_hot, against -3.6 to +3.6 mV), the absolute crossing
error (4.63 mV), readout_settle (2.37 ns at fast_slow_hot against 2 ns, so it misses the
row itself), readout_current (64.1 uA at fast_cold against 60 uA, the row itself), the
supply current (1.45 mA, 3.3 % under the limit) and, with the estimated wiring, the
bandwidth (587 MHz at slow_hot in the trial; 637 MHz on the schematic without wiring). The
tail's mismatch rows, which no trial judges, miss too: with M1 at 10.8 um fingers the
sigma of the difference of two tails is 0.82 % at slow_fast_cold against 0.77 %, and 0.49 %
at fast_hot against 0.44 %. The trials ran the rout bench when M1 moved, but not the
30-sample tail_match bench, so the study could not see it; that is a gap of the study,
recorded here and in the pending list. In the same way the trials ran the rout bench at
fast_hot and fast_slow_hot, as the plan asks, where it reads 2.26 MOhm, while the lowest
rout now lies at slow_hot, 2.11 MOhm, 5.5 % over its limit. The tail headroom is now met
(208.7 mV at slow_cold), because VREFN rose to 0.63 V. The study's tail lever, M1's
finger width, has a cost that no trial sees either: rgc_source's generator keeps M0 and M1
on one centroid only with equal fingers, and at 10.8 um against M0's 10 um they are drawn
11.6 um apart (``doc/primitives.rst``).

The readout at VIN = VREFP from the folder_op bench (``signoff sim signoff/folder.toml
folder_op --schematic`` on commit b681047; design review DR11 and DR12):

==============  ========  ==========  ========  ========  ==========  ==========
corner          MB Vds    MB Vdsat    MB gds    MC gm     fold low    top pair
                (mV)      (mV)        (uS)      (uS)      (V)         Vds (mV)
==============  ========  ==========  ========  ========  ==========  ==========
typical         225.2     209.8       263       1733      0.975       148.1
slow_cold       228.1     178.3       202       1951      0.972       220.2
slow_hot        252.2     253.1       255       1491      0.948       108.4
fast_cold       203.7     180.1       293       1956      0.996       164.9
fast_hot        220.9     250.4       418       1450      0.979       68.5
slow_fast_cold  197.4     179.0       311       1998      1.003       229.2
fast_slow_hot   258.2     253.3       239       1445      0.942       57.0
==============  ========  ==========  ========  ========  ==========  ==========

MB now runs at or above its Vdsat at five corners, and its conductance is 12 to 29 % of
MC's transconductance. With VREFP at 1.175 V the top pair's VIN-side device keeps only 57
to 68 mV at the hot fast-PMOS corners at the very top of the range, yet the smallest swing
is still 172 mV.

The sigma of each matched group at fast_hot, the corner of the largest crossing error,
from the study's estimate (trial 75, with wiring; the larger of the two crossings):

=========  ==========
group      sigma (mV)
=========  ==========
MB         1.02
boosters   0.62
pairs      0.55
loads      0.44
MC         0.40
dummy      0.38
tails      0.35
shifts     0.23
string     0.21
servo      0.00
=========  ==========

The crossing's sigma is 1.47 mV at fast_hot, and MB is the largest term. On the committed
schematic (no wiring) the estimate gives 1.256 and 1.207 mV at typical and 1.471 and
1.465 mV at fast_hot for the crossings of T1 and T3, and 30 fixed-seed mismatch samples of
the whole folder give 1.401, 1.329, 1.671 and 1.563 mV: ratios of 1.07 to 1.14, inside the
spread of 30 samples (``tests/test_sizing_study.py``). All four ratios lie above 1, so the
estimate may read about 10 % low, which the study's trials carry into their crossing
figures; the devices that it leaves out (the bias section and the replica, common to both
sides) are one candidate. At slow_hot the
folding node FP of the chosen point (with wiring) carries 789 fF, and it presents 2.13 mS
with the gates of MC held at ac ground by 1 F each, which is MC alone reading it (a pole of
430 MHz), and 13.9 mS with the regulation working, both at the first crossing
(``sizing.evaluate.fold_node``, an ac current into FP; the conductance at 1 MHz, the
capacitance from the susceptance at 50 MHz).

Since no sizing of this topology meets every row, the rows that miss stay on the pending
list with the chosen point's figures, and the folder is laid out at this point all the
same (the layout issue). A change of readout is for a review of its own.

Run times
---------

Wall time measured with ``time`` on this project's development machine (8 cores visible
to ``nproc``).

.. list-table::
   :header-rows: 1

   * - date
     - run
     - wall time
   * - 2026-12-20
     - ``make test``: unit tests, guard-ring check and ``signoff run signoff/folder.toml`` on four cells and one fault
     - 14.9 s
   * - 2026-12-20
     - ``signoff run signoff/folder.toml`` alone: five cells, the rout and step benches at 7 corners, one fault (commit d014a73)
     - 28.7 s
   * - 2026-12-20
     - ``signoff run signoff/folder.toml`` alone: six cells, the folder's dc (7 corners, 210 mismatch runs, 1.08 V) and ac benches on its schematic, rout and step, two faults (commit e1bce7e)
     - 105.2 s
   * - 2026-12-20
     - ``signoff run signoff/folder.toml`` alone: six cells, the folder's dc and ac benches on its schematic, rout and step after extraction, five faults (commit 9de676b)
     - 116.8 s
   * - 2026-12-20
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone: install, unit tests, guard-ring check and the sign-off run (commit 4b887c4)
     - 93.3 s
   * - 2026-12-21
     - ``signoff run signoff/folder.toml -j 6`` alone: six cells, the folder's dc (210 mismatch runs) and ac benches on its schematic, rout, step and rgc_op after extraction, 60 mismatch runs of rgc_op, 30 of tail_match at typical, six faults (commit e7501ff)
     - 234.3 s
   * - 2026-12-21
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone: install, unit tests, guard-ring check and the sign-off run (commit 015ae76)
     - 241.9 s
   * - 2026-12-21
     - ``signoff sim signoff/folder.toml settle --schematic -j 3``: two steps of VIN at each of 7 corners, on the folder before its regulation (commit a9ffbb0)
     - 55.3 s
   * - 2026-12-21
     - ``signoff sim signoff/folder.toml powerup --schematic -j 3``: a power-up of 20 us at each of 7 corners, on the folder before its regulation (commit a9ffbb0)
     - 35.2 s
   * - 2026-12-21
     - ``signoff sim signoff/folder.toml dc ac folder_op settle powerup readout --schematic -j 5``: the regulated folder at 7 corners with 210 mismatch runs of dc (commit a97f1a4)
     - 193.0 s
   * - 2026-12-21
     - the same without the readout bench on the folder without regulation (``-D folder_schematic=build/unregulated/folder.spice``, commit a97f1a4)
     - 166.2 s
   * - 2026-12-21
     - ``signoff run signoff/folder.toml -j 8`` alone: six cells, the regulated folder's dc (210 mismatch runs), ac, settle, powerup and readout benches on its schematic, rout, step and rgc_op after extraction, seven faults (commit 6673522)
     - 237.0 s
   * - 2026-12-21
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone: install, 380 unit tests, guard-ring check and the sign-off run with seven faults (commit 1370535)
     - 345.4 s
   * - 2026-12-21
     - ``python3 -m sizing run``, four attempts of 80, 70, 70 and 80 trials, up to three side by side with 8 ngspice runs each (journal times from 02:57 to 05:16)
     - 2 h 19 min (28 s a trial)
   * - 2026-12-21
     - ``signoff run signoff/folder.toml -j 8`` on commit b681047: seven cells with rgc_source_dummy and its rows, the folder's schematic at the chosen point, seven faults. The faults check took 2532 s, most of it signoff's own clean run of the whole specification at one job, which it made because the run's pending list still held the rows of the first sizing. The frontier checks and unit tests ran beside it for part of the time, and ``build/`` held 6.6 GB of study trials, which signoff copies for each fault
     - 2831.6 s
   * - 2026-12-21
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone: install, 429 unit tests (3 listed misses) with the study's CI form and its 30-sample comparison, guard-ring check and the sign-off run with seven faults (faults check 26 s; commit 1105af2)
     - 452.6 s
   * - 2026-12-21
     - ``signoff run signoff/folder.toml -j 6`` alone on commit f4b5f47: seven cells, the folder's schematic at the chosen point, seven faults
     - 423.8 s
   * - 2026-12-21
     - ``signoff sim signoff/folder.toml dc ac settle readout powerup folder_op --schematic -j 3`` on commit 88edeab (the matched pairs in even finger counts), 210 mismatch runs of dc
     - 319.5 s
   * - 2026-12-21
     - ``signoff run signoff/folder.toml -j 7`` alone on commit 060f4ea: seventeen cells with the ten matched groups, seven faults (drc, lvs and pex 14 s, spec 325 s, faults 27 s)
     - 353.2 s
   * - 2026-12-21
     - ``HOME=$(mktemp -d) CI=true bash .ci/run`` on a clean clone: install, 633 unit tests, guard-ring check over seventeen cells and the sign-off run with seven faults (commit f622112), while other runs shared the machine
     - 586.3 s
