# spurcal
ROOT := $(abspath .)
BUILD := $(ROOT)/build

.DEFAULT_GOAL := main
.PHONY: all build main test clean

all: build

# main job: calibration and a small tone at the typical corner
main: build
	signoff sim signoff/spurcal.toml main --corner tt

-include mk/*.mk

clean:
	rm -rf build spec
