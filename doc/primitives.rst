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

Both MOS primitives are drawn by ``autra/rows.py``. A row is a sequence of units, each
one device's share of the row in one or more fingers of equal width and length. Every
finger is a single-finger PCell, and fingers that share a strip are placed so that the
strip of one lies exactly on that of the next. Each unit is turned, source or drain
first, so that its end strips meet those of its neighbours on the same net where it can.
Two neighbours of one model and finger width whose facing strips carry one net abut on a
single strip, and elsewhere the diffusion breaks with the least Activ space. Of two
orders with as many breaks, the one that leaves no lone drain strip at the end of a
diffusion is taken.

A dummy finger closes each end of a row on the end strip. Its gate and its outer strip
are joined to that strip on Metal1, on the side away from the gates, so all three of its
terminals are one net and LVS drops it as a shorted device. A dummy is as long as the
finger beside it, but at most 1 um.

The units of a row stand on one edge, and their gates leave on the other side to Metal2
gate tracks (0.3 um on a 0.51 um pitch), one for each gate net. Two rows whose gates face
each other share their farthest track where they name the same net there and their gate
contacts on it either coincide or clear each other. Source and drain tracks (Metal2,
0.5 um on a 0.8 um pitch) run across the channel when all of them fit within the widest
finger of the row, and the strips of narrower fingers reach up to them. When they do not
fit, they run beside the row on the side away from the gates.
Vertical Metal3 straps join the tracks of a net across rows, and each track runs from its
leftmost to its rightmost connection.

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

Signed-off sizes, with the areas printed by ``signoff run signoff/folder.toml --only
drc,lvs,pex`` (the figures line of the run on commit 776e1dc):

=========================  =====================  ========  ===========
cell                       per device             fingers   area (um2)
=========================  =====================  ========  ===========
source_pair                60 / 0.5 um            6         266.98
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
fold into NMOS cascodes MNC1 and MNC2 over the sinks MN1 and MN2, and a PMOS mirror
MPL1/MPL2 loads them. Its output G2 sits about one Vgs of M2 above X, so the inputs are
long enough to keep their drains below their sources by more than Vdsat at every corner
(design review DR8). MN5, MP5, MP7 and MN7 bias the amplifier from IBIAS. The gate of
MCC loads G2 and keeps the loop well damped, so that the tail's output does not ring
near 300 MHz (``doc/sizing.rst``).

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
VDD         Metal3     supply, and the n+ ring around the PMOS rows
VSS         Metal3     ground, and the p+ ring around the cell
X           Metal3     label only, for probing the drain of M1
==========  =========  ==========================================================

==========  ======================  ==================================
device      W / L (um), fingers     role
==========  ======================  ==================================
M0          30 / 1.2, 3             reference diode, 10 uA
M1          390 / 1.2, 39           current device, 13 times M0
M2          20 / 0.25, 4            cascode
MP1, MP2    48 / 0.5, 6             amplifier inputs
MPT         32 / 1, 4               input tail
MN1, MN2    80 / 1.2, 8             folding sinks
MNC1, MNC2  16 / 0.5, 2             folding cascodes
MPL1, MPL2  16 / 6, 2               load mirror
MN5, MP5    20 / 1.2, 2 and 8 / 1   tail bias
MP7, MN7    4 / 1 and 1 / 2         cascode bias VNC
MCC         4 / 1.6, 1              gate capacitor on G2, about 70 fF
==========  ======================  ==================================

Every device is drawn on the shared rows. M0, M1, the sinks MN1 and MN2 and MN5 have one
gate net (IBIAS), one source net (VSS) and one finger width, so they form the mirror:
three rows at the bottom, each one diffusion but for a single break. M1 fills the rows
with one finger of M0 near the middle of each, and the break lies where the lone drain
strip of M0 meets that of M1. The sinks end the outer rows in pairs that share their
drains, A A B B ... B B A A over its complement, and MN5 ends the middle row. Of the places
for M0 near the row middles, the one that keeps the mirror narrowest is taken, and the
middle row is shifted so that M0 and M1 share a centroid in x. The three rows stand at
one pitch, so they share it in y too.

Above the mirror, the PMOS stand in two rows in NWell inside an n+ ring. Each row holds
half of the load mirror MPL1/MPL2 and half of the input pair MP1/MP2, each pair crossed
between the rows as in source_pair, then half of MPT and one of MP5 and MP7. The NMOS of
the amplifier and the cascode stand beside them in four short rows: M2, MCC, MNC1 with
MNC2, and MN7. Source and drain tracks run across the channel in every row but that of
MN7, whose 1 um finger takes them beside it. Metal3 straps join the rows, the mirror's
tracks join the straps of the PMOS column to those of the NMOS column, and Metal4 bars
join the straps of G2, D2 and VNC, which the mirror does not carry. A p+ ring tied to
VSS encloses the cell. Where an NMOS gate would lie more than 20 um (LU.b) from it, a p+
tap bar crosses the ring between the upper mirror rows, and a second one below the
amplifier if that is not enough. At the present sizes no bar is needed.

