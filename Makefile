# spurcal
ROOT := $(abspath .)
BUILD := $(ROOT)/build

.DEFAULT_GOAL := main
.PHONY: all main test clean

all:

# main job: calibration and a small tone at the typical corner
main: all
	signoff sim signoff/spurcal.toml main --corner tt --samples 0

-include mk/*.mk

clean:
	rm -rf build spec
