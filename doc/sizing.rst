Sizing relations and the gm/Id table
====================================

Both blocks are sized by code that recomputes the relations of Pipeline ADC Design Methodology from two specification files each time it runs, with device figures from a gm/Id table of sg13_hv_nmos and sg13_hv_pmos that we make with ngspice. This page covers the specification files, the relations with their MDAC1 values, the table, and the first sizes of the OTA and the bias generator that the code picks from them.

Specification files
-------------------

``specs/mdac1.yaml`` holds the first MDAC of the 10-bit pipeline of 1.5-bit stages, and ``specs/biasgen.yaml`` the bias generator's legs. ``zebrabias.sizing.spec.load("mdac1")`` reads and checks one of them and returns a plain dict.

======================= ============================== ===================================
Key                     MDAC1                          Meaning
======================= ============================== ===================================
resolution_bits         10                             resolution of the ADC
stage, stage_bits       1, 1.5                         stage 1 of 1.5-bit stages
n_left                  9                              bits resolved after this stage
cs_pf, cf_pf            1.0, 1.0                       sampling and feedback capacitor
load_pf                 2.0                            load on each output
cmfb_pf                 0.25                           CMFB capacitance on each output in ph2
sample_rate_msps, t2_ns 20, 20                         sample rate and amplification window
full_scale_vpp          1.0                            differential full scale, also the kT/C swing
vdd_v                   3.0, 3.3, 3.6                  min, typ and max supply
vcm_v, vin_cm_v         1.4, 1.2                       output and input common mode
noise_temperature_k     300                            temperature of the kT/C bound
======================= ============================== ===================================

``biasgen.yaml`` gives the legs mdac1, mdac2 and mdac3 with 4, 2 and 1 units, 3 trim bits, a leg unit of 10 uA at trim code 7 and the same supply range. A missing key, a key of the wrong type, an unknown key, a duplicated key, an empty or garbled file and a missing file each give an error that names the key, or the file and line. A folder, a GDS file or any other binary file given as a spec is refused with its name and what a spec file must be, a YAML mapping of the spec keys. Numbers are read as YAML 1.2 reads them, so 1e0, 1E3, +1.5, .5 and 1.e-3 are numbers, where PyYAML's YAML 1.1 alone would keep the first two as strings. Values that contradict each other are refused as well. For example n_left must equal resolution_bits minus stage times (B - 1), where a 1.5-bit stage has B = 2.

Every key also has a plausible range, given below and in ``RANGES`` of ``zebrabias.sizing.spec``. A value outside it is refused with an error that names the file, the key and the range. The ranges catch a value typed in the wrong unit (a capacitance in fF, a temperature in Celsius), and within them every relation stays finite. A kelvin key below its range gets the Celsius reading in its error, so ``noise_temperature_k: 85`` is reported as 85 C, which is 358.15 K. trim_bits stops at 6 because M1 is split into 2^(b+1) half units, each at least 0.3 um wide.

==================================== ============= =====================
Key                                  Range         Unit
==================================== ============= =====================
resolution_bits                      6 to 16       bits
stage                                1 to 15
stage_bits                           1.5 to 4.5    bits
n_left                               1 to 15       bits
cs_pf, cf_pf, load_pf                0.01 to 100   pF
cmfb_pf                              0.001 to 10   pF
sample_rate_msps                     0.1 to 1000   MS/s
t2_ns                                0.1 to 4000   ns, below half a period
full_scale_vpp                       0.1 to 10     V
vcm_v, vin_cm_v                      0.1 to 4.5    V, below vdd_v.min
noise_temperature_k                  200 to 450    K
vdd_v min, typ and max (both files)  1 to 5        V
legs mdac1, mdac2 and mdac3          1 to 64       leg units
trim_bits                            1 to 6
unit_current_ua                      0.1 to 100    uA
==================================== ============= =====================

The legs must also follow the capacitor scaling of section 4.2, eq. (4.5). With the S of the MDAC spec (2 for 1.5-bit stages), mdac2 has half the units of mdac1 and mdac3 a quarter. No leg may carry more than 1 mA at trim code 7, half of the 2 mA that the OTA and its leg share. ``zebrabias block biasgen`` (against ``--mdac-spec``, by default ``specs/mdac1.yaml``), ``block fcota`` and ``BiasGen`` refuse other legs before any sizing runs.

