# ----------------------------------------------------------------------
# Makefile: Bontra benches, tests and sign-off
# ----------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/bontra.toml
RUN     := build/run
CORNER  ?= tt
LEAVES  := bias array driver logic midscale testmux
BENCHES := linearity span noise supply headroom testpin settling power cancel
POWERUP_CORNERS := tt ss_cold ff_hot

.PHONY: all test tcl-tests logic-check powerup $(addprefix powerup-,$(POWERUP_CORNERS)) signoff main pending $(BENCHES)

all: test

# ----------------------------------------------------------------------
# Tests: Tcl measurements, transistor checks, whole sign-off
# ----------------------------------------------------------------------

test: tcl-tests
	$(MAKE) --no-print-directory -j3 -Otarget logic-check powerup signoff

tcl-tests:
	tclsh tests/run.tcl

# Run folder with the kit's tt models and every block of the IP
$(RUN)/%/cells.inc: $(wildcard spice/*.spice) sim/corner_tt.inc
	mkdir -p $(@D)
	cp sim/corner_tt.inc $(@D)/corner.inc
	cp spice/bontra_logic.spice $(@D)/
	( for leaf in $(LEAVES) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done ) > $@

logic-check: $(RUN)/logic_codes/cells.inc
	cd $(RUN)/logic_codes && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/logic_codes.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/logic_codes.tcl $(RUN)/logic_codes/logic_codes.txt

powerup: $(addprefix powerup-,$(POWERUP_CORNERS))

# Run folder of one corner for the power-up check
$(RUN)/powerup_%/cells.inc: $(wildcard spice/*.spice) sim/corner_%.inc
	mkdir -p $(@D)
	cp sim/corner_$*.inc $(@D)/corner.inc
	cp spice/bontra_logic.spice $(@D)/
	( for leaf in $(LEAVES) analog top; do echo ".include $(CURDIR)/spice/bontra_$$leaf.spice"; done ) > $@

$(addprefix powerup-,$(POWERUP_CORNERS)): powerup-%: $(RUN)/powerup_%/cells.inc
	cd $(RUN)/powerup_$* && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/powerup.sp > ngspice.log 2>&1 \
		|| { tail -20 ngspice.log; exit 1; }
	tclsh meas/powerup.tcl $(RUN)/powerup_$*/powerup.txt 195 0 3e-6 $*

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------
# One bench at one corner, and the main job (cancel at tt)
# ----------------------------------------------------------------------

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

main:
	signoff sim $(CONFIG) cancel --corner tt
