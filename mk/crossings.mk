# Each block's shortest bench at the crossings of the specification's ranges
# (tools/crossings.toml), run once before the corners are closed; see doc/crossings.md.
CROSSINGS := --corner ss_cold_high --corner ff_hot_low --corner ff_cap_high --corner ss_cap_low
CROSS_BUILD := $(BUILD)/crossings

.PHONY: crossings
crossings: $(SPICE_INIT)/.spiceinit
	@mkdir -p $(CROSS_BUILD)
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/comparator_check.py --build $(CROSS_BUILD)/comparator_check $(CROSSINGS) > $(CROSS_BUILD)/comparator_check.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/comparator_powerup.sp --build $(CROSS_BUILD)/comparator_powerup $(CROSSINGS) \
		--max cmp_idle_frac=0.1 --max cmp_on_short_frac=0.1 --max startup_idle_na=20 > $(CROSS_BUILD)/comparator_powerup.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vcas_ok.sp --build $(CROSS_BUILD)/vcas_ok $(CROSSINGS) \
		--max vcas_settle_us=1 --max vcas_at_ok_pct=2 --max vcas_ok_lead_ns=0 --max vcas_ok_early_frac=0.1 --max vcas_ok_short_frac=0.1 > $(CROSS_BUILD)/vcas_ok.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vcas_switch.sp --build $(CROSS_BUILD)/vcas_switch $(CROSSINGS) \
		--max vcas_shift_pct=1 > $(CROSS_BUILD)/vcas_switch.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_loop.sp --build $(CROSS_BUILD)/bias_dev_loop $(CROSSINGS) \
		$(BIAS_DEV_LOOP_BOUNDS) > $(CROSS_BUILD)/bias_dev_loop.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_startup.sp --build $(CROSS_BUILD)/bias_dev_startup $(CROSSINGS) \
		$(BIAS_DEV_STARTUP_BOUNDS) > $(CROSS_BUILD)/bias_dev_startup.txt 2>&1
	-SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vrf_detect.sp --build $(CROSS_BUILD)/vrf_detect $(CROSSINGS) \
		--max rise_v=2.95 > $(CROSS_BUILD)/vrf_detect.txt 2>&1
	-for corner in ss_cold_high ff_hot_low ff_cap_high ss_cap_low; do \
		SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/rf_design.py ac --corner $$corner --build $(CROSS_BUILD)/ac > $(CROSS_BUILD)/ac_$$corner.txt 2>&1; done
	grep -h "passed\|failed\|FAIL\|gate:\|output:" $(CROSS_BUILD)/*.txt