Relations
---------

``zebrabias.sizing.relations`` takes the loaded specification and, where a relation needs them, device capacitances and gm in SI units. Nothing is cached, so every call recomputes from the file. The values below are printed by ``python3 -m zebrabias.sizing`` on the committed table.

========================================================= ======================
Relation (Pipeline ADC Design Methodology)                MDAC1
========================================================= ======================
gain bound, section 3.4.2, eq. (3.29)                     1024 V/V, 60.2 dB
largest closed-loop time constant, eq. (3.30)             2.885 ns
kT/C bound, eq. (3.30)                                    3.26 fF
a, b, p of eq. (3.28) at the feasible point, tt           1.00, 2.380, 0.423
tau times gm, eq. (3.28)                                  7.19 pF
gm for the largest time constant                          2.49 mS
gm of the input pair at 216 uA, tt                        3.32 mS (gm/Id 15.4)
tau at that gm                                            2.16 ns
eq. (4.4) for the gm needed, k = 4.30                     I_D 162 uA, P 2.30 mW
capacitor scaling S, section 4.2, eq. (4.5)               2, so legs of 4, 2, 1
========================================================= ======================

b counts the 2 pF load, the 0.25 pF of CMFB and the drain capacitance of the PMOS and NMOS cascodes on each output, all over Cs. p counts the input pair's Cgg, its Cgd once more for the Miller part, and 0.1 pF of switches and wiring. The capacitances come from the table at the OTA's simulated feasible point (pair 160/0.45 um at 216 uA, PMOS cascodes 160/1 um and NMOS cascodes 100/1 um at 248 uA). b and p are therefore larger than the 2.3 and 0.22 of the plan's first budget, which counted the pair's intrinsic Cgg only (see below). In eq. (4.4) the overdrive is the square-law one that the table's gm/Id gives, 2 / (gm/Id), and never 5 % of VDD. k is the OTA's supply current over one input device's current, 2 x 464 uA / 216 uA at the feasible point. The tests hold each relation against a hand calculation at MDAC1 and at a second point (``tests/test_relations.py``).

The gm/Id table
---------------

``make gmid`` runs the decks ``benches/gmid/gmid_nmos.cir`` and ``gmid_pmos.cir`` and writes ``zebrabias/sizing/gmid_hv.csv``, which is committed. CI reads the committed table and does not make it again. Each deck holds one 10 um finger for each L (the minimum, 0.6, 1, 2, 3, 4 and 8 um) on shared nodes and sweeps Vgs from 0 to 3.3 V in 10 mV steps. Its control script loops over temperatures and over Vds and Vsb points, which the run folder's ``.spiceinit`` lists. One ngspice run is made for each device and kit section (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs), each in its own folder under build/gmid with one ngspice thread, and the runs share the cores.

Every run sweeps Vds = 1 V and Vsb = 0 at -40, 27 and 125 C. For L of 1, 2 and 3 um the runs of the four sign-off corners (tt at 27 C, ss at 125 and -40 C, ff at 125 C) also sweep Vds at 0.2, 0.3, 0.5, 0.7, 1.0 and 1.5 V with Vsb at 0 and 0.7 V. These are the bias points of the devices that set the output resistance at the ends of the swing. The table keeps Vgs every 40 mV from 0.2 to 1.6 V, where the devices are used, and 1.8, 2.1, 2.5 and 3.3 V above. That is 18960 rows in 1.75 MB at four significant digits. ``make gmid`` took 7 s with 2 jobs and 4 s with 6 jobs on this machine. Two runs with different job counts wrote identical files.

Voltages and currents are magnitudes, so sg13_hv_pmos reads like sg13_hv_nmos. The figures are per um of W of one 10 um finger.

============ ========================================================================
Column       Figure
============ ========================================================================
id_ua_um     drain current, uA per um of W
gm_id        gm / Id, 1/V
gds_id       gds / Id, 1/V
gmb_id       gmb / Id, 1/V
cgg_ff_um    gate capacitance: PSP's intrinsic cgg plus the source and drain overlaps
cgd_ff_um    gate-drain capacitance: intrinsic cgd plus the drain overlap
cdd_ff_um    drain capacitance: intrinsic cdd, the drain overlap and the drain junction
vth_v        threshold voltage of the model at the bias
vdsat_v      PSP's drain saturation voltage (vdss)
============ ========================================================================

