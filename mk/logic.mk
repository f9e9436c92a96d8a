# Calibration logic: Icarus build for d_cosim, testbench and smoke deck

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL := $(ROOT)/rtl/cal_ctrl.sv

.PHONY: logic test-logic test-logic-tb test-logic-smoke test-logic-py
all: logic
test: test-logic

logic: $(LOGIC_BUILD)/cal_ctrl.vvp

# circuits/cal_ctrl.spice loads this file through d_cosim.
$(LOGIC_BUILD)/cal_ctrl.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_ctrl -o $@ $<

$(LOGIC_BUILD)/cal_ctrl_tb.vvp: $(ROOT)/tests/logic/cal_ctrl_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_ctrl_tb -o $@ $^

test-logic: test-logic-tb test-logic-py test-logic-smoke

test-logic-tb: $(LOGIC_BUILD)/cal_ctrl_tb.vvp
	vvp -n $<

test-logic-py:
	python3 $(ROOT)/tests/logic/test_smoke.py

test-logic-smoke: $(LOGIC_BUILD)/cal_ctrl.vvp
	python3 $(ROOT)/tests/logic/smoke.py $(ROOT)/tests/cases/logic_smoke.cir \
		--root $(ROOT) --out $(LOGIC_BUILD)/smoke

# Logic bench around the bias model and the reset test, outside sign-off
.PHONY: logic-bench
logic-bench:
	SIGNOFF_DIR=$(LOGIC_BUILD)/bench python3 $(ROOT)/benches/logic.py
