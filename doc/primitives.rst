Primitives
==========

Every primitive is a Python function that takes a klayout.db ``Layout`` and its
parameters and returns a new cell with its ports labelled on metal. Devices come only
from the kit's SG13_dev PCells, and rule values are read from the kit's technology file
(``sg13g2_tech.json``). Lengths are in micrometres.

A signed-off instance of a primitive is built from its schematic in ``cells/``, which
holds its sizes::

    python3 -m autra.build CELL build/gds/CELL.gds

source_pair
-----------

A common-centroid NMOS source-coupled pair on ``sg13_lv_nmos``. Each device is split
into single-finger units in two rows. The upper row runs A B B A A B ... and the lower
row is its complement, so both devices share one centroid in both directions. A dummy
unit closes each end of each row, with its gate, source and drain tied to the ring.
Sources and drains are strapped by three Metal2 tracks across the channel in the order
DA, S, DB (mirrored in the lower row), so each drain track has the source track as its
only neighbour. The gates are strapped by two Metal2 tracks beside each row, and Metal3
straps, mirrored about the centre line, join the rows. A p+ guard ring encloses the
pair and carries the body.

.. image:: source_pair.png
   :alt: layout of source_pair, 60/0.5 um per device in 6 fingers

The picture is made by ``klayout -zz -r doc/layout_png.py -rd gds=build/gds/source_pair.gds -rd png=doc/source_pair.png``.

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

Signed-off sizes, with the areas printed by ``signoff run signoff/folder.toml`` (the
figures line of the run made by ``make test`` on 2026-12-20):

=========================  =====================  ========  ===========
cell                       per device             fingers   area (um2)
=========================  =====================  ========  ===========
source_pair                60 / 0.5 um            6         380.87
source_pair_w20_l1         20 / 1 um              4         253.06
source_pair_w120_l0p5      120 / 0.5 um           12        609.89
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
encloses. Its area in the same run is 23.52 um2.

Guard-ring check
----------------

``checks/guard_rings.py`` reads only the GDS. Every MOS gate and every rppd body must
lie inside a ring whose tap diffusion is one closed loop, whose Metal1 over the tap is a
closed loop too, with contacts between them, and whose connected Metal1 carries a label
of one net. NMOS and rppd need a p+ ring, and PMOS in NWell an n+ ring. ``make test``
runs it on every built layout. It exits 1 when a layout fails and 2 when a layout
cannot be read.
