Bias generator
==============

The bias generator sets one reference current with a beta multiplier and hands out copies of it, trimmed by a 3-bit code, to the legs that bias the MDAC stages. ``zebrabias.blocks.BiasGen`` writes its transistor netlist from the sizing of doc/sizing.rst and the primitives' netlists, and draws its layout from the same netlist (section Layout). Every row of the bias generator is judged on the extracted netlist.

Ports
-----

============================================ ========= =================================================
Port                                         Direction Function
============================================ ========= =================================================
VDD, VSS                                     supply    3.3 V supply and ground
ibias_mdac1, ibias_mdac2, ibias_mdac3        output    leg currents, sourced from VDD
pd_mdac1, pd_mdac2, pd_mdac3                 input     leg power-down, high is off
cyclic                                       input     with pd_mode cyclic only: high keeps only the last leg on
trim0, trim1, trim2                          input     trim code, trim2 is the MSB
============================================ ========= =================================================

The pd, cyclic and trim pins are 3.3 V CMOS inputs: low below 0.3 VDD and high above 0.7 VDD. A pd pin drives one inverter (or the NOR of cyclic mode) first, and a trim pin a Schmitt trigger, which switches at one level on the way up and at a lower one on the way down. The table gives where those gates switch, from ``signoff sim signoff/zebrabias.toml levels --schematic`` (a DC sweep of each pin alone, read at the leg it switches, up and then down for the trim pins).

======== ==================== ==================== ==================== ==================== ====================
Corner   pd_mdac1, pd_mdac2   pd_mdac3             cyclic               trim0 to trim2,      trim0 to trim2,
         (V)                  (V)                  (V)                  rising (V)           falling (V)
======== ==================== ==================== ==================== ==================== ====================
tt       1.52                 1.54                 1.40                 2.06                 1.14
ss_hot   1.43                 1.45                 1.32                 1.91                 1.07
ss_cold  1.36                 1.37                 1.26                 1.90                 1.01
ff_hot   1.70                 1.73                 1.56                 2.24                 1.31
======== ==================== ==================== ==================== ==================== ====================

Every threshold lies inside the 0.3 and 0.7 VDD levels at 3.0 V (0.9 and 2.1 V) and at 3.6 V (1.08 and 2.52 V). The trim pins keep the least room, 0.11 V above 0.3 VDD falling at ss_cold and 0.19 V under 0.7 VDD rising at ss_hot. The trim pins should change within 5 ns of each other. A code that stays at 0 on its way from 3 to 4 for 10 ns dips the legs by 5.9 %, and for 20 ns by 11.9 %, over the 10 % of trim_step (ss_cold, design review, R1). The Schmitt inputs do not change this, because the code itself passes through 0.

``BiasGen(legs=["mdac1", "mdac2", "mdac3"], trim_bits=3, pd_mode="cyclic")`` is the signed-off configuration (``views/spice/biasgen.spice``, and ``build/gds/biasgen.gds`` from ``make gds``). Legs and trim bits can change. With ``pd_mode="per_leg"`` (the default) there is no cyclic pin. ``zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic`` writes the netlist and a report under build/blocks, and with ``--gds`` the layout and a layout report too.

How it works
------------

**Core.** M1 is a diode of 16 half units of 2.4/5 um. M2 has four times its width and the rppd string (6 units of 2 x 6.8 um, about 5.5 kOhm) in its source. These sizes hold the spread of the mdac1 current near 1.2 % at code 7 (Sizing relations and the gm/Id table, section Sizing the bias generator). A 1:1 PMOS pair of 8/8 um units, drawn as an ABBA pair, returns M2's current into M1, so the loop settles where M1's Vgs exceeds M2's by the resistor's drop. Both sides are cascoded, the pair by PMOS of 8/2 um. The cascode gates come from a wide-swing bias branch: a unit of the PMOS pair feeds an NMOS diode of 2.1/8 um for the NMOS cascodes (vcn), and four M1 half units pull a PMOS diode of 1.41/8 um for the PMOS cascodes (vcp). M1's gate sits on its cascode's drain, so the drains of M1, M2 and the trim array all stay about 0.3 V under M1's Vgs.

**Start-up.** A PMOS injector of 2/2 um pulls M1's gate up, and a second one pulls vcn up, while their common gate (sug) is low. A stack of four NMOS of 0.3/8 um with their gates on VDD holds sug low until a copy of the PMOS pair's current (one 8/8 um unit) lifts it to VDD. In the running state the two injectors carry 0.19 nA at ff_hot and less elsewhere. vcn gets its own injector because it is made from the pair's current, which needs vcn to flow. The injectors were 0.3/4 um at first, and the legs then took 2.2 us to settle at ss_hot and code 0 in one-off runs.

**Trim.** The trim array is NMOS half units of M1's size in groups of 2, 2, 4 and 8, drawn in one common-centroid array with M1. Every group draws its current all the time through an NMOS cascode whose gate sits on vcn. The first group's cascode drains into the master diode (pm). Each other group's cascode drain is steered by its bit: a transmission gate takes it to pm when the bit is high, and a PMOS takes it to VDD when the bit is low. At code c the master therefore carries Iref (c + 1) / 8, no switch sits in a mirror path, and no switch ever moves a gate of the core or of a cascode.

The two paths of a group must never conduct together, because the dump PMOS and the transmission gate in series tie pm to VDD, which turns the master and every leg off. Each trim pin therefore enters through a Schmitt trigger, and the controls of the two paths come from a NAND and a NOR that cross-couple through two slow inverters each (0.5/2 um and 1/2 um). On a rising bit the dump opens first and the transmission gate closes 1.1 to 1.9 ns later, and on a falling bit the gate opens 1.5 to 2.3 ns before the dump closes (``tests/test_biasgen_steering.py``, a 1 us ramp at every corner). The Schmitt trigger gives the pair one edge of about 0.3 ns whatever the pin's slope, so the gap holds for a slow pin too. The same controls steer the replica groups between vcl and vcld. While both paths are open, for a nanosecond or two, the group's cascode drain falls toward its source and the group's current stops. For the largest group at ff_hot that pulls vcn down by 0.10 to 0.125 V for a moment and dips the legs 2.4 %, so the break does move a cascode gate briefly (design review, T3).

**Legs.** The master diode and the legs (mdac1 4 units, mdac2 2, mdac3 1, each unit 8/8 um) share one common-centroid PMOS array, with a 4/1 um cascode unit under every unit. The master has a gate of its own (pm), which sits on its cascode's drain. The leg units share a second gate, pl, fed from pm through two rppd units of 0.5/30 um (about 30 kOhm), and the leg cascodes' gates, vcll, come from vcl through four such units. The master cascodes sit on vcl itself. vcl is a PMOS diode of 2.4/8 um fed by a half-size replica of the trim array, which is steered by the same bits, so vcl follows the master current, as finding P2 asks. A replica group that is off runs into a copy of the bias diode (vcld) rather than VDD, which keeps it near vcl. vcld sits below vcl at the low codes, from which the large steps start, but 0.29 V above it at code 4 and 0.95 V above it at code 6, and at code 7 it carries no current at all. The steps that switch a group in from above vcl (4 to 3 and 6 to 7) dipped the legs by 0.27 % at most in the review's runs.