PSP reports cgg without the overlap capacitances, which are a fifth to a third of the total. The table adds them, because the driving stage sees them. The kit-level numbers that the plan started from (170 fF for the 120/0.6 um pair at 270 uA) were PSP's intrinsic cgg. The table gives 266 fF for the same device. The gate-bulk overlap has no operating-point value in the model and is left out, which is about 0.8 % of Cgg at 10/1 um.

``zebrabias.sizing.gmid`` reads the table and gives every figure at a device, process, temperature, L, Vds and Vsb, and either Vgs or a current density:

.. code-block:: python

    from zebrabias.sizing import gmid
    gmid.point("sg13_hv_nmos", "ss", 125, 0.45, 1.0, 0.0, id_ua_um=1.35)["gm_id"]

Temperature, L, Vds and Vsb are interpolated linearly between swept points, and the current in log, because it is exponential in weak inversion. A current density is found on each neighbouring curve first, and the figures there are then blended. A point outside the swept values is refused with an error that names the axis and the values swept. Only the sign-off corners' temperatures have Vds and Vsb points, and only for L of 1, 2 and 3 um. A Vds of 0.5 V at L = 0.6 um, or at ff and 27 C, is therefore refused.

How the table was checked
-------------------------

``tests/test_gmid_sim.py`` compares the table with a second simulation of a 20 um device at the same bias. In that simulation gm, gds and gmb come from terminal currents 5 mV either side of the bias, and the capacitances from the gate and drain currents of a 1 MHz AC run.

================================================ ==================== =========================
Point                                            Figure               Table against second run
================================================ ==================== =========================
nmos, L 0.6 um, tt 27 C, Vgs 0.8, Vds 1 V        gm/Id, Cgg           -0.5 %, -0.5 %
nmos, L 1 um, tt 27 C, Vgs 1.0, Vds 0.3, Vsb 0.7 gds/Id, gmb/Id, Vth  +1.4 %, -0.4 %, 0.0 %
pmos, L 2 um, ss 125 C, Vgs 1.0, Vds 1 V         gm/Id, Cgg, Cgd, Cdd +0.1 %, +0.2 %, +0.1 %, +0.1 %
================================================ ==================== =========================

The test passes within 2 %, or 5 % for Cgd and Cdd. At the nmos points Cdd reads 2 to 3 % low against the AC run. The drain current per um depends on the finger width, so a second test runs two 10 um fingers and finds the table's current and gm/Id within 0.5 %. Vdsat is held against the square law 2 Id / gm, which it undercuts by about 20 % because PSP divides the overdrive by the slope factor as well. That test catches only a factor of 2. A third test runs the nmos mos_tt deck again and compares its rows at L = 0.6 um and 27 C with the committed table, digit for digit.

Note that the figures hold for 10 um fingers. A one-off run outside CI (the second-simulation deck at other widths, nmos, L 0.6 um, tt, Vgs 0.8 V) found the current per um 8 % higher for one 5 um finger, 3 % lower for one 20 um finger and 21 % lower for one 160 um finger. Cgg per um was 5 % lower with two 10 um fingers and 9 % lower with sixteen, because neighbouring fingers share their diffusions. The sizing should therefore draw devices from 10 um fingers, or correct for the finger width it uses.

The OTA's devices at the sign-off corners
-----------------------------------------

The table below is printed by ``python3 -m zebrabias.sizing`` from the committed table. Each device is taken at the current density of the OTA's simulated feasible point at tt, at every corner, although constant-gm biasing will raise the currents at the hot corners. The output sits at 1.4 V, and the NMOS cascode is shown at the 1.15 V end of the swing too. The input pair's Vds and Vsb are outside the table at L = 0.45 um (about 2 V and 0.45 V in the circuit), so it is read at Vds 1 V and Vsb 0.

