# bias blocks: comparator decisions at the locked corners
.PHONY: comparator-check
comparator-check:
	python3 $(ROOT)/tools/comparator_check.py --build $(BUILD)/comparator_check

# vcas held while the replica's cascode gate is switched off
.PHONY: vcas-switch
vcas-switch:
	python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vcas_switch.sp --build $(BUILD)/vcas_switch --max vcas_shift_pct=1
