# vrf_aux detector: vrf_ok trip points at the locked corners
.PHONY: vrf-detect
vrf-detect: $(SPICE_INIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vrf_detect.sp \
		--build $(BUILD)/vrf_detect --max rise_v=2.95
