# PIAZ build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all build netlists channel test tcltest signoff pending crossings orbit scurve plots schematic-png clean
all: channel

build: netlists logic logic-icarus layout

netlists: $(XSCHEM_NETLISTS)

# Netlist an xschem leaf cell; xschem comments out its top .subckt, so restore it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

include mk/logic.mk
include mk/layout.mk
include mk/icarus.mk
include mk/flow.mk

# Run the whole channel at typical through one baseline phase and one 10 ke- hit, both ranges at once
channel: build
	signoff sim signoff/demo/piaz.toml demo --corner tt --at range=0,1 -j 2 --out build/demo
	@for log in build/demo/spec/demo/*/post.log; do echo "== $$log"; cat $$log; done

# Run the measurement tests, then every sign-off configuration
test: build tcltest signoff

# The configurations run at once, each into its own log, which is printed when all have ended
signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (log build/logs/signoff-$$name.log)"; \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff-$$name.log; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"
	@cat signoff/pending

# Block benches at the crossings of the ranges, written to doc/crossings.md (outside CI)
crossings: build
	tclsh scripts/crossings.tcl

# Hold of the stored threshold over a whole orbit at the fast corner with a 2 ns step (outside CI)
orbit: build
	signoff sim signoff/piaz.toml hold --corner ff --at step=2n --out build/orbit
	@grep -h -E '^(droop_e|latch_drift_mv|input_drift_mv|cf_mid_drift_mv) = ' build/orbit/spec/hold/*/run.log

# S-curve at typical in the slow range, on transistors with seeded input noise (outside CI)
scurve: netlists layout
	signoff sim signoff/scurve/piaz.toml scurve --corner tt --out build/scurve
	@grep -v -E '^(scurve|calibration)_[a-z0-9_]+: ' build/scurve/spec/scurve/tt/command.log

# Datasheet plots from the last make test, the latch bench and make scurve (outside CI, needs gnuplot)
plots:
	signoff sim signoff/piaz.toml latch -j 2 --out build/datasheet/latch
	tclsh scripts/datasheet_plots.tcl build/signoff/piaz/spec build/signoff/piaz_disc/spec \
		build/datasheet/latch/spec build/scurve/spec doc/plots

# Pictures of the CSA and discriminator schematics for the datasheet (needs xvfb-run)
SCHEMATIC_PICTURES := piaz_csa piaz_preamp piaz_latch piaz_osc
schematic-png:
	@mkdir -p $(HOME)/.xschem doc/plots
	for cell in $(SCHEMATIC_PICTURES); do \
	  rm -f doc/plots/$$cell.png; \
	  xvfb-run -a -s "-screen 0 1920x1200x24" xschem --rcfile $(XSCHEMRC) -q \
	    --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command "xschem zoom_full; xschem print png doc/plots/$$cell.png 2400 1500; exit" xschem/$$cell.sch; \
	  test -s doc/plots/$$cell.png || { echo "schematic-png: xschem wrote no picture of $$cell"; exit 1; }; \
	done

clean:
	rm -rf build
