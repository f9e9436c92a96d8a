# bias blocks: comparator decisions at the locked corners
.PHONY: comparator-check
comparator-check:
	python3 $(ROOT)/tools/comparator_check.py --build $(BUILD)/comparator_check
