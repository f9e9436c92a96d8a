# gm3 of the CS device at three corners, and the bias points of both stages
.PHONY: gm3
gm3:
	python3 $(ROOT)/tools/gm3_sweep.py --build $(BUILD)/gm3 --plot $(ROOT)/doc/gm3_sweep.png
