# ------------------------------------------------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of Cuydel
# ------------------------------------------------------------------------------------------------------------
SHELL  := /bin/bash
PYTHON ?= python3
BUILD  := build
RTL    := rtl/position_map.sv rtl/vote_filter.sv rtl/tracker.sv rtl/cuydel_loop.sv

.PHONY: all rtl test loop behavioural signoff plots clean

all: rtl

# ---------------------------------------------------------------- logic
rtl: $(BUILD)/rtl/cuydel_loop.vvp

$(BUILD)/rtl/cuydel_loop.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cuydel_loop -o $@ $(RTL)

$(BUILD)/rtl/test_position_map.vvp: $(RTL) tb/test_position_map.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s test_position_map -o $@ $(RTL) tb/test_position_map.sv

# ---------------------------------------------------------------- tests
test: rtl $(BUILD)/rtl/test_position_map.vvp
	vvp -N $(BUILD)/rtl/test_position_map.vvp
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- the closed loop at typical
loop: rtl
	signoff sim signoff/cuydel.toml loop --corner tt

behavioural: rtl
	$(PYTHON) -m cuydel.behavioural --out $(BUILD)/behavioural

# ---------------------------------------------------------------- sign-off
signoff: rtl
	signoff run signoff/cuydel.toml

plots:
	$(PYTHON) -m cuydel.plots

clean:
	rm -rf $(BUILD)
