Mirror array and tap rings
==========================

The mirror array is the primitive that every current mirror, trim array and leg array of the bias generator is drawn from. Its devices share the gate ``g`` and the rail (``VSS`` for sg13_hv_nmos, ``VDD`` for sg13_hv_pmos), and each device ``d<i>`` has its own drain port. A units vector such as 1:2:4 gives each device its number of equal unit transistors.

Placement pattern
-----------------

The generator first lays out the units as a table of slots, bottom row first. With the pattern ``centroid`` the slots are filled in pairs that are point-symmetric about the array centre, from the centre outwards. The device with the largest remaining share takes the next pair, so the devices interleave. Each device then has its centroid exactly on the centre. A device with an odd count needs the centre slot, so at most one device may be odd, and only when rows and columns are both odd. Any other vector is refused with an error that names the odd devices, for example 1:1:2:4 (finding 8 of the design review), whereas the half-unit vector 2:2:4:8 is accepted.

With the pattern ``interdigitated`` every row holds the same mirror-symmetric sequence, so each unit count must divide by the number of rows. A dummy of the unit's W and L is placed at both ends of every row. Its gate, source and drain are tied to the rail, so LVS drops it.

The two signed-off cells place their units as follows (top row first, ``x`` is a dummy, device ``d0`` is A).

============== ============================== ==========================
Cell           Device and units               Pattern
============== ============================== ==========================
mirror_n124    sg13_hv_nmos, 1:2:4, 1 row     ``x C B C A C B C x``
mirror_p2248   sg13_hv_pmos, 2:2:4:8, 2 rows  ``x D D A C D D B C x``
                                              ``x C B D D C A D D x``
============== ============================== ==========================

Drawing
-------

Every unit is one finger of the kit's nmosHV or pmosHV PCell (default 2/1 um). The PCell draws source and drain on Metal1 but no gate contact, so we extend the poly above the Activ and add the contact. The unit template's box is grown by 0.12 um around Activ and rounded up to the 0.48 um placement pitch, and the PCell is shifted inside it so that its drain lies on a Metal2 track.

Each row is built the same way from the bottom up.

* A Metal1 rail, joined at both ends to the ring.
* The units. Sources drop to the rail on Metal1, and a dummy's source, drain and gate are all joined to it.
* A Metal1 gate strip across the active units, with a Via1/Metal2/Via2 stack up to the gate track.
* One Metal3 track for ``g`` and one for each drain on the 0.48 um pitch. Each drain rises on Metal2 from a Via1 at the middle of its finger.

At the right of the array one Metal2 trunk for each net joins that net's tracks in all rows, and carries the port label. Every row places its tracks at the same offset from its own base as the first row does. Rows of one geometry therefore repeat at one pitch, which a multi-row centroid needs (doc/checks.rst tells how the centroid check found rows that did not). The ring is drawn by us (next section). ThickGateOx covers the whole cell, and for pmos an NWell covers it too, reaching 0.62 um past the ring (NW.e1). The ntap ring draws nBuLay 0.24 um past its Activ, so the array keeps 0.96 um from it (NBL.f).

The ring opening is normally just what the array needs. ``opening=(width, height)`` (``--opening 8.16u,12.18u`` on the command line) asks for a larger one on the placement grid, for example to give two neighbouring arrays rings of one height. The array keeps its place at the lower left, and the rails run across the whole opening. An opening smaller than the array needs is refused with both sizes in the message.

Tap rings
---------

A ring is four bars of Activ around the opening: a ptap ring 0.78 um wide with pSD 0.03 um past it (pSD.c1), or an ntap ring 1 um wide with NWell and nBuLay 0.24 um past it (NW.e). A closed Metal1 annulus lies over the bars, and its edges across each bar stand on the outer contact edges (M1.c is 0). The contacts are ours too. The kit's ntap1 PCell is not used, because it centres its own contact array on its own length. In a ring of four ntap1 bars the end contacts of a bottom or top bar then land anywhere within one pitch of the side bar's contacts, and for some lengths they come closer than Cnt.b. The Metal1 endcaps that the PCell draws past those contacts then leave notches under M1.b. That is how the five ring cases under Sign-off used to fail. The ptap1 PCell kept its corners at every length, because its contacts stand 0.14 um in from its edges, but both kinds are now drawn the same way.

The corners now hold by construction. The two side bars run the full height and own the corners. Their contacts stop 0.05 um (M1.c1) short of the Metal1 edge at each end, so each corner contact has its endcap on one side. The contacts of the bottom and top bars stop 0.21 um from the side bars' contacts, and that gap does not depend on any length. It is more than Cnt.b (0.18 um) and also more than Cnt.b1 (0.20 um), so the bars never read as one array of more than 4 x 4 contacts. Along each bar the contacts keep the 0.34 um pitch (Cnt.a + Cnt.b), and the row is centred between its two fixed ends. Only the spare space at the ends changes with the length, and it only adds to those gaps.

``tests/test_ring_corners.py`` draws every pair of bar lengths that the contact pitch can tell apart (17 widths times 17 heights, from the smallest opening of each kind) and holds those gaps and endcaps. ``python3 tools/ring_sweep.py build/ring_sweep`` writes the same 289 rings of each kind into one cell. Both cells passed ``signoff run --only drc`` with no marker, in a one-off run outside CI on the commit that brought in these rings. The same sweep drawn with the PCell bars of the commit before failed Cnt.b 868 times and M1.b 276 times on the ntap cell, and its ptap cell passed.

Backends
--------

