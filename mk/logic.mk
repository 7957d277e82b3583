# Logic: synthesis to sky130_fd_sc_hd, kit SPICE netlists and the Tcl tests
PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_CELLS := piaz_seq piaz_tot
LOGIC_TB := tests/logic/tb_piaz_logic.sv

# The testbench checks the sequence and the watchdog against the values in the RTL
LOGIC_SETTLE := $(shell sed -n 's/^ *localparam int SETTLE_CYCLES = \([0-9][0-9]*\);.*/\1/p' rtl/piaz_seq.sv)
LOGIC_WATCH := $(shell sed -n 's/^ *localparam int WATCH_CYCLES = \([0-9][0-9]*\);.*/\1/p' rtl/piaz_tot.sv)
LOGIC_TB_PARAMS = -Ptb_piaz_logic.SETTLE_CYCLES=$(LOGIC_SETTLE) -Ptb_piaz_logic.WATCH_CYCLES=$(LOGIC_WATCH)

.PHONY: logic logic-sim logic-bench test tcltest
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
# Pass +vcd=FILE to vvp for waveforms. The RTL also runs with the shortest and
# longest settling wait that the sequencer's step counter holds.
logic-sim: build/logic/piaz_seq.v build/logic/piaz_tot.v
	@test -n "$(LOGIC_SETTLE)" || { echo "logic-sim: no SETTLE_CYCLES in rtl/piaz_seq.sv"; exit 1; }
	@test -n "$(LOGIC_WATCH)" || { echo "logic-sim: no WATCH_CYCLES in rtl/piaz_tot.sv"; exit 1; }
	@echo "== logic testbench on the RTL"
	iverilog -g2012 $(LOGIC_TB_PARAMS) -o build/logic/tb_rtl.vvp $(LOGIC_TB) tests/logic/cells.v rtl/piaz_seq.sv rtl/piaz_tot.sv
	cd build/logic && vvp -n tb_rtl.vvp
	@echo "== logic testbench on the gate netlists"
	iverilog -g2012 $(LOGIC_TB_PARAMS) -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o build/logic/tb_gates.vvp $(LOGIC_TB) \
		$(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v build/logic/piaz_seq.v build/logic/piaz_tot.v
	cd build/logic && vvp -n tb_gates.vvp
	@for settle in 1 8; do \
	  echo "== logic testbench on the RTL with SETTLE_CYCLES = $$settle"; \
	  mkdir -p build/logic/settle_$$settle; \
	  sed 's/^\( *localparam int SETTLE_CYCLES = \)[0-9][0-9]*;/\1'$$settle';/' rtl/piaz_seq.sv > build/logic/settle_$$settle/piaz_seq.sv; \
	  grep -q "SETTLE_CYCLES = $$settle;" build/logic/settle_$$settle/piaz_seq.sv || exit 1; \
	  iverilog -g2012 -Ptb_piaz_logic.SETTLE_CYCLES=$$settle -Ptb_piaz_logic.WATCH_CYCLES=$(LOGIC_WATCH) \
	    -o build/logic/settle_$$settle/tb.vvp $(LOGIC_TB) tests/logic/cells.v build/logic/settle_$$settle/piaz_seq.sv rtl/piaz_tot.sv || exit 1; \
	  (cd build/logic/settle_$$settle && vvp -n tb.vvp > tb.log); status=$$?; \
	  grep -v "^ok" build/logic/settle_$$settle/tb.log; \
	  [ $$status = 0 ] || exit 1; \
	done

# Sign-off logic bench around the channel model, on the RTL and on the gate netlists
logic-bench: build/logic/piaz_seq.v build/logic/piaz_tot.v
	tclsh tests/logic/logic_bench.tcl

# Tcl measurement tests
tcltest:
	tclsh tests/all.tcl

test: tcltest logic-sim
