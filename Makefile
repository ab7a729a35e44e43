SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout image test pytest signoff convert clean

all: rtl synth logic layout

include mk/rtl.mk

# the controller as XSPICE primitives for whole-circuit runs
logic: build/rtl/bhatherm_ctrl_logic.spice

build/rtl/bhatherm_ctrl_logic.spice: scripts/logic_ctrl.ys scripts/xspice_netlist.py rtl/bhatherm_ctrl.sv
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/logic_ctrl.log -s scripts/logic_ctrl.ys
	$(PYTHON) scripts/xspice_netlist.py build/rtl/bhatherm_ctrl_gates.json $@

# the drawn front-end core, and its picture for the datasheet
layout: build/layout/fe.gds

build/layout/fe.gds: layout/fe.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/fe.py $@

image: doc/fe_layout.png

doc/fe_layout.png: build/layout/fe.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/fe.gds $@

# the whole sensor converting at tt, the sign-off's convert bench alone
convert: all
	$(SIGNOFF) sim signoff/bhatherm.toml convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: all pytest signoff

clean:
	rm -rf build
