Layout checks of our own
========================

DRC, LVS and extraction cannot see whether a mirror's units share one centroid or whether a tap ring is closed, so we check both on the GDS ourselves. ``make check`` runs the centroid check on every mirror and pair drawn with end dummies (all but the two ring cases ``corner_ring_*``, which leave them out to fit their openings) and the ring check on every signed-off cell, and CI runs ``make check`` before the tests. One check on one file is run as

    python3 -m zebrabias.checks centroid build/gds/mirror_n124.gds
    python3 -m zebrabias.checks ring build/gds/mirror_n124.gds --cell mirror_n124

Without ``--cell`` the check takes the only top cell of the file, or, when there are several, the one named like the file. Either check reads the cell flattened and on a 1 nm database unit, so a GDS written on another unit is scaled first.

The exit status tells a file that cannot be read from a layout that is broken. A layout that can be read is always judged, so a broken one fails and never reads as "cannot be checked".

====== ============================ ===============================================================
Status Meaning                      When
====== ============================ ===============================================================
0      PASS                         the cell meets every rule of the check
1      FAIL                         the cell can be read and breaks a rule, or has a fault that
                                    stops the check before it can measure
2      ERROR, cannot be checked     no such file, not a GDS stream or cut short, no top cell,
                                    several top cells and none named like the file, no cell of
                                    the ``--cell`` name, a cell that holds no shapes
====== ============================ ===============================================================

Every FAIL line says what is wrong and where, in um. When a fault stops the check (a gate that forms no transistor, for example), its line comes last, after the faults found before it. A crash of the check itself also gives 2 with the error, because it says nothing about the layout, and it is a fault of the check to be reported.

Centroid check
--------------

The transistors are extracted with klayout.db from the cell and its sub-cells. A gate is GatPoly over Activ, and it must lie in ThickGateOx, either with no pSD and no NWell (sg13_hv_nmos) or inside both (sg13_hv_pmos). Any other gate is a shape the check cannot classify. A device whose gate, source and drain are one net is a dummy. The source is the diffusion net that every other device touches, and the other diffusion of each device is its drain, so the units group by drain net (d0, d1, ... for a mirror, da and db for a pair).

Each group's centroid is the mean of its gate centres weighted by gate area. It must lie within 5 nm of the common centre of all active gates, and exactly 5 nm passes. Devices whose gates span the same y form a row, and every row must end in a dummy of its units' type, W and L at both ends. The type is the one the gate was classified as (sg13_hv_nmos or sg13_hv_pmos, from pSD and NWell over it), so an NMOS dummy that has pSD and NWell drawn over it fails even though its W and L match. Each end that breaks the rule gets a FAIL line naming the dummy or the unit found there and its place. For mirror_n124 the check prints

::

    cell mirror_n124: 9 transistors, 7 active, 2 dummies; source VSS
    row y 1.400..3.400 um: dummy d2 d1 d2 d0 d2 d1 d2 dummy; units W 2.000 L 1.000 um
    common centre (11.310, 2.400) um
    group d0: 1 unit, centroid (11.310, 2.400) um, offset 0.0 nm
    ...
    worst group: d0, offset 0.0 nm (limit 5 nm)

The gate centres of that cell are 1.71 + 2.40 c um along the row for slot c. The test of the check writes that arithmetic out in its comments and holds the printed lines to it.

The groups are only as good as the wiring they are read from, so the check fails a layout whose wiring cannot give them:

- a gate that is neither HV device, or a gate area that forms no transistor because it has no source or drain beside it, or one diffusion only,
- a label that is not inside or on the edge of a shape of its metal, labels of two names on one net (a short), a label whose net reaches no transistor, and a label on two unconnected nets of the transistors,
- a source or drain net without a label, units of one group on two gate nets, a gate on the source, and a gate that floats (no label, no other transistor),
- no diffusion net common to every active unit, a unit with both diffusions on the source, fewer than two groups, and active units of two types or sizes in one row,
- a dummy between the units of a row, and a row of dummies only.

