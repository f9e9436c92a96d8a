# transistor two-tone at each corner, recorded in doc/twotone.md
.PHONY: twotone
twotone:
	python3 $(ROOT)/tools/rf_design.py record --build $(BUILD)/twotone --record $(ROOT)/doc/twotone.md
