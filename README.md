# zebrabias

zebrabias draws the bias circuits of a switched-capacitor pipeline ADC on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and the rppd resistor. Primitives are laygo2 templates of the kit's SG13_dev PCells on our own grid, with tap rings of our own drawing, and the GDS is written through klayout.db. When laygo2 cannot be imported, the same calls place the templates with klayout.db alone; every build report names the backend that ran and why.

This release holds the grid and the primitives: the common-centroid mirror array, the ABBA and cross pair, the cascode stack, the rppd string and the tap rings, with two layout checks of our own (common centroid with end dummies, and closed, contacted tap rings). The mirror cells `mirror_n124` (sg13_hv_nmos, 1:2:4, ptap ring) and `mirror_p2248` (sg13_hv_pmos, 2:2:4:8 in two rows, ntap ring) pass DRC, LVS and extraction, together with six more sizes of the same generator (doc/mirror.rst) and `pair_n_abba`, `pair_p_cross`, `cascode_n` and `rstring_8k` (doc/primitives.rst). Five pmos cells whose ntap ring corners used to break Cnt.b and M1.b (`corner_*`, doc/mirror.rst) pass too. Three more (`bus_pair_n6`, `bus_cascode_n3`, `rstring_w4`) hold the sizes at which a source bus or an rppd string used to break M1.b or Sal.b (doc/primitives.rst). Every cell passes our own checks (doc/checks.rst).

The sizing has its specification files (`specs/mdac1.yaml`, `specs/biasgen.yaml`), the relations of Pipeline ADC Design Methodology in code, a gm/Id table of both HV devices at every kit corner that we make with ngspice, and the first sizes of the OTA and the bias generator, checked with quick ngspice decks of their cores (doc/sizing.rst). The bias generator is drawn from its netlist and passes DRC, LVS and extraction, and its line, mismatch, trim, start-up, power-down leakage, supply rejection and mode-change benches run in the sign-off on the extracted netlist (doc/biasgen.rst). A core that never starts fails the binding row startup_reached, a leg that power-down leaves on fails pd_off, and a pd, cyclic or trim edge that upsets the running legs fails leg_switch or trim_step. Trim and power-down steer currents and never switch a gate. Each trim pin enters through a Schmitt trigger, and each trim group opens one path before it closes the other, so trim pins that move slowly do not collapse the legs (the row trim_slow). The OTA's netlist and layout are not built yet.

## Set-up and use

Each checkout is set up in a venv of its own, so that its set-up never re-points the zebrabias of another checkout. On a fresh machine with the kit tools below, these commands do all the set-up. The venv sees the machine's packages (klayout and numpy among them). `make signoff` installs the package into it, draws the signed-off cells and runs the whole sign-off, and `make test` runs the tests.

    python3 -m venv --system-site-packages .venv
    . .venv/bin/activate
    make signoff
    make test

`make install` refuses a Python whose zebrabias was installed from another folder, and names that folder. `make install REPOINT=1` re-points it on purpose, as CI does in its fresh clone. A plain install (`pip install .`) carries the spec files, the sizing decks and a copy of the locked limits that setup.py makes at build time, so the commands run from any folder.

Only a last line of `SIGNOFF PASS` means signed off. While parts of the specification are not built, the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every open item.

The command line draws one primitive and writes the GDS, the netlist beside it and a short report:

    zebrabias prim mirror --dev sg13_hv_nmos --units 1:2:4 --pattern centroid --dummies --ring ptap -o build/m124.gds
    zebrabias prim pair --dev sg13_hv_pmos --w 8u --l 8u --pattern cross -o build/pair.gds
    zebrabias prim cascode --dev sg13_hv_nmos --w 10u --l 2u --wc 10u --lc 1u --units 2 -o build/cascode.gds
    zebrabias prim rstring --w 1u --l 5u --units 6 --connect series -o build/rstring.gds
    zebrabias prim ring --kind ntap --width 4.8u --height 4.2u -o build/ring.gds
    zebrabias prim mirror --units 1:2:4 --opening 24.96u,7.14u -o build/m124_wide.gds

`--opening` (or `opening=(width, height)` in nm) gives a mirror, pair or cascode stack a ring opening larger than it needs, on the 0.48 x 0.42 um placement grid.

