Sizing relations and the gm/Id table
====================================

Both blocks are sized by code that recomputes the relations of Pipeline ADC Design Methodology from two specification files each time it runs, with device figures from a gm/Id table of sg13_hv_nmos and sg13_hv_pmos that we make with ngspice. This page covers the specification files, the relations with their MDAC1 values, the table and what it says about the OTA's devices. Choosing the sizes is the next step and is not here.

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

``biasgen.yaml`` gives the legs mdac1, mdac2 and mdac3 with 4, 2 and 1 units, 3 trim bits, a leg unit of 10 uA at trim code 7 and the same supply range. A missing key, a key of the wrong type, an unknown key, a duplicated key, an empty or garbled file and a missing file each give an error that names the key, or the file and line. Values that contradict each other are refused as well. For example n_left must equal resolution_bits minus stage times (B - 1), where a 1.5-bit stage has B = 2.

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
