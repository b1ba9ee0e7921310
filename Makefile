# damask-rows build
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG ?= signoff/central.toml

.PHONY: cells extract test check views clean

cells:
	$(PYTHON) -m damask.cli cells --jobs $(JOBS)

extract: cells
	signoff extract $(CONFIG)

test:
	$(PYTHON) -m pytest -q

check: cells test
	signoff run $(CONFIG)

views: cells
	cp build/lef/damask.lef lef/damask.lef

clean:
	rm -rf build