========================================== ========== ============ ================== ============
Device, bias                               Corner     gm/Id (1/V)  Vdsat, margin (V)   gds/Id (1/V)
========================================== ========== ============ ================== ============
input pair, nmos 160/0.45 um, 216 uA       tt         15.39        0.143              0.341
                                           ss_hot     12.19        0.178              0.272
                                           ss_cold    17.44        0.122              0.388
                                           ff_hot     12.47        0.175              0.277
folding sources, pmos 320/2 um, 464 uA,    tt         4.28         0.309, 0.391       0.0108
Vds 0.7 V                                  ss_hot     3.46         0.374, 0.326       0.0139
                                           ss_cold    4.81         0.273, 0.427       0.0100
                                           ff_hot     3.63         0.365, 0.335       0.0131
PMOS cascodes, pmos 160/1 um, 248 uA,      tt         5.83         0.253, 0.947       0.0126
Vds 1.2 V, Vsb 0.7 V                       ss_hot     4.81         0.305, 0.895       0.0121
                                           ss_cold    6.44         0.225, 0.975       0.0130
                                           ff_hot     5.04         0.299, 0.901       0.0122
NMOS cascodes, nmos 100/1 um, 248 uA,      tt         8.30         0.214, 0.336       0.137
Vds 0.55 V (1.15 V output), Vsb 0.6 V      ss_hot     6.74         0.259, 0.291       0.133
                                           ss_cold    9.03         0.194, 0.356       0.144
                                           ff_hot     7.09         0.253, 0.297       0.133
sinks, nmos 160/2 um, 248 uA, Vds 0.6 V    tt         7.26         0.232, 0.368       0.0628
                                           ss_hot     5.87         0.278, 0.322       0.0593
                                           ss_cold    7.91         0.212, 0.388       0.0672
                                           ff_hot     6.17         0.271, 0.329       0.0592
========================================== ========== ============ ================== ============

The hot corners cost the input pair a fifth of its gm/Id. The NMOS cascode at the low end of the swing runs at gds/Id of 0.13 to 0.14 with about 0.3 V above Vdsat. The sinks keep 0.32 V, and the folding sources 0.33 V at the hot corners.

Sizing the bias generator
-------------------------

``zebrabias.sizing.biasgen.size()`` (``zebrabias block biasgen``) sizes the beta multiplier with a check deck of its core, ``benches/sizing/core.cir``. The deck holds M1 and M2 on the kit's models and the resistor as kit rppd units, with an ideal 1:1 mirror on top and the drains held at a fixed voltage in place of the cascodes. It is a sizing check and is never signed off. For each candidate half unit of M1 the code sets the rppd unit length for 20 uA at tt, then runs ff_hot. The spread of the mdac1 current comes from the deck's sensitivities (per mV of Vth and per % of beta of M1 and M2, per % of the top mirror's gain and per % of the rppd string's resistance) times the sigmas of the kit's mismatch parameters. The trim array and the master-to-leg mirror add their own Pelgrom terms, and so does each group of cascodes.

The core's current rises most at ff_hot, where the supply row is judged, and it rises less the wider the half unit is (the core moves toward weak inversion). The sigma target is 1.2 % at code 7. The ``mdac1_spread`` row allows 1.35 %, but it judges a sigma of 50 samples, which has about 10 % standard error and is drawn afresh with every change of the netlist. Among the half units within the target, those within 3 % of the least ff_hot supply factor, Iref(ff_hot) / Iref(tt) x (1 + 3 sigma), are taken as equal, and the smallest is drawn. The smallest half unit that meets the target (0.6/8 um) would give a ratio of 1.572 at ff_hot, and the chosen one gives 1.452. A longer half unit matches better at the same area, because the core moves toward strong inversion, where its current depends less on Vth. The rppd units are 2 um wide, which halves the string's term against 1 um units of the same resistance.

The figures below are printed by ``zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic``.

==================== =========================================================================
Device               Size
==================== =========================================================================
M1                   16 half units of 2.4/5 um (192 um\ :sup:`2`)
M2                   64 half units, K = 4
R                    6 rppd units of 2 x 6.8 um in series, 5.48 kOhm at tt
trim array           half units 2 + 2 + 4 + 8 of M1's size
top mirror           ABBA, 2 units of 8/8 um on each side
master diode         2 leg units
leg unit             PMOS 8/8 um; mdac1 4, mdac2 2 and mdac3 1 units
cascode unit         PMOS 4/1 um, one for each leg unit
core cascodes        NMOS at L 1 um, 0.625 um of W for each half unit below (10 um on M1 and on M2)
pair cascodes        PMOS 8/2 um, one under each unit of the top mirror
cascode bias         a PMOS diode of 2.4/8 um, fed by a half-size replica of the trim array
==================== =========================================================================

