# ------------------------------------------------------------------------------
# Makefile                 Build and test the Conveil rectifier
# ------------------------------------------------------------------------------

CELLS    := nvc active_diode comparator detector bias level_up level_down
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
LAYOUTS  := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS  := $(wildcard signoff/*.toml)
LIMITS   := $(wildcard signoff/*.limits.toml)
RUNS     := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists rtl layouts extracted tests signoff test harvest convergence crossings clean

all: netlists rtl layouts extracted

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
# xschem comments out the top level's .subckt lines, so they are restored here.
# The project's own symbols (node_channel) sit beside the schematics, so
# xschem/ is added to the symbol search path.

netlists: $(NETLISTS)

$(BUILD)/xschem/detector.spice: xschem/node_channel.sch xschem/node_channel.sym

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	    -o $(abspath $(@D)) -N $*.raw.spice $< > $(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Drawn blocks from their Magic scripts
# ------------------------------------------------------------------------------
# Each script runs in build/layout and writes CELL.gds there.

layouts: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	    > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout $@, see $(@D)/$*.log"; exit 1; }

# ------------------------------------------------------------------------------
# Extracted detector with its diode setting
# ------------------------------------------------------------------------------
# The kit's pd2nw diode model puts a series resistance of about 1e-11 ohm
# behind an internal node. On an electrode that conductance turns the
# solver's rounding into a step-dependent leak of about 6 uS, so every pd2nw
# instance is given rs_int=0, as the kit's own ESD diodes are. The peak
# diodes keep their 11 kohm well resistors in series. Magic's netlist comes
# from signoff with the project's netlist left out (pex empty).

extracted: $(BUILD)/pex/detector.spice

$(BUILD)/pex/detector.spice: $(BUILD)/layout/detector.gds $(BUILD)/xschem/detector.spice
	@mkdir -p $(@D)
	signoff extract signoff/detector.toml detector -D pex= > $(@D)/detector.log 2>&1 \
	    || { cat $(@D)/detector.log; exit 1; }
	sed -E '/ sky130_fd_pr__diode_pd2nw_11v0 /s/$$/ rs_int=0/' $(BUILD)/extracted/detector.spice > $@
	@test "$$(grep -c ' sky130_fd_pr__diode_pd2nw_11v0 .* rs_int=0$$' $@)" -gt 0 \
	    || { echo "no pd2nw diode in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(BUILD)/rtl/sequencer

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Testbench and reset test in Icarus, logs in build/rtl/sim
.PHONY: sequencer_sim

sequencer_sim:
	python3 scripts/sequencer_sim.py --dir $(BUILD)/rtl/sim

# ------------------------------------------------------------------------------
# Sequencer through the OpenROAD flow
# ------------------------------------------------------------------------------
# The flow runs in a new temporary folder, whose name is printed.

.PHONY: sequencer_flow

sequencer_flow:
	python3 scripts/sequencer_flow.py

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

# Studies outside CI, recorded in the design review
convergence: all
	python3 scripts/convergence.py

crossings: all
	python3 scripts/crossings.py

# Model records: the model bench's block decks at tt, then the model alone over
# intermittent vibration, with and without gating
.PHONY: records
records: all
	rm -rf $(BUILD)/records
	signoff sim signoff/conveil.toml model --corner tt --samples 0 --out $(BUILD)/records/run
	python3 -m model.records $(BUILD)/records/run/spec/model/tt/model_parameters.txt $(BUILD)/records

# Datasheet curves and results table from the sign-off runs of a CI clone
# (CLONE, by default this tree) and from the model records
CLONE ?= .
.PHONY: plots
plots:
	python3 scripts/plots.py --root $(CLONE) --records $(BUILD)/records --out doc

clean:
	rm -rf $(BUILD)
