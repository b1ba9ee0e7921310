# damask-rows build
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
JOBS ?= $(shell nproc)
CONFIG ?= signoff/damask.toml
CENTRAL := signoff/central.toml
SEQUENTIAL := signoff/sequential.toml
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCKS ?= hsreg8 kojima16

# Blocks whose blockrail bench takes flip-flops modelled by their clocked devices
MODELLED := kojima16

# Detailed routing runs on a fixed number of threads so that its result does not
# depend on the machine
ROUTE_THREADS := 2

SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: cells extract lib verilog block blockrail test check views plot clean distclean

# Make the project environment
# It is made again from nothing whenever pyproject.toml changes, and pip keeps
# no cache, so nothing lands in your own Python or HOME.
$(INSTALLED): pyproject.toml
	@echo "make: creating $(VENV) with $(BASE_PYTHON)"
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(INSTALLED)
	$(PYTHON) -m damask.cli cells --jobs $(JOBS)

extract: cells
	signoff extract $(CONFIG)

lib: extract
	$(PYTHON) -m damask.cli lib --jobs $(JOBS)

verilog: lib
	$(PYTHON) -m damask.cli verilog

# Place and route the blocks, each in its own folder. OpenROAD's tapcell sets
# an inner row's taps twice the template's tap distance apart, which is the
# template's tap pitch.
block: verilog
	@test -d "$(PLATFORM)" || { echo "make: FLOW_HOME holds no platforms/ihp-sg13g2"; exit 1; }
	@distance=$$($(PYTHON) -c 'from damask.template import TEMPLATE; print(TEMPLATE.tap_distance)') && \
	for block in $(BLOCKS); do \
	  out=build/block/$$block && mkdir -p $$out && start=$$(date +%s) && \
	  echo "make: routing $$block" && \
	  BLOCK=$$block OUT=$$out THREADS=$(ROUTE_THREADS) TAP_DISTANCE=$$distance \
	    TECH_LEF=$(PLATFORM)/lef/sg13g2_tech.lef CELL_LEF=lef/damask.lef \
	    LIBERTY=lib/damask_typ_3p30V_27C.lib NETLIST=block/$$block/$$block.v \
	    RCX_RULES=$(PLATFORM)/rcx_patterns.rules \
	    openroad -no_init -exit flow/openroad/block.tcl 2>&1 | tee $$out/openroad.log && \
	  $(PYTHON) flow/klayout/merge.py --def $$out/$$block.def \
	    --lef $(PLATFORM)/lef/sg13g2_tech.lef --lef lef/damask.lef --gds-dir build/gds \
	    --map $(PLATFORM)/sg13g2.map --top $$block --out $$out/$$block.gds && \
	  $(PYTHON) -m damask.network --spef $$out/$$block.spef --out $$out/$${block}_clocknet.sp && \
	  { [[ " $(MODELLED) " != *" $$block "* ]] || $(PYTHON) -m damask.modelled --spef $$out/$$block.spef \
	    --extracted build/extracted/damask_c2dff_1.spice --out $$out/$${block}_modelled.sp; } && \
	  echo "make: $$block took $$(( $$(date +%s) - start )) s" || exit 1; \
	done

# Simulate the routed blocks' mid rail from power-up on their extracted clock networks
blockrail: block extract
	signoff sim $(CONFIG) blockrail -j $(JOBS)
	signoff sim $(CONFIG) blockrail_kojima16 -j $(JOBS)

test: block
	$(PYTHON) -m pytest -q

# Build once, then judge in stages, each timed: the tests, the drawn views and
# models of the central cells and hsreg8, the models of the sequential cells,
# then the whole run of every cell and kojima16
check:
	@start=$$(date +%s) && $(MAKE) --no-print-directory block && \
	  echo "make: build took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(PYTHON) -m pytest -q && echo "make: tests took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(PYTHON) -m damask.cli subset --config $(CENTRAL) --lib lib --out build/lib/central && \
	  signoff run $(CENTRAL) --only drawn,models && \
	  echo "make: stage 1, central cells drawn and models, took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && $(PYTHON) -m damask.cli subset --config $(SEQUENTIAL) --lib lib --out build/lib/sequential && \
	  signoff run $(SEQUENTIAL) --only models && \
	  echo "make: stage 2, sequential cells models, took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s) && signoff run $(CONFIG) && echo "make: whole run took $$(( $$(date +%s) - start )) s"

views: verilog
	cp build/lef/damask.lef lef/damask.lef
	cp build/lib/damask_typ_3p30V_27C.lib build/lib/damask_slow_3p00V_125C.lib lib/
	cp build/verilog/damask.v verilog/damask.v

# Run the ratio bench at both corners and plot it for the mid-rail guide
plot: cells
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[plot]'
	signoff sim $(CONFIG) ratio -j $(JOBS) --corner typ_3p30V_27C,slow_3p00V_125C --out build/signoff/ratio
	$(PYTHON) doc/ratio_plot.py build/signoff/ratio doc/midrail_ratio.png

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
