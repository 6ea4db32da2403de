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

Because the units of a row now have two gate nets, a row can carry more than one gate strip. Each gate net has its own Metal1 strip at its own height above the active, and every unit's poly runs up to the highest strip, so all units keep the same poly. A unit's gate contact sits under the strip of its own net and the other strips only cross its poly. The source is not on the rail, so the Metal1 under the row becomes a source bus across the active units, and each end dummy keeps a short rail piece of its own that joins the ring. The bus rises to its track through a via stack in the slot of the left dummy, next to the dummy's drain. A row without dummies leaves that slot empty. The riser's Via1 sits on the bus itself, with no Metal1 pad of its own (see Source bus riser below).

Cascode stack
-------------

``prims.CascodeStack`` is a source device under its cascode, ``units`` of each in parallel. The lower row holds the source devices (gate ``gs``, source on the rail) and the upper row the cascodes (gate ``gc``, drain ``d``). Each row has its own W and L. The node between the two rows is wired through its own track and trunk but has no port and no label. The upper row reaches it through a source bus as in the pair.

Resistor string
---------------

``prims.ResistorString`` places rppd units side by side, each a PCell with ``b = 0`` so the body stays straight and the kit's LVS reads its l as drawn. In series the units are joined by Metal1 straps that alternate between the upper and lower heads, so the string zigzags from ``a`` (the lower head of the first unit) to ``b``. In parallel every lower head is on ``a`` and every upper head on ``b``. The dummies at the ends have both heads tied to the ptap ring, which is also the resistor's body terminal (``VSS``). Width and length must be at least 0.5 um (Rppd.a).

Each unit's PCell box is grown by 0.21 um on both sides and rounded up to the 0.48 um placement pitch, so neighbouring boxes are at least 0.42 um apart (see rppd unit space below). The units sit 1.92 um apart for w = 1 um. That keeps 0.56 um between the pSD of neighbours (pSD.b asks for 0.31 um) and 0.52 um between their SalBlock and EXTBlock.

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

Source bus riser
----------------

The riser of a source bus stands one track right of the drain position of the slot before the first unit, so its distance from the first unit's source strip depends on L. The unit template puts every drain on a 0.48 um track and rounds the unit up to the 0.48 um pitch, while the PCell's source strip stays put. A unit at L + 0.48 um is therefore the unit at L with 0.48 um more poly, drain and box, and that distance runs through the same 48 values for every 0.48 um of L on the 10 nm grid. This holds for both devices, and W does not move it.

The riser used to draw the Metal1 pad of every via stack under its Via1 (0.32 x 0.29 um), centred on the 0.26 um bus, so the pad stood 15 nm above and below the bus. For 15 of the 48 values the pad ended 0.03 to 0.17 um left of the first source strip, and the step above the bus made a notch that the kit's deck reads as M1.b (0.18 um). These are L = 0.65 to 0.79 um and every band 0.48 um further on, for both devices. The cells ``bus_pair_n6`` (30 nm) and ``bus_cascode_n3`` (110 nm) are two of them.

The Via1 now lands on the bus itself, which gives it 35 nm of Metal1 above and below (V1.c asks for 10 nm) and 65 nm at the bus's left end (V1.c1 asks for 50 nm on two opposite sides). The bus is far larger than M1.d, so it needs no pad. Its top edge runs straight from its left end to the last source strip, so no L can leave a notch there. The left end stays 0.24 um from the rail piece of a left dummy at every length.

``python3 tools/prim_sweep.py build/prim_sweep`` draws the sweep. For each device it takes 480 lengths in 10 nm steps from the smallest L (0.45 um for nmos, 0.4 um for pmos), which is ten periods of 0.48 um, so each of the 48 cases and every band is met ten times. W steps through 0.3, 1, 2, 4 and 7.95 um, and because 48 and 5 share no factor each case meets every W. Pairs of 2 units a side alternate between ABBA and cross from one period to the next. Cascode stacks take 1, 2 and 3 units in turn, their cascode row (the one with the bus) runs through the lengths, and their source row runs through them backwards. Pair and cascode stack, nmos and pmos, with and without dummies make eight cells of 480 arrays each, 3,840 arrays with 4,800 bus rows in all.

rppd unit space
---------------

