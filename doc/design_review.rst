=============
Design review
=============

This is our own record of the faults found in the plan of zebrabias. Every
fault has a row with the fix that went into the plan, or the reason why there
is none, and the test or run that covers it. The first review was held
before any design work by three reviewers who saw only the requirements and
the plan. They recomputed the numbers with single-device ngspice operating
points on the kit's HV models and with hand arithmetic. Nobody simulated a
whole OTA or bias generator at that time.

So far the layout primitives exist (the grid, the common-centroid mirror,
the pair, the cascode stack, the rppd string, the tap rings and our centroid
and ring checks), with the sizing relations, the gm/Id table and the bias
generator's schematic and benches. A row whose bench or test does not exist yet
names the planned one and is marked "not built yet".

First review
============

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 24 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - 1
     - The PMOS input pair first planned (80/0.6 um at 240 uA) reaches only gm/Id 5.6 and
       gm 1.34 mS at tt instead of 2.4 mS. Linear settling over 6.9 tau then takes 28 to
       37 ns on its own, against a 20 ns window.
     - high
     - The input pair is NMOS and is sized from a gm/Id and Cgg table of the HV devices that
       we make with ngspice at every corner. At tt, 120/0.6 um with 270 uA gives gm/Id 11.3
       and 170 fF of Cgg.
     - mdac_step at tt and ss_hot on the schematic, and a pytest that recomputes
       Pipeline ADC Design Methodology, section 3.4.2, eq. (3.28) from simulated gm and
       capacitances
     - not built yet
   * - 2
     - Each cascode branch was to carry 120 uA under a 480 uA tail. An output can then slew
       on 120 uA only, and a 0.5 V swing takes about 11 ns instead of the 2.7 ns budgeted.
     - high
     - Each cascode branch carries at least half the tail, so either output can take the
       whole tail while it slews. The slew time is budgeted with that current.
     - mdac_step printing slew_ns and the folding-node voltage. The sizing report line
       "slew, ss_hot" of ``zebrabias block fcota`` gives 2.53 ns with 261 uA on each output
       (the cascode branch carries 287 uA there), and ``tests/test_fcota_sizing.py`` holds
       the slew time to a hand calculation.
     - sized; mdac_step not built yet
   * - 3
     - The load counted in the settling budget left out the CMFB capacitors (500 fF per
       output in ph2) and the Cgg of the input pair. The time constant is 6.9 pF/gm, not
       5.6 pF/gm.
     - high
     - The terms b and p of eq. (3.28) include the CMFB, drain and gate capacitances. The
       CMFB capacitors are reduced to 200 fF (sense) and 50 fF (sampling).
     - the sizing report compared with an operating point of the schematic
     - not built yet
   * - 4
     - The DC gain is 58 to 60 dB at ss_hot (68 dB at tt). The folding sources at L = 1 um
       and high current density set Rout, and M3 has little headroom at 3.0 V.
     - high
     - The devices that set Rout are long (1 to 3 um) and wide, and the output common mode
       is lowered to 1.4 V to give the PMOS side room. A starting point worked out the same
       way gives 71.6 dB at ss_hot and 67.0 dB at ff_hot, which carries the most current.
     - dcgain at ss_hot, ss_cold and ff_hot
     - not built yet
   * - 5
     - The planted fault ``cascode_short`` costs only 0.6 to 4 dB of gain, and the least at
       the worst corner. It would not fail dc_gain on a design with margin.
     - medium
     - In the starting point either cascode pair at the kit's minimum L fails the row at
       ff_hot by 0.7 dB. The sizing should widen that gap with longer sinks. If the fault is
       still not caught, it is listed as a miss, and the design is not weakened to catch it.
     - the ``cascode_short`` fault entry at every corner, printing the gain drop
     - not built yet
   * - 6
     - A 10/4 um leg unit runs at gm/Id 6.4 with 0.72 % sigma. The worst pair (mdac3 against
       mdac2, 1.22 unit sigma) reaches 2.64 % at 3 sigma, and one seed set in eight fails.
       At trim code 0 the unit carries 1.25 uA at gm/Id 13.7 and every ratio row fails, by
       up to 5.6 %.
     - high
     - The ratio rows are locked at trim codes 0 and 7. Leg units are PMOS with W/L near 1
       and at least 64 um^2 (8/8 um), which keeps code 0 in moderate inversion and leaves
       headroom at code 7.
     - mismatch at trim codes 0 and 7 with 50 samples, and ``make mc N=500`` at trim code 0.
       The leg table of ``zebrabias block biasgen`` gives the 8/8 um unit 0.356 % sigma at
       code 0 (gm/Id 6.2) and the worst pair 1.31 % at 3 sigma. ``signoff run`` on the
       schematic reads the worst pair at 1.54 % (3_2, code 0, 50 samples), under 3 %
       (doc/biasgen.rst).
     - met on the schematic; layout not built yet
   * - 7
     - Constant-gm biasing raises every current by 55 to 60 % at 125 C with low resistor
       values, and a design that settles in time then draws 2.2 to 2.5 mA. The power
       cross-check of Pipeline ADC Design Methodology, section 4.2, eq. (4.4) assumed VOD at
       5 % of VDD and gave 0.40 mA where 1.0 mA is needed.
     - medium
     - Power is budgeted at ff_hot, which is now a sign-off corner, and settling at ss_hot.
       The sizing code prints both. Eq. (4.4) takes VOD from the gm/Id table.
     - supply at ff_hot and at the fast, hot, low-supply crossing, and the sizing report.
       ``tests/test_relations.py`` holds eq. (4.4) with VOD = 2 / (gm/Id) against a hand
       calculation, and ``python3 -m zebrabias.sizing`` prints it at the feasible point. The
       report of ``zebrabias block fcota`` prints tau at ss_hot against its budget and the
       supply at ff_hot and 3.3 V with its 3 sigma margin, and the check deck
       (``benches/sizing/ota.cir``) reads the supply within 1.5 % of the estimate.
     - sized; supply bench not built yet
   * - 8
     - A trim array of 1 + 1 + 2 + 4 units holds two single units, and no array can give
       them a common centroid. The generator's own rule refuses it, so the build fails.
     - medium
     - Trim units are half units, 2 + 2 + 4 + 8.
     - ``tests/test_pattern.py`` and ``tests/test_cli.py`` (units 1:1:2:4 are refused with
       an error that names the devices, 2:2:4:8 is accepted), and the signed-off cell
       ``mirror_p2248`` (sg13_hv_pmos, 2:2:4:8, two rows, ntap ring), which passes the
       centroid check in ``make check`` with every group 0.0 nm off the common centre
     - covered
   * - 9
     - The dcgain bench closed its DC loop through a 1 GH inductor from each output to the
       opposite input. The inputs then sat at vcm (1.65 V at the time), and the tail left
       saturation at ss_hot. The row would have been judged at a point the MDAC never uses.
     - high
     - The DC loop carries a level shift that puts the inputs at the MDAC's input common
       mode (1.2 V).
     - dcgain printing tail_margin_mv, cross-checked with the low-frequency gain of loopgain
       divided by the feedback factor
     - not built yet
   * - 10
     - With switched-capacitor CMFB, cmfb starts a transient at 0 V and the output common
       mode needs about 22 clocks to settle. A supply average over the first 10 periods
       reads low, and an early step fails.
     - medium
     - Transient benches set initial conditions on cmfb and the CMFB capacitors, let 30
       clocks pass before they measure, and print cm_error_mv.
     - mdac_step and supply printing cm_error_mv at the instant they measure
     - not built yet
   * - 11
     - The datasheet and Verilog-A views were to be made from signoff's output, which a
       fresh clone does not have when ``make all`` runs. The views would be unbuildable or
       built from stale figures.
     - medium
     - Views are made from a committed characterisation record, which ``make record``
       refreshes after a signoff run. A test fails when the record and the figures of CI's
       signoff run differ by more than 2 %.
     - ``make all`` on a clean clone, and the record test
     - not built yet

