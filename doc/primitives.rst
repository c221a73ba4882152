Primitives
==========

Every primitive is a Python function that takes a klayout.db ``Layout`` and its
parameters and returns a new cell with its ports labelled on metal. Devices come only
from the kit's SG13_dev PCells, and rule values are read from the kit's technology file
(``sg13g2_tech.json``). Lengths are in micrometres.

A signed-off instance of a primitive is built from its schematic in ``cells/``, which
holds its sizes::

    python3 -m autra.build CELL build/gds/CELL.gds

Rows
----

The MOS primitives are drawn by ``autra/rows.py``. A row is a sequence of units, each
one device's share of the row in one or more fingers of equal width and length. Every
finger is a single-finger PCell, and fingers that share a strip are placed so that the
strip of one lies exactly on that of the next. Each unit is turned, source or drain
first, so that its end strips meet those of its neighbours on the same net where it can.
Two neighbours of one model and finger width whose facing strips carry one net abut on a
single strip, and elsewhere the diffusion breaks with the least Activ space. Of two
orders with as many breaks, the one that leaves no lone drain strip at the end of a
diffusion is taken. A unit can also be given a fixed turn, which the row keeps. A space
in a row breaks the diffusion and moves the units after it on by its width.

A dummy finger closes each end of a row on the end strip. Its gate and its outer strip
are joined to that strip on Metal1, on the side away from the gates, so all three of its
terminals are one net and LVS drops it as a shorted device. A dummy is as long as the
finger beside it, but at most 1 um. A row can name the nets it should end on, and it then
takes an extra break where that keeps its dummies off every other net.

The units of a row stand on one edge, the row's base, and their gates leave on the other side to Metal2
gate tracks (0.3 um on a 0.51 um pitch), one for each gate net. Two rows whose gates face
each other share their farthest track where they name the same net there and their gate
contacts on it either coincide or clear each other. The other gates of both rows must
end a poly space short of the shared landings. A gate on a nearer track always does, and
a dummy does unless the shared track is its row's only one. Source and drain tracks
(Metal2, 0.5 um on a 0.8 um pitch) run across the channel when all of them fit within
the widest finger of the row, and the strips of narrower fingers reach up to them. When
they do not fit, they run beside the row on the side away from the gates, the first of
them a row space below the base. A dummy's tie passes under them on Metal1.

A centred row stands each finger on the row's middle line instead of on its base, so
that two devices of unequal finger widths share a centroid in y. rgc_source draws its
mirror so (see rgc_source). Where a finger is so narrow that the PCell's strips stop
short of its diffusion (below 0.3 um), a dummy's tie reaches up into them.

Vertical Metal3 straps join the tracks of a net across rows, and each track runs from its
leftmost to its rightmost connection. A generator can place its straps itself, or take
for each the stretch of x where it adds the least track (``nearest_reach``) and let
``legalize`` move it from there as little as the straps placed before it allow. Straps of
two nets that overlap in height keep their centres a strap width plus the larger of their
spaces apart.

The class ``Block`` composes five parts, each with one job: ``Spacing`` (the spacing
figures taken from the kit's rules), ``Arranger`` (the PCell cache, the order and turn of
the units along x and the heights of the tracks), ``Stacker`` (rows in a column, and the
gate track that two facing rows share), ``Painter`` (fingers, gates, strips, dummy ties
and the pSD box) and ``Wiring`` (tracks and Metal3 straps). When ``Block`` was split so,
the seven cells then signed off (source_pair and its two size variants, guard_ring,
rgc_source, rgc_source_dummy and resistor_string) were built before and after the change
with ``make layouts`` and compared with ``python3 checks/same_layout.py BEFORE.gds
AFTER.gds``, which compares shapes on every layer, texts, cells and instances with
klayout.db's ``LayoutDiff``. Each printed ``same`` (commit 39169b0 against 88edeab).

source_pair
-----------

A common-centroid NMOS source-coupled pair on ``sg13_lv_nmos``. Each device is split
into single-finger units in two rows. The upper row runs A B B A A B ... and the lower
row is its complement, so both devices share one centroid in both directions. The units
are turned alternately (DA|S, S|DB, DB|S, S|DA ...), so each row is one diffusion in
which every strip between two fingers is shared, and a dummy closes each end of each row
on its end drain strip. Sources and drains are strapped by three Metal2 tracks across the channel in
the order DA, S, DB (mirrored in the upper row), so each drain track has the source track
as its only neighbour. The rows face each other across four gate tracks. The lower row
reaches GA first and the upper row GB, so each device has half of its fingers on the near
track. Metal3 straps, mirrored about the centre line, join the rows. A p+ guard ring
encloses the pair and carries the body.

.. image:: source_pair.png
   :alt: layout of source_pair, 60/0.5 um per device in 6 fingers

The picture is made by ``klayout -zz -r doc/layout_png.py -rd gds=build/gds/source_pair.gds -rd png=doc/source_pair.png``
on commit 776e1dc.

========  =======  ===============================================
port      layer    net
========  =======  ===============================================
DA, DB    Metal3   drains of A and B
GA, GB    Metal3   gates of A and B
S         Metal3   common source
B         Metal1   body, the guard ring
========  =======  ===============================================

