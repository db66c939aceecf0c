# amphora-tick build and checks

BUILD := build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

.PHONY: all test lock lock-full signoff plots clean

all: measure cosim model

include src/measure.mk
include rtl/rtl.mk
include model/model.mk
include flow/flow.mk
include layout/layout.mk

test: all
	$(BUILD)/bin/measure_test
	python3 -m unittest discover -s tests/bench -t .
	$(MAKE) rtl-check rtl-test cosim-check model-test

lock: all
	signoff sim signoff/amphora_tick.toml lock --corner tt

lock-full: all
	signoff sim signoff/amphora_tick.toml lock_full --corner tt

signoff: all
	signoff run signoff/amphora_tick.toml

clean:
	rm -rf $(BUILD)

plots:
	python3 scripts/plots.py
