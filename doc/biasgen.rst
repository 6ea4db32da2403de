Bias generator
==============

The bias generator sets one reference current with a beta multiplier and hands out copies of it, trimmed by a 3-bit code, to the legs that bias the MDAC stages. ``zebrabias.blocks.BiasGen`` writes its transistor netlist from the sizing of doc/sizing.rst and the primitives' netlists. The block is a schematic so far, and its layout is not drawn yet.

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

``BiasGen(legs=["mdac1", "mdac2", "mdac3"], trim_bits=3, pd_mode="cyclic")`` is the signed-off configuration (``views/spice/biasgen.spice``). Legs and trim bits can change. With ``pd_mode="per_leg"`` (the default) there is no cyclic pin. ``zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic`` writes the netlist and a report under build/blocks.

How it works
------------

**Core.** M1 is a diode of 16 half units of 2.4/4 um. M2 has four times its width and the rppd string (6 units of 1 x 2.98 um, about 5 kOhm) in its source. A 1:1 PMOS pair of 8/8 um units, drawn as an ABBA pair, returns M2's current into M1, so the loop settles where M1's Vgs exceeds M2's by the resistor's drop. Both sides are cascoded, the pair by PMOS of 8/2 um. The cascode gates come from a wide-swing bias branch: a unit of the PMOS pair feeds an NMOS diode of 2.26/8 um for the NMOS cascodes (vcn), and four M1 half units pull a PMOS diode of 1.41/8 um for the PMOS cascodes (vcp). M1's gate sits on its cascode's drain, so the drains of M1, M2 and the trim array all stay about 0.3 V under M1's Vgs.

**Start-up.** A PMOS injector of 2/2 um pulls M1's gate up, and a second one pulls vcn up, while their common gate (sug) is low. A stack of four NMOS of 0.3/8 um with their gates on VDD holds sug low until a copy of the PMOS pair's current (one 8/8 um unit) lifts it to VDD. In the running state the two injectors carry 0.19 nA at ff_hot and less elsewhere. vcn gets its own injector because it is made from the pair's current, which needs vcn to flow. The injectors were 0.3/4 um at first, and the legs then took 2.2 us to settle at ss_hot and code 0 in one-off runs.

**Trim.** The trim array is NMOS half units of M1's size in groups of 2, 2, 4 and 8, drawn in one common-centroid array with M1. The first group is always on. Each other group's cascode gate is switched by a transmission gate between vcn and VSS, so at code c the array carries Iref (c + 1) / 8 and no switch sits in a mirror path. The array draws this current out of the cascoded PMOS master diode of 2 leg units.

**Legs.** The master diode and the legs (mdac1 4 units, mdac2 2, mdac3 1, each unit 8/8 um) share one common-centroid PMOS array, with a 4/1 um cascode unit under every unit. The master's gate sits on its cascode's drain. The cascode gates (vcl) come from a PMOS diode of 2.4/8 um fed by a half-size replica of the trim array, which is switched by the same gates. vcl therefore follows the master current, as finding P2 asks.

**Power-down and cyclic mode.** Each leg has its own cascode gate. A transmission gate passes vcl to it while the leg is on, and a PMOS pulls it to VDD when the leg's pd is high. With pd_mode cyclic, every leg but the last takes the NOR of its pd and the cyclic pin. The core never powers down.

The netlist holds kit devices only (sg13_hv_nmos, sg13_hv_pmos and rppd). It has no ideal element and no m= on any instance. The first version fed the cascode bias from a copy of the master current (a leg unit through its cascode into an NMOS mirror). In one-off ngspice runs outside CI, that loop made ngspice's operating point fail at some codes and fall back to a transient operating point, which ended before the legs had settled and read up to 35 % low. The half-size replica of the trim array has no such loop. The benches also give a ``.nodeset`` on the core's nodes. It is a hint for the first operating point only, because the block has no zero-current solution.

Benches
-------

``signoff run`` runs six benches at the four sign-off corners on the schematic. Each leg feeds an NMOS diode of 4 fingers of 10/4 um, the size that the OTA sizing gives its reference device.

=========== ======================================================================= ==================================================================
Bench       What it does                                                            Prints
=========== ======================================================================= ==================================================================
line        two DC sweeps of VDD from 3.3 V, up to 3.6 V and down to 3.0 V          iref_move_pct; at 3.0 V the core current and the cascode margins of
                                                                                    the mdac1 leg and the master
mismatch    one operating point, at the trim code of the run                        the three leg ratio errors, imdac1_ua to imdac3_ua, iref_ua
trim        a DC sweep of the code from 0 to 7, each bit a logic level              trim_error_pct against (code + 1) / (trim + 1) of code trim's
                                                                                    current, and the currents at code 0 and code trim
startup     an operating point for the running currents, then a 1 us VDD ramp      settle_us; the running mdac1 current and its ratio to nominal; at
            from 0 V and 10 us of transient                                         the end the core current, the injectors' Vsg and drain current
