MOLT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
MOLT_MASTERS := $(shell python3 $(MOLT_HOME)/block/bank.py masters) MOLT_TAPH

export DESIGN_NAME = molt_bank
export DESIGN_NICKNAME = molt_bank
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(WORK_HOME)/bank.v
export SDC_FILE = $(MOLT_HOME)/block/bank.sdc

# MOLT cells
export ADDITIONAL_LEFS = $(MOLT_HOME)/lef/molt_site.lef $(foreach cell,$(MOLT_MASTERS),$(MOLT_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(MOLT_MASTERS),$(MOLT_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(MOLT_HOME)/lib/molt_typ.lib
export ADDITIONAL_SLOW_LIBS = $(MOLT_HOME)/lib/molt_slow.lib
export ADDITIONAL_SITES = DoubleSite
export DONT_USE_CELLS += MOLT_*

# floorplan: two columns of the platform's stripe pitch and ten DoubleSite rows, one kind of shifter to a row from the bottom and the flip-flops above
export DIE_AREA = 0 0 189.6 113.4
export CORE_AREA = 19.2 18.9 170.4 94.5
export PLACE_DENSITY = 0.45

# hooks
export PRE_FLOORPLAN_TCL = $(MOLT_HOME)/block/guard.tcl
export POST_PDN_TCL = $(MOLT_HOME)/block/shifters.tcl

export SKIP_REPORT_METRICS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
