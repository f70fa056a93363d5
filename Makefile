PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export OMP_NUM_THREADS := 1

.PHONY: all cells views liberty liberty-views test signoff block block-flow block-check clean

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

# the shifter bank, placed and routed by OpenROAD-flow-scripts in build/block
BLOCK := build/block
BLOCK_FLOW := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=2

block: block-flow block-check

# The flow's own make sees no change of a cell or a hook, so every run starts from an empty folder.
block-flow: cells
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(PY) block/bank.py > $(BLOCK)/bank.v
	$(BLOCK_FLOW)

block-check: $(VENV)/.installed
	openroad -no_init -no_splash -exit -threads 1 block/check.tcl

clean:
	rm -rf build
