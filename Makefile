# ------------------------------------------------------------------------------
# Makefile                 Build and test the Conveil rectifier
# ------------------------------------------------------------------------------

CELLS    := nvc active_diode comparator detector bias level_up level_down
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)
RUNS     := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists rtl tests signoff test harvest clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
# xschem comments out the top level's .subckt lines, so they are restored here.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $*.raw.spice $< > $(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/sequencer

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

tests: all
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(RUNS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: tests signoff
	@echo "pending items:"; cat signoff/pending

harvest: all
	signoff sim signoff/conveil.toml harvest --corner tt --at vdd=3.3 --samples 0

clean:
	rm -rf $(BUILD)
