# Bias devices: follower loop gain and start-up at the locked corners
# The decks run with the ngspice settings of sign-off. Its HSPICE-compatible
# mode gives other device currents than the default one, and the bias
# devices are sized against the arrays in that mode.
BIAS_DEV_BUILD := $(BUILD)/bias_dev

.PHONY: bias-dev
bias-dev:
	@mkdir -p $(BIAS_DEV_BUILD)/init
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' \
		> $(BIAS_DEV_BUILD)/init/.spiceinit
	SPICE_USERINIT_DIR=$(BIAS_DEV_BUILD)/init python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_loop.sp \
		--build $(BIAS_DEV_BUILD)/loop --max ps_phase_lag_deg=120 --max drv_phase_lag_deg=120
	SPICE_USERINIT_DIR=$(BIAS_DEV_BUILD)/init python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/bias_dev_startup.sp \
		--build $(BIAS_DEV_BUILD)/startup --max startup_rep_us=5 --max startup_drv_us=5 --max step_settle_ns=100
