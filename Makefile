# ----------------------------------------------------------------------
# Makefile: Bontra benches, tests and sign-off
# ----------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/bontra.toml
RUN      := build/run
CORNER   ?= tt
LEAVES   := bias array driver logic midscale testmux
LEAF_CONFIGS := bias midscale driver testmux
BENCHES  := linearity span noise supply headroom testpin settling power cancel testmode_codes
POWERUP_CORNERS := tt ss_cold ff_hot
POWERUP_CHECKED := tt ss_cold ff_hot
# largest power-up time step; ss_cold stopped at IREF with 10 ns
POWERUP_MAX_STEP_tt      := 10n
POWERUP_MAX_STEP_ss_cold := 2n
POWERUP_MAX_STEP_ff_hot  := 10n
LOGIC_RUNS      := 1 2

.PHONY: all test tcl-tests signoffs checks checks-in-line flow testmode seq-codes logic-check $(addprefix logic-run-,$(LOGIC_RUNS)) powerup $(addprefix powerup-,$(POWERUP_CORNERS)) signoff main model-params pending layout signoff-array crossed testpin-ends input-timing $(BENCHES)

all: test

# ----------------------------------------------------------------------
# Tests: Tcl measurements, transistor checks, whole sign-off
# ----------------------------------------------------------------------

# CI runs no more processes than there are cores. From four cores on,
# the transistor checks take one core of their own beside the sign-offs,
# which share the rest; with fewer cores they follow the sign-offs.
JOBS         ?= $(shell nproc)
CONFIGS      := $(CONFIG) signoff/array.toml $(addprefix signoff/,$(addsuffix .toml,$(LEAF_CONFIGS)))
SIDE_LANE    := $(shell test $(JOBS) -ge 4 && echo yes)
SIGNOFF_JOBS := $(if $(SIDE_LANE),$(shell echo $$(($(JOBS) - 1))),$(JOBS))

# The array's layout and the sequencer's flow are built side by side
# before the sign-offs, which simulate both.
test: tcl-tests
	$(MAKE) --no-print-directory -j2 build/extracted/bontra_array.spice build/flow/bontra_seq.spice
ifeq ($(SIDE_LANE),yes)
	$(MAKE) --no-print-directory -j2 -Otarget signoffs checks-in-line
else
	$(MAKE) --no-print-directory signoffs
	$(MAKE) --no-print-directory -j$(JOBS) -Otarget checks
endif

tcl-tests:
	tclsh tests/run.tcl

# Every configuration runs, one after the other, and the first failure
# is reported at the end.
signoffs:
	status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config, $(SIGNOFF_JOBS) cores, from $$(date +%T)"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

checks: logic-check $(addprefix powerup-,$(POWERUP_CHECKED))

checks-in-line:
	MAKEFLAGS= $(MAKE) --no-print-directory checks

# Run folder with the kit's tt models and every block of the IP
$(RUN)/%/cells.inc: $(wildcard spice/*.spice) sim/corner_tt.inc
	mkdir -p $(@D)
	cp sim/corner_tt.inc $(@D)/corner.inc
	cp spice/bontra_logic.spice $(@D)/
	( for leaf in $(LEAVES) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done ) > $@

# Logic check in two transients, D path and SEQ path, which make -j2 runs
# at once. The record is removed first, so that a failed run leaves none.
$(addprefix logic-run-,$(LOGIC_RUNS)): logic-run-%: $(RUN)/logic_codes_%/cells.inc
	rm -f $(RUN)/logic_codes_$*/logic_codes.txt
	echo ".param logic_run=$*" > $(RUN)/logic_codes_$*/logic_run.inc
	cd $(RUN)/logic_codes_$* && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/logic_codes.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }

logic-check: $(addprefix logic-run-,$(LOGIC_RUNS))
	tclsh meas/logic_codes.tcl $(foreach run,$(LOGIC_RUNS),$(RUN)/logic_codes_$(run)/logic_codes.txt)

powerup: $(addprefix powerup-,$(POWERUP_CORNERS))

