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

**Core.** M1 is a diode of 16 half units of 2.4/5 um. M2 has four times its width and the rppd string (6 units of 2 x 6.8 um, about 5.5 kOhm) in its source. These sizes hold the spread of the mdac1 current near 1.2 % at code 7 (Sizing relations and the gm/Id table, section Sizing the bias generator). A 1:1 PMOS pair of 8/8 um units, drawn as an ABBA pair, returns M2's current into M1, so the loop settles where M1's Vgs exceeds M2's by the resistor's drop. Both sides are cascoded, the pair by PMOS of 8/2 um. The cascode gates come from a wide-swing bias branch: a unit of the PMOS pair feeds an NMOS diode of 2.1/8 um for the NMOS cascodes (vcn), and four M1 half units pull a PMOS diode of 1.41/8 um for the PMOS cascodes (vcp). M1's gate sits on its cascode's drain, so the drains of M1, M2 and the trim array all stay about 0.3 V under M1's Vgs.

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
startup     an operating point for the running currents, then a 1 us VDD ramp       settle_us, end_error_pct; the running mdac1 current and its ratio
            from 0 V and 10 us of transient                                         to nominal; the Vsg of the injectors (VDD less sug) at the end
leak        operating points with each pd asserted in turn, then with cyclic        ileg_off_na and off_pct for each leg that is down, mdac3_move_pct
                                                                                    under cyclic
psrr        AC on VDD from 1 Hz to 10 MHz, 50 points a decade                       leg_psrr_db and worst_hz for each leg, low_hz_db of mdac1 at 1 Hz
=========== ======================================================================= ==================================================================

The binding row ``startup_reached`` reads end_error_pct, the largest distance of a leg from its running current at the end of the 10 us transient, and ``pd_off`` reads off_pct, the current of a powered-down leg over its current when on. Both hold at codes 0 and 7. A core that never starts ends near 100 %, and a leg whose power-down leaves it on fails pd_off, while the stretch rows ``startup`` and ``pd_leakage`` would only note either. Two more rows are our own. ``trim_error`` holds every code within 5 % at every corner. ``mdac1_spread`` holds the sigma over mean of imdac1_ua, over 50 samples at tt and code 7, to 1.35 %, and doc/sizing.rst sizes the core for 1.18 %.

Two benches stop with an error instead of printing a figure that would mislead:

- startup, when a running leg current lies outside half to twice its nominal current at the code, (code + 1) / 8 of 10 uA a unit. A core that never started carries orders of magnitude less, and a settling time measured against that would be meaningless.
- leak, when a leg that is still powered moves more than 1 % from its current with every leg on.

The start-up band of each leg is 1 % around the current of the running operating point at the same corner and code, and settle_us is the last time step at which any powered leg lies outside its band. It can therefore read up to one 10 ns output step early. The start-up bench probes only ports, its own sources and the net sug, so it runs to its end when the injectors are missing and will run on the extracted netlist once the layout exists.

Figures
-------

The corner figures come from ``signoff sim signoff/zebrabias.toml BENCH --schematic --at trim=0,7`` for the line, trim, start-up, leak and psrr benches, run on the commit that resized the core. The sizing estimates come from ``zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic`` on the same commit.

======== ========================== ============================== ============================== ========================
Corner   Iref (uA), sim / sizing    mdac1 code 0 (uA), sim / size  mdac1 code 7 (uA), sim / size  trim_error (%), against
                                                                                                  code 7 / code 0
======== ========================== ============================== ============================== ========================
tt       20.17 / 19.98              5.05 / 4.97                    40.37 / 39.74                  0.08 / 0.11
ss_hot   22.54 / 22.36              5.64 / 5.56                    45.11 / 44.50                  0.05 / 3.46
ss_cold  15.54 / 15.33              3.90 / 3.80                    31.12 / 30.42                  0.24 / 0.25
ff_hot   29.24 / 29.01              7.33 / 7.23                    58.62 / 57.80                  0.05 / 0.06
======== ========================== ============================== ============================== ========================

The simulated currents are 1 to 3 % above the sizing's, which ran the core with ideal cascodes and an ideal mirror. The row ``trim_error`` is judged against code 7 (every code against (code + 1) / 8 of the code 7 current). Against code 0, which the trim bench computes at ``trim=0``, the errors are divided by the smallest current, and ss_hot reads 3.46 % there. That figure is not judged by any row.

======== ==================== ================================= =================================
Corner   line_reg (%)         mdac1 leg cascode margin at 3.0 V master cascode margin at 3.0 V
         code 0 / 7           (V), code 0 / 7                   (V), code 0 / 7
======== ==================== ================================= =================================
tt       0.050 / 0.041        1.89 / 0.95                       0.50 / 0.36
ss_hot   0.035 / 0.034        1.80 / 0.62                       0.39 / 0.24
ss_cold  0.115 / 0.055        1.90 / 1.17                       0.65 / 0.56
ff_hot   0.037 / 0.038        1.82 / 0.53                       0.28 / 0.10
======== ==================== ================================= =================================

