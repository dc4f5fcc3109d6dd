# ==============================================================================
# Makefile                 Benches, tests and sign-off of calring
# ==============================================================================

SHELL        := /bin/bash
.SHELLFLAGS  := -eo pipefail -c
VENV         := .venv
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER       ?= tt
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(notdir $(basename $(wildcard benches/blocks/*_tb.spice)))

.PHONY: all setup results test unit rtl synth sw signoff pending blocks clean

# ------------------------------------------------------------------------------
# Main job: typical-corner oscillator and loop benches
# ------------------------------------------------------------------------------

all: setup
	signoff sim signoff/calring.toml osc --corner tt
	signoff sim signoff/calring.toml lock --corner tt
	$(MAKE) --no-print-directory results

results: setup
	python3 benches/results.py --plots doc/plots

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: setup rtl synth sw unit signoff pending

unit: setup
	python3 -m pytest -q -n auto tests

# Any compiler warning fails, as does a failed case of the RTL testbench
rtl:
	mkdir -p build/rtl
	out=$$(iverilog -g2012 -Wall -o build/rtl/calring_ctrl.vvp rtl/calring_ctrl.sv 2>&1); \
	    echo -n "$$out"; test -z "$$out"
	out=$$(iverilog -g2012 -Wall -Wno-timescale -o build/rtl/calring_ctrl_tb.vvp \
	    tests/rtl/calring_ctrl_tb.sv rtl/calring_ctrl.sv 2>&1); echo -n "$$out"; test -z "$$out"
	cd build/rtl && vvp -n calring_ctrl_tb.vvp > calring_ctrl_tb.log 2>&1 || { cat calring_ctrl_tb.log; exit 1; }
	grep -E '^(cases|failures) = ' build/rtl/calring_ctrl_tb.log
	grep -q '^failures = 0$$' build/rtl/calring_ctrl_tb.log

# Generic synthesis, failing on a latch or a multi-driven net
synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys > /dev/null || { tail -20 build/rtl/synth.log; exit 1; }

sw: build/sw/libcalring.so

build/sw/libcalring.so: sw/calring.c sw/calring.h
	mkdir -p build/sw
	gcc -O2 -Wall -Wextra -Werror -std=c99 -fPIC -shared -o $@ sw/calring.c

signoff: setup
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending (figures not yet met and parts not yet built):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Block benches, one corner a run (CORNER=tt|ss|ff)
# ------------------------------------------------------------------------------

# Each run folder sits two levels below the root, so a deck reaches the cells
# as ../../cells
blocks: $(addprefix build/blocks-$(CORNER)-,$(addsuffix /run.log,$(BLOCK_BENCHES)))

build/blocks-$(CORNER)-%/run.log: benches/blocks/%.spice cells/*.spice
	mkdir -p $(@D)
	python3 benches/header.py $(CORNER) -o $(@D)/header.spice
	cp $< $(@D)/deck.spice
	cd $(@D) && ngspice -b deck.spice > run.log 2>&1 || { tail -20 run.log; exit 1; }
	grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' $@ || { echo "no figures in $@"; exit 1; }

# ------------------------------------------------------------------------------
# N step of the loop bench against the model, one corner a run (CORNER=tt|ss|ff)
# ------------------------------------------------------------------------------

# signoff sim passes no option to a bench, so the header and the lock bench's
# cells are put together here. ngspice gets the kit's settings (ngbehavior=hsa),
# as under signoff, because they change the models' results.
SPICE_INIT := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n
STEP_DIR  := build/step-$(CORNER)
STEP_VDD  := tt=1.8 ss=1.71 ff=1.89
STEP_TEMP := tt=27 ss=125 ff=-40

.PHONY: step

step: setup
	mkdir -p $(STEP_DIR)
	python3 benches/header.py $(CORNER) -o $(STEP_DIR)/header.spice
	cells=$$(python3 -c 'import tomllib; config = tomllib.load(open("signoff/calring.toml", "rb")); \
	    print(" ".join(f"cells/{cell}.spice" for bench in config["bench"] if bench["name"] == "lock" \
	    for cell in bench["cell"]))'); \
	    test -n "$$cells"; cat $$cells > $(STEP_DIR)/cells.spice
	printf '$(SPICE_INIT)' > $(STEP_DIR)/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(STEP_DIR)) SIGNOFF_HEADER=$(STEP_DIR)/header.spice SIGNOFF_NETLIST=$(STEP_DIR)/cells.spice \
	    SIGNOFF_DIR=$(STEP_DIR) SIGNOFF_CORNER=$(CORNER) \
	    SIGNOFF_VDD=$(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(STEP_VDD))) \
	    SIGNOFF_TEMP=$(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(STEP_TEMP))) \
	    python3 benches/model.py --loop --step 2>&1 | tee $(STEP_DIR)/run.log

# Phase noise by source at the typical corner, drawn into doc/plots
NOISE_DIR := build/phase-noise

.PHONY: phase-noise

phase-noise: setup
	mkdir -p $(NOISE_DIR)
	python3 benches/header.py tt -o $(NOISE_DIR)/header.spice
	cells=$$(python3 -c 'import tomllib; config = tomllib.load(open("signoff/calring.toml", "rb")); \
	    print(" ".join(f"cells/{cell}.spice" for bench in config["bench"] if bench["name"] == "model" \
	    for cell in bench["cell"]))'); \
	    test -n "$$cells"; cat $$cells > $(NOISE_DIR)/cells.spice
	printf '$(SPICE_INIT)' > $(NOISE_DIR)/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(NOISE_DIR)) SIGNOFF_HEADER=$(NOISE_DIR)/header.spice SIGNOFF_NETLIST=$(NOISE_DIR)/cells.spice \
	    SIGNOFF_DIR=$(NOISE_DIR) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	    python3 benches/model.py --plot 2>&1 | tee $(NOISE_DIR)/run.log

clean:
	rm -rf build
