PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# sample: CI's fixed sample; full: every flavour, cell and corner of the plan ('make library')
VARIANT ?= sample
BUILD := --build $(VARIANT)

.PHONY: all ci library install devices capfit holdout pincap csm playback liberty map golden trial report test signoff clean

all: install devices holdout capfit pincap csm playback liberty map report

# CI's build: the sample without its NLDM tables, Liberty and mapping, which take about
# 15 minutes on CI's 2 cores that its hour has no room for; signoff judges the
# committed Liberty of liberty/ in their place
ci: install devices holdout capfit pincap csm playback report

library:
	$(MAKE) VARIANT=full all
	signoff run signoff/eccap.toml -D variant=full
	$(PY) -m eccap.cli reference

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

devices: install
	$(PY) -m eccap.cli devices $(BUILD)

# the gate leaves out a table that misses, so nothing after it reads one
holdout: devices
	$(PY) -m eccap.cli holdout $(BUILD)

capfit: holdout
	$(PY) -m eccap.cli capfit $(BUILD)

pincap: capfit
	$(PY) -m eccap.cli pincap $(BUILD)

csm: holdout
	$(PY) -m eccap.cli csm $(BUILD)

playback: csm
	$(PY) -m eccap.cli playback $(BUILD)

# the Liberty reads the pin charge of the direct runs and the playback share of each arc
liberty: pincap playback
	$(PY) -m eccap.cli liberty $(BUILD)

map: liberty
	$(PY) -m eccap.cli map $(BUILD)

# after make: the committed Liberty samples of liberty/ from the build, and OpenSTA's golden logs of them
golden:
	rm -f liberty/*.lib tests/sta/*.log
	mkdir -p liberty && cp build/liberty/*/*.lib liberty/
	ECCAP_REGENERATE=1 $(PY) -m pytest -q tests/sta

# a21oi_2 A2->Y at tt, the arc on which the three-port form was tried first; in neither
# build, so 'make' and 'make library' leave it out
trial: devices
	$(PY) -m eccap.cli csm a21oi_2 --corners tt --pins A2
	$(PY) -m eccap.cli playback a21oi_2 --corners tt

report: capfit holdout pincap playback
	$(PY) -m eccap.cli report

test: install
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/eccap.toml -D variant=$(VARIANT)

clean:
	rm -rf build