The filters are there for the code steps. A step from 0 to 7 moves pm by about 0.25 V within a few ns, and a leg unit's drain then gives up part of the charge that its channel gains, which took the legs 30 % below their code 0 current in one-off runs without them. In those runs pl moved at about 5 mV/ns behind the filter, and the leg cascodes no longer saw the few-ns spike of vcl. Neither filter carries DC current, so neither moves a leg's current or its matching.

**Power-down and cyclic mode.** A powered-down leg keeps its current, which is steered away from its output. The leg's cascode drains (node ``mdacN_c``) pass through a 4/0.4 um PMOS to the output while the leg is on and through a 1/0.45 um NMOS to VSS when it is down. The PMOS has its gate low while the leg is on and its well on its own source, so neither its gate nor its well carries VDD onto the output. The leg and master units, their gates and vcl therefore never see a switched node, which is what let a released leg cut the running legs off in the first schematic (design review, L2). A powered-down leg costs its own current, which is small against the OTA it turns off, and power-down saves nothing inside the block: at ff_hot the block draws 141 uA at code 0 and 234 uA at code 7 with every leg on or every leg down, and cyclic mode dumps 88 uA of mdac1 and mdac2 to VSS at code 7 (operating points of the review below). With pd_mode cyclic, every leg but the last takes the NOR of its pd and the cyclic pin. The core never powers down.

**Pins.** The pd, cyclic and trim pins are 3.3 V CMOS inputs. A pd pin drives only its first inverter (or the NOR of cyclic mode), and a trim pin only its Schmitt trigger, so every switch swings the full internal VDD even when a pin's high level sits under it. A trim pin may move slowly, and the row ``trim_slow`` holds the legs while every pin crosses its thresholds on one 1 us ramp (section Mode changes). The pins must be driven. A trim pin held near VDD / 2 draws 121 to 328 uA through its Schmitt trigger, and a floating pin has no state. The pd and cyclic pins have no hysteresis, so a slow pd edge with noise on it toggles its leg (design review, T6 and T7).

**Start-up help on pm.** The gate filter slows pm's own start-up, because during the VDD ramp pm follows VDD and at code 0 only 2.5 uA pulls it down afterwards. A 2/8 um sense PMOS on pm works against a 0.3/8 um NMOS on ng. While the sense PMOS carries less than about a quarter of its code 0 current, a PMOS switch lets 8 half units on ng pull Iref / 2 out of pm. An NMOS in series with it, gated by sug, keeps the help off until the core runs. In the running state the switch's gate sits about 0.9 V above its source, so it is off.

The netlist holds kit devices only (sg13_hv_nmos, sg13_hv_pmos and rppd). It has no ideal element and no m= on any instance. The first version fed the cascode bias from a copy of the master current (a leg unit through its cascode into an NMOS mirror). In one-off ngspice runs outside CI, that loop made ngspice's operating point fail at some codes and fall back to a transient operating point, which ended before the legs had settled and read up to 35 % low. The half-size replica of the trim array has no such loop. The benches also give a ``.nodeset`` on the core's nodes. It is a hint for the first operating point only, because the block has no zero-current solution.

Layout
------

``BiasGen.layout(path)`` draws the block from the netlist it writes, so the layout holds exactly the netlist's devices and a patched netlist moves the layout with it. The matched groups are the primitives of doc/primitives.rst, each in its own tap ring with end dummies: the core array (M1 and the trim groups, two rows, common centroid), M2 (64 half units in four rows), the PMOS top pair (ABBA), and the master with the legs (one row, common centroid). Three banks and strings follow the same pattern: the copies of M1 that feed vcp, the start-up help and the replica groups (two rows, no common centroid, because two of their groups have one unit each), and the three rppd strings, each with a dummy at both ends. Every other transistor sits in a row of single devices in a ring of its own polarity (``zebrabias.prims.devrow``). The three output switches have wells of their own, tied to their sources, so each sits in its own ntap ring on ``mdacN_c``.

.. image:: figures/biasgen_floorplan.png

The picture is ``make floorplan`` (``tools/plot_floorplan.py``), drawn from ``build/gds/biasgen.gds``. The cells stand in five tiers: the core and M2 at the bottom, then the copies of M1, the resistor and the NMOS cascodes and bias devices, then the steering logic of the trim bits with each group's cascode and switches, then the top pair and the PMOS cascodes of the core, and at the top the legs with their gate filter, their cascodes, the output switches and the cascode filter. The block is 339.84 x 219.12 um (74 466 um2). The subcells' boxes take 21.8 % of it, and the gate area of every transistor with the body area of every resistor, dummies included, is 3 252 um2 or 4.4 %. The rest is routing, and most of it is the shielding described below.

Routing
~~~~~~~

Every cell brings its nets up as Metal2 stubs on the 0.48 um tracks, through the top of its ring. Above each tier a channel of Metal3 tracks joins them, each net on one track, with nets that do not overlap sharing a track (left-edge packing). A net that more than one tier uses runs on a Metal2 spine at the right of the block. ``zebrabias.route.Router`` draws every wire and via stack, and it refuses a wire off its track. In the laygo2 backend the track checks go through laygo2 ``RoutingGrid`` objects built from ``zebrabias/grid.py``, in the klayout backend through the same arithmetic, and both backends give the same GDS (``tests/test_route.py`` compares them by XOR). Each ring reaches its supply through via stacks on its bottom bar and a strap down to the supply band under its tier: VSS on Metal4 and VDD on Metal5, joined by spines at the left of the block. The ports and the nets that the benches probe (ng, pg, vcn, vcp, sug, mdac1_d) are labelled on Metal3 in the top cell, and VDD and VSS on their spines.

A shield track lies between every two tracks of a channel and between every two spines. It is VDD for the nets that must follow VDD (the PMOS gates pm and pl, the cascode biases vcp, vcl, vcll and vcld, the nodes steered into them and the PMOS drains of the legs and the pair) and VSS for every other net. The first layout had no shields, and its extraction failed the mode rows badly, because long parallel tracks coupled the switched nets into the bias nets. These are the steps that brought the rows back, each from one-off ``signoff sim ... modes`` runs on the extracted netlist of that step:

=== ============================================================== ================================================
No. Layout                                                         Worst figures on the extracted netlist
=== ============================================================== ================================================
1   no shields, the cells in five tiers by kind                    trim_dip_pct 162 % and switch_ns 243 ns at tt;
                                                                   a pd edge moved vcl by 0.29 V
2   VSS shields everywhere                                         switch_ns 14.5 ns, trim_dip_pct 22 % at tt; each
                                                                   switched trim group's cascode drain held 150 to
                                                                   190 fF
3   each group's cascode beside its switches                       trim 5.3 / 6.0 % at tt, 10.7 / 12.0 % at ss_hot;
                                                                   switch_ns 76 ns at ss_cold, code 0; leg_psrr
                                                                   -2.4 dB
4   VDD shields on the nets that follow VDD, the leg cluster in    leg_psrr 11 to 14 dB; trim 21.9 / 19.6 % at
    one tier                                                       ss_hot
5   the master's and legs' tracks at twice the pitch               trim 12.8 / 11.3 % at ss_hot
6   an empty track between the stubs of a device in the analog     trim 6.9 / 4.4 % at ss_hot; switch_ns 51 ns at
    rows                                                           ss_cold, code 0
7   the gate filter beside the legs, the output switches in the    trim 7.0 / 4.2 % at ss_hot; switch_ns 45 ns at
    same tier as the leg cascodes                                  ss_cold, code 0
8   an empty track between the stubs in the power-down rows        see the table below
=== ============================================================== ================================================

