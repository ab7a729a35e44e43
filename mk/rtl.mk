RTL_SOURCES := rtl/bhatherm_ctrl.sv
RTL_BUILD   := build/rtl
PDK_ROOT    ?= /opt/pdk

.PHONY: rtl synth ctrl_tb

rtl: $(RTL_BUILD)/bhatherm_ctrl.vvp

$(RTL_BUILD)/bhatherm_ctrl.vvp: rtl/bhatherm_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s bhatherm_ctrl_cosim $^

synth: $(RTL_BUILD)/bhatherm_ctrl_gates.spice

$(RTL_BUILD)/bhatherm_ctrl_gates.spice: scripts/synth_ctrl.tcl $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(RTL_BUILD)/synth_ctrl.log -c scripts/synth_ctrl.tcl

ctrl_tb: $(RTL_BUILD)/ctrl_tb.vvp
	vvp -n $<

$(RTL_BUILD)/ctrl_tb.vvp: tb/ctrl_tb.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s ctrl_tb $^

.PHONY: ctrl_cosim ctrl_gates

ctrl_cosim: $(RTL_BUILD)/bhatherm_ctrl.vvp
	ngspice -b tb/ctrl_cosim.sp | tee $(RTL_BUILD)/ctrl_cosim.log | grep "^ctrl_cosim\|error"

# the gates on the kit's transistors against the RTL, through the sign-off simulator
SIGNOFF ?= signoff

ctrl_gates: $(RTL_BUILD)/bhatherm_ctrl_gates.spice $(RTL_BUILD)/bhatherm_ctrl.vvp
	printf '%s\n' 'include = "signoff/bhatherm.limits.toml"' 'name = "ctrl_gates"' '[[bench]]' \
	    'name = "ctrl_gates"' 'deck = "tb/ctrl_gates.sp"' 'minutes = 40' > $(RTL_BUILD)/ctrl_gates.toml
	PDK_ROOT=$(PDK_ROOT) $(SIGNOFF) sim $(RTL_BUILD)/ctrl_gates.toml ctrl_gates --corner tt | tee $(RTL_BUILD)/ctrl_gates.log
	grep -Eq '[:,] errors=0(,|$$)' $(RTL_BUILD)/ctrl_gates.log
