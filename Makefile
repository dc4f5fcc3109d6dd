# ==============================================================================
# Makefile                 Benches, tests and sign-off of calring
# ==============================================================================

SHELL        := /bin/bash
.SHELLFLAGS  := -eo pipefail -c
VENV         := .venv
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER       ?= tt
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(filter-out ico_%,$(notdir $(basename $(wildcard benches/blocks/*_tb.spice))))

.PHONY: all setup results test unit rtl synth sw signoff pending blocks clean

# ------------------------------------------------------------------------------
# Main job: typical-corner oscillator and loop benches
# ------------------------------------------------------------------------------

# The benches run from their own scripts on the tt header and the cells that
# signoff/calring.toml gives them, because signoff sim judges every row at the
# corner asked for, n48_refused (ss only) included. Figures are printed, and a
# failed run or bench still stops make.
TYPICAL_DIR := build/typical

all: setup extract
	$(call bench_run,$(TYPICAL_DIR)/osc,osc,tt,1.8,27,python3 benches/osc.py)
	$(call bench_run,$(TYPICAL_DIR)/lock,lock,tt,1.8,27,python3 benches/model.py --loop)
	$(MAKE) --no-print-directory results

results: setup
	python3 benches/results.py --runs $(TYPICAL_DIR) --plots doc/plots

# Run folder $(1), cells of bench $(2), corner $(3) at $(4) V and $(5) C, by the
# command $(6), with header options $(7). The ico is its merged extraction, as
# under signoff. ngspice gets the kit's settings (ngbehavior=hsa), as under
# signoff, because they change the models' results.
SPICE_INIT := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n

define bench_run
	rm -rf $(1)
	mkdir -p $(1)
	python3 benches/header.py $(3) --vdd $(4) --temp $(5) $(7) -o $(1)/header.spice
	cells=$$(python3 -c 'import sys, tomllib; config = tomllib.load(open("signoff/calring.toml", "rb")); \
	    print(" ".join(sys.argv[2] if cell == "ico" else f"cells/{cell}.spice" for bench in config["bench"] \
	    if bench["name"] == sys.argv[1] for cell in bench["cell"]))' $(2) $(ICO_NETLIST)); \
	    test -n "$$cells"; cat $$cells > $(1)/cells.spice
	printf '$(SPICE_INIT)' > $(1)/.spiceinit
	SPICE_USERINIT_DIR=$(abspath $(1)) SIGNOFF_DIR=$(1) \
	    SIGNOFF_HEADER=$(1)/header.spice SIGNOFF_NETLIST=$(1)/cells.spice \
	    SIGNOFF_CORNER=$(3) SIGNOFF_VDD=$(4) SIGNOFF_TEMP=$(5) \
	    $(6) 2>&1 | tee $(1)/run.log
endef

# ------------------------------------------------------------------------------
# Whole transistor loop at tt with its record, outside CI
# ------------------------------------------------------------------------------

# About 45 minutes of one core on the extracted ico with its units merged
# (ICO_NETLIST=cells/ico.spice runs the schematic). WHOLE_LOOP_CUTOFF_US ends the
# loop early to test the target, and its record and plot then stay in the run
# folder.
WHOLE_LOOP_DIR       := build/whole-loop
WHOLE_LOOP_CUTOFF_US ?=
ifeq ($(WHOLE_LOOP_CUTOFF_US),)
WHOLE_LOOP_RECORD    := doc/runs/whole_loop_tt.txt
WHOLE_LOOP_PLOT      := doc/plots/lock_transient.png
else
WHOLE_LOOP_RECORD    := $(WHOLE_LOOP_DIR)/whole_loop_tt.txt
WHOLE_LOOP_PLOT      := $(WHOLE_LOOP_DIR)/lock_transient.png
endif

.PHONY: whole-loop

whole-loop: setup extract
	rm -rf $(WHOLE_LOOP_DIR)
	mkdir -p $(WHOLE_LOOP_DIR)
	python3 benches/whole_loop.py --folder $(WHOLE_LOOP_DIR) --ico $(ICO_NETLIST) \
	    --record $(WHOLE_LOOP_RECORD) --plot $(WHOLE_LOOP_PLOT) \
	    $(if $(WHOLE_LOOP_CUTOFF_US),--cutoff-us $(WHOLE_LOOP_CUTOFF_US)) 2>&1 | tee $(WHOLE_LOOP_DIR)/run.log

# ------------------------------------------------------------------------------
# Plot of the drawn ico
# ------------------------------------------------------------------------------

# KLayout's Python module is not in .venv, so the tools' own Python draws it
LAYOUT_GDS     ?= build/layout/ico.gds
LAYOUT_PLOT    ?= doc/plots/layout.png
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)

.PHONY: layout-plot

layout-plot:
	test -f $(LAYOUT_GDS) || { echo "no $(LAYOUT_GDS); run make layout first"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) -o $(LAYOUT_PLOT)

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

test: setup rtl synth sw unit extract signoff pending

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

# The drawn ico's configuration runs beside calring's to shorten the whole
# run, and its output is printed after calring's.
signoff: setup
	@mkdir -p build; status=0; pids=""; \
	for config in $(filter-out signoff/calring.toml,$(CONFIGS)); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/calring.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out signoff/calring.toml,$(CONFIGS)); do \
	    cat build/$$(basename $$config .toml).signoff.log; \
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

STEP_VDD  := tt=1.8 ss=1.71 ff=1.89
STEP_TEMP := tt=27 ss=125 ff=-40

.PHONY: step phase-noise

step: setup extract
	$(call bench_run,build/step-$(CORNER),lock,$(CORNER),$(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(STEP_VDD))),$(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(STEP_TEMP))),python3 benches/model.py --loop --step)

# Phase noise by source at the typical corner, drawn into doc/plots
phase-noise: setup extract
	$(call bench_run,build/phase-noise,model,tt,1.8,27,python3 benches/model.py --plot)

# ------------------------------------------------------------------------------
# Control logic through the OpenROAD flow
# ------------------------------------------------------------------------------

.PHONY: flow

# The same script is the flow bench of signoff/calring.toml.
flow:
	python3 flow/flow.py --folder build/flow

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Drawn ico
# ------------------------------------------------------------------------------

# Magic leaves a script on a Tcl error and still exits 0, so layout/ico.tcl
# exits 1 on any error itself and the GDS is checked for as well
ICO_LAYOUT_DIR := build/layout
ICO_EXTRACTED  := build/extracted/ico_merged.spice
ICO_NETLIST    ?= $(ICO_EXTRACTED)
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout extract

layout:
	mkdir -p $(ICO_LAYOUT_DIR)
	rm -f $(ICO_LAYOUT_DIR)/ico.gds
	ICO_LAYOUT_DIR=$(ICO_LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ico.tcl \
	    < /dev/null > $(ICO_LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(ICO_LAYOUT_DIR)/magic.log; exit 1; }
	test -s $(ICO_LAYOUT_DIR)/ico.gds || { tail -20 $(ICO_LAYOUT_DIR)/magic.log; echo "no $(ICO_LAYOUT_DIR)/ico.gds"; exit 1; }
	@echo "$(ICO_LAYOUT_DIR)/ico.gds written"

# signoff extract copies the project's netlist once ico_netlist is set, so
# Magic's own netlist is taken with it emptied. Its 5,278 DAC units are then
# merged into m=N lines, which ngspice runs about 67 times faster.
extract: layout setup
	rm -rf build/extracted/magic
	signoff extract signoff/ico.toml ico -D ico_netlist= --to build/extracted/magic --out build/extracted/log
	python3 benches/merge_units.py build/extracted/magic/ico.spice -o $(ICO_EXTRACTED)

# ------------------------------------------------------------------------------
# Start-up, code steps and bypass timer of the ico
# ------------------------------------------------------------------------------

# A run is named corner_temperature_supply and sits two levels below the root,
# as the block benches do. Runs are independent, so make -j3 runs three at a
# time. ngspice gets the kit's settings, as under signoff. A failed run keeps
# its log as deck.log and leaves no run.log, so the next make repeats it.
ICO_ENABLE_RUNS := ff_-40_1.71 ff_-40_1.89 ff_125_1.71 ff_125_1.89 \
                   ss_-40_1.71 ss_-40_1.89 ss_125_1.71 ss_125_1.89 tt_27_1.8
ICO_STEP_RUNS   := ss_-40_1.71 tt_27_1.8
ICO_STEP_X_RUNS := ss_-40_1.71 tt_27_1.8 ss_125_1.71 ss_125_1.89 ff_125_1.89 ff_-40_1.89
ICO_TIMER_RUNS  := ss_-40_1.71 ff_-40_1.89 tt_27_1.8

.PHONY: ico-enable ico-step ico-timer ico-step-extracted

# ico_bench name, runs, deck, ico netlist: the deck's ico include is replaced
# by the netlist given, so ico-step-extracted runs the code steps on the drawn
# ico (R3, DR31) with the same deck.
define ico_bench
build/ico-$(1)-%/run.log: benches/blocks/ico_$(3)_tb.spice benches/header.py cells/*.spice $(4)
	mkdir -p $$(@D)
	python3 benches/header.py $$(word 1,$$(subst _, ,$$*)) --temp $$(word 2,$$(subst _, ,$$*)) \
	    --vdd $$(word 3,$$(subst _, ,$$*)) -o $$(@D)/header.spice
	sed 's|^\.include \.\./\.\./cells/ico\.spice$$$$|.include $$(CURDIR)/$(4)|' $$< > $$(@D)/deck.spice
	grep -q '^\.include $$(CURDIR)/$(4)$$$$' $$(@D)/deck.spice || { echo "no ico include in $$<"; exit 1; }
	printf '$$(SPICE_INIT)' > $$(@D)/.spiceinit
	cd $$(@D) && SPICE_USERINIT_DIR=$$(CURDIR)/$$(@D) ngspice -b deck.spice > deck.log 2>&1 \
	    || { grep -E '^(ERROR|FAIL)' deck.log; tail -20 deck.log; exit 1; }
	mv $$(@D)/deck.log $$@

ico-$(1): $$(foreach run,$(2),build/ico-$(1)-$$(run)/run.log)
	@for run in $(2); do echo "$(1) $$$$run"; \
	    grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' build/ico-$(1)-$$$$run/run.log | sed 's/^/    /'; done
endef

$(eval $(call ico_bench,enable,$(ICO_ENABLE_RUNS),enable,cells/ico.spice))
$(eval $(call ico_bench,step,$(ICO_STEP_RUNS),step,cells/ico.spice))
$(eval $(call ico_bench,timer,$(ICO_TIMER_RUNS),timer,cells/ico.spice))
$(eval $(call ico_bench,step-extracted,$(ICO_STEP_X_RUNS),step,$(ICO_EXTRACTED)))

# First search window after enable and after loss of lock, on the drawn ico at
# the conditions where the enable start-up and the code step were slowest
ICO_FIRST_X_RUNS := ss_125_1.71 ss_-40_1.71 tt_27_1.8 ff_125_1.89

.PHONY: ico-first-extracted

$(eval $(call ico_bench,first-extracted,$(ICO_FIRST_X_RUNS),first,$(ICO_EXTRACTED)))

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

# A crossing is named corner_temperature_supply_passives: slow and cold, fast
# and hot at low supply, and each signoff corner with the passives of the
# other. Every block bench runs at each, the ico by its shortest deck (timer),
# and the osc, pump and model benches give the rows on the extracted ico. Runs are
# independent, so make -j6 runs six at a time; the osc, pump and model
# benches run up to three ngspice processes each.
CROSSINGS    := ss_-40_1.71_high ff_125_1.71_low ss_125_1.71_low ff_-40_1.89_high
CROSS_DECKS  := bias refbuf divider outbuf pfd pump v2i ico_timer
cross_field   = $(word $(1),$(subst _, ,$(2)))

.PHONY: crossings

define cross_deck
build/cross-$(1)-%/run.log: benches/blocks/$(1)_tb.spice benches/header.py cells/*.spice
	mkdir -p $$(@D)
	python3 benches/header.py $$(call cross_field,1,$$*) --temp $$(call cross_field,2,$$*) \
	    --vdd $$(call cross_field,3,$$*) --passives $$(call cross_field,4,$$*) -o $$(@D)/header.spice
	cp $$< $$(@D)/deck.spice
	printf '$$(SPICE_INIT)' > $$(@D)/.spiceinit
	cd $$(@D) && SPICE_USERINIT_DIR=$$(CURDIR)/$$(@D) /usr/bin/time -o cpu.txt -f '%U %S' \
	    ngspice -b deck.spice > deck.log 2>&1 || { grep -E '^(ERROR|FAIL)' deck.log; tail -20 deck.log; exit 1; }
	awk '{ printf "cpu_s = %.1f\n", $$$$1 + $$$$2 }' $$(@D)/cpu.txt >> $$(@D)/deck.log
	mv $$(@D)/deck.log $$@
endef

# cross_bench run name, bench, command
define cross_bench
build/cross-$(1)-%/run.log: $$(ICO_NETLIST) signoff/calring.toml benches/header.py cells/*.spice
	$$(call bench_run,$$(@D).tmp,$(2),$$(call cross_field,1,$$*),$$(call cross_field,3,$$*),$$(call cross_field,2,$$*),$(3),--passives $$(call cross_field,4,$$*))
	rm -rf $$(@D) && mv $$(@D).tmp $$(@D)
endef

$(foreach deck,$(CROSS_DECKS),$(eval $(call cross_deck,$(deck))))
$(eval $(call cross_bench,osc,osc,python3 benches/osc.py))
$(eval $(call cross_bench,pump_bench,pump,python3 benches/pump.py))
$(eval $(call cross_bench,model,model,python3 benches/model.py))

CROSS_RUNS := $(foreach run,$(CROSSINGS),$(foreach block,$(CROSS_DECKS) osc pump_bench model,build/cross-$(block)-$(run)/run.log))

crossings: setup extract
	status=0; $(MAKE) --no-print-directory -k $(CROSS_RUNS) || status=1; \
	python3 benches/crossings.py $(CROSSINGS) --blocks $(CROSS_DECKS) osc pump_bench model \
	    -o doc/runs/crossings.txt || status=1; exit $$status