# Run folder of one corner for the power-up check, with the extracted array
$(RUN)/powerup_%/cells.inc: $(wildcard spice/*.spice) sim/corner_%.inc build/extracted/bontra_array.spice
	mkdir -p $(@D)
	cp sim/corner_$*.inc $(@D)/corner.inc
	cp spice/bontra_logic.spice $(@D)/
	( for leaf in $(filter-out array,$(LEAVES)) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done; \
	  echo ".include $(CURDIR)/build/extracted/bontra_array.spice" ) > $@

$(addprefix powerup-,$(POWERUP_CORNERS)): powerup-%: $(RUN)/powerup_%/cells.inc
	echo ".param max_step=$(POWERUP_MAX_STEP_$*)" > $(RUN)/powerup_$*/step.inc
	cd $(RUN)/powerup_$* && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/powerup.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/powerup.tcl $(RUN)/powerup_$*/powerup.txt 195 0 3e-6 $*

# ----------------------------------------------------------------------
# Sequencer through the stock flow, and test mode on transistors
# ----------------------------------------------------------------------

FLOW_RESULTS := build/flow/results/ihp-sg13g2/bontra_seq/base

flow $(FLOW_RESULTS)/6_final.odb: rtl/bontra_seq.sv flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl flow/run.tcl flow/reports.tcl
	tclsh flow/run.tcl

build/flow/bontra_seq.spice: $(FLOW_RESULTS)/6_final.odb flow/cdl.tcl
	PDK_ROOT=$(PDK_ROOT) SEQ_ODB=$< SEQ_SPICE=$@ openroad -no_init -no_splash -exit flow/cdl.tcl > build/flow/cdl.log 2>&1 \
		|| { tail -20 build/flow/cdl.log; exit 1; }

# Sequencer alone at tt: first codes at SEQ
$(RUN)/seq_codes/cells.inc: sim/corner_tt.inc build/flow/bontra_seq.spice
	mkdir -p $(@D)
	cp sim/corner_tt.inc $(@D)/corner.inc
	echo ".include $(CURDIR)/build/flow/bontra_seq.spice" > $@

seq-codes: $(RUN)/seq_codes/cells.inc
	rm -f $(RUN)/seq_codes/seq_codes.txt
	cd $(RUN)/seq_codes && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/seq_codes.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/seq_codes.tcl $(RUN)/seq_codes/seq_codes.txt

# Run folder at tt with the extracted array and the routed sequencer
$(RUN)/testmode/cells.inc: $(wildcard spice/*.spice) sim/corner_tt.inc build/extracted/bontra_array.spice build/flow/bontra_seq.spice
	mkdir -p $(@D)
	cp sim/corner_tt.inc $(@D)/corner.inc
	( for leaf in $(filter-out array,$(LEAVES)) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done; \
	  echo ".include $(CURDIR)/build/extracted/bontra_array.spice"; \
	  echo ".include $(CURDIR)/build/flow/bontra_seq.spice" ) > $@

testmode: $(RUN)/testmode/cells.inc
	rm -f $(RUN)/testmode/testmode.txt
	cd $(RUN)/testmode && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/testmode.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/testmode.tcl $(RUN)/testmode/testmode.txt 31

signoff: layout build/flow/bontra_seq.spice
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------
# Power-up orders and mode changes at tt, outside CI
# ----------------------------------------------------------------------
# Each run writes its times into mode.inc; FROM and EVENT go to
# meas/modes.tcl. A source on from the start has both ramp times below 0.

MODES := iref_late dvdd_first clk_high clk_low
SUPPLIES_ON := avdd_on=-2u avdd_full=-1u dvdd_on=-2u dvdd_full=-1u iref_on=-20n

MODE_iref_late  := avdd_on=0 avdd_full=400n dvdd_on=100n dvdd_full=500n iref_on=2500n \
                   clk_stop=1000n clk_start=20000n clk_level=0 stop_time=11000n max_step=10n
MODE_dvdd_first := avdd_on=100n avdd_full=500n dvdd_on=0 dvdd_full=400n iref_on=-20n \
                   clk_stop=1000n clk_start=20000n clk_level=0 stop_time=11000n max_step=10n
MODE_clk_high   := $(SUPPLIES_ON) clk_stop=1030n clk_start=3030n clk_level=1 stop_time=4000n max_step=10n
MODE_clk_low    := $(SUPPLIES_ON) clk_stop=1005n clk_start=3005n clk_level=0 stop_time=4000n max_step=10n

MODE_TIMES_iref_late  := 2.5e-6 2.5e-6
MODE_TIMES_dvdd_first := 0.5e-6 0.5e-6
MODE_TIMES_clk_high   := 1.03e-6 3.03e-6
MODE_TIMES_clk_low    := 1.005e-6 3.005e-6

.PHONY: modes $(addprefix mode-,$(MODES))

modes: $(addprefix mode-,$(MODES))

$(RUN)/mode_%/cells.inc: $(wildcard spice/*.spice) sim/corner_tt.inc build/extracted/bontra_array.spice
	mkdir -p $(@D)
	cp sim/corner_tt.inc $(@D)/corner.inc
	( for leaf in $(filter-out array,$(LEAVES)) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done; \
	  echo ".include $(CURDIR)/build/extracted/bontra_array.spice" ) > $@

$(addprefix mode-,$(MODES)): mode-%: $(RUN)/mode_%/cells.inc
	rm -f $(RUN)/mode_$*/modes.txt
	( for setting in $(MODE_$*); do echo ".param $$setting"; done ) > $(RUN)/mode_$*/mode.inc
	cd $(RUN)/mode_$* && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/modes.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/modes.tcl $(RUN)/mode_$*/modes.txt $(MODE_TIMES_$*) | tee $(RUN)/mode_$*/figures.txt

# ----------------------------------------------------------------------
# Drawn array
# ----------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/bontra_array.gds

# Magic in batch exits 0 after a script error, so the GDS is removed first
# and must exist afterwards.
build/layout/bontra_array.gds: layout/bontra_array.tcl
	@echo "layout: bontra_array from its Magic script"
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/bontra_array.tcl > build/layout/magic.log 2>&1 </dev/null; \
		test -s $@ || { grep -i -A3 error build/layout/magic.log | head -20; exit 1; }

signoff-array: layout
	signoff run -j $(JOBS) signoff/array.toml

# ----------------------------------------------------------------------
# Leaf configurations
# ----------------------------------------------------------------------

.PHONY: signoff-leaves $(addprefix signoff-,$(LEAF_CONFIGS))

# Each sign-off spreads its corners over every core, so the four run one
# after another even under make -j.
.NOTPARALLEL: signoff-leaves
signoff-leaves: $(addprefix signoff-,$(LEAF_CONFIGS))

$(addprefix signoff-,$(LEAF_CONFIGS)): signoff-%:
	signoff run -j $(JOBS) signoff/$*.toml

# The benches of these three simulate the extracted array.
signoff-bias signoff-midscale signoff-driver: build/extracted/bontra_array.spice

# ----------------------------------------------------------------------
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------

CROSSED := $(shell tclsh sim/crossed.tcl runs)

build/extracted/bontra_array.spice: build/layout/bontra_array.gds spice/bontra_array.spice
	signoff extract signoff/array.toml bontra_array

crossed: build/extracted/bontra_array.spice
	$(MAKE) --no-print-directory -j$(JOBS) $(addprefix build/crossed/,$(addsuffix /line.txt,$(CROSSED)))
	tclsh sim/crossed.tcl table $(CROSSED) | tee build/crossed/table.txt

# The logic check simulates bontra_logic alone, in two runs that make
# starts at once, and then checks both records. Its rules are static
# pattern rules, because make would otherwise give its line to the rule
# below without looking for the runs.
LOGIC_INPUTS  := spice/bontra_logic.spice benches/logic_codes.sp sim/crossed.tcl
LOGIC_CROSSED := $(addprefix build/crossed/,$(filter %/logic,$(CROSSED)))

$(addsuffix /run0/status.txt,$(LOGIC_CROSSED)): build/crossed/%/logic/run0/status.txt: $(LOGIC_INPUTS)
	tclsh sim/crossed.tcl sim $*/logic/0

$(addsuffix /run1/status.txt,$(LOGIC_CROSSED)): build/crossed/%/logic/run1/status.txt: $(LOGIC_INPUTS)
	tclsh sim/crossed.tcl sim $*/logic/1

$(addsuffix /line.txt,$(LOGIC_CROSSED)): build/crossed/%/logic/line.txt: build/crossed/%/logic/run0/status.txt build/crossed/%/logic/run1/status.txt meas/logic_codes.tcl
	tclsh sim/crossed.tcl run $*/logic

build/crossed/%/line.txt: $(wildcard spice/*.spice benches/* meas/*.tcl) build/extracted/bontra_array.spice sim/crossed.tcl
	tclsh sim/crossed.tcl run $*

# ----------------------------------------------------------------------
# One bench at one corner, and the main job (cancel at tt)
# ----------------------------------------------------------------------

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

testmode_codes: build/flow/bontra_seq.spice

# The bench's own lines (each run with its corner and time) are shown
# as they are written, since signoff prints only at the end.
main: layout
	@echo "main: cancel bench at tt, the whole IP with the extracted array"
	signoff sim $(CONFIG) cancel --corner tt --out build/main & \
	tail --pid=$$! -n +1 -F build/main/spec/cancel/tt/command.log 2>/dev/null; \
	wait $$!

# Setup and hold of D, recovery of TE, from OpenSTA on the kit's Liberty
input-timing:
	tclsh sim/input_timing.tcl

# Model parameters at tt for the sequencer bench, from the model bench
model-params: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt
	cp build/model_tt/spec/model/tt/bontra_dac.params model/bontra_dac_tt.params

# Test pin with OUT at the tester's ends, 1.65 V +- 0.15 V
testpin-ends:
	signoff sim $(CONFIG) testpin --corner tt,ss_cold,ff_hot --at vout=1.5,1.8 --out build/signoff/testpin_ends
