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

.PHONY: all setup results test unit rtl signoff pending blocks clean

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

test: setup rtl unit signoff pending

unit: setup
	python3 -m pytest -q tests

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/band_search.vvp rtl/band_search.sv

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

clean:
	rm -rf build
