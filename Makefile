RTL := rtl/essfot_logic.sv rtl/calibrator.sv rtl/sequencer.sv
BUILD := build
PYTHON ?= python3

.PHONY: all rtl logic-bench gmid test signoff startup clean

all: rtl

# LOGIC FOR D_COSIM
rtl: $(BUILD)/rtl/essfot_cosim.vvp

$(BUILD)/rtl/essfot_cosim.vvp: rtl/essfot_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/essfot_cosim.sv $(RTL)

$(BUILD)/rtl/logic_tb.vvp: benches/logic_tb.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/logic_tb.sv $(RTL)

logic-bench: $(BUILD)/rtl/logic_tb.vvp
	vvp -n $<

# GM/ID TABLES (generated, committed)
gmid:
	$(PYTHON) gmid/gmid_tables.py

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/essfot.toml

startup: rtl
	signoff sim signoff/essfot.toml startup --corner tt

clean:
	rm -rf $(BUILD)
