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

At the right of the array one Metal2 trunk for each net joins that net's tracks in all rows, and carries the port label. Every row places its tracks at the same offset from its own base as the first row does. Rows of one geometry therefore repeat at one pitch, which a multi-row centroid needs (doc/checks.rst tells how the centroid check found rows that did not). The ring is made of four bars of the kit's ptap1 or ntap1 PCell that abut at the corners, with a closed Metal1 annulus drawn over them. ThickGateOx covers the whole cell, and for pmos an NWell covers it too, reaching 0.62 um past the ring (NW.e1). The ntap1 PCell draws nBuLay around its Activ, so the ntap ring is 1 um wide (NBL.a) and keeps 0.96 um from the array (NBL.f).

Backends
--------

With laygo2, each unit is a ``ParameterizedInstanceTemplate`` of library SG13_dev whose box and pins come from the PCell's geometry, and it is placed with ``Design.place`` on our ``PlacementGrid``. Wires are laygo2 ``Rect`` objects on the track grid. Without laygo2, the same calls compute the same coordinates directly. Both backends write the GDS through klayout.db, and a test holds the two outputs equal by XOR on every layer. The report beside each GDS names the backend and the reason it was chosen.

Routing is drawn by our own generator on the Metal2/Metal3 tracks in both backends. laygo2's router is not used yet.

Rules that bound the sizes
--------------------------

A few rules only bite at the ends of the size range, and the generator handles them itself.

* A Metal2 riser is at least 0.72 um long (Mn.d at 0.2 um width). A short gate riser is extended downwards, where its track is free.
* The Metal1 pad under each Via1 is 0.32 x 0.29 um, so it meets M1.d on its own. At W = 0.3 um the drain strip adds almost nothing.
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

LVS matches 9 devices and 5 ports for mirror_n124, and 20 devices and 6 ports for mirror_p2248, after the parallel units are merged and the dummies dropped. The areas are those of the run on the commit that evened the row pitch, which changed the three multi-row cells. A pmos cell has no substrate tie of its own, because it sits in the ntap ring, so the level above must tie the substrate.