============  ===========  =====================================================================
parameter     default      rule
============  ===========  =====================================================================
w             schematic    width per device; w / fingers is a multiple of 10 nm and at least 2.1 um
l             schematic    channel length, at least 0.13 um, a multiple of 10 nm
fingers       schematic    fingers per device, even, at least 2
ring_width    0.30         width of the ring's tap, at least one contact and its enclosure
ring_space    1.0          clearance inside the ring, at least twice the pSD enclosure (0.36)
============  ===========  =====================================================================

The finger width must take the three Metal2 tracks (0.5 um, on a 0.8 um pitch) across
the channel, so it is at least 2.1 um. A parameter that cannot be drawn raises
``ParameterError`` naming the parameter and the reason.

Signed-off sizes, with the areas printed by ``signoff run signoff/folder.toml -j 7`` (the
figures line of the run on commit 060f4ea). source_pair has the sizing study's sizes.

=========================  =====================  ========  ===========
cell                       per device             fingers   area (um2)
=========================  =====================  ========  ===========
source_pair                210 / 0.55 um          20        638.54
source_pair_w20_l1         20 / 1 um              4         183.72
source_pair_w120_l0p5      120 / 0.5 um           12        403.83
=========================  =====================  ========  ===========

guard_ring
----------

``add_ring`` draws a closed ring of tap diffusion around a given box into a cell: p+ tap
(Activ under pSD) on the substrate, or n+ tap with NWell over the ring and all it
encloses. Metal1 runs over the whole ring, one row of contacts joins the two, and a
label on Metal1 names the net. ``guard_ring`` returns a cell with one ring around an
empty box.

===========  =======  =========================================================
parameter    default  rule
===========  =======  =========================================================
kind         p        ``p`` (p+ tap on the substrate) or ``n`` (n+ tap in NWell)
net          B        the label on the ring's Metal1
width        0.30     at least Cnt.a plus twice Cnt.c
===========  =======  =========================================================

The signed-off cell ``guard_ring`` is a p+ ring around one ``sg13_lv_nmos`` of
2/0.5 um, with ports D, G, S and B (the ring). The device's body reaches B only through
the substrate and the ring, so LVS of the cell shows that the ring ties what it
encloses. Its area in the same run is 23.10 um2.

rgc_source
----------

The regulated-cascode tail of every pair of the folding amplifier and of its dummy
source. M1 is mirrored from IBIAS through M0 and runs in weak inversion, M2 cascodes it,
and an error amplifier holds node X, the drain of M1, at the reference VX by driving the
gate of M2. The amplifier is a folded cascode: PMOS inputs MP1 (gate X) and MP2 (gate VX)
fold into NMOS cascodes MNC1 and MNC2 over the sinks MN1 and MN2, and a long PMOS mirror
MPL1/MPL2 loads them. Its output G2 sits about one Vgs of M2 above X, so the inputs run
in weak inversion with their drains held well below their sources (design review DR8).
MN5, MP5 and MP7 bias the amplifier from IBIAS, and MN7 stacked on MN8 sets the cascode
gate VNC. The two diodes have temperature slopes of opposite sign, which keeps F1 between
0.32 and 0.38 V at every corner, above the sinks' Vdsat and below the inputs' limit.

The amplifier and its bias draw 16.2 uA at typical, a quarter of the first tail's 66 uA.
At that current the loop's second pole, set by F1, lies near the unity-gain frequency,
so the loop is shaped by two gate capacitors. MCC on G2 sets the unity-gain frequency
(75 to 115 MHz) and with it the output impedance at 1 MHz. MCS on CS holds the inputs'
common source at high frequency, so near unity gain MP1 alone drives F1 with its full
transconductance and the phase lag of the mirror's pole-zero pair drops out. M2 is short
and narrow, because its gate loads G2 and its drain loads the output. A wider M2 gains
little rout and raises the tail's output admittance near the folder's bandwidth: on the
folder's schematic (``signoff sim signoff/folder.toml ac --schematic``), an M2 of 10 um
gives 545 MHz at fast_slow_hot against 523 MHz with 14 um.

In the block, the IBIAS ports of all tails are joined and fed with one current each, so
the M0 fingers of all tails form one reference and the gates of every M1 are one net.

.. image:: rgc_source.png
   :alt: layout of rgc_source

==========  =========  ==========================================================
port        layer      function
==========  =========  ==========================================================
OUT         Metal3     tail current output, drain of M2
VX          Metal3     reference for node X, a gate input
IBIAS       Metal3     bias current input, 10 uA, gate and drain of M0
VDD         Metal3     supply of the amplifier and its bias, and the n+ ring
VSS         Metal3     ground, and the p+ ring around the cell
X           Metal3     label only, for probing the drain of M1
==========  =========  ==========================================================

==========  ======================  ==================================
device      W / L (um), fingers     role
==========  ======================  ==================================
M0          30 / 1.2, 3             reference diode, 10 uA
M1          390 / 1.2, 39           current device, 13 times M0
M2          10 / 0.16, 2            cascode
MP1, MP2    24 / 0.5, 4             amplifier inputs
MPT         16 / 1, 2               input tail
MN1, MN2    26 / 1.6, 4             folding sinks
MNC1, MNC2  2.3 / 1, 1              folding cascodes
MPL1, MPL2  4.8 / 9, 2              load mirror
MN5         3.8 / 1.2, 1            tail bias
MP5         2 / 1, 1                tail bias
MP7         2 / 1, 1                cascode bias
MN7         0.5 / 2.4, 1            cascode bias, upper diode
MN8         3 / 1.2, 1              cascode bias, lower diode
MCC         1.8 / 1.6, 1            gate capacitor on G2
MCS         5.4 / 2, 1              gate capacitor on CS
==========  ======================  ==================================