The string used to grow each rppd PCell box by 0.2 um on both sides before rounding the unit up to the 0.48 um pitch. SalBlock and EXTBlock reach the edge of that box, so the SalBlock of neighbours stood 0.40 um apart plus whatever the rounding added. For w = 0.63 and 0.64 um, and every 0.48 um further on (3.99 and 4 um among them), the rounding added 10 nm or nothing, and Sal.b (0.42 um) failed. ``rstring_w4`` (2 units of 4 x 8.44 um in series, no dummies) is such a case.

Each box now grows by half the widest space among SalBlock (Sal.b, 0.42 um), EXTBlock (EXTB.b, 0.31 um) and pSD (pSD.b, 0.31 um), that is 0.21 um a side. Every layer of the PCell lies inside its box, so neighbours keep at least 0.42 um on every layer at any w and l. The length moves nothing sideways.

The same tool draws two string cells of 480 widths each, in 10 nm steps from 0.5 um, which is ten periods of the 0.48 um pitch. One holds 2 units in series without dummies at l = 8.44 um. The other holds 3 units with dummies, in series and in parallel from one period to the next, with l stepping through the 42 lengths from 0.5 to 0.91 um that one 0.42 um row pitch can tell apart.

Sweep results
-------------

Each sweep cell is one GDS cell in ``build/prim_sweep``. They were checked by ``signoff run signoff/sweep.toml --only drc`` from a private copy of the tree, where ``signoff/sweep.toml`` is a configuration of its own (kind analog, kit ihp-sg13g2, the ten sweep cells, layout ``build/prim_sweep/{cell}.gds``, no schematic) that is not committed. This was a one-off run outside CI, and CI does not repeat it.

The same cells drawn by the code before the two fixes (the commit before them, with the same tool) were run the same way, together with the three cells below.

=============================== ===================================== ==================== ============
Sweep cells                     Contents of each cell                 DRC before the fixes DRC now
=============================== ===================================== ==================== ============
sweep_pair_n_bare, _dummies     480 nmos pairs, 720 bus rows          M1.b 225             no violation
sweep_pair_p_bare, _dummies     480 pmos pairs, 720 bus rows          M1.b 225             no violation
sweep_cascode_n_bare, _dummies  480 nmos cascode stacks, 480 bus rows M1.b 150             no violation
sweep_cascode_p_bare, _dummies  480 pmos cascode stacks, 480 bus rows M1.b 150             no violation
sweep_rstring_bare              480 strings, 480 neighbour spaces     Sal.b 20             no violation
sweep_rstring_dummies           480 strings, 1,920 neighbour spaces   Sal.b 80             no violation
=============================== ===================================== ==================== ============

Before the fixes each cell had one marker for every bus row in a failing band (15 of every 48 lengths) or every neighbour space in one (2 of every 48 widths), and no other rule fired. The run of the fixed code took 1,170 s of DRC for the ten cells.

``tests/test_source_bus.py`` measures, on the drawn GDS, the least Metal1 space or notch between each riser's Via1 and the first source strip on its right, for both cells and for lengths around them from the first length of each old band to the first one past it. ``tests/test_rstring.py`` measures the SalBlock space between neighbouring units of ``rstring_w4`` and of widths around it. Both hold the rule values of ``zebrabias/tech.py``.

The three cells below pass DRC, LVS and extraction in ``signoff run signoff/zebrabias.toml --only drc,lvs,pex`` on all 20 cells from a private copy of the tree, and the ring check of ``python3 -m zebrabias.checks all --gds build/gds`` there. The other 17 cells passed the same run and checks with the areas they had before.

============== ================================================================ =================== ===================
Cell           Device and size                                                  DRC before the fix  Area (um\ :sup:`2`)
============== ================================================================ =================== ===================
bus_pair_n6    sg13_hv_nmos, 6 units each of 7.95/3.19 um, ABBA, no dummies     M1.b 1              962.2
bus_cascode_n3 sg13_hv_nmos, 3 units of 5/5.28 um under 5/7.43 um, dummies      M1.b 1              975.4
rstring_w4     rppd, 2 units of 4 x 8.44 um in series, no dummies               Sal.b 1             170.3
============== ================================================================ =================== ===================