The margins are PSP's Vds less its vdss at the lowest supply, 3.0 V. The master cascode keeps only 0.10 V at ff_hot and code 7, where the replica drives the bias diode hardest. That is the figure to watch in the layout. The master itself sits 65 mV above its vdss at ss_cold and code 0 and 81 mV at tt, in one-off mismatch-bench runs at the nominal point with a probe added. The sizing's table puts these at 73 and 91 mV, and its report flags both as under its 100 mV target.

The mismatch figures below come from ``signoff run signoff/zebrabias.toml --only spec`` with the core of 16 half units of 2.4/5 um and 6 rppd units of 2 x 6.8 um (50 samples at tt, trim codes 0 and 7). The leg ratio rows are the mean plus or minus 3 sigma of the signed error, and the worst is taken at code 0.

============ ===================== ======================= ======
Ratio        Simulated, worst      Sizing estimate         Limit
============ ===================== ======================= ======
2_1          -1.07 %               0.92 %                  3 %
3_1          1.26 %                1.19 %                  3 %
3_2          1.54 %                1.31 %                  3 %
============ ===================== ======================= ======

The one-sigma spread of the mdac1 current at tt and code 7 is 1.22 % in the same run, so the ``mdac1_spread`` row (1.35 %, code 7 only) is met on the schematic. ``make mc N=500`` runs the mismatch bench with 500 samples at codes 0 and 7 through ``signoff sim`` and plots the three ratio errors and imdac1_ua into build/mc. It is a run outside CI, and it took 13 minutes on two cores of a shared machine. The table gives the spread at both codes from ``signoff sim signoff/zebrabias.toml mismatch --schematic --samples 50 --at trim=0,7`` (the samples of the row) and from ``make mc N=500``, with the sizing's figure beside them (Sizing relations and the gm/Id table, section Sizing the bias generator). The first core (16 half units of 2.4/4 um, 6 rppd units of 1 x 2.98 um) is given too. Its sizing figure is the one the sizing gives now, with the terms of the rppd string and the cascodes. It gave 1.35 % at code 7 and 1.86 % at code 0 without them, 8 % and 10 % under the 500 samples.

============================== ==== ========== =========== ======
Core                           Code 50 samples 500 samples Sizing
============================== ==== ========== =========== ======
M1 2.4/5 um, rppd 2 x 6.8 um   7    1.22 %     1.15 %      1.18 %
M1 2.4/5 um, rppd 2 x 6.8 um   0    1.58 %     1.65 %      1.61 %
M1 2.4/4 um, rppd 1 x 2.98 um  7    1.59 %     1.46 %      1.49 %
M1 2.4/4 um, rppd 1 x 2.98 um  0    2.01 %     2.07 %      1.97 %
============================== ==== ========== =========== ======

The sizing lies within 5 % of the 500 samples at both codes on both cores. The rppd string's term (0.64 % on the first core, 0.29 % now) closes most of the old gap, and the cascodes add less than 0.001 %. The mean mdac1 current of the samples at code 7 is 0.5 % under the nominal one (0.9 % with the first core). The kit's res_typ_mismatch section draws each rppd unit's number of standard deviations as ``gauss(1, 1, 1)``, whose mean is one, not zero, and that raises the string's mean resistance. The spread does not depend on it.

Start-up
--------

``signoff run`` judges ``startup_reached`` at codes 0 and 7 and the stretch row ``startup`` at code 7. The figures at both codes come from ``signoff sim signoff/zebrabias.toml startup --schematic --at trim=0,7`` on the commit that resized the core.

======== ===================== ===================== ============================= ==============================
Corner   settle_us, code 0     settle_us, code 7     end_error_pct, code 0 / 7     injectors' Vsg at the end (mV)
======== ===================== ===================== ============================= ==============================
tt       1.545                 1.105                 0.029 / 0.010                 107
ss_hot   1.765                 1.405                 0.0004 / 0.0006               61
ss_cold  1.705                 1.001                 0.222 / 0.001                 105
ff_hot   1.505                 1.215                 0.0003 / 0.0004               97
======== ===================== ===================== ============================= ==============================

The stretch row allows 2 us, so the worst case (ss_hot, code 0) keeps 0.235 us. The larger core costs 0.01 to 0.09 us against the first one (1.535, 1.725, 1.665 and 1.468 us at code 0, 1.045, 1.315, 1.015 and 1.115 us at code 7). Code 0 is the slow one because the mdac1 leg then carries only 5 uA into its diode. The end error is at most 0.22 % (ss_cold, code 0), against the 1 % of ``startup_reached``. The injectors' Vsg at the end is VDD less sug, about 0.1 V, so they are off.

The figure below is ``python3 tools/plot_startup.py doc/figures/biasgen_startup_ss_cold.png``, which reruns the bench at ss_cold through ``signoff sim`` and plots the waveform it writes.