The two layout checks read a GDS (exit status 0 pass, 1 fail, 2 when the file cannot be read):

    python3 -m zebrabias.checks centroid build/m124.gds
    python3 -m zebrabias.checks ring build/m124.gds

In Python, where lengths are whole nanometres:

    from zebrabias import prims
    mirror = prims.Mirror(dev="sg13_hv_pmos", units=[2, 2, 4, 8], rows=2, ring="ntap", name="trim")
    mirror.netlist()
    mirror.layout("build/trim.gds")
    pair = prims.Pair(dev="sg13_hv_nmos", w=10000, l=450, pattern="ABBA", ring="ptap")
    prims.ResistorString(w=1000, l=5000, units=6, connect="series").layout("build/r8k.gds")

The sizing relations and the gm/Id table, in Python:

    from zebrabias.sizing import gmid, relations, spec
    mdac = spec.load("mdac1")
    relations.min_gain_db(mdac)        # 60.2
    gmid.point("sg13_hv_nmos", "ss", 125, 0.45, 1.0, 0.0, id_ua_um=1.35)["gm_id"]

`python3 -m zebrabias.sizing` prints the MDAC1 relations and the OTA's devices at every sign-off corner. The first sizes of both blocks, with their reports, come from

    zebrabias block fcota --spec specs/mdac1.yaml --corners mos_tt,mos_ss,mos_ff
    zebrabias block biasgen --legs mdac1,mdac2,mdac3 --pd-mode cyclic

`block biasgen` writes the bias generator's netlist and report into build/blocks (`--trim-bits` changes the trim width, `--mdac-spec` names the MDAC spec whose scaling the legs must follow), and with `--gds` its layout (`biasgen.gds`) and a layout report (`biasgen.layout.txt`) too. `block fcota` also runs the OTA sizing check deck (`benches/sizing/ota.cir`) at the corners of the named kit sections and prints its gains and supply beside the estimates (doc/sizing.rst). A spec is named (`mdac1` reads specs/mdac1.yaml) or given as the path of a YAML file, whose numbers are read as YAML 1.2 reads them, so 1e0, 1E3 and .5 are numbers. Both commands run up to `--jobs` ngspice decks at once, by default one on every core the process may use.

A block command ends with a line that counts the targets its report marks UNMET (`2 targets unmet`, or `all targets met`), and its exit status tells a script the outcome:

| Status | Outcome |
|---|---|
| 0 | done, every target met |
| 2 | bad input, or a run that failed (`zebrabias: error: ...`) |
| 3 | done, with targets unmet |

`make mc` ends in the same way and counts the rows that signoff reports missed. `python3 -m zebrabias.mc` gives the status 3 itself, while make turns any failed step into its own status 2.

Bad input gets a clear error and writes nothing: the command line prints `zebrabias: error: ...` and exits with 2, and the Python calls raise `ZebrabiasError`. Every output path is checked before any drawing or sizing runs, so a path that is a folder, or a folder that is a file or cannot be written, is refused at once. Lengths on the command line must be finite and at most 1000 um. No primitive may draw more than 1000 um on a side, measured over everything it draws out to the outer edge of its ring and wells. The size is worked out from the placement before anything is drawn, and the error names the primitive and that size. When the units side by side or the ring opening alone are already over the limit, the error gives that lower bound instead ("at least ..."). Every primitive refuses more than 1024 units, counting every unit of every device but not the dummies. That is four times the largest array the bias generator uses (256 units at 6 trim bits). A mirror of 512:512 fits the span limit only in two or more rows. With the default units it needs four rows (623.76 x 23.58 um), and at l=0.45u two rows are enough (991.44 x 13.5 um). Either draws in about 4 s with laygo2, or in under 1 s with klayout.db alone. Every key of the spec files has a range (doc/sizing.rst), and the block commands refuse legs that break the stage scaling or carry more than 1 mA. Files are written under a temporary name and renamed, so an interrupted build leaves no half-written view.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction with the kit's decks, the specification rows, the pending list |
| IHP SG13G2 in `$PDK_ROOT` | PCells (SG13_dev), models and rule decks |
| Magic, Netgen, KLayout, ngspice | run by `signoff`; ngspice also by `make gmid` and the table tests |
| Python 3.11 | laygo2, matplotlib, numpy, pyyaml, klayout, pytest (installed by `make install`) |

