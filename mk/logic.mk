# Logic: synthesis to sky130_fd_sc_hd, kit SPICE netlists and the Tcl tests
PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_CELLS := piaz_seq piaz_tot

.PHONY: logic logic-sim test tcltest
.SECONDARY: $(patsubst %,build/logic/%.json,$(LOGIC_CELLS))
logic: $(patsubst %,build/logic/%.spice,$(LOGIC_CELLS))

# Synthesise one module; Yosys writes the netlist as JSON for the pin mapper
build/logic/%.json build/logic/%.v: rtl/%.sv scripts/synth.tcl
	@mkdir -p build/logic
	TOP=$* LIBERTY=$(LOGIC_LIBERTY) OUT=build/logic yosys -q -l build/logic/$*.yosys.log -c scripts/synth.tcl

# Map every instance's pins by name onto the kit's subcircuits
build/logic/%.spice: build/logic/%.json scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $(LOGIC_KIT_SPICE) $@

# Icarus testbench on the RTL and on the synthesised netlists
logic-sim: build/logic/piaz_seq.v build/logic/piaz_tot.v
	iverilog -g2012 -o build/logic/tb_rtl.vvp tests/logic/tb_piaz_logic.sv tests/logic/cells.v rtl/piaz_seq.sv rtl/piaz_tot.sv
	cd build/logic && vvp -n tb_rtl.vvp +vcd=tb_rtl.vcd
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o build/logic/tb_gates.vvp tests/logic/tb_piaz_logic.sv \
		$(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v build/logic/piaz_seq.v build/logic/piaz_tot.v
	cd build/logic && vvp -n tb_gates.vvp +vcd=tb_gates.vcd

# Tcl measurement tests
tcltest:
	tclsh tests/all.tcl

test: tcltest