leak        operating points with each pd asserted in turn, then with cyclic        ileg_off_na for each leg that is down, mdac3_move_pct under cyclic
psrr        AC on VDD from 1 Hz to 10 MHz, 50 points a decade                       leg_psrr_db and worst_hz for each leg, low_hz_db of mdac1 at 1 Hz
=========== ======================================================================= ==================================================================

Two rows are our own. ``trim_error`` holds every code within 5 % at every corner. ``mdac1_spread`` holds the sigma over mean of imdac1_ua, over 50 samples at tt and code 7, to the 1.35 % that doc/sizing.rst states.

Three benches stop with an error instead of printing a figure that would mislead:

- startup, when a running leg current lies outside half to twice its nominal current at the code, (code + 1) / 8 of 10 uA a unit. A core that never started carries orders of magnitude less, and a settling time measured against that would be meaningless.
- leak, when a leg that is still powered moves more than 1 % from its current with every leg on.
- startup again, when the netlist has no injectors XSU and XSUN. Their drain current is printed last, so settle_us is already in the log when ngspice stops.

The start-up band of each leg is 1 % around the current of the running operating point at the same corner and code, and settle_us is the last time step at which any powered leg lies outside its band. It can therefore read up to one 10 ns output step early.

Figures
-------

The corner figures come from ``signoff run signoff/zebrabias.toml`` on the commit that closed the start-up, leakage and PSRR work. The sizing estimates come from ``zebrabias block biasgen``.

======== ========================== ============================== ============================== =======================
Corner   Iref (uA), sim / sizing    mdac1 code 0 (uA), sim / size  mdac1 code 7 (uA), sim / size  trim_error (%)
======== ========================== ============================== ============================== =======================
tt       20.20 / 19.96              5.06 / 4.95                    40.44 / 39.64                  0.12
ss_hot   22.89 / 22.67              5.73 / 5.64                    45.84 / 45.08                  0.07
ss_cold  15.55 / 15.28              3.90 / 3.78                    31.15 / 30.24                  0.20
ff_hot   29.27 / 29.00              7.35 / 7.22                    58.73 / 57.75                  0.07
======== ========================== ============================== ============================== =======================

The simulated currents are 1 to 3 % above the sizing's, which ran the core with ideal cascodes and an ideal mirror.

======== ==================== ================================= =================================
Corner   line_reg (%)         mdac1 leg cascode margin at 3.0 V master cascode margin at 3.0 V
         code 0 / 7           (V), code 0 / 7                   (V), code 0 / 7
======== ==================== ================================= =================================
tt       0.062 / 0.051        1.89 / 0.95                       0.50 / 0.36
ss_hot   0.042 / 0.042        1.80 / 0.60                       0.39 / 0.24
ss_cold  0.086 / 0.069        1.90 / 1.17                       0.65 / 0.56
ff_hot   0.045 / 0.046        1.82 / 0.52                       0.28 / 0.10
======== ==================== ================================= =================================

The margins are PSP's Vds less its vdss at the lowest supply, 3.0 V. The master cascode keeps only 0.10 V at ff_hot and code 7, where the replica drives the bias diode hardest. That is the figure to watch in the layout. The master itself sits 65 mV above its vdss at ss_cold and code 0 and 81 mV at tt, in one-off mismatch-bench runs at the nominal point with a probe added. The sizing's table puts these at 73 and 91 mV, and its report flags both as under its 100 mV target.

The leg ratio rows come from the same run (50 samples at tt, trim codes 0 and 7). They are the mean plus or minus 3 sigma of the signed error, and the worst is taken at code 0.

============ ===================== ======================= ======
Ratio        Simulated, worst      Sizing estimate         Limit
============ ===================== ======================= ======
2_1          -1.08 %               0.92 %                  3 %
3_1          1.26 %                1.19 %                  3 %
3_2          1.54 %                1.31 %                  3 %
============ ===================== ======================= ======

The one-sigma spread of the mdac1 current at tt and code 7 is 1.59 % in the same run, against the sizing's 1.35 %. The ``mdac1_spread`` row is therefore missed on the schematic, and it stays on signoff/pending with that figure. The sizing's terms leave out the rppd string's own mismatch (the samples draw it from the kit's res_typ_mismatch section) and the cascodes' mismatch. Either may account for the gap, but no run has yet separated them. With the simulated spread, the supply budget of doc/sizing.rst (312 uA under 2 mA at mean plus 3 sigma) shrinks by about 10 uA.

``make mc N=500`` runs the mismatch bench with 500 samples at codes 0 and 7 through ``signoff sim`` and plots the three ratio errors and imdac1_ua into build/mc. This is a run outside CI.

Start-up
--------

``signoff run`` judges the start-up row at code 7. The figures at both codes come from ``signoff sim signoff/zebrabias.toml startup --schematic --at trim=0,7``, run on the same commit.

======== ===================== ===================== =================== ===================================
Corner   settle_us, code 0     settle_us, code 7     core current at     injectors at the end, Vsg (mV) /
                                                     the end (uA)        drain current (nA)
