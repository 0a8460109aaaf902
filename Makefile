RTL := rtl/essfot_logic.sv rtl/calibrator.sv rtl/sequencer.sv rtl/ramp_toggle.sv
BUILD := build
PYTHON ?= python3

.PHONY: all rtl logic-bench gmid flow test signoff startup trim-startup vin-after-en restart stress mismatch-converter clean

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

# LOGIC THROUGH THE ORFS FLOW, INTO build/flow
flow:
	flow/run.sh

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/essfot.toml

# The start-up bench at tt, at 1.8, 2.2 and 2.6 V
startup: rtl
	signoff sim signoff/essfot.toml startup --corner tt --samples 0

# The start-up in trim mode at every corner, outside CI, each in its own run folder
trim-startup: rtl
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/essfot.toml trim_startup --corner $$corner --samples 0 \
	    --out $(BUILD)/trim_startup/$$corner > $(BUILD)/trim_startup_$$corner.log 2>&1 & \
	done; wait; cat $(BUILD)/trim_startup_*.log

# ENABLE SEQUENCE (outside CI)
# VIN ramped from 0 V after EN, at tt and 2.2 V
vin-after-en: rtl
	signoff sim signoff/essfot.toml vin_after_en --corner tt --samples 0

# Re-enable with the output at VIN less a diode drop, at tt, 2.6 V and 5 mA, in trim mode at code 14
restart: rtl
	signoff sim signoff/essfot.toml restart --corner tt --at vdd=2.6 --samples 0

# STRESS (outside CI)
# Each line counts the runs that stop into build/stress/*/stress.txt. a98d7e7 is the first
# landing, whose timer had no inner wire loads.
stress: rtl
	$(PYTHON) -m essfot.stress --out $(BUILD)/stress/timer_first_landing --mode slot --revision a98d7e7 --tmax 200
	$(PYTHON) -m essfot.stress --out $(BUILD)/stress/timer_loop --mode loop --xtrtol 7 --tmax 3 5 10 20
	$(PYTHON) -m essfot.stress --out $(BUILD)/stress/timer_slot --mode slot --xtrtol 7 --tmax 3 5 10 20
	$(PYTHON) -m essfot.stress_converter --out $(BUILD)/stress/converter_fixed_step --tmax 20 200 --step-period 1e9 --edge-period 1e9
	$(PYTHON) -m essfot.stress_converter --out $(BUILD)/stress/converter_step_control --tmax 200 --step-period 120 --edge-period 4 --vdd 1.8 2.2 2.6
	grep -h "^total\|^tmax" $(BUILD)/stress/*/stress.txt

# START-UP UNDER MISMATCH (outside CI)
# Seeds from 17 up, since CI's samples use 1 to 16. The table goes to build/mismatch_converter/mismatch.md.
MISMATCH_JOBS ?= 2

mismatch-converter: rtl
	$(PYTHON) -m essfot.mismatch_converter --out $(BUILD)/mismatch_converter --case tt:2.6 --case ss_cold:1.8 \
		--seeds 17 18 19 20 21 22 23 24 --jobs $(MISMATCH_JOBS)

clean:
	rm -rf $(BUILD)