The summed gate area is 746.8 um2, against 1,033.4 um2 in the first tail. M0 and M1 are
unchanged (504 um2 of it).

Every device is drawn on the shared rows, and all nine rows stand in one column. The
mirror takes the three rows at the bottom. Each holds 13 fingers of M1 and one of M0 on
one gate net (IBIAS) and one source net (VSS). Because every row holds M0 and M1 in the
same ratio, no shift of a row moves their centroids apart. M0 is therefore placed in each
row where the centroids come closest, and a space beside M0 takes up the rest. Where M0
and M1 have fingers of one width, each row is one diffusion but for the break where the
lone drain strip of M0 meets that of M1. The sizing study widened M1's fingers to 10.8 um
(10.74 um in the dummy) against M0's 10 um, and fingers of unequal widths share no strip,
so M0 then stands on a diffusion of its own in the middle of each row, with M1 on either
side, and the space (0.61 um at the chosen sizes) is shared equally by the three rows.
The mirror's rows are centred rows, each finger standing on the row's middle line, and
the three rows stand at one pitch, so M0 and M1 share their centroid in y too. At the
chosen sizes the two centroids lie 0.5 nm apart in x and coincide in y.

The other way to one centroid, M1's finger count as the study's lever at M0's finger
width, was not taken, because the dummy source must sink 0.6 % less than a tail
(10.74 um against 10.8 um), and one finger of 39 is a step of 2.6 %.

The NMOS of the amplifier stand in two rows above the mirror, which face each other and
share the IBIAS gate track. The sinks are crossed over them, MN1 MN1 .. MN2 MN2 in the
upper row over MN2 MN2 .. MN1 MN1 in the lower, so the two fingers of each half share
their drain and each half ends on VSS. The cascodes MNC1 and MNC2 stand between the
halves of the upper row, their sources F1 and F2 facing each other and their drains G2
and D2 outward, and M2 and MCC stand between the halves of the lower row. The narrower
of the two middles is padded, so that both rows space their halves alike and the sinks
share a centroid. MN5 and MN8 end the upper row and MN7 the lower.

The PMOS stand in NWell inside an n+ ring. Next to the ring the load mirror is crossed
over two rows, MPL1 MPL2 over MPL2 MPL1, which share their D2 gate track. Each of these
rows breaks between its two fingers, so that both of its ends lie on VDD. Above them the
inputs are crossed over two rows on their common source, MP1 MP1 MP2 MP2 over MP2 MP2 MP1
MP1, with MP5 and MCS in the lower row and MP7 and MPT in the upper. The two input rows
stand base to base, so their source and drain tracks meet in the middle of the pair.

Every amplifier row is centred between the centroids of its crossed pair, so the sinks,
the cascodes, the loads and the inputs lie on one vertical axis. F1 and F2 each run up
that axis in one Metal3 strap from the lower sinks to the inputs, and G2 and D2 from the
cascodes to the loads, and no track or strap of these nets reaches the mirror. Every row
ends on VDD or VSS but the lower amplifier row, which MN7 ends on VNC, so no dummy stands
on F1, F2, G2, D2 or CS.

Each net has one Metal3 strap, placed where it adds the least Metal2 track. The straps of
F1 and F2 and those of G2 and D2 are mirrored about the axis, and the straps of F1, F2,
G2, D2 and CS keep 1 um from any other strap. A p+ ring tied to VSS encloses the cell.
Where an NMOS gate would lie more than 20 um (LU.b) from it, p+ tap bars cross the ring,
first between the upper mirror rows, then above the mirror and then below the NWell, as
many as needed. At the present sizes no bar is needed.

Sizes are read from ``cells/rgc_source.spice``. A finger width off the 10 nm grid, a
missing or unknown device, crossed pairs (MN1/MN2, MP1/MP2, MPL1/MPL2) of unequal finger
counts, or an M1 of fewer than two fingers raise ``ParameterError`` naming the device's
parameter.

The folder's dummy source, ``rgc_source_dummy``, is drawn by the same generator from
``cells/rgc_source_dummy.spice``: the same devices, with the fingers of M1 narrower by the
sizing study's ratio (0.994 at the chosen point), so that it sinks slightly less than a
tail. It is a signed-off cell with its own tail rows (dummy_rout, dummy_phase_margin,
dummy_mismatch and the rest in ``signoff/folder.toml``).


The picture is made by ``klayout -zz -r doc/layout_png.py -rd gds=build/gds/rgc_source.gds -rd png=doc/rgc_source.png``
on commit e7501ff.

F1 and F2 set the second pole of the loop and G2 is its dominant node, so their wiring is
kept short. The wiring capacitance of each net below is the sum of the Cw capacitors that
touch it in ``build/extracted/rgc_source.spice``, written by ``signoff extract
signoff/folder.toml rgc_source`` on commit e7501ff.

=====  ===========
net    wiring (fF)
=====  ===========
F1     10.5
F2     10.6
G2     8.7
D2     17.5
CS     11.7
X      57.5
VNC    17.5
=====  ===========

Most of D2 is the gate of the load mirror. The extraction counts poly over NWell as
wiring, gate area included, so the 86.4 um2 of MPL1 and MPL2 alone give 7.6 fF at
87 aF/um2. A copy of the layout without any Metal2 or Metal3 on D2, put through the same
Magic extraction, still gives D2 14.9 fF.

