PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/nbl_slice.toml
export PDK_ROOT ?= /opt/pdk

# the package is installed editable, so a copy of the project (a fault run) must put its own source first
export PYTHONPATH := $(CURDIR)/src

.PHONY: slice layouts drc lvs pex corners mc sizing leaves extracted-leaves check-rings study crossings loads rescue test clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# the benches read the tiling's bit line coupling from signoff's extraction of bitcell_2x2, and the
# extracted leaf benches the detector and the generator as drawn
slice: $(VENV)/installed
	$(PY) -m nemprim.build build
	signoff extract $(CONFIG) bitcell_2x2 detector generator

# the layouts and netlists alone, for a fault whose extraction is meant to fail
layouts: $(VENV)/installed
	$(PY) -m nemprim.build build

drc: slice
	signoff run $(CONFIG) --only drc

lvs: slice
	signoff run $(CONFIG) --only lvs

pex: slice
	signoff run $(CONFIG) --only pex

corners: slice
	signoff run $(CONFIG) --only spec -D scope=release

N ?= 40
mc: slice
	$(PY) -m nemprim.benches.mc_report --samples $(N)

# the detector study of doc/study.rst, outside CI; about 2.5 h on 8 cores
study: slice
	$(PY) -m nemprim.study.run sweep
	$(PY) -m nemprim.study.run check
	$(PY) -m nemprim.study.run shmoo
	$(PY) -m nemprim.study.crossings
	$(PY) -m nemprim.study.report

crossings: slice
	$(PY) -m nemprim.study.crossings
	$(PY) -m nemprim.study.report

# the write and mc_write benches with the VDDH well and the bit line coupling, outside CI
loads: slice
	$(PY) -m nemprim.study.loads

# the failure-point search of mc_write's rescue over the cell's and the detector's devices, outside CI
rescue: slice
	$(PY) -m nemprim.study.rescue search --out build/study/rescue

check-rings: slice
	$(PY) -m nemprim.checks.rings build/gds

sizing: $(VENV)/installed
	$(PY) -m nemprim.sizing.bitcell
	$(PY) -m nemprim.sizing.detector
	$(PY) -m nemprim.sizing.slice

leaves: $(VENV)/installed
	$(PY) -m nemprim.benches.leaf

# the leaf benches of the drawn cells on their schematics and on signoff's extraction, figure by figure
extracted-leaves: slice
	$(PY) -m nemprim.benches.leaf --compare

test: slice
	$(PY) -m pytest -q
	$(PY) -m nemprim.checks.rings build/gds
	$(PY) -m nemprim.benches.leaf
	signoff run $(CONFIG)
	$(PY) -m nemprim.checks.fault_runs
	signoff extract $(CONFIG) bitcell
	$(PY) -m nemprim.sizing.compare
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
