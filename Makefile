PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all cells views liberty liberty-views test signoff clean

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

# extracts every cell with signoff and characterises it at typ and slow into build/lib
liberty: cells
	$(PY) -m molt.char.liberty --extract

liberty-views: liberty
	mkdir -p lib
	cp build/lib/*.lib lib/

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: cells
	signoff run signoff/molt.toml

clean:
	rm -rf build
