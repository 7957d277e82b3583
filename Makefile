# PIAZ build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all build netlists channel test tcltest signoff pending clean
all: channel

build: netlists logic

netlists: $(XSCHEM_NETLISTS)

# Netlist an xschem leaf cell; xschem comments out its top .subckt, so restore it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

include mk/logic.mk
include mk/schematics.mk

# Run the whole channel at typical and print HIT and COUNT for 10 ke- in both ranges
channel: build
	signoff sim signoff/piaz.toml channel --corner tt
	@cat build/signoff/piaz.sim.channel/spec/channel/tt/post.log

# Run the measurement tests, then every sign-off configuration
test: build tcltest signoff

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"
	@cat signoff/pending

clean:
	rm -rf build