With laygo2, each unit is a ``ParameterizedInstanceTemplate`` of library SG13_dev whose box and pins come from the PCell's geometry, and it is placed with ``Design.place`` on our ``PlacementGrid``. Wires are laygo2 ``Rect`` objects on the track grid, and so are the shapes of the tap ring. The plan has an own drawing as a laygo2 ``UserDefinedTemplate``; the ring is not one yet, it is drawn shape by shape like the wires. Without laygo2, the same calls compute the same coordinates directly. Both backends write the GDS through klayout.db, and a test holds the two outputs equal by XOR on every layer. The report beside each GDS names the backend and the reason it was chosen.

The kit's PCell library writes each of its modules, preprocessed, to one fixed file name in the temp folder while it loads and deletes it afterwards. Two builds that load it at once, as the two fault builds of a sign-off run do, can therefore delete each other's file, and the loser stops with a missing file. We point the temp folder at a private one while the library loads, and ``tests/test_pcell_load.py`` loads it with the shared name blocked.

Routing is drawn by our own generator on the Metal2/Metal3 tracks in both backends. laygo2's router is not used yet.

Rules that bound the sizes
--------------------------

A few rules only bite at the ends of the size range, and the generator handles them itself.

* A Metal2 riser is at least 0.72 um long (Mn.d at 0.2 um width). A short gate riser is extended downwards, where its track is free.
* The Metal1 pad under each Via1 is 0.32 x 0.29 um, so it meets M1.d on its own. At W = 0.3 um the drain strip adds almost nothing. Only the riser Via1 of the source bus of a pair or cascode stack has none, because it sits on the bus itself (doc/primitives.rst).
* A stand-alone ring refuses an opening whose inner implant edge would break a rule. For ptap the pSD hole must hold 0.25 um\ :sup:`2` (pSD.l), so 0.48 x 0.42 um is refused and 0.48 x 0.84 um is accepted. For ntap the nBuLay hole must be 1.5 um across (NBL.b), so the opening must be at least 2.4 x 2.1 um. The kit's DRC deck did not flag an opening of 1.92 um, so the ntap limit rests on the rule text alone.

Sign-off
--------

``signoff run signoff/zebrabias.toml`` passes DRC, LVS and extraction on eight mirror cells. Two are the cells of the plan, and six are the same generator at the ends of its range. ``make check`` passes the centroid and ring checks on all eight.

=================== ================================================ ================
Cell                Device, units, unit W/L                          Area (um\ :sup:`2`)
=================== ================================================ ================
mirror_n124         sg13_hv_nmos, 1:2:4, 2/1 um                      236.6
mirror_p2248        sg13_hv_pmos, 2:2:4:8 in 2 rows, 2/1 um          566.2
mirror_n124_min     sg13_hv_nmos, 1:2:4, 0.3/0.45 um                 160.7
mirror_p124_min     sg13_hv_pmos, 1:2:4, 0.3/0.4 um                  222.2
mirror_p24_leg      sg13_hv_pmos, 2:4, 8/8 um (the leg unit)         1356.1
mirror_n324_rows3   sg13_hv_nmos, 3:2:4 in 3 rows, 2/1 um            337.4
mirror_p421_inter   sg13_hv_pmos, 4:2:1 interdigitated, 5/3 um       631.5
mirror_n1248_wide   sg13_hv_nmos, 1:2:4:8 in 3 rows, 10/0.45 um      877.1
=================== ================================================ ================

LVS matches 9 devices and 5 ports for mirror_n124, and 20 devices and 6 ports for mirror_p2248, after the parallel units are merged and the dummies dropped. The areas are those of the run on the commit that evened the row pitch, which changed the three multi-row cells. The run on the commit of our own ring contacts gave the same areas, because the ring keeps its Activ and the ThickGateOx bounds the cell. A pmos cell has no substrate tie of its own, because it sits in the ntap ring, so the level above must tie the substrate.

Five more pmos cells hold the ring cases that used to break Cnt.b and M1.b at the corners of the ntap ring. They were found by a seeded random draw of mirrors and rings. The three mirrors are drawn exactly as they were found (one row, centroid, dummies). A ring on its own has no device, so signoff could not compare it with a schematic. The two rings are therefore drawn around a small pmos mirror, with the same opening as ``Ring(kind="ntap", width=8160, height=12180)`` and ``Ring(kind="ntap", width=38400, height=7140)``. The first mirror needs just that opening, and the second is given the wider one through ``opening``. Both leave out the end dummies so that they fit, so the centroid check, which asks for dummies, is not run on them; the ring check is. ``tests/test_ring_corners.py`` holds their tap Activ and contacts equal to those of the stand-alone rings. The areas are those of ``signoff run signoff/zebrabias.toml`` on the commit that added them.

====================== ============================================================= ===================== ===================
Cell                   Device, units, unit W/L                                       DRC before the repair Area (um\ :sup:`2`)
====================== ============================================================= ===================== ===================
corner_p661            sg13_hv_pmos, 6:6:1, 0.5/0.6 um                               Cnt.b 12, M1.b 4      342.3
corner_p8443           sg13_hv_pmos, 8:4:4:3, 0.3/1 um                               Cnt.b 12, M1.b 4      552.9
corner_p621            sg13_hv_pmos, 6:2:1, 1/1 um                                   Cnt.b 28, M1.b 4      333.5
corner_ring_8160x12180 sg13_hv_pmos, 2:2 in 2 rows, 2/1 um, no dummies               Cnt.b 28, M1.b 4      175.8
corner_ring_38400x7140 sg13_hv_pmos, 1:2, 2/1 um, no dummies, opening 38.4 x 7.14 um Cnt.b 12, M1.b 8      432.2
====================== ============================================================= ===================== ===================

The counts before the repair are those of ``signoff run --only drc`` on the three mirrors and the two stand-alone rings, drawn by the commit before it, in a one-off run outside CI. They are the counts of the random draw.
