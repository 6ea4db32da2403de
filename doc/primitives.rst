Pair, cascode stack and resistor string
=======================================

These primitives complete the set that the bias generator and the OTA are drawn from. The pair and the cascode stack are drawn by the same row generator as the mirror array (doc/mirror.rst), so they share its unit template, its Metal3 tracks and Metal2 trunks and its tap ring. The resistor string is drawn on its own from the kit's rppd PCell.

Pair
----

``prims.Pair`` holds two devices A and B of one size. Each has its own gate and drain, and both share the source ``s``.

====== ==================================================
Port   Function
====== ==================================================
da, db drains of A and B
ga, gb gates of A and B
s      common source
VSS    body and ring, ``VDD`` for sg13_hv_pmos
====== ==================================================

``units`` is the number of units of each device and must be even. The pattern ``ABBA`` repeats A B B A along one row. The pattern ``cross`` is a checkerboard of two rows (A B over B A), so every unit of A has a unit of B diagonally across. Both put the two centroids on the same point, and a dummy stands at both ends of every row.

Because the units of a row now have two gate nets, a row can carry more than one gate strip. Each gate net has its own Metal1 strip at its own height above the active, and every unit's poly runs up to the highest strip, so all units keep the same poly. A unit's gate contact sits under the strip of its own net and the other strips only cross its poly. The source is not on the rail, so the Metal1 under the row becomes a source bus across the active units, and each end dummy keeps a short rail piece of its own that joins the ring. The bus rises to its track through a via stack in the slot of the left dummy, next to the dummy's drain. A row without dummies leaves that slot empty.

Cascode stack
-------------

``prims.CascodeStack`` is a source device under its cascode, ``units`` of each in parallel. The lower row holds the source devices (gate ``gs``, source on the rail) and the upper row the cascodes (gate ``gc``, drain ``d``). Each row has its own W and L. The node between the two rows is wired through its own track and trunk but has no port and no label. The upper row reaches it through a source bus as in the pair.

Resistor string
---------------

``prims.ResistorString`` places rppd units side by side, each a PCell with ``b = 0`` so the body stays straight and the kit's LVS reads its l as drawn. In series the units are joined by Metal1 straps that alternate between the upper and lower heads, so the string zigzags from ``a`` (the lower head of the first unit) to ``b``. In parallel every lower head is on ``a`` and every upper head on ``b``. The dummies at the ends have both heads tied to the ptap ring, which is also the resistor's body terminal (``VSS``). Width and length must be at least 0.5 um (Rppd.a).

The units sit 1.92 um apart for w = 1 um. That keeps 0.56 um between the pSD of neighbours (pSD.b asks for 0.31 um) and 0.52 um between their EXTBlock.

For ``rstring_8k`` (6 units of 1 x 5 um) the hand estimate is 6 x 5 x 260 Ohm = 7.8 kOhm of body plus the heads. An ngspice operating point of views/spice/rstring_8k.spice at 27 C, run with the kit's cornerRES.lib, gave 8.13 kOhm at res_typ, 7.36 kOhm at res_bcs and 8.90 kOhm at res_wcs. That was a one-off ngspice batch run with a local .spiceinit of absolute kit paths, outside CI, and CI does not repeat it.

Signed-off cells
----------------

Each primitive is signed off at a size that the blocks use.

============= ============================================================ ==================
Cell          Device and size                                              Area (um\ :sup:`2`)
============= ============================================================ ==================
pair_n_abba   sg13_hv_nmos, 2 units each of 10/0.45 um, ABBA (input pair)  308.8
pair_p_cross  sg13_hv_pmos, 2 units each of 8/8 um, cross (core mirror)    1365.0
cascode_n     sg13_hv_nmos, 2 units of 10/2 um under 10/1 um (sink)        575.5
rstring_8k    rppd, 6 units of 1 x 5 um in series (core resistor)          172.2
============= ============================================================ ==================

The areas are those of ``signoff run signoff/zebrabias.toml`` on the commit that added these cells, where all four pass DRC, LVS and extraction.

The pmos pair is drawn at 8/8 um because that is the unit of the core's PMOS mirror. At 1/1, 2/1, 3/1 and 4/1 um the same cross pair used to fail Cnt.b and M1.b at the corners of its ntap ring, and so did the pmos cascode stack at its smallest size. That was the ring's fault, not the pair's, and the ring now draws its own contacts (doc/mirror.rst, Tap rings). After the repair those four pairs, the smallest pmos cascode stack with one and with two units, and 64 mirrors of a seeded random draw (seed 7, both devices, 1 to 3 rows, both patterns, W 0.3 to 10 um, L from the minimum to 8 um) passed ``signoff run --only drc,lvs`` in a one-off run outside CI. CI does not repeat that run.
