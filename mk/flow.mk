# Logic: the stock OpenROAD flow on piaz_seq and piaz_tot
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow
# Synthesise, place and route the logic into build/flow/orfs, then print its slack and violations
flow:
	@mkdir -p build/flow
	tclsh flow/run.tcl build/flow/orfs
