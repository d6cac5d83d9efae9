SHELL := bash
.SHELLFLAGS := -eo pipefail -c
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export TIMEFORMAT := took %0R s

.PHONY: views test unit feol check-rings tiles dac venv

views: $(VENV)/ready
	time $(PYTHON) -m spicetiles.build build

test: views unit feol check-rings tiles dac

unit: views
	time $(PYTHON) -m pytest -q -n $(JOBS) --dist worksteal tests

feol: views
	time $(PYTHON) -m spicetiles.checks.feol

check-rings: views
	time $(PYTHON) -m spicetiles.checks.rings

tiles: views
	time $(SIGNOFF) run signoff/tiles.toml | tee build/tiles.out
	tail -n 1 build/tiles.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

dac: views
	time $(SIGNOFF) run signoff/dac.toml | tee build/dac.out
	tail -n 1 build/dac.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
