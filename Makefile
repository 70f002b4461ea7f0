# ----------------------------------------------------------------------
# Makefile: Bontra benches, tests and sign-off
# ----------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/bontra.toml
RUN     := build/run
CORNER  ?= tt
LEAVES  := bias array driver logic midscale testmux
BENCHES := linearity span noise testpin settling power cancel

.PHONY: all test tcl-tests logic-check powerup signoff main pending testpin-ends $(BENCHES)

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
		|| { tail -20 $(RUN)/logic_codes/ngspice.log; exit 1; }
	tclsh meas/logic_codes.tcl $(RUN)/logic_codes/logic_codes.txt

powerup: $(RUN)/powerup/cells.inc
	cd $(RUN)/powerup && SPICE_USERINIT_DIR=$(CURDIR)/sim ngspice -b $(CURDIR)/benches/powerup.sp > ngspice.log 2>&1 \
		|| { tail -20 $(RUN)/powerup/ngspice.log; exit 1; }
	tclsh meas/powerup.tcl $(RUN)/powerup/powerup.txt 195 0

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

# Test pin with OUT at the tester's ends, 1.65 V +- 0.15 V
testpin-ends:
	signoff sim $(CONFIG) testpin --corner tt,ss_cold,ff_hot --at vout=1.5,1.8 --out build/signoff/testpin_ends
