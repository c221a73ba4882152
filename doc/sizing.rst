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
--------------------------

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
     - ``signoff sim signoff/folder.toml settle --schematic -j 3``: two steps of VIN at each of 7 corners
     - 55.3 s
   * - 2026-12-21
     - ``signoff sim signoff/folder.toml powerup --schematic -j 3``: a power-up of 20 us at each of 7 corners
     - 35.2 s
