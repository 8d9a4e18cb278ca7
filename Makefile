PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/nbl_slice.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: slice drc lvs pex sizing snm test clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

slice: $(VENV)/installed
	$(PY) -m nemprim.build build

drc: slice
	signoff run $(CONFIG) --only drc

lvs: slice
	signoff run $(CONFIG) --only lvs

pex: slice
	signoff run $(CONFIG) --only pex

sizing: $(VENV)/installed
	$(PY) -m nemprim.sizing.bitcell

test: slice
	$(PY) -m pytest -q
	signoff run $(CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