======== ========= =============== ================== ==================
Corner   Iref (uA) Iref / Iref(tt) mdac1, code 0 (uA) mdac1, code 7 (uA)
======== ========= =============== ================== ==================
tt       19.98     1.000           4.97               39.74
ss_hot   22.36     1.119           5.56               44.50
ss_cold  15.33     0.767           3.80               30.42
ff_hot   29.01     1.452           7.23               57.80
======== ========= =============== ================== ==================

The one-sigma relative spread of the mdac1 current at tt is 1.18 % at trim code 7 and 1.61 % at code 0, term by term as below. The ``mdac1_spread`` row holds the mismatch bench to 1.35 % at code 7, and the bench's own figures stand beside these in Bias generator, section Figures.

=============================== ======== ========
Term of the mdac1 spread        Code 0   Code 7
=============================== ======== ========
M1, through the core and the    0.961 %  0.961 %
trim array's copy of its gate
M2                              0.282 %  0.282 %
top mirror                      0.364 %  0.364 %
trim array                      1.126 %  0.398 %
master diode to the mdac1 leg   0.308 %  0.126 %
rppd string                     0.285 %  0.285 %
core cascodes (on M1 and M2)    0.019 %  0.019 %
cascodes of the top mirror      0.003 %  0.003 %
trim cascodes                   0.020 %  0.007 %
master and leg cascodes         0.004 %  0.002 %
all (root sum of squares)       1.606 %  1.179 %
=============================== ======== ========

M1's mismatch moves both the core current and the trim array's copy of M1's gate voltage, in the same direction, so the two effects add into one term.

