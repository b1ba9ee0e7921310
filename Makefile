# damask-rows build
BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
JOBS ?= $(shell nproc)
CONFIG ?= signoff/central.toml

.PHONY: cells extract test check views clean distclean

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

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

check: cells test
	signoff run $(CONFIG)

views: cells
	cp build/lef/damask.lef lef/damask.lef

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
