# bias blocks: comparator decisions at the locked corners
.PHONY: comparator-check
comparator-check:
	python3 $(ROOT)/tools/comparator_check.py --build $(BUILD)/comparator_check

# vcas held while the replica's cascode gate is switched off
.PHONY: vcas-switch
vcas-switch:
	python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vcas_switch.sp --build $(BUILD)/vcas_switch --max vcas_shift_pct=1

# comparator from zero supplies: low with no replica current, high at 1.6 mA
.PHONY: comparator-powerup
comparator-powerup:
	python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/comparator_powerup.sp --build $(BUILD)/comparator_powerup \
		--max cmp_idle_frac=0.1 --max cmp_on_short_frac=0.1 --max startup_idle_na=20