The rppd term is the string's relative sigma times the deck's sensitivity of Iref to the resistance, -1.57 % per % (between -1 in weak and -2 in strong inversion). Every unit draws its sheet resistance, W and L on its own (the kit's res_typ_mismatch section: 1.5 % um for the sheet, 0.01 um\ :sup:`1.5` each for W and L, over the square root of the area, of L and of W). The heads do not vary, so only the bodies count, 96.2 % of the string's resistance in the deck. For a unit of 2 x 6.8 um this gives 0.46 % a unit, and 0.18 % for the six once the heads are taken out.

A cascode's Vgs error moves the drain of the device below it, whose current then moves by its gds/Id times that error. Under M1 and M2 this acts as a change of their beta, and the deck's beta sensitivities weight it (M1's with the trim array's copy, as above). Under the top mirror it is a change of the mirror's gain, under a trim group a change of that group's share of the array, and under the master a shift of the legs' common gate. The core deck reads gds/Id of M1, M2 and the trim array at its drain voltage. A second deck, ``benches/sizing/probes.cir``, reads that of a pair unit and of a leg unit, each held at the Vsd it runs at (0.80 V for the pair from its Vdsat and 0.25 V of room, 0.32 V and 0.84 V for a leg unit at codes 0 and 7 from the master stack in the table). It runs once for every sizing, because these devices do not change with the half unit. The cascodes' bias branches move both sides of each cascoded pair together, so they are left out. The cascode terms are small, because gds/Id is 0.007 to 0.046 per V and a cascode's Vgs sigma a few mV, and together they add less than 0.001 % to the total.

``tests/test_biasgen_sizing.py`` checks these weights on the committed netlist. Moving the gates of a cascode group by 20 mV in the mismatch bench moves the mdac1 current by 0.92 to 1.27 times the sizing's weight (the test allows 30 %), and making every rppd unit 1 % longer moves it by the sizing's resistance sensitivity within 0.4 % (the test allows 10 %). A Monte Carlo of the string alone (400 samples) gives its sigma within 0.2 % of the formula (the test allows 15 %).

The leg unit has 0.355 % sigma at code 0 (1.24 uA, gm/Id 6.2) and 0.146 % at code 7. The worst leg pair is mdac3 against mdac2 at 1.31 % (code 0) and 0.54 % (code 7) at 3 sigma, against 3 %. The master cascode keeps 0.37 V above Vdsat at code 0 and 3.0 V (ss_hot, the least). The master itself keeps only 74 mV above Vdsat at ss_cold and code 0 and 91 mV at tt, under the report's 100 mV target, and the report marks both UNMET, so ``zebrabias block biasgen`` ends with ``2 targets unmet`` and exit status 3. The narrow cascode unit costs this room, and it was chosen for the power-down leakage (doc/biasgen.rst). At code 7 the master's Vds lies beyond the table's Vsb of 0.7 V at tt, ss_hot and ff_hot, so the report gives ranges there whose low ends are negative at ss_hot and ff_hot. Saturation of the master stack at code 7 is therefore not known from the table and must come from the biasgen netlist's benches.

Sizing the OTA
--------------

``zebrabias.sizing.fcota.size()`` (``zebrabias block fcota``) takes the bias generator's corner ratios and spread, and sizes in three steps.

1. The tail current and the pair. For each tail current from 250 uA up, the pair (L = 0.45 um, fingers of 10 um) is taken at the smallest width within 1 % of the least tau at ss_hot. The first current whose tau stays within 90 % of the settling budget is taken. The budget is the amplification window less the slewing time, over (N_left + 1) ln 2. Each cascode branch carries 0.55 of the tail.
2. The devices that set Rout (M3 to M10). For every L of 1, 2 and 3 um each device gets the fewest 10 um fingers that keep 0.2 V above Vdsat at every corner and both ends of the swing. Of all 81 combinations the least gate area that keeps the estimated gain at 67 dB wins.
3. The tail, with the fewest fingers that keep 0.1 V above Vdsat at every corner.

The gain is estimated for a half circuit at each output voltage: gm1 times Rout, with Rout the cascoded resistance below the output, ((gm7 + gmb7) ro7 ro9, plus ro7 and ro9), in parallel with the one above it, with M3 and M1 in parallel at the folding node. Every figure is read from the table at the device's bias. The folding sources keep 0.7 V and the sinks 0.6 V, and the output swings 0.25 V either side of vcm. The pair is read at Vds 1 V and Vsb 0 (the table's only point at L = 0.45 um). Its body effect on the tail node is taken from the Vth shift at L = 1 um. The PMOS cascode's Vds above 1.5 V (at the 1.15 V output and VDD 3.6 V) is read at 1.5 V. Slewing is estimated with each output carrying half the tail until the input error falls into the pair's linear range, 2 sqrt(2) / (gm/Id).

The figures below are printed by ``zebrabias block fcota --corners mos_tt,mos_ss,mos_ff``.

======= ================= ======== ======= ==================
Device  Role              W/L (um) Fingers Current at tt (uA)
======= ================= ======== ======= ==================
M1, M2  input pair        250/0.45 25      235
MT      tail              120/1    12      470
M3, M4  folding sources   120/1    12      494
M5, M6  PMOS cascodes     160/2    16      258
M7, M8  NMOS cascodes     60/1     6       258
M9, M10 sinks             90/2     9       258
MR      reference diode   40/4     4       40, the mdac1 leg
MF3     feed of M3's bias 40/4     4       41
======= ================= ======== ======= ==================

The gates are biased from replica branches of 102 uA in all at tt. The tail and the folding sources mirror one finger of their own. The cascode gates and the CMFB reference take a quarter finger, because they only need a voltage.

================================================ ============================
Figure at ss_hot                                 Value
================================================ ============================
a, b, p of eq. (3.28)                            1.00, 2.364, 0.572
feedback factor                                  0.389
gm needed for the largest tau, 2.885 ns          2.65 mS
gm reached (gm/Id 13.1)                          3.44 mS
slewing, 0.444 V differential on 263 uA a side   2.51 ns
tau against its budget after slewing             2.223 ns against 2.523 ns
================================================ ============================

======== ====================== ======================= ============================
Corner   Half-circuit gain (dB) Differential gain, dB   Check deck, dB
         at 1.15 / 1.4 / 1.65 V at -0.5 / 0 / +0.5 V    at -0.5 / 0 / +0.5 V
