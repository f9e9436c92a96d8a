# Bias devices: follower loop gain and start-up at the locked corners, and the supply currents
# The design decks run with the ngspice settings of sign-off. Its
# HSPICE-compatible mode gives other device currents than the default one,
# and the bias devices are sized against the arrays in that mode.
SPICE_INIT := $(BUILD)/spice_init
BIAS_DEV_BUILD := $(BUILD)/bias_dev

$(SPICE_INIT)/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $@

# bounds of the two decks, shared with the crossing runs
BIAS_DEV_LOOP_BOUNDS := --max ps_phase_lag_deg=120 --max drv_phase_lag_deg=120
BIAS_DEV_STARTUP_BOUNDS := --max startup_rep_us=5 --max startup_drv_us=5 --max step_settle_ns=100 --max end_short_pct=15

.PHONY: bias-dev
bias-dev: $(SPICE_INIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_loop.sp \
		--build $(BIAS_DEV_BUILD)/loop $(BIAS_DEV_LOOP_BOUNDS)
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_startup.sp \
		--build $(BIAS_DEV_BUILD)/startup $(BIAS_DEV_STARTUP_BOUNDS)

# Supply currents after calibration, codes held
.PHONY: bias-current
bias-current: $(SPICE_INIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICE_INIT) python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_current.sp \
		--build $(BIAS_DEV_BUILD)/current --corner tt --corner ff_cold
