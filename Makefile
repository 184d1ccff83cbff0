# ==============================================================================
# Makefile  Build, benches and tests of the Hosvane rectifier
# ==============================================================================

BUILD   ?= build
PDK_ROOT ?= /opt/pdk
PYTHON  ?= python3

.PHONY: all netlists rtl test clean
all: netlists rtl

# Block fragments
include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)