======== ===================== ===================== =================== ===================================
tt       1.535                 1.045                 20.20               106 / 0.0002
ss_hot   1.725                 1.315                 22.89               61 / 0.021
ss_cold  1.665                 1.015                 15.55               105 / 0.00000007
ff_hot   1.468                 1.115                 29.28               97 / 0.19
======== ===================== ===================== =================== ===================================

The row allows 2 us, so the worst case (ss_hot, code 0) keeps 0.275 us. Code 0 is the slow one because the mdac1 leg then carries only 5 uA into its diode. The figure below is ``python3 tools/plot_startup.py doc/figures/biasgen_startup_ss_cold.png``, which reruns the bench at ss_cold through ``signoff sim`` and plots the waveform it writes.

.. image:: figures/biasgen_startup_ss_cold.png
   :alt: VDD ramp, core current and mdac1 leg current at ss_cold, codes 0 and 7

The core turns on at about 0.65 us, while the ramp passes 2 V, and its current overshoots to 20 uA before it settles at 15.6 uA. A decoupling capacitor of 20/20 um PMOS on pg and on pm was tried in one-off runs. It raised the leg PSRR at code 7 by 4 to 5 dB, but it slowed the start-up at code 0 to between 2.4 and 2.7 us, so it was taken out.

With the start-up left out (the fault ``startup_removed``), ``signoff sim ... startup --schematic --corner tt|ss_cold --at trim=0,7`` on the patched copy logs settle_us = 10 us, the whole transient, with a core current of 0.0002 uA or less at the end and the injectors' common gate (sug) still at VSS. ngspice then stops on the missing injector probe, so signoff reports the row as not measured. ``signoff run`` does not judge a stretch row under a fault at all, and signoff/pending holds that as a 'tool:' row.

Power-down leakage
------------------

The figures come from ``signoff sim signoff/zebrabias.toml leak --schematic --at trim=0,7`` and are the same at both codes to the digits shown. A powered-down leg's cascode gates are pulled to VDD, while its mirror units stay on.

======== ================ ================ ================ ======================================
Corner   mdac1 off (nA)   mdac2 off (nA)   mdac3 off (nA)   largest move of a powered leg (%)
======== ================ ================ ================ ======================================
tt       0.0024           0.0013           0.0007           0.0005
ss_hot   0.16             0.082            0.041            0.0001
ss_cold  0.00001          0.000006         0.000003         0.00002
ff_hot   0.75             0.38             0.19             0.0001
======== ================ ================ ================ ======================================

Under cyclic, mdac1 and mdac2 leak the same as with their own pd. The row allows 1 nA, so mdac1 at ff_hot keeps 0.25 nA. The leakage scales with the cascodes' width and only weakly with their length, and it does not change when the drain area is halved with two fingers. So it is carried by the channel of the off cascode rather than by its drain junction. With 8/2 um cascodes, mdac1 leaked 1.07 nA at ff_hot, and with 8/1 um a quarter more. 4/2 um leaked 0.55 nA but left the master only 15 mV above its vdss at ss_cold and code 0, so the unit is 4/1 um.

Supply rejection
----------------

The figures come from ``signoff sim signoff/zebrabias.toml psrr --schematic --at trim=0,7``. ``signoff run`` judges the row at code 7 only.

======== ====================== ====================== ===================== ===================
Corner   leg_psrr_db, code 0    leg_psrr_db, code 7    worst_hz, code 0 / 7  low_hz_db, code 7
======== ====================== ====================== ===================== ===================
tt       11.2                   20.24                  10 MHz / 2.4 MHz      51.2
ss_hot   12.6                   20.15                  10 MHz / 2.4 MHz      51.0
ss_cold  9.4                    18.36                  10 MHz / 2.4 MHz      48.7
ff_hot   14.1                   21.92                  10 MHz / 2.5 MHz      53.2
======== ====================== ====================== ===================== ===================

The three legs agree within 0.1 dB, so the table gives mdac1. The trim pins are driven from VDD, so at code 7 they carry its ripple, and the sweep has 50 points a decade to find the bottom of the dip. With 10 points a decade and quiet trim pins, tt read 0.05 dB higher. The row asks for 20 dB and is missed at ss_cold (18.36 dB at code 7) and at every corner at code 0. At DC the legs reject the supply by 49 to 53 dB. At code 7 the dip near 2.4 MHz comes from the core, because a capacitor on pg and pm lifts it and one on pm alone does not (a 10/10 or 20/20 um PMOS on pm alone changed it by less than 0.1 dB). At code 0 the PSRR falls steadily to 10 MHz. There a leg unit carries 1.25 uA, and the supply couples into its output through the cascodes' drain capacitance to the NWell on VDD. Going from 8/2 to 4/1 um cascodes, which halves their drain area, raised the code 0 figure by about 5 dB at every corner. Three changes have been run against this row (the decoupling capacitor on pg and pm, the capacitor on pm alone, and the narrower cascodes), and none reaches 20 dB without breaking the start-up row. The row stays missed with these figures.

