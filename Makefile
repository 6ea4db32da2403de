PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/zebrabias.toml
STAMP := build/.installed

.PHONY: all install gds netlists views check lvs pex drc signoff test bench gmid mc clean

all: gds

$(STAMP): pyproject.toml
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

# the gm/Id table of the HV devices, committed; one ngspice thread a deck, JOBS decks at once
JOBS ?= $(shell nproc)
gmid: $(STAMP)
	$(PYTHON) -m zebrabias.sizing.sweep --work build/gmid --jobs $(JOBS)

# the bias generator's mismatch bench with N samples at trim codes 0 and 7, histograms in build/mc
N ?= 500
mc: $(STAMP)
	$(PYTHON) -m zebrabias.mc --samples $(N)

bench: $(STAMP)
	$(PYTHON) tools/bench_backends.py

clean:
	rm -rf build
