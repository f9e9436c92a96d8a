# Transistor two-tone at each corner, recorded in doc/twotone.md, in sign-off's ngspice settings
.PHONY: twotone
twotone: $(SPICE_INIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/rf_design.py record --build $(BUILD)/twotone --record $(ROOT)/doc/twotone.md