Figures after extraction at every corner, from ``signoff run signoff/folder.toml -j 6``
on commit e7501ff (``build/signoff/folder/spec/values.csv``), beside those of the first
tail. The first tail's rout, x_shift and overshoot come from the run on commit 9de676b;
its phase margin comes from ``signoff sim signoff/folder.toml rgc_op`` with the rgc_op
bench of commit 79b0bd1 on the first tail's layout (commit 1e08454). The rgc_op bench cuts
the loop at the gate of M2 (``python3 -m autra.loop``), the rout bench sweeps the output
from V(X) + 0.15 V to 1.0 V, and the step bench steps the gate of a 60/0.5 um pair
device above the tail by 50 mV with 150 fF on the tail node.

==============  ===============  ===============  ===============  ===============
corner          rout (MOhm)      x_shift (mV)     overshoot (%)    phase margin
                lean / first     lean / first     lean / first     (deg), lean /
                                                                   first
==============  ===============  ===============  ===============  ===============
typical         4.39 / 3.88      0.14 / 0.14      2.95 / 3.58      55.9 / 46.3
slow_cold       4.75 / 4.49      0.16 / 0.08      3.29 / 4.02      60.4 / 45.8
slow_hot        2.58 / 2.76      0.29 / 0.27      2.88 / 3.59      57.6 / 49.0
fast_cold       5.47 / 4.56      0.09 / 0.09      2.92 / 3.54      55.1 / 43.3
fast_hot        2.61 / 2.53      0.20 / 0.28      2.63 / 3.12      52.9 / 47.6
slow_fast_cold  5.33 / 4.54      0.12 / 0.08      3.15 / 3.90      56.4 / 42.3
fast_slow_hot   2.99 / 2.75      0.20 / 0.27      2.64 / 3.19      54.9 / 49.7
limit           at least 2       at most 10       at most 10       at least 45
==============  ===============  ===============  ===============  ===============

The phase margin is also printed with the bench's unity-gain frequency and DC loop gain
(75 to 115 MHz and 41 to 50 dB). It is compared with the closed loop's ringing after a
current step into X at typical on the schematic (``tests/test_loop.py``), which must
agree within 6 degrees. On the lean tail the cut gives 55.4 degrees and the decay of the
ringing 56.1 degrees; on the first tail the two gave 49.8 and 48.6 degrees.

The rgc_op bench also prints the operating point at the low end of the rout sweep, where
M2 has 150 mV across it. Saturation margins (Vds - Vdsat in mV, magnitudes for the PMOS)
and currents there, after extraction, from the same run:

==============  ======  ======  ======  ======  ======  ======  =========  =========
corner          M1      M2      MP1     MN1     MNC1    G2 (V)  amplifier  cascode
                                                                (uA)       (uA)
==============  ======  ======  ======  ======  ======  ======  =========  =========
typical         55.0    -26.6   173.6   224.7   255.8   0.730   16.17      2.67
slow_cold       94.6    -0.5    242.4   282.8   334.6   0.822   15.43      3.52
slow_hot        39.6    -57.7   118.9   213.2   232.1   0.770   17.14      2.63
fast_cold       60.4    -8.0    192.7   223.1   260.1   0.684   15.50      2.62
fast_hot        4.3     -66.8   59.0    163.0   142.6   0.626   17.96      2.03
slow_fast_cold  60.7    -2.2    164.7   270.2   284.3   0.759   15.56      3.26
fast_slow_hot   39.3    -66.6   144.5   169.7   202.4   0.694   17.45      2.20
==============  ======  ======  ======  ======  ======  ======  =========  =========

Every amplifier device is saturated at every corner. The least cascode current over 30
mismatch samples is 1.74 uA at fast_hot and 2.90 uA at slow_fast_cold (row
rgc_cascode_current, at least 1 uA), and in those samples the least margin of MP1 is
36 mV, at fast_hot (``signoff sim signoff/folder.toml rgc_op --corner fast_hot``). M2 is
below the model's Vdsat at the low end of the sweep, because at 125 C even a
weak-inversion device needs about 4 kT/q (137 mV); the loop makes up for it, and the rout
figures include that point. The tail current is 113 to 139 uA over the corners after
extraction (step bench), 124 uA at typical, because M1 sees a lower drain voltage than
M0. After a ramp of VDD and the bias currents from every node at 0 V, the tail current
10 us later lies within 0.0005 % of its operating point at every corner (row
rgc_startup).

Two tails on one IBIAS, as the folder's tails are, differ in current only through M1 and
their amplifiers, because their M0 fingers form one reference. The tail_match bench
prints that difference in percent of one tail's current. Sigma over 30 fixed-seed
samples after extraction, from ``signoff sim signoff/folder.toml tail_match --samples
30`` (the first tail on its layout of commit 1e08454, the lean one on commit e7501ff):

==============  ======  ======
corner          lean    first
==============  ======  ======
typical         0.463   0.599
slow_cold       0.587   0.764
slow_hot        0.354   0.443
fast_cold       0.575   0.760
fast_hot        0.360   0.441
slow_fast_cold  0.586   0.765
fast_slow_hot   0.346   0.439
==============  ======  ======

