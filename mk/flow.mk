# cal_ctrl through the stock OpenROAD flow, and the logic core's supply current

FLOW_BUILD := $(BUILD)/flow
FLOW_NETLIST := $(FLOW_BUILD)/results/sky130hd/cal_ctrl/base/6_final_physical.v

.PHONY: flow logic-current
all: flow

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(ROOT)/rtl/cal_ctrl.sv $(ROOT)/flow/config.mk $(ROOT)/flow/constraint.sdc $(ROOT)/flow/run.sh
	$(ROOT)/flow/run.sh

logic-current: $(FLOW_NETLIST)
	python3 $(ROOT)/benches/logic_current.py --corner tt --netlist $(FLOW_NETLIST) \
		--build $(BUILD)/logic_current/tt