A unit of another W spans another y, so it would form a row of its own with no dummies. Rows that overlap in y are therefore taken as one row, and the check fails it as a row of mixed size, listing every W and L found and where the units of each are. Overlapping rows pass only when each holds units of one size and ends in dummies of its own (the test case ``centroid_unequal_areas`` interleaves units of W 1 and 2 um this way).

For example, when the d0 unit of mirror_n124 is moved 0.5 um up, the Metal1 on its source and drain reaches the gate strip. The unit then reads as a dummy on the joined net of d0 and g, and the two groups left still share one centroid. On that copy, which the tests build, the check prints

::

    FAIL labels 'd0' at (23.040, 4.545) um and 'g' at (22.560, 4.065) um are on one net, so those nets are shorted; sg13_hv_nmos at (11.310, 2.900) um has its gate, source and drain on it
    FAIL row y 1.900..3.900 um: dummies only, at (11.310, 2.900) um; a dummy must end a row of units
    centroid: FAIL

Before these rules the check passed that layout.

The check found one fault of the generator when it was first run. The three rows of mirror_n1248_wide started on the 0.42 um placement pitch after tracks on the 0.48 um pitch, so they were 14.28 and 13.86 um apart and d0, alone in the middle row, sat 140 nm above the common centre. Rows of one geometry now keep the first row's track offset from their own base, so they repeat at one pitch and every mirror passes with an offset of 0.0 nm. This moved the tracks of the multi-row cells and changed their areas (doc/mirror.rst).

Ring check
----------

Tap active is Activ that no GatPoly overlaps. Each piece of it must be one closed ring, that is one polygon with one hole. Activ with a hole that GatPoly crosses is a ring that a gate crosses or a unit has run into, and it fails. The Metal1 over the ring must itself be closed, every contact on the ring must be under Metal1, and no stretch of the ring may run longer than 2 um without a contact. The stretch is measured edge to edge along the ring's centre line, round the corners too. Every gate of the cell must lie inside a ring, and a cell with no ring fails.

The kind of a ring must fit the devices it guards, which are the gates and the GatPoly off Activ (the rppd units of a resistor string) inside its opening. A gate with no pSD or NWell over it is NMOS, and one with both over all of it is PMOS.

==== ================================= =======================================================
Ring Layers over the ring's Activ      What it may guard
==== ================================= =======================================================
ptap pSD over all of it, no NWell      NMOS gates, and GatPoly off Activ with no NWell under it
ntap NWell over all of it, no pSD      PMOS gates, and GatPoly off Activ inside NWell, where
                                       that NWell must be one merged shape with the ring's own
==== ================================= =======================================================

The check prints what each ring guards (``ptap ring (-0.780, -0.780; 25.260, 7.500) um guards 9 NMOS gates`` for mirror_n124), and a FAIL line names the ring's kind against any device that does not fit it. A gate of neither kind and GatPoly partly in NWell fail inside any ring. NWell that only touches a gate leaves it NMOS, and a PMOS well that meets the ring's NWell edge to edge is the ring's well. When the pSD of mirror_n124's ring is drawn on NWell instead, the check prints

::

    FAIL ntap ring (-0.780, -0.780; 25.260, 7.500) um guards 9 NMOS gates at (1.210, 1.400; 21.410, 3.400) um, which need a ptap ring

Before this rule the check passed that layout, and it passed an ntap ring redrawn as ptap around PMOS too.

A ring that is neither ptap nor ntap fails, and the line names where the implant is missing or where the well lies on a ring that the other layer covers. Our generators draw rectangular rings only, so a ring of any other outline fails, with the place where its outer edge or the edge of its opening falls short of a rectangle (a corner cut away, for example), and its contacts are counted but the stretch is not measured. The longest stretch of mirror_n124's ptap ring is 0.23 um, at each corner between the last contact column of the side bar and the first contact of the bottom bar. The ntap ring of mirror_p2248 has 0.22 um.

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