======== ====================== ======================= ============================
tt       81.5 / 83.3 / 83.1     82.4 / 83.3 / 82.4      82.1 / 83.1 / 82.1
ss_hot   73.8 / 75.6 / 67.6     71.3 / 75.6 / 71.3      72.6 / 76.6 / 72.6
ss_cold  83.9 / 84.7 / 82.9     83.4 / 84.7 / 83.4      83.0 / 84.0 / 83.0
ff_hot   71.7 / 76.8 / 77.7     75.2 / 76.8 / 75.2      75.8 / 77.8 / 75.8
======== ====================== ======================= ============================

======== ========= ======================= ============================= ====================================
Corner   Tail (uA) Cascode branch (uA)     OTA supply without leg (mA)   Vds - Vdsat at 1.15 / 1.65 V (V):
                                                                         M3 | M5 | M7 | M9 | tail
======== ========= ======================= ============================= ====================================
tt       470       258                     1.089                         0.35 | 1.10 / 0.60 | 0.29 / 0.79 |
                                                                         0.31 | 0.18
ss_hot   526       289                     1.219                         0.26 | 0.71 / 0.21 | 0.23 / 0.73 |
                                                                         0.24 | 0.10
ss_cold  361       198                     0.836                         0.42 | 0.87 / 0.37 | 0.34 / 0.84 |
                                                                         0.36 | 0.15
ff_hot   682       375                     1.581                         0.22 | 1.27 / 0.77 | 0.20 / 0.71 |
                                                                         0.22 | 0.19
======== ========= ======================= ============================= ====================================

The lowest estimate is 67.6 dB, one half circuit at ss_hot with its output at 1.65 V, where the PMOS cascode keeps 0.21 V above Vdsat. The differential gain averages the two halves, because at a differential output of -0.5 V one output sits at each end of the swing. Every Rout device keeps at least 0.20 V above Vdsat at every corner and both ends, and the tail keeps 0.102 V at ss_hot.

The supply is judged at ff_hot and 3.3 V with the mdac1 leg. It is 1.639 mA nominal, and its one-sigma spread is 1.42 %. The mdac1 terms above move all of it, and the OTA's own mirrors (0.52 % from the reference diode to the folding bias, 0.63 % from the folding replica to M3 and M4) move the OTA's part. That gives 1.709 mA at mean plus 3 sigma, 291 uA under the 2 mA row.

What was traded
---------------

* Settling against supply. The least tail current that settles at ss_hot with 10 % to spare sets the supply at ff_hot. Every extra 10 uA of tail costs about 30 uA of supply there, because the folding sources carry 1.05 times the tail each and the current is 1.45 times higher.
* Pair width against its capacitance. Beyond 25 fingers tau falls by less than 1 % while Cgg keeps growing, so the pair stops there.
* Gain against area. The Rout devices are the smallest that keep 67 dB in the estimate and 0.2 V of saturation margin. Gain is therefore held at the target, not above it, and the check deck reads up to 1.3 dB more.
* The core's matching and its ff_hot current against area. A larger half unit lowers both, and the sizing stops within 3 % of the least supply.

The check deck
--------------

``benches/sizing/ota.cir`` simulates the sized OTA core with the kit's models and ideal bias: replica diodes fed by ideal currents scaled by the bias generator's corner ratio, an ideal common-mode servo on the sinks, and a DC loop through a 1 GH inductor that holds the differential output at -0.5, 0 and +0.5 V while the AC run at 10 Hz sees the open loop. It prints the three gains and the supply current, and it fails when the loop or the servo misses its target by more than 10 or 20 mV. It is a sizing check and is never signed off.

The estimates agree with the deck within 2 dB and 5 % at tt, ss_hot and ff_hot. The largest gain difference is 1.3 dB at ss_hot, where the estimate is the lower. The OTA supply at ff_hot and 3.3 V without the leg is 1.581 mA in the estimate and 1.560 mA in the deck. ``tests/test_ota_check.py`` runs the same deck on the plan's two OTA points, biased as the plan describes, at tt, ss_hot and ff_hot. It reads within 0.3 dB of the plan's gains, for example 63.3 / 66.0 dB at ss_hot for the first point (the plan gave 63.0 / 65.7) and 76.3 / 78.3 dB for the feasible point (76.3 / 78.3).