.. image:: figures/biasgen_startup_ss_cold.png
   :alt: VDD ramp, the start-up gate sug and the mdac1 leg current at ss_cold, codes 0 and 7

Early in the ramp sug rises to about 1 V and the stack pulls it back. Once the core conducts, at about 0.72 us with the ramp near 2.2 V, the copy of the pair's current lifts sug to VDD and the injectors let go. The mdac1 leg follows at once at code 7 and from about 1.05 us at code 0. A decoupling capacitor of 20/20 um PMOS on pg and on pm was tried in one-off runs on the first core. It raised the leg PSRR at code 7 by 4 to 5 dB, but it slowed the start-up at code 0 to between 2.4 and 2.7 us, so it was taken out.

With the start-up left out (the fault ``startup_removed``), the legs stay near zero for the whole transient, and ``signoff run`` reads end_error_pct between 99.994 and 100 % at every corner and code, so the fault fails ``startup_reached``. At ss_cold and code 7 the operating point of the patched netlist rests in the zero-current state as well. The bench then centres each band on the nominal current and runs on, instead of stopping on its running-current guard.

Power-down leakage
------------------

The figures come from ``signoff sim signoff/zebrabias.toml leak --schematic --at trim=0,7`` on the commit that resized the core. The leak currents are the same at both codes to the digits shown. A powered-down leg's cascode gates are pulled to VDD, while its mirror units stay on.

======== ================ ================ ================ =========================== ==================================
Corner   mdac1 off (nA)   mdac2 off (nA)   mdac3 off (nA)   worst off_pct, code 0 / 7   largest move of a powered leg (%)
======== ================ ================ ================ =========================== ==================================
tt       0.0024           0.0013           0.0007           0.00005 / 0.000007          0.0004
ss_hot   0.16             0.082            0.041            0.0029 / 0.00036            0.0001
ss_cold  0.00001          0.000006         0.000003         0.0000003 / 0.00000004      0.00005
ff_hot   0.75             0.38             0.19             0.0103 / 0.0013             0.0003
======== ================ ================ ================ =========================== ==================================

``pd_off`` allows 1 %, and the worst leg keeps 0.010 % at ff_hot and code 0, where a unit carries the least current. Under cyclic, mdac1 and mdac2 leak the same as with their own pd. The row allows 1 nA, so mdac1 at ff_hot keeps 0.25 nA. The leakage scales with the cascodes' width and only weakly with their length, and it does not change when the drain area is halved with two fingers. So it is carried by the channel of the off cascode rather than by its drain junction. With 8/2 um cascodes, mdac1 leaked 1.07 nA at ff_hot, and with 8/1 um a quarter more. 4/2 um leaked 0.55 nA but left the master only 15 mV above its vdss at ss_cold and code 0, so the unit is 4/1 um.

Supply rejection
----------------

The figures come from ``signoff sim signoff/zebrabias.toml psrr --schematic --at trim=0,7`` on the commit that resized the core. ``signoff run`` judges the row at code 7 only.

======== ====================== ====================== ===================== ===================
Corner   leg_psrr_db, code 0    leg_psrr_db, code 7    worst_hz, code 0 / 7  low_hz_db, code 7
======== ====================== ====================== ===================== ===================
tt       11.1                   21.02                  10 MHz / 2.2 MHz      53.1
ss_hot   12.4                   20.48                  10 MHz / 2.2 MHz      52.7
ss_cold  9.3                    19.19                  10 MHz / 2.2 MHz      50.7
ff_hot   14.0                   22.52                  10 MHz / 2.3 MHz      55.1
======== ====================== ====================== ===================== ===================

On the first core the same run read 11.2, 12.6, 9.4 and 14.1 dB at code 0 and 20.24, 20.15, 18.36 and 21.92 dB at code 7. The three legs agree within 0.1 dB, so the table gives mdac1. The trim pins are driven from VDD, so at code 7 they carry its ripple, and the sweep has 50 points a decade to find the bottom of the dip. With 10 points a decade and quiet trim pins, tt read 0.05 dB higher. The row asks for 20 dB and is missed at ss_cold (19.19 dB at code 7) and at every corner at code 0. At DC the legs reject the supply by 51 to 55 dB.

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

Note that PSP's cdb is the derivative of the intrinsic drain charge, not the junction. Gate, source and bulk all move with VDD, so the intrinsic terms cancel (their sum is cdd), and only the junction and the overlap remain. The junction alone couples 61.3 nA, which would give 20 log10(0.975 uA / (3.0 V x 61.3 nA)) = 14.5 dB, a factor of 1.8 short of the simulated current. With the overlap the hand figure is 102.6 nA, or 10.0 dB, 7 % under the psrr bench's 110 nA (9.4 dB). Both are about three times the 32.5 nA that 20 dB allows. ``tests/test_psrr_hand.py`` runs the deck and holds the hand figure to it within 10 %. The operating point is the first core's, and the resized core runs the leg at the same 0.975 uA a unit (3.899 uA in mdac1), where the bench reads 9.3 dB.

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

