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

**Core.** M1 is a diode of 16 half units of 2.4/4 um. M2 has four times its width and the rppd string (6 units of 1 x 2.98 um, about 5 kOhm) in its source. A 1:1 PMOS pair of 8/8 um units, drawn as an ABBA pair, returns M2's current into M1, so the loop settles where M1's Vgs exceeds M2's by the resistor's drop. Both sides are cascoded. The cascode gates come from a wide-swing bias branch: a unit of the PMOS pair feeds an NMOS diode of 2.26/8 um for the NMOS cascodes (vcn), and four M1 half units pull a PMOS diode of 1.7/8 um for the PMOS cascodes (vcp). M1's gate sits on its cascode's drain, so the drains of M1, M2 and the trim array all stay about 0.3 V under M1's Vgs.

**Start-up.** A PMOS injector of 0.3/4 um pulls M1's gate up, and a second one pulls vcn up, while their common gate is low. A stack of four NMOS of 0.3/8 um with their gates on VDD holds that gate low until a copy of the PMOS pair's current (one 8/8 um unit) lifts it to VDD. In the running state the injectors carry under 20 pA. vcn gets its own injector because it is made from the pair's current, which needs vcn to flow.

**Trim.** The trim array is NMOS half units of M1's size in groups of 2, 2, 4 and 8, drawn in one common-centroid array with M1. The first group is always on. Each other group's cascode gate is switched by a transmission gate between vcn and VSS, so at code c the array carries Iref (c + 1) / 8 and no switch sits in a mirror path. The array draws this current out of the cascoded PMOS master diode of 2 leg units.

**Legs.** The master diode and the legs (mdac1 4 units, mdac2 2, mdac3 1, each unit 8/8 um) share one common-centroid PMOS array, with an 8/1 um cascode unit under every unit. The master's gate sits on its cascode's drain. The cascode gates (vcl) come from a PMOS diode of 2.4/8 um fed by a half-size replica of the trim array, which is switched by the same gates. vcl therefore follows the master current, as finding P2 asks.

**Power-down and cyclic mode.** Each leg has its own cascode gate. A transmission gate passes vcl to it while the leg is on, and a PMOS pulls it to VDD when the leg's pd is high. With pd_mode cyclic, every leg but the last takes the NOR of its pd and the cyclic pin. The core never powers down.

The netlist holds kit devices only (sg13_hv_nmos, sg13_hv_pmos and rppd). It has no ideal element and no m= on any instance. The first version fed the cascode bias from a copy of the master current (a leg unit through its cascode into an NMOS mirror). In one-off ngspice runs outside CI, that loop made ngspice's operating point fail at some codes and fall back to a transient operating point, which ended before the legs had settled and read up to 35 % low. The half-size replica of the trim array has no such loop. The benches also give a ``.nodeset`` on the core's nodes. It is a hint for the first operating point only, because the block has no zero-current solution.

Benches
-------

``signoff run`` runs three benches at the four sign-off corners on the schematic. Each leg feeds an NMOS diode of 4 fingers of 10/4 um, the size that the OTA sizing gives its reference device.

=========== ======================================================================= ==================================================================
Bench       What it does                                                            Prints
=========== ======================================================================= ==================================================================
line        two DC sweeps of VDD from 3.3 V, up to 3.6 V and down to 3.0 V          iref_move_pct; at 3.0 V the core current and the cascode margins of
                                                                                    the mdac1 leg and the master
mismatch    one operating point, at the trim code of the run                        the three leg ratio errors, imdac1_ua to imdac3_ua, iref_ua
trim        a DC sweep of the code from 0 to 7, each bit a logic level              trim_error_pct against (code + 1) / (trim + 1) of code trim's
                                                                                    current, and the currents at code 0 and code trim
=========== ======================================================================= ==================================================================

Two rows are our own. ``trim_error`` holds every code within 5 % at every corner. ``mdac1_spread`` holds the sigma over mean of imdac1_ua, over 50 samples at tt and code 7, to the 1.35 % that doc/sizing.rst states.

Figures
-------

The corner figures come from ``signoff sim signoff/zebrabias.toml line|trim --schematic --corner C --at trim=0,7``, and the sizing estimates from ``zebrabias block biasgen``. Both were run on the commit that added the block.

======== ========================== ============================== ============================== =======================
Corner   Iref (uA), sim / sizing    mdac1 code 0 (uA), sim / size  mdac1 code 7 (uA), sim / size  trim_error (%)
======== ========================== ============================== ============================== =======================
tt       20.20 / 19.96              5.06 / 4.95                    40.44 / 39.64                  0.12
ss_hot   22.89 / 22.67              5.73 / 5.64                    45.85 / 45.08                  0.07
ss_cold  15.55 / 15.28              3.90 / 3.78                    31.16 / 30.24                  0.19
ff_hot   29.27 / 29.00              7.35 / 7.22                    58.73 / 57.75                  0.07
======== ========================== ============================== ============================== =======================

The simulated currents are 1 to 3 % above the sizing's, which ran the core with ideal cascodes and an ideal mirror.

======== ==================== ================================= =================================
Corner   line_reg (%)         mdac1 leg cascode margin at 3.0 V master cascode margin at 3.0 V
         code 0 / code 7      (V), code 0 / code 7              (V), code 0 / code 7
======== ==================== ================================= =================================
tt       0.062 / 0.052        1.87 / 0.93                       0.48 / 0.34
ss_hot   0.042 / 0.043        1.77 / 0.57                       0.36 / 0.21
ss_cold  0.086 / 0.070        1.89 / 1.15                       0.64 / 0.54
ff_hot   0.045 / 0.046        1.79 / 0.49                       0.25 / 0.07
======== ==================== ================================= =================================

The margins are PSP's Vds less its vdss at the lowest supply, 3.0 V. The master cascode keeps only 0.07 V at ff_hot and code 7, where the replica drives the bias diode hardest. That is the figure to watch in the layout.

The leg ratio rows come from ``signoff run signoff/zebrabias.toml`` (50 samples at tt, trim codes 0 and 7). They are the mean plus or minus 3 sigma of the signed error, and the worst is taken at code 0.

============ ===================== ======================= ======
Ratio        Simulated, worst      Sizing estimate         Limit
============ ===================== ======================= ======
2_1          -1.08 %               0.92 %                  3 %
3_1          1.27 %                1.19 %                  3 %
3_2          1.54 %                1.31 %                  3 %
============ ===================== ======================= ======

The one-sigma spread of the mdac1 current at tt and code 7 is 1.59 % in the same run, against the sizing's 1.35 %. The ``mdac1_spread`` row is therefore missed on the schematic, and it stays on signoff/pending with that figure. The sizing's terms leave out the rppd string's own mismatch (the samples draw it from the kit's res_typ_mismatch section) and the cascodes' mismatch. Either may account for the gap, but no run has yet separated them. With the simulated spread, the supply budget of doc/sizing.rst (312 uA under 2 mA at mean plus 3 sigma) shrinks by about 10 uA.

``make mc N=500`` runs the mismatch bench with 500 samples at codes 0 and 7 through ``signoff sim`` and plots the three ratio errors and imdac1_ua into build/mc. This is a run outside CI.