The first tail's figure at fast_hot was measured before the redesign, 0.441 % after
extraction and 0.309 % on its schematic (``--schematic``, the same 30 seeds). The 30
samples read lower for the lean tail at every corner, but that is their draw.
Extraction splits each device into fingers, and the number and order of the fingers
decide which random values fall on M1. On the schematics at fast_hot, the same 400 seeds
give 0.510 % for the lean tail and 0.479 % for the first. M1 is the same in both, and the
lean amplifier's offset adds 0.22 % against the first one's 0.17 % (400 samples with the
mismatch of M0, M1 and M2 turned off through the kit's mm_ok). Its inputs (0.14 %) and
its sinks (0.17 %, 300 samples each) share that part. Larger inputs cost phase margin and
larger sinks cost current within the 20 uA budget, so the lean tail is about 6 % worse
than the first in truth, which 30 samples cannot resolve. The rows tail_mismatch (every
corner) and tail_mismatch_fast_hot hold it to the first tail's figures after extraction
(at most 0.77 % and 0.44 %).

The cell's area in ``signoff run signoff/folder.toml -j 6`` on commit e7501ff is
2292.7 um2, 3.07 um2 for each um2 of gate (746.8 um2), against 5435.2 um2 and 5.26 for
the first tail. A ``[[goal]]`` in ``signoff/folder.toml`` holds it to 2,500 um2.

The tables above were measured with M1 at 10 um fingers. The sizing study's point widens
them to 10.8 um (10.74 um in the dummy), and the mirror was then redrawn on one centroid.
The tail rows after extraction at the study's sizes, before the redrawn mirror
(``signoff run signoff/folder.toml -j 6`` on f4b5f47, whose mirror is that of 70735c9)
and after it (``signoff run signoff/folder.toml -j 7`` on 060f4ea):

.. list-table::
   :header-rows: 1

   * - corner
     - rout (MOhm)
     - x_shift (mV)
     - overshoot (%)
     - phase margin (deg)
     - tail_mismatch (%)
   * - typical
     - 3.833 / 3.825
     - 0.144 / 0.144
     - 2.831 / 2.832
     - 56.24 / 56.24
     - 0.648 / 0.722
   * - slow_cold
     - 3.993 / 3.981
     - 0.175 / 0.175
     - 3.190 / 3.191
     - 61.17 / 61.17
     - 0.818 / 0.897
   * - slow_hot
     - 2.107 / 2.107
     - 0.317 / 0.317
     - 2.800 / 2.801
     - 58.28 / 58.27
     - 0.490 / 0.558
   * - fast_cold
     - 4.818 / 4.801
     - 0.093 / 0.093
     - 2.783 / 2.784
     - 55.48 / 55.48
     - 0.809 / 0.889
   * - fast_hot
     - 2.244 / 2.243
     - 0.205 / 0.205
     - 2.540 / 2.541
     - 53.15 / 53.13
     - 0.491 / 0.570
   * - slow_fast_cold
     - 4.650 / 4.634
     - 0.121 / 0.121
     - 3.012 / 3.013
     - 56.91 / 56.91
     - 0.819 / 0.897
   * - fast_slow_hot
     - 2.581 / 2.580
     - 0.202 / 0.202
     - 2.562 / 2.563
     - 55.13 / 55.12
     - 0.482 / 0.550
   * - limit
     - at least 2
     - at most 10
     - at most 10
     - at least 45
     - at most 0.77

The dummy's rows moved as little: dummy_rout 2.140 to 2.140 MOhm at slow_hot,
dummy_x_shift 0.315 mV, dummy_overshoot 3.196 to 3.197 %, dummy_phase_margin 53.13 to
53.12 degrees at fast_hot, and dummy_mismatch 0.744 to 0.752 % at slow_fast_cold. The
least cascode current over 30 samples is 1.59 uA (1.53 before) in the tail and 1.70 uA
(1.72) in the dummy.

The kit's mismatch models have no gradient, so a centroid cannot move a simulated sigma.
What moved tail_mismatch by 9 to 16 % at every corner is the draw: the seeds are the
same, but the extracted netlist holds M0 and M1 in other pieces and another order, so
other random values fall on M1. Over 300 samples at fast_hot the two layouts give 0.463 %
and 0.497 % (``signoff sim signoff/folder.toml tail_match --corner fast_hot --samples
300 -j 3`` on each, 114 s), 1.2 standard errors of the difference apart. Both tail rows
still miss, as they did before (pending list).

The cell's area at the study's sizes is 2440.6 um2 (2347.6 um2 before). M0 on its own
diffusion adds two breaks to each mirror row, and the space that centres it (0.61 um) is
shared by the three rows, so the mirror sets the cell's width at 29.37 um.

resistor_string
---------------

The reference string of the folding amplifier: equal rppd segments standing side by side
in one row, all in the same orientation with the same contacts, joined in series on
Metal1 alternately at their top and bottom heads. Each end and joint has an equal Metal1
stub that carries its port. A dummy segment of the same size closes each end of the row,
with both heads tied to the p+ ring, which carries SUB.

.. image:: resistor_string.png
   :alt: layout of resistor_string

==========  =======  =========================================
port        layer    net
==========  =======  =========================================
BOTTOM      Metal1   lower end (VREFN in the folder)
T1 .. T3    Metal1   taps, in order from BOTTOM
TOP         Metal1   upper end (VREFP in the folder)
SUB         Metal1   the guard ring and the dummies
==========  =======  =========================================

The first signed-off cell had four segments of rppd 2.8/16 um, 44.8 um2 each, so the rppd
mismatch of one segment is about 0.22 %. In the folder's dc bench at the typical corner
(``signoff sim signoff/folder.toml dc --schematic``) that string carried 89.7 uA between
0.6 and 1.14 V, so one segment was 1504 Ohm, and its taps sat at 0.735, 0.870 and
1.005 V. Its area in ``signoff run signoff/folder.toml`` on commit e1bce7e was 495.39 um2.
The sizing study's string has segments of 5.8/13 um (75.4 um2 each), and its area in the
run on commit 060f4ea is 736.17 um2. Fewer than two segments, a width or length below the PCell's
limits or off the 10 nm grid, and a ring closer than the implant spacing allow raise
``ParameterError``. The segments stand 0.82 um apart, the spacing that the kit's
SalBlock rules set.

matched_pair
------------

Two devices of one kind, both ``sg13_lv_nmos`` or both ``sg13_lv_pmos``, of one size, on
one common centroid. Each device's fingers are split equally over two rows on shared
diffusion. The upper row follows A B B A A B ..., as in source_pair, and the lower row is
its complement, so both devices share one centroid in x and in y. Each terminal (drain,
gate, source) is either one net for both devices or one net each, as the caller asks, and
units that face each other on one net share their strip. Where the source is shared, each
row ends on it, with an extra break where that is needed, so that no dummy stands on a
drain. The two rows face each other across their gate tracks, and Metal3 straps join
them: the shared nets in the middle, A's own nets to the left and B's mirrored to the
right. A p+ ring (NMOS) or an n+ ring in NWell (PMOS), 0.4 um clear of the rows, carries
the body, and a pSD box covers PMOS rows. A terminal on the body's net is strapped down to
the ring.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - rule
   * - model
     - none
     - sg13_lv_nmos or sg13_lv_pmos, one kind for both
   * - w, l
     - none
     - w / fingers and l on the 10 nm grid, l at least 0.13 um
   * - fingers
     - none
     - fingers of each device, even and at least 2
   * - shared
     - none
     - the terminals that are one net
   * - nets
     - G, S and D, or GA and GB, SA and SB, DA and DB
     - one name for a shared terminal, two for a separate one
   * - body
     - B
     - the ring's label
   * - ring_space
     - 0.4
     - at least twice the pSD enclosure (0.36)

An odd finger count (which two rows cannot split), a finger width or length off the
10 nm grid, a length below 0.13 um, two unlike kinds, an unknown terminal in the sharing
list and a separate terminal named alike for both devices raise ``ParameterError``, and
nothing is left in the layout. ``autra.matched_pair.from_schematic`` reads a cell
schematic of exactly two kit MOS devices of one size on one body, and takes a terminal as
shared where both devices name the same net.

resistor_pair
-------------

Two rppd resistors of one size, each split into an even number of equal segments,
interdigitated in one row in the order A B B A A B B A ..., with a dummy segment at each
end, inside a p+ ring that carries SUB. Every segment is the same unbent PCell in the same
orientation, as in resistor_string, and both share the segment code of
``autra/segments.py``. In series each segment is w by l/segments and the segments are
joined alternately at their top and bottom heads, so all four ends land at the bottom. In
parallel each segment is w/segments by l, and each end joins all the heads of its side.
Joints and ends run on Metal2 tracks above and below the heads (0.38 um on a 0.59 um
pitch). Wires of one net on one side share a track, and two ends on one net are one net in
the layout. An end on the ring's net is joined to the ring. Both heads of each dummy are
tied to the ring. The ring stands 0.5 um clear of the segments.

An odd or too small segment count, a segment below the least rppd length or width or off
the 10 nm grid, an unknown join and a malformed net list raise ``ParameterError``. Drawn
from a schematic, a pair of w/2 of at least the least rppd width and l of at most 25 um is
split in parallel in two, and any other in series in the least even count of segments of
at most 25 um.

The sign-off's LVS merges series and parallel resistors before it compares sizes, so one
resistor of the schematic matches its segments (a schematic of 98 um against 100 um drawn,
or of 3.4 um against 3.5 um, fails). The extracted netlist keeps every segment with its
own end resistance. An operating point at the typical corner (ngspice, the kit's rppd
model) gives for the folder's uses:

==========================  ===================  ==========  ===========  ========
use                         segments             one device  segments     change
==========================  ===================  ==========  ===========  ========
level shift, 0.5/100 um     4 in series, 25 um   50.92 kOhm  51.34 kOhm   +0.82 %
damping, 0.5/24 um          2 in series, 12 um   12.33 kOhm  12.47 kOhm   +1.14 %
load, 3.5/20 um             2 in parallel        1500.6 Ohm  1495.6 Ohm   -0.34 %
==========================  ===================  ==========  ===========  ========

The loads are split in parallel because a series split would add two heads to a
resistor that sets the gain and the output level.

The folder's matched groups
---------------------------

Every matched group of the folding amplifier other than its pairs, tails and string is a
cell of its own, drawn by matched_pair or resistor_pair at the folder's sizes and signed
off alone (drc, lvs and pex). Its schematic holds the two device lines of
``cells/folder.spice`` unchanged, and is written from it by ``python3 -m autra.groups``
(``--check`` writes nothing and exits 1 when one is stale, and ``tests/test_groups.py``
fails then). The folder's schematic keeps these devices flat rather than instantiating
the new cells, because the sizing study's writer, the readout bench's cut copy and
``autra.unregulated`` all edit or cut named device lines of that one schematic, and the
folder's LVS flattens the layout's cells anyway.

The averaging devices XMAP and XMAN (PMOS 0.15/2 um, one finger each) are the one matched
group of the readout that is not a cell yet. Two fingers at the same W would be 0.075 um
wide, below the least width of 0.15 um, so the pair cannot be split over two rows at its
size. It is left for the folder's layout, where its size or form must change.

A matched pair splits each device's fingers over two rows, so five pairs took an even
finger count at the same W and L (commit 88edeab): MC 3 to 4, the booster sinks 5 to 6,
and the shift sinks, the servo's input pair and its mirror loads 1 to 2. The sizing
study's writer now gives MB, MC, the boosters and the booster sinks even counts too.

==============================  ==================  ========================================  ============
cell                            devices             size, each device                         area (um2)
==============================  ==================  ========================================  ============
matched_pair_mb                 XMBP, XMBN          pmos 208/0.8 um, 26 fingers                     710.66
matched_pair_mc                 XMCP, XMCN          pmos 18/0.14 um, 4 fingers                      102.14
matched_pair_booster            XMBOP, XMBON        pmos 24/0.2 um, 6 fingers                       108.63
matched_pair_booster_sink       XMBSP, XMBSN        nmos 30/4 um, 6 fingers                         422.70
matched_pair_shift_sink         XMSSP, XMSSN        nmos 3/12 um, 2 fingers                         303.91
matched_pair_servo              XMSA, XMSB          nmos 0.5/20 um, 2 fingers                       429.02
matched_pair_servo_load         XMSL1, XMSL2        pmos 4/2 um, 2 fingers                          121.51
resistor_pair_load              XRLP, XRLN          rppd 3.5/20 um, 2 in parallel                   417.05
resistor_pair_shift             XRSP, XRSN          rppd 0.5/100 um, 4 in series                    444.85
resistor_pair_damping           XRDP, XRDN          rppd 0.5/24 um, 2 in series                     156.94
==============================  ==================  ========================================  ============

The folder's schematic was run before and after that change at the seven corners, with
the 30 mismatch samples of the crossing rows (``signoff run signoff/folder.toml -j 6`` on
f4b5f47, 423.8 s, and ``signoff sim signoff/folder.toml dc ac settle readout powerup
folder_op --schematic -j 3`` on 88edeab, 319.5 s). A nominal run repeats to every printed
digit, so each nominal change below is the change of finger count itself. A sampled
change also holds a new mismatch draw of the changed devices, because the kit's MOS
model takes another branch for an even finger count. Worst figure over the corners:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before
     - after
     - change
   * - crossing_error_t1
     - -4 to 4 mV
     - -5.244 (fast_hot)
     - -4.862 (fast_hot)
     - +0.382
   * - crossing_error_t3
     - -4 to 4 mV
     - 5.087 (fast_hot)
     - 4.926 (fast_hot)
     - -0.161
   * - crossing_error
     - at most 4 mV
     - 4.632 (fast_hot)
     - 4.594 (fast_hot)
     - -0.038
   * - swing
     - at least 100 mV
     - 172.20 (fast_hot)
     - 172.06 (fast_hot)
     - -0.14
   * - bandwidth
     - at least 600 MHz
     - 636.9 (slow_hot)
     - 641.4 (slow_hot)
     - +4.5
   * - supply_current
     - at most 1.5 mA
     - 1.4499 (fast_cold)
     - 1.4474 (fast_cold)
     - -0.0025
   * - readout_settle
     - at most 2 ns
     - 2.368 (fast_slow_hot)
     - 2.354 (fast_slow_hot)
     - -0.014
   * - readout_level
     - -5 to 5 mV
     - -2.735 (slow_hot)
     - -2.766 (typical)
     - -0.031
   * - booster_phase_margin
     - at least 45 deg
     - 66.82 (slow_cold)
     - 67.16 (slow_cold)
     - +0.33
   * - servo_phase_margin
     - at least 45 deg
     - 60.41 (slow_cold)
     - 61.70 (slow_cold)
     - +1.29
   * - readout_shift
     - at least 0.5 uA
     - 2.021 (fast_hot)
     - 1.976 (fast_hot)
     - -0.045
   * - readout_current
     - at most 60 uA
     - 64.12 (fast_cold)
     - 61.36 (fast_cold)
     - -2.76

The bandwidth row is met with every cell as its schematic; with the signed-off cells
extracted it fails at the T3 crossing at slow_hot and fast_slow_hot.

No crossing row moved by more than the sampling error of its statistic over 30 samples
(sigma times the square root of 1/30 + 9/58, 0.51 to 0.73 mV); the largest change is
0.87 of it (T1, mean minus 3 sigma at fast_hot). The crossings, position error and tail
headroom moved by less than 1 uV. Three nominal rows moved by more than 1 % of their
limit, none of them into a miss: readout_current fell by 1.9 to 2.9 uA at every corner,
readout_shift by 0.045 uA, and servo_phase_margin rose by 1.3 degrees. Runs of five
variants, each with one group back at its old count, put nearly all of the current's fall
on the booster sinks: at fingers of 5.0 um instead of 6.0 um their threshold is 3.5 to
4.6 mV higher, and each sinks 24.75 uA instead of 25.94 uA at typical on the same mirror
reference. The phase margin follows the shift sinks and the servo's input pair, whose
narrower fingers lower their transconductance by 1 to 2 %. The bandwidth rose because an
even finger count gives MC less drain junction (2.70 fF instead of 3.48 fF). The
readout current still misses its row at fast_cold, fast_hot and slow_fast_cold, and
readout_settle and the crossing rows still miss theirs.

Goals in ``signoff/folder.toml`` hold each group of the plan's area table:

.. list-table::
   :header-rows: 1

   * - group of the plan
     - cells
     - area (um2)
     - budget (um2)
   * - MB, MC and the replica
     - matched_pair_mb, matched_pair_mc
     - 812.80
     - 2,000
   * - loads
     - resistor_pair_load
     - 417.05
     - 600
   * - readout regulation
     - matched_pair_booster, matched_pair_booster_sink, matched_pair_shift_sink, matched_pair_servo, matched_pair_servo_load, resistor_pair_shift, resistor_pair_damping
     - 1987.60
     - 2,000

The readout's groups take all but 0.6 % of their line, with the averaging devices, the
servo's tail, source and capacitor, the damping capacitor and the two bypass capacitors
(the MIM capacitors may stand over the devices) still to be placed in the folder's layout.
The booster sinks alone, 240 um2 of gate at the study's booster current, hold as much gate
as the plan gave the whole readout. The areas are the figures of ``signoff run
signoff/folder.toml --only drc,lvs,pex,goals -j 4`` on commit 060f4ea.

Each group cell passes drc, lvs and pex alone in about 17 s (``signoff run CONFIG --only
drc,lvs,pex -j 1`` with one cell listed, 16.1 to 17.9 s for the ten cells and 17.3 s for
rgc_source, most of it the start of the kit's DRC deck), and the seventeen cells together
in 14 s (the drc, lvs and pex checks of ``signoff run signoff/folder.toml -j 7`` on
060f4ea).

Centroids
---------

The distance between the centroids of the two devices of every matched group, first less
second, with each finger weighted by its gate area and each resistor segment taken at the
centre of its body. The table is written by ``python3 doc/centroids.py`` from the rows
that each generator plans at the committed sizes (commit 060f4ea). MNC1 and MNC2 are one
finger each, placed drain outward on either side of the amplifier's axis, so they cannot
share a centroid; every other group shares one to within 1 nm.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - x
     - y
   * - source_pair
     - MA, MB
     - 0.0000
     - 0.0000
   * - source_pair_w20_l1
     - MA, MB
     - 0.0000
     - 0.0000
   * - source_pair_w120_l0p5
     - MA, MB
     - 0.0000
     - 0.0000
   * - rgc_source
     - M0, M1
     - 0.0005
     - 0.0000
   * - rgc_source
     - MN1, MN2
     - 0.0000
     - 0.0000
   * - rgc_source
     - MP1, MP2
     - 0.0000
     - 0.0000
   * - rgc_source
     - MPL1, MPL2
     - 0.0000
     - 0.0000
   * - rgc_source
     - MNC1, MNC2
     - -1.8900
     - 0.0000
   * - rgc_source_dummy
     - M0, M1
     - 0.0005
     - 0.0000
   * - matched_pair_mb
     - XMBP, XMBN
     - 0.0000
     - 0.0000
   * - matched_pair_mc
     - XMCP, XMCN
     - 0.0000
     - 0.0000
   * - matched_pair_booster
     - XMBOP, XMBON
     - 0.0000
     - 0.0000
   * - matched_pair_booster_sink
     - XMBSP, XMBSN
     - 0.0000
     - 0.0000
   * - matched_pair_shift_sink
     - XMSSP, XMSSN
     - 0.0000
     - 0.0000
   * - matched_pair_servo
     - XMSA, XMSB
     - 0.0000
     - 0.0000
   * - matched_pair_servo_load
     - XMSL1, XMSL2
     - 0.0000
     - 0.0000
   * - resistor_pair_load
     - XRLP, XRLN
     - 0.0000
     - 0.0000
   * - resistor_pair_shift
     - XRSP, XRSN
     - 0.0000
     - 0.0000
   * - resistor_pair_damping
     - XRDP, XRDN
     - 0.0000
     - 0.0000

Guard-ring check
----------------

``checks/guard_rings.py`` reads only the GDS. Every MOS gate and every rppd body must
lie inside a ring whose tap diffusion is one closed loop, whose Metal1 over the tap is a
closed loop too, with contacts between them, and whose connected Metal1 carries a label
of one net. NMOS and rppd need a p+ ring, and PMOS in NWell an n+ ring. ``make test``
runs it on every built layout. It exits 1 when a layout fails and 2 when a layout
cannot be read.

The check applies to every device, so the matched groups of the folder's readout
regulation need no list of their own: the two boosters, their sinks, the shift resistors
and shift sinks, the averaging devices, the damping resistors and the servo's input pair
must each stand in a ring of the right kind. Three unit cases in
``tests/cases/ring_cases.py`` draw the two boosters in an n+ ring beside the shift
resistors in a p+ ring, which passes, and the same layout with the boosters' ring left
out or with the boosters inside the resistors' p+ ring, which fails with one line for each
booster (design review DR24). The folder, which holds these groups, has no layout yet,
but each group is a signed-off cell of its own, so ``make check-rings`` runs the check
over every one of them. ``tests/test_guard_ring_check.py`` builds each group cell once as
drawn, which must pass, and once with its ring left out, which must fail with a line for
every device.
