PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all cells views test signoff clean

all: cells

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

cells: $(VENV)/.installed
	$(PY) -m molt build --out build

views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: cells
	signoff run signoff/molt.toml

clean:
	rm -rf build
