# ------------------------------------------------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of Cuydel
# ------------------------------------------------------------------------------------------------------------
SHELL  := /bin/bash
BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
RUN    := PATH=$(abspath $(VENV))/bin:$$PATH
RTL    := rtl/position_map.sv rtl/code_stage.sv rtl/vote_filter.sv rtl/clock_gate.sv rtl/clock_control.sv \
          rtl/sequencer.sv rtl/registers.sv rtl/cuydel_logic.sv rtl/cuydel_loop.sv

.PHONY: all venv rtl kit test logic flow loop loop16 loop-full noise-seeded behavioural line-sweep crossings signoff gds layout layout-png flow-png codes states plots clean

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

all: venv rtl

# ---------------------------------------------------------------- python packages the scripts import
venv: $(VENV)/installed

# the stamp follows this file, so that a package added here reaches an existing venv
$(VENV)/installed: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy matplotlib pytest cocotb klayout
	touch $@

# ---------------------------------------------------------------- logic
rtl: $(BUILD)/rtl/cuydel_loop.vvp

$(BUILD)/rtl/cuydel_loop.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cuydel_loop -o $@ $(RTL)

$(BUILD)/rtl/test_position_map.vvp: $(RTL) tb/test_position_map.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s test_position_map -o $@ $(RTL) tb/test_position_map.sv

$(BUILD)/rtl/test_loop_wrapper.vvp: $(RTL) tb/test_loop_wrapper.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s test_loop_wrapper -o $@ $(RTL) tb/test_loop_wrapper.sv

# ---------------------------------------------------------------- the kit every simulation needs
kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || \
	    { echo "the IHP SG13G2 kit is not under PDK_ROOT ($(PDK_ROOT)): set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }

# ---------------------------------------------------------------- tests
test: venv rtl $(BUILD)/rtl/test_position_map.vvp $(BUILD)/rtl/test_loop_wrapper.vvp
	vvp -N $(BUILD)/rtl/test_position_map.vvp
	vvp -N $(BUILD)/rtl/test_loop_wrapper.vvp
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- the logic around the model
logic: venv rtl
	$(RUN) signoff sim signoff/cuydel.toml logic --corner tt --out $(BUILD)/signoff/logic

# ---------------------------------------------------------------- the logic through the stock OpenROAD flow
flow: venv kit
	$(RUN) signoff sim signoff/cuydel.toml flow --out $(BUILD)/signoff/flow

flow-png: venv
	$(PYTHON) flow/picture.py $(BUILD)/signoff/flow/spec/flow/tt doc/logic_layout.png

# ---------------------------------------------------------------- the closed loop at typical
loop: venv rtl kit
	$(RUN) signoff sim signoff/cuydel.toml loop --corner tt

# the same at the low end of the input range, for the datasheet; no row
loop16: venv rtl kit
	$(RUN) signoff sim signoff/cuydel.toml loop16 --corner tt --out $(BUILD)/signoff/loop16

# the whole loop on transistors from its start error: over an hour of CPU
loop-full: venv rtl kit
	$(RUN) signoff sim signoff/cuydel.toml loop_full --corner tt --out $(BUILD)/signoff/loop_full

# the coarse cell with seeded noise currents, the noise bench's second method (a few CPU minutes)
noise-seeded: venv kit
	$(RUN) signoff sim signoff/cuydel.toml noise_seeded --corner tt --out $(BUILD)/signoff/noise_seeded

# every line position at ss and ff, both frequencies: about three CPU hours
line-sweep: venv rtl kit
	for corner in ss ff; do for bench in line_sweep line16_sweep; do \
	    $(RUN) signoff sim signoff/cuydel.toml $$bench --corner $$corner --out $(BUILD)/signoff/$${bench}_$$corner || exit 1; \
	done; done

behavioural: venv rtl
	$(RUN) python -m cuydel.behavioural --out $(BUILD)/behavioural

# ---------------------------------------------------------------- blocks at the crossing corners, outside CI
crossings: venv rtl kit
	$(RUN) python -m cuydel.crossings

# ---------------------------------------------------------------- sign-off
signoff: venv rtl kit
	$(RUN) signoff run signoff/cuydel.toml

# ---------------------------------------------------------------- the detector's layout
# the space beside wide lines is checked within one shape too, which the kit's deck leaves out
gds: venv kit
	$(PYTHON) layout/detector.py
	$(PYTHON) layout/wide_spacing.py

layout: gds
	$(PYTHON) layout/extracted.py

layout-png: layout
	$(PYTHON) layout/detector.py --png doc/detector_layout.png

# ---------------------------------------------------------------- generated files and plots
codes: venv
	$(PYTHON) -m common.line_codes

# saved states of the benches that start settled, at every corner, after any change to their circuit
STATES := standby
states: venv kit layout
	rm -rf $(BUILD)/states
	for bench in $(STATES); do \
	    $(RUN) signoff sim signoff/cuydel.toml $${bench}_state --corner tt,ss,ss_cold,ff -j 2 \
	        --out $(BUILD)/states/$$bench || exit 1; \
	done
	$(PYTHON) -m cuydel.settled --collect $(BUILD)/states

# SIGNED is a sign-off's folder (build/signoff/cuydel): the tuning curves come from its model and line runs at
# every corner, the lock transient from its loop run at tt, the phase noise from its noise run at tt; LINE, LOOP
# and NOISE name single run folders instead
SIGNED ?=
plots: venv
	$(PYTHON) -m cuydel.plots $(if $(SIGNED),--model $(foreach c,tt ss ss_cold ff,$(c)=$(SIGNED)/spec/model/$(c)) \
	    --lines ss=$(SIGNED)/spec/line/ss ff=$(SIGNED)/spec/line/ff --loop $(SIGNED)/spec/loop/tt \
	    --noise $(SIGNED)/spec/noise/tt) \
	    $(if $(LINE),--line $(LINE)) $(if $(LOOP),--loop $(LOOP)) $(if $(NOISE),--noise $(NOISE)) --source "$(SOURCE)"

clean:
	rm -rf $(BUILD)
