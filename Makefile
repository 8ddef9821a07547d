PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
FLAVOURS := nfet_01v8 pfet_01v8_hvt
CELLS := clkinv_4 nand2_1 nand3_1 a21oi_2 nor4_1 mux2i_1
CORNERS := tt ss

.PHONY: all install devices pincap report test signoff clean

all: install devices pincap report

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

devices: install
	$(PY) -m eccap.cli devices --flavours $(FLAVOURS) --corners $(CORNERS)

pincap: devices
	$(PY) -m eccap.cli pincap --cells $(CELLS) --corners $(CORNERS)

report: pincap
	$(PY) -m eccap.cli report

test: install
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/eccap.toml

clean:
	rm -rf build