Sizes are read from ``cells/rgc_source.spice``. A finger width off the 10 nm grid, a
missing or unknown device, crossed pairs (MN1/MN2, MP1/MP2, MPL1/MPL2) of unequal finger
counts, or an M1 of fewer than two fingers raise ``ParameterError`` naming the device's
parameter.

The picture is made by ``klayout -zz -r doc/layout_png.py -rd gds=build/gds/rgc_source.gds -rd png=doc/rgc_source.png -rd width=540 -rd height=800``
on commit 776e1dc.

Figures after extraction, from ``signoff sim signoff/folder.toml rout`` and
``signoff sim signoff/folder.toml step`` on commit 776e1dc. The rout bench sweeps the
output from V(X) + 0.15 V to 1.0 V, and the step bench steps the gate of a 60/0.5 um pair
device above the tail by 50 mV with 150 fF on the tail node.

==============  ============  =============  ==============
corner          rout (MOhm)   x_shift (mV)   overshoot (%)
==============  ============  =============  ==============
typical         4.44          0.14           3.14
slow_cold       5.27          0.08           3.53
slow_hot        3.03          0.27           3.15
fast_cold       5.30          0.09           3.10
fast_hot        2.73          0.28           2.74
slow_fast_cold  5.34          0.08           3.41
fast_slow_hot   3.00          0.27           2.80
limit           at least 2    at most 10     at most 10
==============  ============  =============  ==============

The lowest output impedance lies at the low end of the sweep at every corner, where M2
has 150 mV across it. Saturation margins (Vds - Vdsat in mV, magnitudes for the PMOS
inputs) at that point, from ``signoff sim signoff/folder.toml rgc_op --schematic``:

==============  ======  ======  ======  ======  ======  ======
corner          M1      M2      MP1     MP2     X (V)   G2 (V)
==============  ======  ======  ======  ======  ======  ======
typical         55.5    -5.0    330.6   332.0   0.174   0.629
slow_cold       95.7    22.4    471.5   476.2   0.189   0.724
slow_hot        40.3    -42.7   247.0   255.2   0.194   0.663
fast_cold       60.8    18.2    354.3   351.7   0.156   0.586
fast_hot        4.7     -47.7   130.2   124.9   0.160   0.522
slow_fast_cold  61.4    21.5    374.9   375.1   0.155   0.660
fast_slow_hot   39.5    -47.9   227.5   230.8   0.195   0.587
==============  ======  ======  ======  ======  ======  ======

The amplifier inputs stay saturated by at least 125 mV. M2 is below the model's Vdsat
at the low end of the sweep at typical and at the hot corners, because at 125 C even a
weak-inversion device needs about 4 kT/q (137 mV) and its Vdsat reads 190 mV. The loop
makes up for it there, and the rout figures above include that point. The tail current
is 113 to 139 uA over the corners after extraction (step bench), 124 uA at typical,
because M1 sees a lower drain voltage than M0.

The cell's area in ``signoff run signoff/folder.toml --only drc,lvs,pex`` on commit
776e1dc is 2336.7 um2, 2.26 um2 for each um2 of gate (1033.4 um2).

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

The signed-off cell has four segments of rppd 2.8/16 um, 44.8 um2 each, so the rppd
mismatch of one segment is about 0.22 %. In the folder's dc bench at the typical corner
(``signoff sim signoff/folder.toml dc --schematic``) the string carries 89.7 uA between
0.6 and 1.14 V, so one segment is 1504 Ohm, and its taps sit at 0.735, 0.870 and
1.005 V. Its area in ``signoff run signoff/folder.toml`` on commit
e1bce7e is 495.39 um2. Fewer than two segments, a width or length below the PCell's
limits or off the 10 nm grid, and a ring closer than the implant spacing allow raise
``ParameterError``. The segments stand 0.82 um apart, the spacing that the kit's
SalBlock rules set.

Guard-ring check
----------------

``checks/guard_rings.py`` reads only the GDS. Every MOS gate and every rppd body must
lie inside a ring whose tap diffusion is one closed loop, whose Metal1 over the tap is a
closed loop too, with contacts between them, and whose connected Metal1 carries a label
of one net. NMOS and rppd need a p+ ring, and PMOS in NWell an n+ ring. ``make test``
runs it on every built layout. It exits 1 when a layout fails and 2 when a layout
cannot be read.
