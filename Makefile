PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
FLAVOURS := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt nfet_g5v0d10v5 pfet_g5v0d10v5
CELLS := clkinv_4 nand2_1 nand3_1 a21oi_2 nor4_1 mux2i_1
CORNERS := tt ss
CSM_CELLS := clkinv_4 nand2_1 nand3_1

.PHONY: all install devices capfit holdout pincap csm playback trial report test signoff clean

all: install devices capfit holdout pincap csm playback report

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

devices: install
	$(PY) -m eccap.cli devices --flavours $(FLAVOURS) --corners $(CORNERS)

capfit: devices
	$(PY) -m eccap.cli capfit --flavours $(FLAVOURS) --corners $(CORNERS)

holdout: devices
	$(PY) -m eccap.cli holdout --flavours $(FLAVOURS) --corners $(CORNERS)

pincap: capfit
	$(PY) -m eccap.cli pincap --cells $(CELLS) --corners $(CORNERS)

csm: devices
	$(PY) -m eccap.cli csm $(CSM_CELLS) --corners $(CORNERS)

playback: csm
	$(PY) -m eccap.cli playback $(CSM_CELLS) --corners $(CORNERS)

# a21oi_2 A2->Y at tt, the arc on which the three-port form was tried first; not part of
# CI's sample, so 'make' leaves it out
trial: devices
	$(PY) -m eccap.cli csm a21oi_2 --corners tt --pins A2
	$(PY) -m eccap.cli playback a21oi_2 --corners tt

report: capfit holdout pincap playback
	$(PY) -m eccap.cli report

test: install
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/eccap.toml

clean:
	rm -rf build
