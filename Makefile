# Skorvi build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
BUILD := build
RTL := rtl/ctrl.sv
COSIM := $(BUILD)/rtl/ctrl_cosim.vvp
TB := $(BUILD)/rtl/ctrl_tb.vvp
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl netlists tb logic-bench unit test signoff convert clean

all: rtl netlists

rtl: $(COSIM)

$(COSIM): rtl/ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/ctrl_cosim.sv $(RTL)

$(TB): tb/ctrl_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_tb.sv $(RTL)

netlists:
	$(PYTHON) scripts/gen_cdac1_array.py --check

tb: $(TB)
	vvp -n $(TB)

# Figures of the logic bench for signoff, quiet apart from the bench itself
logic-bench: $(TB)
	@vvp -n $(TB)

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

clean:
	rm -rf $(BUILD)

# Whole-converter sine at tt and ss_cold, two runs at once, about 35 CPU-minutes each
.PHONY: sine
sine: all
	@echo "sine at tt and ss_cold, logs in $(BUILD)/sine"
	@signoff sim signoff/skorvi.toml sine --corner tt --at comp1_offset_mv=-15 --out $(BUILD)/sine/tt & \
	signoff sim signoff/skorvi.toml sine --corner ss_cold --at comp1_offset_mv=15 --out $(BUILD)/sine/ss_cold & \
	wait