## Make targets

| Target | What it does |
|---|---|
| `make all` | every signed-off cell and the bias generator: GDS and report in build/gds, netlist in build/spice |
| `make views` | rewrites the committed netlists in views/spice from the generators |
| `make check` | our centroid check on every mirror and pair drawn with end dummies, and our ring check on every cell, the bias generator's subcells included |
| `make lvs`, `make drc` | `signoff run signoff/zebrabias.toml --only lvs` (or drc) |
| `make pex` | `signoff extract signoff/zebrabias.toml` |
| `make signoff` | the whole sign-off run |
| `make test` | the tests |
| `make bench` | times drawing mirror_n124 on each backend |
| `make mc N=500` | the bias generator's mismatch bench with N samples at trim codes 0 and 7 through `signoff sim` (`JOBS=` runs at once), histograms in build/mc; fails when a row is missed |
| `python3 tools/plot_startup.py doc/figures/biasgen_startup_ss_cold.png` | reruns the start-up bench at ss_cold through `signoff sim` and redraws the figure of doc/biasgen.rst |
| `python3 tools/trim_sweep.py build/trim_sweep --edges 10n,100n,1u` | runs the bias generator through code steps whose trim pins move on one ramp, at every corner, and prints the deepest leg dip of each (doc/biasgen.rst) |
| `make characterise` | the long form of the mode-change bench on the extracted bias generator at codes 0 and 7 (`signoff sim benches/characterise.toml`) |
| `make explain` | the figures that read devices by their schematic names (core current, cascode margins) on the schematic at tt (`signoff sim benches/explain.toml`) |
| `make floorplan` | redraws the floorplan picture of doc/biasgen.rst from build/gds/biasgen.gds and prints the block's areas |
| `python3 tools/extraction_table.py SCHEMATIC/values.csv EXTRACTED/values.csv` | every bias generator row on the schematic beside the same row after extraction, from two signoff runs' spec/values.csv |
| `make gmid` | sweeps both HV devices with ngspice and rewrites the committed gm/Id table (`JOBS=` decks at once) |

CI runs `.ci/run`, which installs what it uses, runs `make all`, `make check`, the tests and the whole sign-off, and prints `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `setup.py` | copies the files the commands read (the locked limits, the specs and the sizing and gm/Id decks) into the wheel |
| `zebrabias/tech.py` | layers and rule values, each with its section of the SG13G2 layout rules |
| `zebrabias/grid.py` | placement grid (0.48 x 0.42 um), Metal2/Metal3 signal and Metal4/Metal5 supply tracks (0.48 um), and their laygo2 RoutingGrid objects |
| `zebrabias/route.py` | the wires and via stacks of block layouts, on the tracks |
| `zebrabias/devices.py` | the kit's PCells as unit templates, finger checks |
| `zebrabias/backend/` | laygo2 and klayout.db placement, the GDS writer |
| `zebrabias/prims/` | `Mirror`, `Pair`, `CascodeStack` (one row generator), `ResistorString`, `Ring`, the unit patterns, and `DeviceRow` (single devices in a ring, for blocks) |
| `zebrabias/checks/` | the centroid and ring checks on a GDS |
| `zebrabias/blocks/` | `BiasGen`, the bias generator's netlist from the sizing and the primitives and its layout, and the floorplan of tiers and routing channels that block layouts use |
| `zebrabias/sizing/` | the specification loader, the relations, the gm/Id sweep, table (`gmid_hv.csv`) and lookup |
| `specs/` | the numbers the sizing starts from |
| `benches/gmid/` | the ngspice decks of the gm/Id table |
| `benches/` | the sign-off benches of the bias generator: line, mismatch, trim, startup, leak, psrr and modes, and levels for the pins' thresholds; the explain decks and the long form of modes, run outside the sign-off |
| `benches/sizing/` | the sizing check decks (never signed off): the OTA core, the bias generator's core and its PMOS probes, and the leg cascode's capacitance to VDD |
| `views/spice/` | committed schematic netlists, held equal to the built ones by signoff |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | pytest files, `cases/` (inputs we write), `faults/` (deliberate test bugs for the [[fault]] entries) |
| `doc/` | design notes and the design review table |