Second review
=============

The cases below were found in a second reading of the plan and the locked
specification, and none of them was simulated. Each one becomes a check of
its bench when that bench is built, and until then it is carried by the row
of ``signoff/pending`` named in the table. A stretch row without a bench is
only a note in signoff, which refuses a pending row that nothing fails under,
so the case on settling_2m5 is carried by the settling row. The startup bench
exists, and case 2 names the runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 18 14

   * - No.
     - Failing case
     - Rule for the bench
     - Pending row
     - Status
   * - 1
     - mdac_step clocks at the trim code's rate, so the only final value inside the window
       is the residue at 20 ns. Take an OTA with tau = 4 ns and no slewing. After a 1 V step
       its error at 20 ns is exp(-5) V, or 6.7 mV, and measured against that value it reads
       about 19.5 ns. Settling to within 1 mV of the true final value takes ln(1000) x 4 ns,
       or 27.6 ns. The same holds at trim code 0 with its 160 ns window.
     - In the measured cycle the amplification phase (with ph2) is held at least ten times
       longer, and the final value is taken at its end. The run fails if the residue is
       still moving there.
     - ``zebrabias:spec:settling`` (its reason names trim codes 0 and 7)
     - not built yet
   * - 2
     - A core that stays in its zero-current state settles to its leakage current. That
       current becomes the final value, so settle_us reads about 1 us and the row passes.
     - The startup bench centres the 1 % band of each leg on the leg's running current,
       taken from a separate operating point at the same corner. It fails when that current
       is not near its nominal value.
     - none for the bench. ``benches/startup.sp`` takes each band from an operating point at
       the same corner and code, and ``tests/test_biasgen_startup.py`` runs it on stand-in
       legs that reach their band at 1.5 and 2.5 us (settle_us 1.49 and 2.49 us). The fault
       startup_removed fails the binding row ``startup_reached`` in ``signoff run`` (L1
       below), which a core resting at its leakage cannot pass.
     - built on the schematic; the fault caught
   * - 3
     - Monte Carlo covers only the leg ratios, and a ratio cancels every error of the core.
       At ff_hot the budget is 1.95 mA against the 2.0 mA limit. With K = 4 and about 0.23 V
       across R, a threshold difference d between M1 and M2 moves the current by about
       d / 0.115 V. A sigma near 3 mV gives 2.6 % per sigma, so one sigma reaches the limit.
       The kit's HV mismatch parameters give 7 mV um for the Vth of sg13_hv_nmos, not
       4.5, so with M1 at 2.8/1 um and M2 four times that our hand figure is 4.7 mV, or
       4.1 % per sigma, and the case is worse than stated.
     - The mismatch bench also prints the absolute current of the mdac1 leg. The core and
       the trim array are sized from its spread, and supply and settling are held at plus
       and minus 3 sigma of it.
     - ``zebrabias:spec:supply_current``. The mismatch bench prints imdac1_ua, and the row
       ``mdac1_spread`` of ``signoff run`` reads 1.59 % sigma over mean at tt and code 7
       (doc/biasgen.rst).
     - mismatch bench built; supply and settling at 3 sigma not built yet
   * - 4
     - DC gain is measured only at zero differential output. With an output at 1.15 V the
       NMOS cascode and sink stack has about 0.15 V to spare at ff_hot. The gain at full
       swing can fall below the 60.2 dB bound of Pipeline ADC Design Methodology, section
       3.4.2, eq. (3.29) while the row passes at 1.4 V.
     - dcgain runs at differential outputs of -0.5, 0 and +0.5 V and prints the lowest of
       the three gains as gain_db.
     - ``zebrabias:spec:dc_gain``
     - not built yet
   * - 5
     - The output common-mode error is printed but not enforced, because no locked row
       limits cm_error_mv.
     - mdac_step and supply end in an error and print neither settle_ns nor idd_ma when the
       common-mode error exceeds 20 mV in either direction. The row then fails as a failed
       measurement.
     - ``zebrabias:spec:settling``, ``zebrabias:spec:supply_current``
     - not built yet

