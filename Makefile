# Skorvi build, tests and sign-off

PYTHON ?= python3
# Python with the klayout module, for the layout scripts
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BUILD := build
RTL := rtl/ctrl.sv
COSIM := $(BUILD)/rtl/ctrl_cosim.vvp
TB := $(BUILD)/rtl/ctrl_tb.vvp
MODEL := model/skorvi_model.sv
GDS := $(BUILD)/gds/cdac1_array.gds
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl netlists layout layout-png tb logic-bench flow-bench unit test signoff convert crossed clean

all: rtl netlists layout

rtl: $(COSIM)

$(COSIM): rtl/ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/ctrl_cosim.sv $(RTL)

$(TB): tb/ctrl_tb.sv $(MODEL) $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_tb.sv $(MODEL) $(RTL)

netlists:
	$(PYTHON) scripts/gen_cdac1_array.py --check

layout: $(GDS)

$(GDS): scripts/draw_cdac1_array.py scripts/gen_cdac1_array.py
	$(PYTHON_EXE) scripts/draw_cdac1_array.py --out $@

# The picture in doc/cdac1_array.rst
layout-png: $(GDS)
	$(PYTHON_EXE) scripts/render_cdac1_array.py --gds $(GDS) --out doc/cdac1_array.png

# The logic bench runs around the ideal converter model
tb: $(TB)
	vvp -n $(TB) +strict $$($(PYTHON) scripts/nominal_args.py)

# Figures of the logic bench for signoff, quiet apart from the bench itself
logic-bench: $(TB)
	@vvp -n $(TB) $$($(PYTHON) scripts/nominal_args.py)

# Figures of the logic's stock OpenROAD flow for signoff: progress and figures only
flow-bench:
	@scripts/flow.sh

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	  $(PYTHON) scripts/deck_times.py build/signoff/$$(basename $$config .toml); \
	done

test: all unit tb signoff

convert: all
	signoff sim signoff/skorvi.toml staircase --corner tt

# Block benches at the crossed corners that the locked set leaves out. The
# benches whose decks use {vddd} take the second supply with the first.
CROSSED_VDDD := residue comp2 sampling
CROSSED_VDD := loop psrr comp1_offset
CROSSED := $(BUILD)/crossed

crossed: all
	signoff sim signoff/skorvi.toml $(CROSSED_VDDD) --corner ss_cold --at vdd=1.98 --at vddd=1.98 --samples 0 -j $(JOBS) --out $(CROSSED)/ss_cold_1v98_a
	signoff sim signoff/skorvi.toml $(CROSSED_VDD) --corner ss_cold --at vdd=1.98 --samples 0 -j $(JOBS) --out $(CROSSED)/ss_cold_1v98_b
	signoff sim signoff/skorvi.toml $(CROSSED_VDDD) --corner ff_hot --at vdd=1.62 --at vddd=1.62 --samples 0 -j $(JOBS) --out $(CROSSED)/ff_hot_1v62_a
	signoff sim signoff/skorvi.toml $(CROSSED_VDD) --corner ff_hot --at vdd=1.62 --samples 0 -j $(JOBS) --out $(CROSSED)/ff_hot_1v62_b
	signoff sim signoff/skorvi.toml $(CROSSED_VDDD) $(CROSSED_VDD) --corner ff_hot --at temp=-40 --samples 0 -j $(JOBS) --out $(CROSSED)/ff_cold
	signoff sim sweeps/crossed.toml $(CROSSED_VDDD) $(CROSSED_VDD) --corner ss_rc_low,ff_rc_high --samples 0 -j $(JOBS) --out $(CROSSED)/rc

# Datasheet curves from the last make signoff, written to doc/datasheet/
.PHONY: datasheet
datasheet: rtl
	$(PYTHON) scripts/plot_datasheet.py --run $(BUILD)/signoff/skorvi

clean:
	rm -rf $(BUILD)

# Whole-converter sine at tt and ss_cold, two runs at once, about 35 CPU-minutes each
.PHONY: sine
sine: all
	@echo "sine at tt and ss_cold, logs in $(BUILD)/sine"
	@signoff sim signoff/skorvi.toml sine --corner tt --at comp1_offset_mv=-15 --out $(BUILD)/sine/tt & \
	signoff sim signoff/skorvi.toml sine --corner ss_cold --at comp1_offset_mv=15 --out $(BUILD)/sine/ss_cold & \
	wait