Step 3 took a trim group's cascode drain (tg1c to tg3c) from 150 to 190 fF down to 22 to 25 fF. When a group switched from its dump to pm, that drain's charge went into pm and lifted the master and the legs. The VDD shields of step 4 matter only for supply rejection, because a bench's VDD and VSS are both ideal. Step 5 took the coupling of the master's drain into mdac1's from 23.4 to 8.0 fF, and of pm into pl from 37.5 to 22.3 fF, and step 6 that of vcll into mdac1_d from 31.8 to 11.9 fF. mdac1 dipped alone at step 3 (10.7 % at ss_hot, the other legs about 1 %), because its unit drains followed the master's drain through that coupling, faster than the leg cascodes' gate could follow vcl through its filter. Step 8 follows the review's finding B3: in the power-down row a pd pin's stub ran beside another leg's cascode drain, and pd_mdac2 coupled 1.87 fF into mdac1_c, which moved a running leg by up to 151 % for a few ns at ss_cold and code 0 (0.8 fF after the step). Making vcl bare, with empty tracks instead of shields, halved its capacitance (407 to 197 fF), left switch_ns at 51 ns and raised the ss_hot trim figure, so it was not kept.

Checks
~~~~~~

``make check`` runs our centroid check on the core, the pair and the legs inside ``build/gds/biasgen.gds`` and our ring check on all 22 subcells. M2 and the bank of M1 copies get the ring check only. The centroid check judges groups against each other, so it cannot judge M2 (one group of 64 units), and the bank's replica groups of one unit each cannot share a centroid. signoff runs the kit's DRC and LVS on the flattened block and extracts it with Magic (wiring capacitance only, ``parasitics = "c"``).

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The table gives every row of the bias generator on the schematic beside the same row on the extracted netlist, from ``python3 tools/extraction_table.py``. The schematic figures come from ``signoff sim signoff/zebrabias.toml BENCH --schematic --at trim=0,7`` for each bench (mismatch with ``--samples 50 --corner tt``, and modes once more at the corners' code 7 for the trim rows), the extracted ones from ``signoff run`` in the CI run of the commit that spread the power-down rows. Moved marks a move of more than a tenth of the schematic's margin to its limit. Extraction adds 7 946 fF of wiring capacitance (``biasgen.wiring_fF``).

================ ================ =========== =========== ========== ======
Row              Where            Schematic   Extracted   Unit       Moved
================ ================ =========== =========== ========== ======
line_reg         ff_hot code 0    0.03564     0.03553     %
line_reg         ff_hot code 7    0.03996     0.03997     %
line_reg         ss_cold code 0   0.06863     0.06863     %
line_reg         ss_cold code 7   0.05528     0.05528     %
line_reg         ss_hot code 0    0.03357     0.03464     %
line_reg         ss_hot code 7    0.03458     0.03524     %
line_reg         tt code 0        0.04915     0.05034     %
line_reg         tt code 7        0.04044     0.04044     %
leg_ratio_2_1    tt code 0        0.9431      -0.8154     %          yes
leg_ratio_2_1    tt code 7        0.3636      -0.3498     %          yes
leg_ratio_3_1    tt code 0        -1.183      -1.2        %
leg_ratio_3_1    tt code 7        -0.4565     -0.5319     %
leg_ratio_3_2    tt code 0        -1.252      -1.309      %
leg_ratio_3_2    tt code 7        -0.4857     -0.5642     %
trim_error       ff_hot code 7    0.04355     0.04348     %
trim_error       ss_cold code 7   0.1505      0.1506      %
trim_error       ss_hot code 7    0.05166     0.05165     %
trim_error       tt code 7        0.09171     0.09179     %
mdac1_spread     tt code 7        0.01209     0.00974     sigma/mean yes
startup_reached  ff_hot code 0    0.0004743   0.003585    %
startup_reached  ff_hot code 7    5.262e-05   0.0001257   %
startup_reached  ss_cold code 0   0.005222    0.07982     %
startup_reached  ss_cold code 7   0.0003508   4.566e-05   %
startup_reached  ss_hot code 0    0.0003062   0.0006313   %
startup_reached  ss_hot code 7    0.00015     0.03669     %
startup_reached  tt code 0        0.0008189   0.03101     %
startup_reached  tt code 7        0.0002221   0.0004297   %
pd_off           ff_hot code 0    8.776e-06   6.368e-06   %
pd_off           ff_hot code 7    8.187e-06   5.771e-06   %
pd_off           ss_cold code 0   1.209e-10   1.198e-10   %
pd_off           ss_cold code 7   1.215e-10   1.205e-10   %
pd_off           ss_hot code 0    5.977e-06   5.953e-06   %
pd_off           ss_hot code 7    5.309e-06   5.285e-06   %
pd_off           tt code 0        2.613e-08   8.512e-09   %
pd_off           tt code 7        2.622e-08   8.497e-09   %
leg_switch       ff_hot code 0    5           26.5        ns         yes
leg_switch       ff_hot code 7    2           7           ns         yes
leg_switch       ss_cold code 0   7           44          ns         yes
leg_switch       ss_cold code 7   2.5         13.5        ns         yes
leg_switch       ss_hot code 0    6           35.5        ns         yes
leg_switch       ss_hot code 7    2.5         10.5        ns         yes
leg_switch       tt code 0        6           36          ns         yes
leg_switch       tt code 7        2.5         10.5        ns         yes
trim_step        ff_hot code 7    3.953       5.665       %          yes
trim_step        ss_cold code 7   1.135       2.808       %          yes
trim_step        ss_hot code 7    2.027       6.918       %          yes
trim_step        tt code 7        1.148       2.04        %          yes
trim_slow        ff_hot code 7    2.979       4.314       %          yes
trim_slow        ss_cold code 7   2.459       1.348       %          yes
trim_slow        ss_hot code 7    3.881       4.624       %          yes
trim_slow        tt code 7        2.82        1.036       %          yes
startup          ff_hot code 7    1.335       1.515       us         yes
startup          ss_cold code 7   1.165       1.585       us         yes
startup          ss_hot code 7    1.545       1.743       us         yes
startup          tt code 7        1.245       1.135       us         yes
leg_psrr         ff_hot code 7    23.11       14.08       dB         yes
leg_psrr         ss_cold code 7   19.91       11.1        dB         yes
leg_psrr         ss_hot code 7    21.32       13.79       dB         yes
leg_psrr         tt code 7        21.53       12.4        dB         yes
pd_leakage       ff_hot code 7    0.004201    0.002765    nA
pd_leakage       ss_cold code 7   3.782e-08   3.75e-08    nA
pd_leakage       ss_hot code 7    0.001857    0.001846    nA
pd_leakage       tt code 7        1.059e-05   3.43e-06    nA
================ ================ =========== =========== ========== ======

The mode rows move most, as expected, because they charge the switched nodes and the bias nets that those nodes couple into, and those now carry their wiring and their shields. leg_switch keeps 6 ns at ss_cold and code 0, trim_step 3.1 % at ss_hot. trim_slow reads less than on the schematic at tt and ss_cold, and no run has shown why. The start-up stretch row moves by up to 0.42 us at ss_cold at code 7. At code 0, which the table leaves out because ``signoff run`` judges the row at code 7 only, the extracted block misses the 2 us at ss_hot, tt and ss_cold (section Start-up gives the figures). The reviewer's runs tie the start-up's slowing to the wiring on pm and sug (438 and 135 fF, design review, B5). The leg PSRR stretch row loses 7 to 9 dB after extraction and stays missed; no run has split the causes. The leg ratio at code 0 moves 1.8 % between the ends of its band and mdac1_spread from 1.21 to 0.97 %, because the extracted netlist lists the devices in another order and each draws other mismatch samples; the mismatch itself does not depend on the wiring. No run has separated the couplings behind trim_step's move.

Sign-off time
~~~~~~~~~~~~~

``.ci/run`` on a clean clone of the layout commit, held to two cores (``taskset -c 0,1``), took 2 383 s: 6 s to install, 6 s for ``make all``, 11 s for ``make check``, 617 s for the tests and 1 743 s for ``signoff run``. In the sign-off, DRC took 19 s, LVS 17 s, extraction 17 s, the specification 1 330 s and the four faults 412 s. The benches' run times, summed over their runs, were 1 600 s for modes (12 runs), 462 s for mismatch (100), 248 s for trim (4), 107 s for line (8), 105 s for startup (12), 80 s for leak (12) and 29 s for psrr (4). The commit after it sweeps the trim code twice, which adds about a trim bench's time again. The mismatch rows keep their 50 samples at both codes on the extracted netlist, so nothing of the Monte Carlo was cut, and the long form of the modes bench runs with ``make characterise``.

Benches
-------

``signoff run`` runs seven benches at the four sign-off corners on the extracted netlist. Each leg feeds an NMOS diode of 4 fingers of 10/4 um, the size that the OTA sizing gives its reference device. Because the extraction renumbers the devices, a signed-off bench probes only ports, its own elements and the labelled nets. The figures that read a device (the core current and the cascode margins) come from ``make explain``, which runs ``benches/explain_line.sp`` and ``benches/explain_mismatch.sp`` on the schematic through ``signoff sim benches/explain.toml ... --schematic``. Every bench with an operating point sets ``.options noopiter``: on the extracted netlist the first Newton iteration failed at ss_cold, and the fallbacks after it landed on the zero-current state (the start-up bench's running point, 1.8e-4 uA) or on unconverged points (the leak bench read 32 nA into a powered-down leg's diode at 19 mV). Going straight to gmin stepping found the running point in every run.

=========== ======================================================================= ==================================================================
Bench       What it does                                                            Prints
=========== ======================================================================= ==================================================================
line        two DC sweeps of VDD from 3.3 V, up to 3.6 V and down to 3.0 V          iref_move_pct; at 3.0 V the Vsd of the mdac1 leg units
mismatch    one operating point, at the trim code of the run                        the three leg ratio errors, imdac1_ua to imdac3_ua
trim        a DC sweep of the code from 0 to 7, each bit a logic level              trim_error_pct against (code + 1) / (trim + 1) of code trim's
                                                                                    current, and the currents at code 0 and code trim
startup     an operating point for the running currents, then a 1 us VDD ramp       settle_us, end_error_pct; the running mdac1 current and its ratio
            from 0 V and 10 us of transient                                         to nominal; the Vsg of the injectors (VDD less sug) at the end
leak        operating points with each pd asserted in turn, then with cyclic        ileg_off_na and off_pct for each leg that is down, mdac3_move_pct
                                                                                    under cyclic
psrr        AC on VDD from 1 Hz to 10 MHz, 50 points a decade                       leg_psrr_db and worst_hz for each leg, low_hz_db of mdac1 at 1 Hz
modes       a 15.5 us transient with gear integration (4.5 us at codes under 7):   switch_ns, trim_dip_pct, trim_slow_dip_pct; per edge edge_ns,
            each pd pin and cyclic up and down 0.5 us apart with 1 ns edges, then  move_pct and released_ns; per step step_dip_pct and vcn_low_v
            the code steps of Mode changes
levels      a DC sweep of each pin alone from 0 to VDD                              threshold_v of each pin (no row reads it)
=========== ======================================================================= ==================================================================

The binding row ``startup_reached`` reads end_error_pct, the largest distance of a leg from its running current at the end of the 10 us transient, and ``pd_off`` reads off_pct, the current of a powered-down leg over its current when on. Both hold at codes 0 and 7. A core that never starts ends near 100 %, and a leg whose power-down leaves it on fails pd_off, while the stretch rows ``startup`` and ``pd_leakage`` would only note either. Two more rows are our own. ``trim_error`` holds every code within 5 % at every corner. ``mdac1_spread`` holds the sigma over mean of imdac1_ua, over 50 samples at tt and code 7, to 1.35 %, and doc/sizing.rst sizes the core for 1.18 %.

Two benches stop with an error instead of printing a figure that would mislead:

- startup, when a running leg current lies outside half to twice its nominal current at the code, (code + 1) / 8 of 10 uA a unit. A core that never started carries orders of magnitude less, and a settling time measured against that would be meaningless.
- leak, when a leg that is still powered moves more than 1 % from its current with every leg on.

The start-up band of each leg is 1 % around the current of the running operating point at the same corner and code, and settle_us is the last time step at which any powered leg lies outside its band. It can therefore read up to one 10 ns output step early. The start-up bench probes only ports, its own sources and the net sug, so it runs to its end when the injectors are missing and will run on the extracted netlist once the layout exists.

Figures
-------

The corner figures come from ``signoff sim signoff/zebrabias.toml BENCH --schematic --at trim=0,7`` for the line, trim, start-up, leak and psrr benches, run on the commit that made trim and power-down steer currents (section Mode changes). The sizing estimates come from ``zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic`` on the commit that resized the core, which the steering does not change.

======== ========================== ============================== ============================== ========================
Corner   Iref (uA), sim / sizing    mdac1 code 0 (uA), sim / size  mdac1 code 7 (uA), sim / size  trim_error (%), against
                                                                                                  code 7 / code 0
======== ========================== ============================== ============================== ========================
tt       20.17 / 19.98              5.05 / 4.97                    40.37 / 39.74                  0.09 / 0.10
ss_hot   22.54 / 22.36              5.64 / 5.56                    45.11 / 44.50                  0.05 / 0.05
ss_cold  15.54 / 15.33              3.90 / 3.80                    31.12 / 30.42                  0.15 / 0.17
ff_hot   29.24 / 29.01              7.33 / 7.23                    58.62 / 57.80                  0.04 / 0.05
======== ========================== ============================== ============================== ========================

The simulated currents are 1 to 3 % above the sizing's, which ran the core with ideal cascodes and an ideal mirror. The row ``trim_error`` is judged against code 7 (every code against (code + 1) / 8 of the code 7 current), and the trim bench gives the same against code 0 at ``trim=0``. The trim bench sweeps the code as a DC sweep with 500 Newton iterations a point. With the default 50, some points converged only through ngspice's transient fallback and read wrong: 3.46 % at ss_hot against code 0 on the resized core before the steering (0.053 % with 500 iterations, ``signoff sim ... trim --schematic --corner ss_hot --at trim=0``), and 3.0 % at tt against code 7 on the steering design.

======== ==================== ================================= =================================
Corner   line_reg (%)         mdac1 leg cascode margin at 3.0 V master cascode margin at 3.0 V
         code 0 / 7           (V), code 0 / 7                   (V), code 0 / 7
======== ==================== ================================= =================================
tt       0.049 / 0.041        1.77 / 0.69                       0.50 / 0.36
ss_hot   0.034 / 0.035        1.65 / 0.30                       0.39 / 0.24
ss_cold  0.069 / 0.055        1.78 / 0.92                       0.65 / 0.56
ff_hot   0.035 / 0.040        1.70 / 0.22                       0.28 / 0.11
======== ==================== ================================= =================================

The margins are PSP's Vds less its vdss at the lowest supply, 3.0 V. The master cascode keeps only 0.11 V at ff_hot and code 7, where the replica drives the bias diode hardest, and the mdac1 leg cascode 0.22 V there, because the output switch now takes part of the leg's room. Those are the figures to watch in the layout. The master itself sits 65 mV above its vdss at ss_cold and code 0 and 81 mV at tt, in one-off mismatch-bench runs at the nominal point with a probe added. The sizing's table puts these at 73 and 91 mV, and its report flags both as under its 100 mV target.

The mismatch figures below come from ``signoff run signoff/zebrabias.toml --only spec`` with the core of 16 half units of 2.4/5 um and 6 rppd units of 2 x 6.8 um (50 samples at tt, trim codes 0 and 7). The leg ratio rows are the mean plus or minus 3 sigma of the signed error, and the worst is taken at code 0.

============ ===================== ======================= ======
Ratio        Simulated, worst      Sizing estimate         Limit
============ ===================== ======================= ======
2_1          -1.07 %               0.92 %                  3 %
3_1          1.26 %                1.19 %                  3 %
3_2          1.54 %                1.31 %                  3 %
============ ===================== ======================= ======

The one-sigma spread of the mdac1 current at tt and code 7 is 1.22 % in the same run, so the ``mdac1_spread`` row (1.35 %, code 7 only) is met on the schematic. On the netlist with the Schmitt inputs the same run reads 0.94, -1.18 and -1.25 % for the three ratios and 1.21 % for the spread. They moved most likely because the added devices take mismatch draws of their own and shift the draws of the others, and no run has separated that. ``make mc N=500`` runs the mismatch bench with 500 samples at codes 0 and 7 through ``signoff sim`` and plots the three ratio errors and imdac1_ua into build/mc. It is a run outside CI, and it took 13 minutes on two cores of a shared machine. The table gives the spread at both codes from ``signoff sim signoff/zebrabias.toml mismatch --schematic --samples 50 --at trim=0,7`` (the samples of the row) and from ``make mc N=500``, with the sizing's figure beside them (Sizing relations and the gm/Id table, section Sizing the bias generator). The first core (16 half units of 2.4/4 um, 6 rppd units of 1 x 2.98 um) is given too. Its sizing figure is the one the sizing gives now, with the terms of the rppd string and the cascodes. It gave 1.35 % at code 7 and 1.86 % at code 0 without them, 8 % and 10 % under the 500 samples.

============================== ==== ========== =========== ======
Core                           Code 50 samples 500 samples Sizing
============================== ==== ========== =========== ======
M1 2.4/5 um, rppd 2 x 6.8 um   7    1.22 %     1.15 %      1.18 %
M1 2.4/5 um, rppd 2 x 6.8 um   0    1.58 %     1.65 %      1.61 %
M1 2.4/4 um, rppd 1 x 2.98 um  7    1.59 %     1.46 %      1.49 %
M1 2.4/4 um, rppd 1 x 2.98 um  0    2.01 %     2.07 %      1.97 %
============================== ==== ========== =========== ======

The sizing lies within 5 % of the 500 samples at both codes on both cores. The rppd string's term (0.64 % on the first core, 0.29 % now) closes most of the old gap, and the cascodes add less than 0.001 %. The mean mdac1 current of the samples at code 7 is 0.5 % under the nominal one (0.9 % with the first core). The kit's res_typ_mismatch section draws each rppd unit's number of standard deviations as ``gauss(1, 1, 1)``, whose mean is one, not zero, and that raises the string's mean resistance. The spread does not depend on it.

Mode changes
------------

The modes bench holds VDD steady, every leg into its OTA diode. From 0.5 us, pd_mdac1, pd_mdac2, pd_mdac3 and cyclic rise and fall in turn with 1 ns edges, 0.5 us apart, at the code of the run. For each edge it prints edge_ns, the time until every leg that stays powered is back within 1 % of its current before the edge for good, move_pct, the deepest move of such a leg, and released_ns, the released leg's own time to 1 % of its current before it was powered down. switch_ns is the worst edge_ns. A run at a code under 7 ends there, at 4.5 us. A run at code 7 goes on with the code steps 0 to 7 (at 5.5 us), 7 to 0, 3 to 4 (at 7.5 us) and 4 to 3, each read over 0.5 us. For each step it prints step_dip_pct, the deepest fall of a leg below the smaller of its currents before the step and 0.5 us after it, and vcn_low_v, the lowest vcn during the step. trim_dip_pct is the worst step_dip_pct. From 9.5 us every trim pin moves on one 1 us ramp for the steps 0 to 7, 7 to 0 and 0 to 3, and slow_dip_pct is the same dip read over the ramp and the 1 us after it. trim_slow_dip_pct is the worst of those three. Every step whose current rises starts 1 us after the code last moved, so its old current has settled. The bench reads times on a 0.5 ns grid and rounds them up to its next point, and it stops with an error when a pin edge or a code it expects is missing from the wave. It probes the ports, its own sources and the net vcn.

This is the short form, which ``signoff run`` runs twelve times (four corners at codes 0 and 7, and at the corners' own code 7 for the trim rows). The long form, ``benches/modes_long.sp``, has 1 us windows, prints step_settle_ns, the time to 1 % of the new current, and adds 3 to 4 and 4 to 3 twice more with the bits 2 ns apart, the MSB first (through 7 and through 0) and the MSB last (through 0 and through 7). ``make characterise`` runs it on the extracted netlist at codes 0 and 7 (``signoff sim benches/characterise.toml modes_long --at trim=0,7``). On the extracted netlist the long form took 337 s for one run on one core (tt, a one-off run), and the twelve long runs would take about 35 minutes of CI's 60 on two cores. In the CI run of the layout commit on two cores the twelve short runs took 1 600 s of run time together, about 13 minutes of the sign-off's 29. On the step 3's netlist of section Layout the two forms read the same trim_dip_pct and trim_slow_dip_pct at tt (5.32 and 6.02 %, one-off runs), and on the schematic at tt the short form reads 1.15, 2.82 and 2.5 ns against the long form's 1.17, 2.78 and 2.5 ns.

The bench integrates with first-order gear (backward Euler) and a step limit of 0.5 ns. With second-order gear ngspice stopped with "timestep too small" at the core drain of the largest trim group (tg3d) in one or two of the twelve runs, always at tt and just as the trim pins crossed a threshold together on a slow step, both on the old design and on the new one. rshunt, a lower gmin, trtol, reltol, abstol, itl4 and a 1 ns step limit each moved the stop to another run rather than removing it (one-off runs of the bench's decks at every corner and code). First-order gear ran all twelve to their end. It reads switch_ns 2.5 to 5 ns lower at code 0 than second-order gear did (7.5 to 12 ns before), and the stand-in tests hold its figures to their hand calculations with the 0.5 ns step.

The figures of the current design come from ``signoff run signoff/zebrabias.toml --only spec``. leg_switch allows 50 ns, trim_step 10 % and trim_slow 10 %.

======== ================== ============================= ==================== ==========================
Corner   switch_ns, code 0  switch_ns, code 7             trim_dip_pct         trim_slow_dip_pct
======== ================== ============================= ==================== ==========================
tt       6.0                2.5                           1.17                 2.78
ss_hot   6.0                2.5                           2.14                 3.76
ss_cold  7.0                2.5                           1.13                 2.39
ff_hot   5.0                2.0                           3.95                 3.04
======== ================== ============================= ==================== ==========================

Before the Schmitt inputs, the same bench (second-order gear with rshunt of 1e15, in one-off runs at code 7) read trim_slow_dip_pct of 91.7 % at tt, 48.0 % at ss_hot, 72.7 % at ss_cold and 100.7 % at ff_hot, where the legs fell to nothing. At tt the run stopped at 23.5 us, after the step 0 to 7. Design review E1 gives the cause.

``python3 tools/trim_sweep.py`` runs the same dip over other ramps and steps, one step after another, with the bench's integration. The tables below are its output for the design before the change (the committed netlist of the mode-change commit) and after it.

Before, the steps of the row on 100 ns and 1 us ramps (dip in %, ``python3 tools/trim_sweep.py build/sweep_old --netlist build/old.spice --edges 100n,1u --steps 0:7,7:0,0:3``, with build/old.spice written by ``git show 5094525:views/spice/biasgen.spice``):

======= ======= ====== ====== ====== ======
corner  ramp    0 to 7 7 to 0 0 to 3 worst 
======= ======= ====== ====== ====== ======
tt      100 ns  16.37  0.00   13.13  16.37
tt      1000 ns 90.47  0.00   79.34  90.47
ss_hot  100 ns  6.32   0.00   4.79   6.32
ss_hot  1000 ns 45.75  0.00   36.80  45.75
ss_cold 100 ns  9.30   0.00   8.26   9.30
ss_cold 1000 ns 69.64  0.00   55.35  69.64
ff_hot  100 ns  21.17  0.00   17.60  21.17
ff_hot  1000 ns 100.58 0.00   97.70  100.58
======= ======= ====== ====== ====== ======

After, the same steps on ramps from 10 ns to 10 us (``python3 tools/trim_sweep.py build/sweep_new --edges 10n,100n,1u,10u --steps 0:7,7:0,0:3``):

======= ======== ====== ====== ====== =====
corner  ramp     0 to 7 7 to 0 0 to 3 worst
======= ======== ====== ====== ====== =====
tt      10 ns    1.28   0.00   0.83   1.28
tt      100 ns   2.40   0.00   1.50   2.40
tt      1000 ns  2.51   0.00   1.40   2.51
tt      10000 ns 2.12   0.00   1.23   2.12
ss_hot  10 ns    3.50   0.00   1.78   3.50
ss_hot  100 ns   2.44   0.00   1.11   2.44
ss_hot  1000 ns  3.19   0.00   1.75   3.19
ss_hot  10000 ns 2.39   0.00   1.19   2.39
ss_cold 10 ns    0.81   0.00   0.42   0.81
ss_cold 100 ns   2.07   0.00   1.14   2.07
ss_cold 1000 ns  2.15   0.00   1.14   2.15
ss_cold 10000 ns 0.86   0.00   0.50   0.86
ff_hot  10 ns    3.75   0.00   1.98   3.75
ff_hot  100 ns   3.78   0.00   2.14   3.78
ff_hot  1000 ns  2.65   0.00   1.23   2.65
ff_hot  10000 ns 2.64   0.00   1.90   2.64
======= ======== ====== ====== ====== =====

After, sixteen steps one after another on 1 us ramps, in which every bit rises and falls alone and with the others (``python3 tools/trim_sweep.py build/sweep_steps --edges 1u``):

======= ======= ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =====
corner  ramp    0 to 7 7 to 0 0 to 3 3 to 0 0 to 4 4 to 3 3 to 4 4 to 7 7 to 3 3 to 7 7 to 1 1 to 6 6 to 1 1 to 2 2 to 5 5 to 0 worst
======= ======= ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =====
tt      1000 ns 2.51   0.00   1.40   0.00   1.30   0.00   0.17   0.08   0.00   0.19   0.00   0.73   0.00   0.28   0.35   0.00   2.51
ss_hot  1000 ns 3.19   0.00   1.75   0.00   1.86   0.00   0.22   0.00   0.00   0.23   0.00   1.11   0.00   0.41   0.46   0.00   3.19
ss_cold 1000 ns 2.15   0.00   1.14   0.00   1.27   0.00   0.09   0.01   0.00   0.06   0.00   0.55   0.00   0.23   0.13   0.00   2.15
ff_hot  1000 ns 2.65   0.00   1.23   0.00   1.86   0.00   0.10   0.18   0.00   0.08   0.00   0.55   0.00   0.21   0.21   0.00   2.65
======= ======= ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== =====

Every step that moves the bits one way stays under 4 %. The steps 3 to 4 and 4 to 3 move bits in both directions, and identical ramps only pass through another code for as long as the rising and the falling thresholds are crossed apart, which is 0.2 % at most here. A longer ramp on one pin is another matter (design review, T1), and so are bits that arrive apart (R1). The block latches no code, so the trim pins must cross their thresholds within 5 ns of each other. A slow step that moves bits both ways meets that only while the ramps are equal and about 1 us or shorter, and at the crossing of sf, 3.0 V and 125 C the reviewer's 10 us ramps on 3 to 4 dipped the legs 46 % (T1).

The table below is the earlier change, from ``signoff sim signoff/zebrabias.toml modes --schematic --at trim=0,7`` with the 19 us bench and second-order gear, before it on the resized core with switched cascode gates and after it on the commit that made trim and power-down steer currents.

======== ==== ============================ ============================= ==========================
Corner   Code switch_ns, before / after    trim_dip_pct, before / after  lowest vcn (V), before /
                                                                         after
======== ==== ============================ ============================= ==========================
tt       0    500.5 / 10.5                 24.9 / 3.4                    0.73 / 1.47
tt       7    185.0 / 2.5                  25.9 / 3.2                    0.74 / 1.47
ss_hot   0    555.0 / 10.0                 34.9 / 2.4                    0.99 / 1.70
ss_hot   7    205.5 / 2.5                  36.6 / 2.2                    1.01 / 1.70
ss_cold  0    502.0 / 12.0                 23.9 / 2.5                    0.77 / 1.40
ss_cold  7    182.0 / 2.5                  25.1 / 2.6                    0.82 / 1.40
ff_hot   0    500.5 / 7.5                  32.5 / 4.2                    0.81 / 1.70
ff_hot   7    188.0 / 2.0                  31.6 / 4.2                    0.81 / 1.70
======== ==== ============================ ============================= ==========================

After the change the worst edge keeps 38 ns against leg_switch (ss_cold, code 0) and the worst step 5.75 % against trim_step (ff_hot, code 7). The worst step is 0 to 7 everywhere, and 3 to 4 with the MSB last, through code 0, is next at 1.0 to 1.4 %. Before it the worst edge was pd_mdac1 or cyclic falling, where the released cascode gate dumped its charge onto vcl and took the running legs down by up to 143 %. A running leg now moves by at most 13.6 % for a few ns (ss_cold, code 0, cyclic rising), and a released leg is back within 14 ns. vcn fell to 0.73 V on the old trim steps, when grounded cascode gates met vcn, and now its lowest reading over all steps lies within 22 mV of its highest at every corner. The steps still take 300 to 880 ns to reach 1 % of the new current, because pl follows pm through its filter, and no row judges that time.

Start-up
--------

``signoff run`` judges ``startup_reached`` at codes 0 and 7 and the stretch row ``startup`` at code 7. The table is the schematic's. Its figures at both codes come from ``signoff sim signoff/zebrabias.toml startup --schematic --at trim=0,7`` on the commit that made trim and power-down steer currents. Section Figures after extraction gives code 7 on the extracted netlist.

======== ===================== ===================== ============================= ==============================
Corner   settle_us, code 0     settle_us, code 7     end_error_pct, code 0 / 7     injectors' Vsg at the end (mV)
======== ===================== ===================== ============================= ==============================
tt       1.565                 1.245                 0.0008 / 0.0002               107
ss_hot   1.845                 1.545                 0.0007 / 0.0010               61
ss_cold  1.605                 1.165                 0.0054 / 0.0003               105
ff_hot   1.595                 1.335                 0.0005 / 0.0001               97
======== ===================== ===================== ============================= ==============================

After extraction, code 0 takes longer than the stretch row's 2 us at ss_hot, tt and ss_cold. The startup bench of ``signoff run`` in the CI run of c09b3db, on the extracted netlist at code 0, printed settle_us of 2.383 us at ss_hot, 2.065 us at tt, 2.195 us at ss_cold and 1.995 us at ff_hot. The stretch row is therefore missed at code 0 and met at code 7, where ``signoff run`` judges it (at most 1.743 us, at ss_hot, in the same run). On the schematic the resized core alone read 1.545, 1.765, 1.705 and 1.505 us at code 0 and 1.105, 1.405, 1.001 and 1.215 us at code 7, and the first core 0.01 to 0.09 us less. The gate filter of the legs costs up to 0.14 us, and the start-up help on pm wins back what it can. Code 0 is the slow one because the mdac1 leg then carries only 5 uA into its diode. On the schematic the end error is at most 0.0054 % (ss_cold, code 0), against the 1 % of ``startup_reached``. The injectors' Vsg at the end is VDD less sug, about 0.1 V, so they are off.

The figure below is ``python3 tools/plot_startup.py doc/figures/biasgen_startup_ss_cold.png``, which reruns the bench at ss_cold through ``signoff sim`` and plots the waveform it writes.

.. image:: figures/biasgen_startup_ss_cold.png
   :alt: VDD ramp, the start-up gate sug and the mdac1 leg current at ss_cold, codes 0 and 7

Early in the ramp sug rises to about 1 V and the stack pulls it back. Once the core conducts, at about 0.72 us with the ramp near 2.2 V, the copy of the pair's current lifts sug to VDD and the injectors let go. The mdac1 leg follows at once at code 7 and from about 0.9 us at code 0, where the start-up help on pm pulls it in. A decoupling capacitor of 20/20 um PMOS on pg and on pm was tried in one-off runs on the first core. It raised the leg PSRR at code 7 by 4 to 5 dB, but it slowed the start-up at code 0 to between 2.4 and 2.7 us, so it was taken out.

With the start-up left out (the fault ``startup_removed``), the legs stay near zero for the whole transient, and ``signoff run`` reads end_error_pct between 99.994 and 100 % at every corner and code, so the fault fails ``startup_reached``. At ss_cold and code 7 the operating point of the patched netlist rests in the zero-current state as well. The bench then centres each band on the nominal current and runs on, instead of stopping on its running-current guard.

Power-down leakage
------------------

The figures come from ``signoff sim signoff/zebrabias.toml leak --schematic --at trim=0,7`` on the commit that made trim and power-down steer currents. A powered-down leg's current runs to VSS, and its output is cut off by a PMOS whose gate is at VDD. The off currents are those at code 7, and code 0 reads less.

======== ================ ================ ================ =========================== ==================================
Corner   mdac1 off (nA)   mdac2 off (nA)   mdac3 off (nA)   worst off_pct, code 0 / 7   largest move of a powered leg (%)
======== ================ ================ ================ =========================== ==================================
tt       0.000011         0.000005         0.000003         0.00000003 / 0.00000003     0.0003
ss_hot   0.0019           0.0011           0.0006           0.000006 / 0.000005         0.0002
ss_cold  0.00000004       0.00000002       0.00000001       0.0000000001 / 0.0000000001 0.00003
ff_hot   0.0042           0.0023           0.0012           0.000009 / 0.000008         0.0001
======== ================ ================ ================ =========================== ==================================

``pd_off`` allows 1 %, and the worst leg keeps 0.000009 % at ff_hot and code 0. Under cyclic, mdac1 and mdac2 leak the same as with their own pd. The stretch row allows 1 nA, and mdac1 at ff_hot leaks 0.0042 nA. With the earlier power-down, which pulled a leg's cascode gates to VDD, mdac1 leaked 0.75 nA there through the channel of its off cascodes, and the cascode unit was made 4/1 um to keep that under the row. The output switch now blocks the leak, so the cascode unit is free for the layout to revisit.

Supply rejection
----------------

The figures come from ``signoff sim signoff/zebrabias.toml psrr --schematic --at trim=0,7`` on the commit that made trim and power-down steer currents. ``signoff run`` judges the row at code 7 only.

======== ====================== ====================== ===================== ===================
Corner   leg_psrr_db, code 0    leg_psrr_db, code 7    worst_hz, code 0 / 7  low_hz_db, code 7
======== ====================== ====================== ===================== ===================
tt       10.8                   21.53                  10 MHz / 1.6 MHz      53.0
ss_hot   12.1                   21.32                  10 MHz / 1.4 MHz      52.1
ss_cold  8.9                    19.91                  10 MHz / 1.5 MHz      50.7
ff_hot   13.8                   23.11                  10 MHz / 1.7 MHz      54.9
======== ====================== ====================== ===================== ===================

The resized core before the steering read 11.1, 12.4, 9.3 and 14.0 dB at code 0 and 21.02, 20.48, 19.19 and 22.52 dB at code 7, and the first core 11.2, 12.6, 9.4 and 14.1 dB and 20.24, 20.15, 18.36 and 21.92 dB. Code 7 gains about 0.7 dB, most likely because pl, behind its filter, follows VDD through the leg units' own gate capacitance. No run has separated the causes. The output switch was a transmission gate first, which read 0.9 dB at ss_cold and code 0, and then an NMOS alone, which read -2.1 dB with the three legs 6.7 dB apart, because its gate at VDD couples the ripple into every output alike. The PMOS alone, with its gate low while the leg is on and its well on its source, reads 8.9 dB. The three legs agree within 0.1 dB, so the table gives mdac1. The trim pins are driven from VDD, so at code 7 they carry its ripple, and the sweep has 50 points a decade to find the bottom of the dip. With 10 points a decade and quiet trim pins, tt read 0.05 dB higher. The row asks for 20 dB and is missed at ss_cold (19.91 dB at code 7) and at every corner at code 0. At DC the legs reject the supply by 50 to 55 dB.

Two paths set the figure above 1 MHz. At code 0 the PSRR falls steadily to 10 MHz, because the supply couples into each leg output through its cascodes. At code 7 a unit carries eight times the current, so that path counts 18 dB less, and the dip comes from pm lagging VDD, which the leg units take as a change of their Vsg. At ss_cold and 2.5 MHz, pm lags by 13.9 mV, and 4 units of 22.3 uS each turn that into 1.24 uA, nearly all of the 1.25 uA in mdac1. pm lags through the core's own ripple, which a capacitor from pg to VDD reduces, and through the trim cascodes, whose drains hold 6.0 fF from pm to VSS (junction and gate overlap) against 2.2 pF of leg gates to VDD.

**Hand calculation at code 0.** At ss_cold a leg unit carries 0.975 uA, and the OTA's diode holds the leg output nearly still. The cascode's NWell is on VDD, and its gate is on vcl, which follows VDD through the bias diode. Its source follows vcl, because the unit above it fixes its current. So every capacitance from the output to the well or to the gate carries the ripple into the leg current. The sizing check deck ``benches/sizing/psrr_cdb.cir`` biases one 4/1 um cascode at the psrr bench's operating point and reads the kit's PSP model.

==================================== ================ ==================================================
Quantity                             Value            Source
==================================== ================ ==================================================
unit current                         0.975 uA         psrr bench, mdac1 (3.90 uA) over its 4 units
cascode Vsd and Vsb                  2.018, 0.246 V   psrr bench operating point, and the deck
vcl below VDD                        1.212 V          psrr bench operating point
drain junction to the NWell (cjd)    0.975 fF         deck, PSP cjd
gate-drain overlap (cgdol)           0.658 fF         deck, PSP cgdol
intrinsic cdb, cdg, cds              1.27, 2.98,      deck, PSP charge derivatives
                                     -4.26 fF
sum of the intrinsic terms (cdd)     -0.001 fF        deck
coupled at 10 MHz, 1 V of ripple     102.6 nA         hand, 2 pi 10 MHz (cjd + cgdol)
same, from an AC run                 102.9 nA         deck
allowed at 20 dB                     32.5 nA          0.975 uA / (10 x 3.0 V)
simulated, per unit                  110 nA           psrr bench, 441 nA in mdac1 at 10 MHz (9.4 dB)
==================================== ================ ==================================================

Note that PSP's cdb is the derivative of the intrinsic drain charge, not the junction. Gate, source and bulk all move with VDD, so the intrinsic terms cancel (their sum is cdd), and only the junction and the overlap remain. The junction alone couples 61.3 nA, which would give 20 log10(0.975 uA / (3.0 V x 61.3 nA)) = 14.5 dB, a factor of 1.8 short of the simulated current. With the overlap the hand figure is 102.6 nA, or 10.0 dB, 7 % under the psrr bench's 110 nA (9.4 dB). Both are about three times the 32.5 nA that 20 dB allows. ``tests/test_psrr_hand.py`` runs the deck and holds the hand figure to it within 10 %. The operating point is the first core's, and the resized core runs the leg at the same 0.975 uA a unit (3.899 uA in mdac1), where the bench read 9.3 dB before the steering and reads 8.9 dB now, because the output switch adds its drain junction to the coupling.

A one-off rerun of the bench's ss_cold deck at code 0, with probes on the nodes, splits the 441 nA in mdac1. The junction and overlap at the simulated node ripple give 393 nA (vcl carries 0.90 of the ripple at 10 MHz). The remainder is 86 nA at another phase, and most of it is pm's lag of 3.9 mV acting on the units' gm of 7.6 uS, 126 nA by itself. The output moves by 6.5 mV, so the OTA's diode changes the figure by less than 1 %.

**Changes tried.** The row needs the output capacitance to VDD cut by more than three times and the pm path halved, without slowing the start-up at code 0. Attempts 1 to 3 are the earlier one-off runs. Attempts 4 to 7 ran through ``signoff sim`` on copies of the tree with the change in ``BiasGen``, attempt 4 with the psrr and start-up benches and the others with every biasgen bench at codes 0 and 7. Attempt 2 was a one-off ngspice run of the bench decks that signoff writes, on a changed netlist.

=== ============================================ ========================== ========================================
No. Change                                       Worst leg_psrr_db          Other figures
=== ============================================ ========================== ========================================
1   20/20 um PMOS capacitors from pg and from pm code 7 up by 4 to 5 dB     start-up 2.4 to 2.7 us at code 0
    to VDD
2   20/20 um PMOS capacitor from pm to VDD alone 20.48 dB at ss_cold, code  start-up 2.515 us at ss_hot, code 0
                                                 7, and 8.98 dB at code 0
3   4/1 um leg cascodes instead of 8/2 um        code 0 up by about 5 dB    in the netlist
4   1.6/0.4 um cascodes with two fingers on one  19.49 dB, ss_cold, code 7  start-up 2.115 us at ss_hot, code 0
    drain, 4 x 10/5 um PMOS on pm and 2 x 10/5
    um on vcl
5   1.2/0.4 um cascodes with two fingers, trim   20.54 dB, ss_cold, code 0  pd_leakage 1.71 nA at ff_hot, master
    cascodes with two fingers, 4 x 10/5 um PMOS                             cascode margin 8 mV at 3.0 V, ff_hot,
    on pg and 2 x 10/5 um on vcl                                            code 7
6   1.6/0.8 um cascodes with two fingers, trim   20.66 dB, ss_cold, code 0  the other biasgen rows as before, the
    cascodes with two fingers, 5 x 10/5 um PMOS                             master 27 mV closer to its vdss at
    on pg and 4 x 10/5 um on vcl                                            ss_cold, code 0
7   as 6, with 1.6/0.7 um cascodes               20.71 dB, ss_cold, code 0  one mismatch sample (tt, code 7, seed 6)
                                                                            finds no operating point
=== ============================================ ========================== ========================================

The earlier runs found less than 0.1 dB for a capacitor on pm alone, but the rerun of attempt 2 lifts code 7 by 2.1 dB at ss_cold. Any capacitor on pm slows the start-up at code 0, because the trim array then takes longer to pull pm down to its running value. The master's cascodes change with the legs' because they share vcl, and in a one-off run narrower leg cascodes alone put the trim error at code 0 at 5.4 % (tt). An L of 0.4 um leaks too much in a powered-down leg.

Attempt 6 meets the row at every corner and at both codes, with the figures below from the same ``signoff sim`` command on the changed copy.

======== ====================== ====================== ===================== ===================
Corner   leg_psrr_db, code 0    leg_psrr_db, code 7    worst_hz, code 0 / 7  low_hz_db, code 7
======== ====================== ====================== ===================== ===================
tt       22.33                  23.22                  10 MHz / 2.1 MHz      50.6
ss_hot   24.10                  22.17                  10 MHz / 3.0 MHz      50.3
ss_cold  20.66                  21.29                  10 MHz / 2.1 MHz      48.3
ff_hot   24.89                  24.79                  10 MHz / 2.4 MHz      52.6
======== ====================== ====================== ===================== ===================

Its cascode's junction and overlap are 0.223 and 0.271 fF at ss_cold and code 0, about a third of the 4/1 um unit's. The start-up takes 1.795 us at ss_hot and code 0, pd_leakage falls to 0.42 nA, and the master cascode keeps 0.124 V at 3.0 V, ff_hot and code 7. The master itself keeps 38 mV above its vdss at ss_cold and code 0, against 65 mV now, so the change moves that room from the master to its cascode. Attempt 6 is not taken. It ran on the first core, it leaves the master 38 mV above its vdss at ss_cold and code 0, well under the sizing's 100 mV target, and it keeps only 0.66 dB against the row and 0.2 us against the start-up row. The mode-change work that comes next rebuilds the leg outputs and the trim switches, which are both paths of this section, so the row stays missed with the figures of the first table and is taken up again there.