Review of the sizing and bias generator plan
============================================

Before the sizing and the bias generator were handed out, one more reviewer
read them against the plan and the locked specification, without simulating,
and looked for faults between the parts. After that the plan's starting points
were simulated as circuits with the kit's models (ideal bias, common-mode servo
and trim switches, no layout), which found three more (P1 to P3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - T1
     - The supply budget at ff_hot counted core mismatch only. The mirror from M1 to the
       trim array moves every leg as well, and the two together give about 5.9 % per sigma,
       so 1.79 mA nominal becomes 2.10 mA at mean plus 3 sigma.
     - high
     - The budget takes 3 sigma of the whole supply current. doc/sizing.rst will state the
       one-sigma spread once, and mdac1_spread is a sigma over mean row against it.
     - the sizing report printing each term, mdac1_spread on 50 samples, and a pytest of the
       spread sum against a hand calculation. ``zebrabias block fcota`` prints the terms
       (1.55 % in all, 1.688 mA at mean plus 3 sigma), doc/sizing.rst states 1.35 % for the
       mdac1 current at code 7, and ``tests/test_fcota_sizing.py`` and
       ``tests/test_biasgen_sizing.py`` hold the sums to hand calculations. The row
       ``mdac1_spread`` of ``signoff run`` read 1.59 % on the first core, and the sizing
       missed the rppd string and the cascodes (L4). With those terms and the resized core
       ``zebrabias block fcota`` prints 1.42 % in all and 1.709 mA at mean plus 3 sigma, and
       the row reads 1.22 %.
     - met on the schematic; supply at 3 sigma not built yet
   * - T2
     - The gm/Id table was swept at Vds 1 V and Vsb 0 only, so the sizing could not see the
       1.15 V output, where the NMOS cascode and sink keep about 0.15 V of margin at ff_hot
       and the cascode has body effect. It could print 67 dB where the bench reads under
       64 dB.
     - high
     - For L of 1, 2 and 3 um the table has Vds from 0.2 to 1.5 V and Vsb 0 and 0.7 V at the
       four sign-off corners (doc/sizing.rst). The sizing estimates gain at outputs of 1.15,
       1.4 and 1.65 V and prints the lowest.
     - ``tests/test_gmid_sim.py::test_table_against_second_simulation[nmos_cascode]``
       compares the table at Vds 0.3 V and Vsb 0.7 V with a second simulation (gds/Id
       within 2 %, Vth within 2 %). ``python3 -m zebrabias.sizing`` prints the NMOS
       cascode at the 1.15 V output at every corner. ``zebrabias block fcota`` estimates the
       gain at outputs of 1.15, 1.4 and 1.65 V at every corner and marks the lowest (67.4 dB,
       ss_hot at 1.65 V).
     - built
   * - T3
     - The start-up bench errors when the running current is more than 20 % from nominal,
       but at ff_hot a correct core runs at about 1.6 times nominal.
     - high
     - The running current must lie between half and twice the nominal leg current at the
       trim code.
     - startup at every corner passing its guard on the healthy core, and startup_removed
       failing on the band. In ``signoff run`` the healthy core runs at 0.78 (ss_cold) to
       1.47 (ff_hot) times nominal and passes the guard. ``tests/test_biasgen_startup.py``
       stops the run on stand-ins at 0.4 and 2.2 times nominal and passes them at 0.6 and
       1.8, at codes 0 and 7. The fault run is the one of case 2 of the second review.
     - built on the schematic
   * - T4
     - At code 7 the 16 trim half units equal M1, so M1 at 2.8/1 um makes half units of
       0.175 um, under the 0.3 um finger that the PCells draw.
     - medium
     - M1 is 16 half units of at least 0.3 um at the trim array's L.
     - the netlist test of the trim half unit's W against M1.
       ``tests/test_biasgen_sizing.py`` refuses a 0.29 um half unit and takes 0.30 um, and
       ``tests/test_biasgen_block.py`` holds the netlist's half unit to M1 / 16 (2.4 um), and
       refuses 7 trim bits (0.15 um).
     - built
   * - T5
     - The bias generator is built from the pair, the cascode stack and the rppd string,
       which only the primitives work delivers.
     - medium
     - The bias generator's work names the primitives and the sizing as what it needs first.
     - the order of work
     - in the order of work
   * - P1
     - The first OTA starting point gives 60.0 dB at ff_hot and 63.0 dB at ss_hot at the
       ends of the swing, with the sinks in triode at the 1.15 V output, and 1.83 mA at
       ff_hot with its leg.
     - high
     - A simulated feasible point (pair 160/0.45 um, tail 450 uA, sinks 160/2 um, NMOS
       cascodes 100/1 um) is the sizing's target. doc/sizing.rst reads its devices from the
       gm/Id table at every corner.
     - the sizing check deck on both points and on the sized OTA, and dcgain at three
       outputs on the schematic. ``tests/test_ota_check.py`` reads both points within 0.3 dB
       of the plan's gains, and ``zebrabias block fcota`` prints the sized OTA's estimates
       beside the deck (at least 72.3 dB at the ends of the swing in the deck).
     - sized; dcgain not built yet
   * - P2
     - Master and leg cascodes biased from the core's fixed cascode voltage leave the master
       cascode out of saturation at code 0 by 0.1 to 0.49 V.
     - high
     - Their cascode bias comes from a branch that copies the master current.
     - the line and mismatch benches printing the cascode margins at code 0 and 3.0 V. The
       line bench of ``signoff run`` prints the master cascode at 0.28 to 0.65 V above its
       Vdsat at code 0 and 3.0 V, and 0.10 to 0.56 V at code 7 (doc/biasgen.rst). The copy
       is a half-size replica of the trim array, switched with it.
     - built on the schematic
   * - P3
     - A 1 uA start-up settles the legs 2.3 us (code 7) and 3.3 us (code 0) after the start
       of the ramp at ss_cold, against the 2 us stretch row, and without it the core never
       starts.
     - medium
     - The start-up is sized for the row, and the bench's guard catches a core that never
       starts.
     - startup at every corner and code, and startup_removed. The injectors are 2/2 um.
       ``signoff sim signoff/zebrabias.toml startup --schematic --at trim=0,7`` settles
       every leg within 1.001 to 1.765 us (worst at ss_hot and code 0) against the 2 us row,
       and 1.705 us at ss_cold and code 0, on the resized core of L4 (doc/biasgen.rst, with
       the waveform). Without the start-up the legs end 100 % off (L1).
     - met on the schematic

Review of the landed bias generator
===================================

The bias generator's schematic, the primitives and the sizing were then run
against cases that their issues did not name: new random draws of every
primitive through the kit's DRC and LVS, layouts broken in ways the named
faults do not cover, slow and interrupted supply ramps, mode changes and trim
steps with 1 ns edges, Monte Carlo start-ups, the crossings, and bad input to
the command line. Start-up, line regulation, the DC states and every mirror
and ring held. The cases below did not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - L1
     - With the start-up removed the core never starts, but signoff judges no stretch row
       under a fault, and the start-up bench's probe of the injectors voided the run, so
       startup_removed could not be caught.
     - high
     - Binding row ``startup_reached``: every powered leg within 1 % of its running current
       10 us after the ramp starts. The start-up bench probes only ports, its own sources
       and the net sug, and prints end_error_pct. A netlist whose operating point rests in
       the zero-current state runs on against the nominal currents.
     - ``signoff run`` catches startup_removed on ``spec:startup_reached`` (99.994 to 100 %
       at every corner and code). The healthy core reads at most 0.22 % (ss_cold, code 0).
       ``tests/test_biasgen_startup.py`` reads a dead core at 100 %, a core resting at 0.9 %
       of nominal at 99.1 %, stops the run at 1.1 % of nominal in any leg, and passes legs
       that end 0.9 % off and fails them at 1.1 %, with the worst leg first, in the middle
       and last.
     - met on the schematic; caught
   * - L2
     - Releasing a leg cut off the legs that stay on. Cyclic falling at ss_cold and code 0
       took mdac3 to zero current for 0.5 us, and pd_mdac1 falling took the other legs down
       by 67 to 101 %. The powered-down leg's cascode gate sat at VDD and dumped its charge
       onto vcl when it was released.
     - high
     - Binding row ``leg_switch`` and the modes bench. Power-down no longer switches a gate.
       A powered-down leg keeps its current and steers it to VSS, and its output is cut off
       by a PMOS. The leg cascodes' gates sit on vcll, behind an rppd filter from vcl.
     - ``signoff sim signoff/zebrabias.toml modes --schematic --at trim=0,7``: switch_ns was
       182 to 555 ns at every corner and code on the resized core with switched cascode
       gates, with running legs moving by up to 143 %, and is 2 to 12 ns after the change
       (worst ss_cold, code 0). ``signoff run`` judges leg_switch at 12 ns against 50.
       ``tests/test_biasgen_modes.py`` reads stand-in legs back at 40 and 60 ns within one
       step, a leg inside its band as 0, and stops on a missing edge.
     - met on the schematic
   * - L3
     - A trim step connected grounded cascode gates onto vcn and stopped the core for about
       10 ns (2 pA at ss_cold, 0 to 7). It came back in every run, without the start-up
       firing.
     - medium
     - Binding row ``trim_step``. Trim groups draw their current all the time and steer it to
       the master or to VDD, with every cascode gate on vcn. The legs' gates follow the
       master's gate through an rppd filter, because the step moves pm fast enough to take
       the legs 30 % low through their own channel charge, and a help circuit keeps the
       start-up within its row.
     - the same modes runs: trim_dip_pct was 23.9 to 36.6 % with vcn falling to 0.73 V, and
       is 2.2 to 4.25 % after the change with vcn within 22 mV of its highest reading.
       ``tests/test_biasgen_modes.py`` reads stand-in dips of 8 and 12 % and a leg above both
       currents as 0, and a code that passes through 0 for 2 ns against a hand figure.
     - met on the schematic
   * - L4
     - The mdac1 spread that the supply budget assumed (1.35 %) was 1.59 % in 50 samples and
       1.465 % in 500, because the sizing left out the rppd string and the cascodes.
     - medium
     - Both terms are in the sizing, taken from the kit's mismatch sections and the
       sensitivities of the core deck. The core is resized to M1 of 16 half units of
       2.4/5 um and rppd units of 2 x 6.8 um for about 1.2 %.
     - ``mdac1_spread`` reads 1.22 % in 50 samples in ``signoff run``. ``make mc N=500``
       gives 1.145 % at code 7 and 1.647 % at code 0, against the sizing's 1.179 and 1.606 %
       (within 3 %). On the first core the sizing now gives 1.489 and 1.966 % against
       1.465 and 2.067 %. ``tests/test_biasgen_sizing.py`` holds each new term to a hand
       calculation and to second simulations (a 1 % longer string, 20 mV on each cascode
       gate, a 400-sample run of the string alone).
     - met on the schematic
   * - L5
     - Rows with a source bus (pairs and cascode stacks) broke M1.b at many lengths, because
       the bus riser's Via1 pad came within 0.18 um of the first source strip. 5 of 35
       random pairs and stacks failed.
     - high
     - The riser's Via1 sits on the bus with no pad of its own, so the bus's top edge is
       straight at every L (doc/primitives.rst).
     - ``tools/prim_sweep.py``: 480 lengths on the 10 nm grid for pairs and for cascode
       stacks of both devices, with and without dummies, passed ``signoff run --only drc``
       once outside CI (225 and 150 M1.b markers on the old code). The two cases of the
       review are the signed-off cells ``bus_pair_n6`` and ``bus_cascode_n3``, and
       ``tests/test_source_bus.py`` measures the space at the riser. The random draws of
       the review were not run again.
     - built
   * - L6
     - rppd units ended up 0.40 um apart (SalBlock space 0.42 um) when the unit box landed
       on the 0.48 um pitch with nothing to spare. 2 of 15 random strings failed.
     - high
     - Each unit's box grows by half the widest of Sal.b, EXTB.b and pSD.b on every side.
     - ``tools/prim_sweep.py``: 480 widths from 0.5 um, with and without dummies, passed
       ``signoff run --only drc`` once outside CI (100 Sal.b markers on the old code). The
       case of the review is the signed-off cell ``rstring_w4``, and
       ``tests/test_rstring.py`` measures the space between units. The random draws of the
       review were not run again.
     - built
   * - L7
     - Our checks exited 2 ("cannot be checked") on readable but broken layouts: a unit moved
       off its source by 0.5 um, a ring with a corner cut away.
     - medium
     - A readable layout that breaks a rule of either check reads FAIL with exit 1. Exit 2
       is kept for a file that cannot be read and for a crash of the check
       (doc/checks.rst).
     - ``tests/test_broken_layouts.py``: 17 broken copies of mirror_n124 and pair_n_abba
       for the centroid check and 11 for the ring check, each exit 1 with the place in um,
       and unreadable files exit 2. The old centroid check passed one of them (a unit moved
       0.5 um up, which shorted its drain to the gate), and the new rules on labels and nets
       fail it.
     - built
   * - L8
     - Bad input ended in tracebacks, some after writing files: an output path that is a
       folder or read-only, NaN or infinite widths, spec values that overflow the relations.
       Leg sizes that break eq. (4.5) and a Celsius temperature in a kelvin key passed.
     - medium
     - Every output path is checked before any drawing or sizing. Every spec key has a range
       (doc/sizing.rst), the relations refuse what would overflow, and the block commands
       and ``BiasGen`` check the legs against eq. (4.5) and a 1 mA ceiling. A primitive of
       more than 1024 units or more than 1000 um on a side is refused.
     - one test per class in ``tests/test_cli.py``, ``tests/test_block_cli.py`` and
       ``tests/test_spec.py``, each checking the message and that nothing was written
     - built
   * - L9
     - A missed stretch row could not stand on signoff/pending as a signoff row, and own rows
       could only be listed as 'tool:' rows, which claimed a fault of signoff that does not
       exist.
     - medium
     - The locked list admits ``stretch:ROW`` and ``zebrabias:spec:ROW``.
     - ``signoff lock`` passes with ``zebrabias:spec:trim_error``,
       ``zebrabias:spec:mdac1_spread`` and ``stretch:leg_psrr`` on the list and no 'tool:'
       row.
     - built

Review of the turn-3 plan
=========================

One reviewer read the revised plan, the locked rows and the issues built on it,
and ran the project's sizing at every corner. V1, V4 and V5 belong to the OTA
and the layouts and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - V2
     - No binding row checked that power-down turns a leg off, so a fix that left a released
       leg's cascode on would keep CI green with a leg carrying 5 to 40 uA.
     - high
     - Binding row ``pd_off``: an off leg carries at most 1 % of its on current, by pd and by
       cyclic, codes 0 and 7. The leak bench prints off_pct for every leg that is down.
     - ``signoff run`` reads at most 0.0103 % (ff_hot, code 0). ``tests/test_biasgen_startup.py``
       passes stand-in legs that leak 0.9 % and fails them at 1.1 %, with the worst leg
       first, in the middle and last.
     - met on the schematic
   * - V3
     - mdac1_spread is judged from 50 samples (about 10 % standard error of a sigma), and
       every netlist change redraws them, so a design at the limit fails one draw in three.
     - medium
     - The limit stays at 1.35 %. The core is sized so that the 500-sample spread sits near
       1.2 %, with the sizing held to ``make mc`` within 10 %.
     - ``make mc N=500`` reads 1.145 % at code 7 and the 50 samples of ``signoff run``
       1.22 %, about 1.8 standard errors under the limit, so roughly one redraw in 25 could
       still miss it.
     - met on the schematic

Review of the mode-change design
================================

Trim and power-down were changed to steer currents, with rppd filters on the
legs' gates and a start-up help on pm, so one fresh reviewer read only the
locked specification, the plan and the block's own description and netlist,
and ran ngspice checks of its own on the schematic. It found no binding row
that fails under the conditions the benches use. R1 can fail a binding row in a
case the modes bench does not cover, and it is open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - R1
     - The trim bits arrive at different times. On 3 to 4 at ss_cold with trim2 10 ns after
       trim0 and trim1, the legs dip 5.8 %, and with 20 ns 11.6 %, over the 10 % of
       trim_step, because the code sits at 0 meanwhile. The modes bench skews the bits by 2 ns
       only, where the dip is 1.0 to 1.4 %.
     - medium
     - Latch the trim bits inside the block on one load edge, which adds a pin and changes
       the port table. Until then the trim pins must change within 5 ns of each other, which
       doc/biasgen.rst states beside the input levels.
     - the reviewer's one-off runs with 10 and 20 ns of skew on the schematic, and
       ``tests/test_biasgen_modes.py::test_trim_bits_20ns_apart``, a listed miss (strict xfail)
       that reads 12.2 % at ss_cold on the committed netlist, and 11.9 % with the Schmitt inputs
     - open
   * - R2
     - The stretch row startup keeps little margin: at code 0 the legs settle in 1.861 us at
       ss_hot and 1.853 us at fs, 3.0 V, 125 C, wcs, against 2 us. The slow tail is the core's
       (ng and vcn still settling at 1 us), not the help on pm.
     - low
     - A faster vcn after the injectors let go. Extraction will add capacitance, so the row is
       checked again on the extracted netlist.
     - the start-up bench in ``signoff run`` (1.545 us at code 7) and ``signoff sim ... startup
       --at trim=0,7`` (1.845 us at ss_hot, code 0); the crossings are not run by the project
       yet
     - missed at code 0 after extraction, met at code 7
   * - R3
     - After a code step the legs take 0.42 to 0.48 us (0 to 7) and 0.9 to 1.0 us (7 to 0) to
       come within 1 % of the new current, because pl follows pm through its filter. No row
       covers it.
     - low
     - State a wait of 1 us after a code change in the datasheet.
     - step_settle_ns of the modes bench (300 to 880 ns in ``signoff sim``)
     - no datasheet yet
   * - R4
     - Power-down saves no current inside the block (141 uA at code 0 and 234 uA at code 7,
       ff_hot, with every leg on or down), and cyclic mode dumps 88 uA to VSS at ff_hot and
       code 7.
     - low
     - Give the block's supply current for each mode in the datasheet.
     - the reviewer's operating points; doc/biasgen.rst states the figures
     - no datasheet yet
   * - R5
     - The block's description said vcld sits at or below vcl whenever a group is switched in.
       It sits 0.29 V above vcl at code 4 and 0.95 V above at code 6, and carries no current at
       code 7.
     - low
     - The description is corrected. The steps that switch a group in from above vcl dip by
       0.27 % at most.
     - the reviewer's operating points at codes 4, 6 and 7, and step_dip_pct of the modes
       bench
     - corrected
   * - R6
     - Each leg's output PMOS has its well on the leg's cascode drain, not VDD, so the layout
       needs three NWell islands with their own taps, and their capacitance to the substrate is
       not in the schematic. At turn-off the drain-to-well junction is forward-biased for a few
       ns (19 nA back out of the leg).
     - low
     - The layout rings each island, and the modes and leak benches run on the extracted
       netlist.
     - the biasgen layout work, not built yet
     - not built yet
   * - R7
     - A 1 ns supply step from 3.6 to 3.0 V at ss_cold and code 0 leaves the legs about 1.7 %
       low for 270 ns, and leg_psrr is still missed (9.0 dB at code 0, 19.9 dB at code 7).
     - low
     - No row covers supply steps. leg_psrr stays listed as ``stretch:leg_psrr``.
     - the psrr bench in ``signoff run``; the supply step is the reviewer's one-off run
     - stretch row missed
   * - R8
     - From a zero-current hint the operating point at ss_cold and code 7 ends in NaN, so the
       benches depend on their running-state hint.
     - low
     - Every bench keeps its ``.nodeset`` on the core's nets, which the layout will label. The
       hints on pm and vcl were dropped, because with them the operating point at ss_cold and
       code 7 failed to converge.
     - every bench in ``signoff run`` converges at every corner and code
     - built

Review of the slow-edge, check and packaging repairs
====================================================

Runs of the landed bias generator outside our benches, and a new user's first
session with the command line, found the cases below. Each row names the run
or test that shows it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - E1
     - Trim pins that move slowly collapse the legs. With every pin on one 1 us ramp, the step
       0 to 7 took the legs down by 91.7 % at tt and 72.7 % at ss_cold, and 0 to 3 by 57 % at
       ss_cold. The cause, from a run with series sources on each group's transmission gate
       and dump PMOS: while a pin crossed its first inverter, both paths of a group conducted,
       the dump carried up to 23 uA from VDD and the gate passed 15 to 17 uA of it back into
       pm (0.28 to 0.48 pC a step), so pm rose by 0.72 to 0.79 V and the master and every leg
       turned off. ngspice also stopped with "timestep too small" at tt on the old design.
     - high
     - Each trim pin enters through a Schmitt trigger, and the two paths are driven by a
       cross-coupled NAND and NOR with two slow inverters in each cross path, so one path
       opens 1.1 to 2.3 ns before the other closes. Either half alone already held the dip
       to 1.4 to 2.6 % at tt and ss_cold in one-off runs. The modes bench uses first-order
       gear with a 0.5 ns step limit, and runs to its end at every corner and code.
     - the modes bench's three slow steps, judged by ``trim_slow`` in ``signoff run``;
       ``tests/test_biasgen_steering.py`` (gaps at every corner, and a miswired dump that
       fails); ``tools/trim_sweep.py`` over edges and steps (doc/biasgen.rst)
     - met on the schematic
   * - E2
     - Our ring check passed a ptap ring whose implant was turned into ntap (pSD removed,
       NWell added) on ``mirror_n124`` and ``pair_n_abba``.
     - medium
     - The check compares the ring's kind with the gates and poly inside its opening: a ptap
       ring may hold only NMOS and poly off NWell, an ntap ring only PMOS and poly inside
       NWell that joins the ring's own.
     - ``tests/test_broken_layouts.py`` (ptap as ntap on mirror, pair and rstring, ntap as
       ptap on both PMOS cells) and ``tests/test_check_kinds.py``
     - built
   * - E3
     - Our centroid check passed an NMOS end dummy redrawn as PMOS (pSD and NWell added), and
       called a unit of another W "not a dummy".
     - medium
     - The end-dummy rule compares the device type with W and L, and a row whose units differ
       in size or type reads as mixed unit sizes, with the sizes found.
     - ``tests/test_broken_layouts.py`` and ``tests/test_check_kinds.py`` (dummies of the
       other type in NMOS and PMOS rows, a unit 1 nm narrower and wider, a PMOS unit)
     - built
   * - E4
     - The span limit of 1000 um was held on a lower bound only. ``Mirror([8, 8], w=300,
       l=55000)`` drew 1015 um, a 512:512 mirror 1974 um, a string of 300 um wide units
       1507 um and a ring of 999.84 um 1002 um outside.
     - medium
     - Every primitive works out its drawn box, ring and wells included, from the placement
       before drawing, and refuses it with its size.
     - ``tests/test_span.py``: each primitive just under (drawn and measured) and just over
       (refused, nothing written) in width and height, and the four cases above
     - built
   * - E5
     - A plain ``pip install .`` left out ``zebrabias.blocks``, and the block commands then
       looked for the limits file beside the installed package.
     - medium
     - Packages are found by pattern, and setup.py copies the locked limits, the spec files
       and the sizing and gm/Id decks into the wheel at build time. ``make install`` refuses
       a Python whose zebrabias came from another folder, and the README sets up in a venv.
     - ``tests/test_wheel.py``: the wheel in a fresh venv outside the tree runs ``prim
       mirror`` and ``block biasgen``
     - built
   * - E6
     - ``block biasgen`` and ``make mc`` exited 0 while they printed unmet targets, so a
       script could not tell.
     - low
     - Unmet targets exit with 3, a closing line counts them, and ``--help`` and the README
       give the statuses. make turns the 3 of ``make mc`` into its own 2.
     - ``tests/test_block_cli.py`` and ``tests/test_mc.py`` (stand-in reports with and
       without an unmet line)
     - built

Review of the slow-edge repair
==============================

One fresh reviewer read the plan, the locked rows, the block's description and
netlist and the modes and levels benches, and ran ngspice decks of its own on
the schematic (its runs are one-off, at most two at a time). It found the
binding rows met at the four sign-off corners (trim_slow 4.26 % and trim_step
4.00 % at worst, on the bench of that moment) and the faults below. T2 was seen
on the bench before it took first-order gear, and the bench now runs all twelve
of its runs to the end in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - T1
     - A slow step that moves bits both ways passes through another code, because a rising
       pin switches at the upper threshold and a falling one at the lower. With trim2 on a
       1.1 us ramp and the others on 1 us, 3 to 4 dips 21.8 % at tt. At the crossing of sf,
       3.0 V and 125 C, 3 to 4 on equal 10 us ramps dips 46.3 % and 4 to 3 40.5 %. The row
       lists only steps that move every bit one way.
     - high
     - None yet. It is the class of R1 and needs a latched code load, a new pin. The doc asks
       for the pins to cross their thresholds within 5 ns of each other.
     - ``tests/test_biasgen_modes.py::test_slow_step_with_skewed_ramps``, a listed miss
       (strict xfail, 21.8 %); the reviewer's crossing runs
     - open
   * - T2
     - The modes bench stopped with "timestep too small" at tg3d at tt and code 0, so
       leg_switch was not measured there.
     - high
     - First-order gear with a 0.5 ns step limit; every run ends.
     - the modes bench in ``signoff run`` at every corner and code
     - built
   * - T3
     - While both paths of the largest group are open, its cascode drain falls and its current
       stops, so vcn drops 0.10 to 0.125 V at ff_hot and the legs dip 2.4 %.
     - low
     - The rows hold. doc/biasgen.rst states it. Layout parasitics on tg3c will change it.
     - the modes bench on the extracted netlist (vcn_low_v is printed), not built yet
     - open
   * - T4
     - The falling Schmitt threshold keeps only 81 mV above 0.3 VDD at fs, -40 C and 3.0 V
       (0.981 V), before mismatch, and no row judges the thresholds.
     - medium
     - None yet. A smaller hysteresis would centre both thresholds.
     - the levels bench at the sign-off corners (1.01 to 1.31 V falling); the reviewer's
       sweep at the crossings
     - open
   * - T5
     - The operating point needs source stepping at most corners, and at fs, 3.6 V and -40 C
       it comes only from the transient fallback. In ``signoff run`` the trim bench at ss_hot
       takes its first point from the transient fallback, and reads trim_error 0.0517 % as
       before the change.
     - medium
     - None yet. The cause is not isolated.
     - the trim bench in ``signoff run``; the reviewer's crossing run
     - open
   * - T6
     - The pd and cyclic pins have no hysteresis. A slow clean pd edge moves the running legs
       no more than a fast one, but 0.1 V of 10 MHz noise on a 10 us ramp toggles mdac1 13
       times.
     - medium
     - None yet. The same Schmitt trigger on the pd and cyclic pins would hold them.
     - the reviewer's one-off run; no bench has a noisy edge
     - open
   * - T7
     - A Schmitt trigger draws 121 to 328 uA at mid-rail, and three trim pins held at VDD / 2
       raise the block's current at ss_cold from 76 to 386 uA. A floating pin has no state.
     - low
     - The pins must be driven. doc/biasgen.rst states it.
     - the reviewer's one-off runs
     - open
   * - T8
     - Power-up with the pins at VDD / 2 or at VDD: no fault, the legs settle by 1.615 us.
     - none
     - 
     - the startup bench and the reviewer's runs
     - built
   * - T9
     - Supply rejection is unchanged (8.95 and 19.91 dB at ss_cold, codes 0 and 7).
     - none
     - leg_psrr stays ``stretch:leg_psrr``.
     - the psrr bench in ``signoff run``
     - stretch row missed
   * - T10
     - The slow-step bench uses one ideal ramp for every pin, with no skew, and runs only at the
       sign-off corners.
     - medium
     - As T1.
     - as T1
     - open

Findings V4 and V5 in the layout
================================

The plan's design review names two faults for the layout of the bias generator.
Both are covered now, by the runs below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V4
     - Once the start-up rows are judged after extraction, a startup_removed patch that
       changes only the netlist leaves the injectors in the layout, or breaks LVS.
     - high
     - The layout is drawn from the block's netlist, so the patch, which leaves both
       injectors out of the netlist, leaves them out of the GDS too, and LVS still matches.
     - the fault ``startup_removed`` in ``signoff run``, caught on the laid-out block (faults
       4 of 4 in the run of the layout commit)
     - built
   * - V5
     - leg_switch and trim_step were not named after extraction, although the charge that a
       switched gate shares scales with its net's capacitance.
     - medium
     - leg_switch, trim_step, trim_slow and pd_off are judged on the extracted netlist. The
       first extraction failed them (trim_dip_pct 162 %, switch_ns 243 ns at tt), and the
       shields, the short steered nodes and the spread tracks of doc/biasgen.rst, section
       Layout, brought them back.
     - the modes and leak benches in ``signoff run`` on the extracted netlist; the steps of
       doc/biasgen.rst, section Layout, from one-off ``signoff sim`` runs
     - built

Review of the bias generator layout
===================================

One fresh reviewer read the layout issue, the plan and the layout code, and ran
``signoff sim`` on a copy of the project taken before the last layout steps
and the bench guards, at most two runs at a time. It confirmed that both
layout faults are caught, that every array of the block passes our centroid
check at 0.0 nm, and that both backends give the same GDS. It found the rows
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 20 13

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status

   * - B1
     - startup_reached failed on the extracted netlist at ss_cold (22.1 and 22.2 %), because the operating point fell back to ngspice's transient op and landed in the zero-current state.
     - high
     - The start-up and leak benches go straight to gmin stepping (``.options noopiter``).
     - the startup bench in ``signoff run`` at every corner and code
     - built

   * - B2
     - Line, trim, modes and psrr also reached their first operating point at ss_cold only through the transient fallback; trim_error read 3.26 % against 0.15 %.
     - medium
     - The line bench stops when its two operating points at 3.3 V disagree; the trim bench sweeps the code down and up and takes each code where it follows another. modes and psrr keep the fallback; their figures at ss_cold match the schematic's pattern but no guard checks them.
     - ``tests/test_biasgen_benches.py`` (the line guard just past 0.1 % in both directions); the trim bench in ``signoff run``
     - open for modes and psrr

   * - B3
     - A pd pin's stub ran beside another leg's cascode drain in the power-down row (1.87 fF), and a running leg moved up to 151 % for a few ns at ss_cold, code 0.
     - high
     - The power-down rows leave an empty track between stubs (0.8 fF).
     - the modes bench in ``signoff run``; no row limits the move itself
     - built

   * - B4
     - leg_switch keeps little margin after extraction (45 ns against 50 at ss_cold, code 0); the leg cascodes' drains run 71 to 77 um to their switches.
     - medium
     - None yet beyond steps 7 and 8 of doc/biasgen.rst, section Layout. Placing each leg's switches under its own cascodes would shorten them.
     - the modes bench in ``signoff run``
     - open

   * - B5
     - The start-up stretch row at code 0 reads 2.0 to 2.36 us after extraction (1.6 to 1.85 us on the schematic); signoff judges the row at code 7 only, where it is met.
     - medium
     - None yet. pm and sug carry 438 and 135 fF of wiring.
     - the reviewer's ``signoff sim ... startup --at trim=0,7`` runs
     - open

   * - B6
     - The pending entry of leg_psrr quoted the schematic's figures.
     - low
     - The entry gives the extracted ones.
     - ``signoff/pending``
     - built

   * - B7
     - M1 and M2 sit in separate arrays whose centroids are 123 um apart, and the replica groups are not common-centroid; no check sees a gradient between them.
     - medium
     - None yet. One array for M1, the trim groups and M2 needs rows on two source nets, which our centroid check does not read.
     - ``make check`` (the banks get the ring check only)
     - open

   * - B8
     - The short modes bench has no skewed steps and no settle time, and its 7 to 0 step starts 0.5 us after 0 to 7.
     - low
     - A falling step's dip is read against its new current, so the old one need not have settled. The long form keeps the rest (``make characterise``).
     - ``make characterise``, outside CI
     - open

   * - B9
     - The supply rails and columns on Metal4 and Metal5 lie off the track grid and no test covers them.
     - low
     - None yet; the supply RoutingGrid is built but the bands do not use it.
     - none
     - open

   * - B10
     - The documents lacked the layout figures and these rows.
     - medium
     - doc/biasgen.rst, section Layout, and this section.
     - the documents
     - built

   * - B11
     - The ports are labelled inside the block, on their channel tracks.
     - low
     - The LEF work brings them to the edge.
     - the LEF issue
     - open

   * - B12
     - trim_step keeps less margin after extraction (7.0 % at ss_hot against 2.1 % on the schematic).
     - low
     - None yet; the cause is not isolated.
     - the modes bench in ``signoff run``
     - open

What has run so far
===================

The primitive cells, the sizing relations, the gm/Id table, the first sizes of
both blocks and the bias generator's schematic exist (doc/sizing.rst,
doc/biasgen.rst). The eight mirror cells, the five ring corner cells,
``pair_n_abba``, ``pair_p_cross``, ``cascode_n``, ``rstring_8k``,
``bus_pair_n6``, ``bus_cascode_n3`` and ``rstring_w4`` pass DRC, LVS and
extraction in ``signoff run signoff/zebrabias.toml``, whose verdict is OPEN
because the rest of the specification is on the pending list. The faults
``unit_swapped`` and ``ring_gap`` are caught by our centroid and ring checks in
the same run. The bias generator's line and trim benches run on its schematic
at every corner in that run, with its start-up, power-down leakage and supply
rejection benches, and its mismatch bench at tt with 50 samples. The fault
``startup_removed`` fails ``startup_reached`` in the same run, and the modes bench judges leg_switch, trim_step and trim_slow at every corner. The bias generator's layout passes DRC, LVS and
extraction, and every one of its rows is judged on the extracted netlist. The
OTA has been simulated only in its sizing check deck, with ideal bias. Every
row marked "not built yet" stays on ``signoff/pending`` until its part exists
and passes.
