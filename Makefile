PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/zebrabias.toml
STAMP := build/.installed
# ngspice runs at once, one thread each
JOBS ?= $(shell nproc)

.PHONY: all install gds netlists views check lvs pex drc signoff test bench gmid mc characterise explain floorplan clean

all: gds

# refused when PYTHON has zebrabias from another folder, unless REPOINT=1 asks for it
$(STAMP): pyproject.toml setup.py
	@[ -n "$(REPOINT)" ] || $(PYTHON) tools/install_check.py "$(CURDIR)"
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	@mkdir -p build && touch $@

install: $(STAMP)

# every signed-off cell: GDS and report in build/gds, netlist in build/spice; the blocks' netlists
gds netlists: $(STAMP)
	$(PYTHON) -m zebrabias.build

# rewrite the committed netlists from the generators
views: $(STAMP)
	$(PYTHON) -m zebrabias.build --views

# our own centroid and ring checks on every built cell they apply to
check: gds
	$(PYTHON) -m zebrabias.checks all --gds build/gds

lvs: gds
	$(SIGNOFF) run $(CONFIG) --only lvs

drc: gds
	$(SIGNOFF) run $(CONFIG) --only drc

pex: gds
	$(SIGNOFF) extract $(CONFIG)

signoff: gds
	$(SIGNOFF) run $(CONFIG)

test: $(STAMP)
	$(PYTHON) -m pytest -q

# the gm/Id table of the HV devices, committed; JOBS decks at once
gmid: $(STAMP)
	$(PYTHON) -m zebrabias.sizing.sweep --work build/gmid --jobs $(JOBS)

# the bias generator's mismatch bench with N samples at trim codes 0 and 7, histograms in build/mc;
# a missed row fails the target (mc's status 3)
N ?= 500
mc: $(STAMP)
	$(PYTHON) -m zebrabias.mc --samples $(N) --jobs $(JOBS)

# the long form of the mode-change bench (1 us windows, skewed steps) on the extracted netlist, both codes
characterise: gds
	$(SIGNOFF) sim benches/characterise.toml modes_long --at trim=0,7

# the figures that read devices by their schematic names, on the schematic at tt
explain: $(STAMP)
	$(SIGNOFF) sim benches/explain.toml explain_line explain_mismatch --schematic --corner tt

# the floorplan picture of doc/biasgen.rst, and the block's areas
floorplan: gds
	$(PYTHON) tools/plot_floorplan.py build/gds/biasgen.gds doc/figures/biasgen_floorplan.png

bench: $(STAMP)
	$(PYTHON) tools/bench_backends.py

clean:
	rm -rf build
