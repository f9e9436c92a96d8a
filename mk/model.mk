# Model IMD3 against output power at tt, from the model and the transistor two-tone (schematic)
IMD3_CURVE_BUILD := $(BUILD)/imd3_curve

.PHONY: imd3-curve model-settle
imd3-curve: $(SPICE_INIT)/.spiceinit
	mkdir -p $(IMD3_CURVE_BUILD)
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/benches/model_bench.py curve $(IMD3_CURVE_BUILD) $(ROOT)/doc/imd3_vs_pout.png

# Staircase sweep levels against reset points at tt (schematic)
model-settle: $(SPICE_INIT)/.spiceinit
	mkdir -p $(BUILD)/model_settle
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/benches/model_bench.py settle $(BUILD)/model_settle
