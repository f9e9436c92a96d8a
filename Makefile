# spurcal
ROOT := $(abspath .)
BUILD := $(ROOT)/build

.PHONY: all main test clean
all: main

-include mk/*.mk

clean:
	rm -rf build spec
