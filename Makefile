# damask-rows build
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
JOBS ?= $(shell nproc)
CONFIG ?= signoff/central.toml

.PHONY: cells extract lib verilog test check views clean distclean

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

test: extract
	$(PYTHON) -m pytest -q

check: verilog test
	signoff run $(CONFIG)

views: verilog
	cp build/lef/damask.lef lef/damask.lef
	cp build/lib/damask_typ_3p30V_27C.lib build/lib/damask_slow_3p00V_125C.lib lib/
	cp build/verilog/damask.v verilog/damask.v

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
