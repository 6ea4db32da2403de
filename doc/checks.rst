Layout checks of our own
========================

DRC, LVS and extraction cannot see whether a mirror's units share one centroid or whether a tap ring is closed, so we check both on the GDS ourselves. ``make check`` runs the centroid check on every mirror and pair drawn with end dummies (all but the two ring cases ``corner_ring_*``, which leave them out to fit their openings) and the ring check on every signed-off cell, and CI runs ``make check`` before the tests. One check on one file is run as

    python3 -m zebrabias.checks centroid build/gds/mirror_n124.gds
    python3 -m zebrabias.checks ring build/gds/mirror_n124.gds --cell mirror_n124

The exit status is 0 when the check passes, 1 when it fails and 2 when it cannot run. A missing or unreadable GDS, a cell that is not in it and a shape that the check cannot classify all give 2, and never a pass.

Centroid check
--------------

The transistors are extracted with klayout.db from the cell and its sub-cells. A gate is GatPoly over Activ, and it must lie in ThickGateOx, either with no pSD and no NWell (sg13_hv_nmos) or inside both (sg13_hv_pmos). Any other gate is a shape the check cannot classify. A device whose gate, source and drain are one net is a dummy. The source is the diffusion net that every other device touches, and the other diffusion of each device is its drain, so the units group by drain net (d0, d1, ... for a mirror, da and db for a pair).

Each group's centroid is the mean of its gate centres weighted by gate area. It must lie within 5 nm of the common centre of all active gates, and exactly 5 nm passes. Devices whose gates span the same y form a row, and every row must end in a dummy of its units' W and L at both ends. For mirror_n124 the check prints

::

    cell mirror_n124: 9 transistors, 7 active, 2 dummies; source VSS
    row y 1.400..3.400 um: dummy d2 d1 d2 d0 d2 d1 d2 dummy; units W 2.000 L 1.000 um
    common centre (11.310, 2.400) um
    group d0: 1 unit, centroid (11.310, 2.400) um, offset 0.0 nm
    ...
    worst group: d0, offset 0.0 nm (limit 5 nm)

The gate centres of that cell are 1.71 + 2.40 c um along the row for slot c. The test of the check writes that arithmetic out in its comments and holds the printed lines to it.

The check found one fault of the generator when it was first run. The three rows of mirror_n1248_wide started on the 0.42 um placement pitch after tracks on the 0.48 um pitch, so they were 14.28 and 13.86 um apart and d0, alone in the middle row, sat 140 nm above the common centre. Rows of one geometry now keep the first row's track offset from their own base, so they repeat at one pitch and every mirror passes with an offset of 0.0 nm. This moved the tracks of the multi-row cells and changed their areas (doc/mirror.rst).

Ring check
----------

Tap active is Activ that touches no GatPoly. Each piece of it must be one closed ring, that is one polygon with one hole. A ptap ring has pSD over all of it and no NWell, an ntap ring NWell over all of it and no pSD. The Metal1 over the ring must itself be closed, every contact on the ring must be under Metal1, and no stretch of the ring may run longer than 2 um without a contact. The stretch is measured edge to edge along the ring's centre line, round the corners too. Every gate of the cell must lie inside a ring, and a cell with no ring fails.

The check reads rectangular rings only, which is what our generators draw. The longest stretch of mirror_n124's ptap ring is 0.23 um, at each corner between the last contact column of the side bar and the first contact of the bottom bar. The ntap ring of mirror_p2248 has 0.22 um.

Planted faults
--------------

Two [[fault]] entries in signoff/zebrabias.toml prove that the checks catch what they are for. Each applies a patch from tests/faults/ to a copy of the project, rebuilds mirror_n124 and runs one check, which must fail.

============= ==================================================== ================
Fault         Patch                                                Caught by
============= ==================================================== ================
unit_swapped  a unit of d0 and one of d1 trade places              centroid check
ring_gap      the top bar of the ptap ring and its Metal1 left out ring check
============= ==================================================== ================

The netlist is the same with either patch, so LVS does not see them.
