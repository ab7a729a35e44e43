SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic test pytest signoff convert clean

all: rtl synth logic

include mk/rtl.mk

# the controller as XSPICE primitives for whole-circuit runs
logic: build/rtl/bhatherm_ctrl_logic.spice

build/rtl/bhatherm_ctrl_logic.spice: scripts/logic_ctrl.ys scripts/xspice_netlist.py rtl/bhatherm_ctrl.sv
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/logic_ctrl.log -s scripts/logic_ctrl.ys
	$(PYTHON) scripts/xspice_netlist.py build/rtl/bhatherm_ctrl_gates.json $@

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
