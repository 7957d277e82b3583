# Logic for the decks that run it in Icarus through d_cosim
PDK_ROOT ?= /opt/pdk
ICARUS_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: logic-icarus
logic-icarus: build/logic/piaz_logic_icarus.vvp

build/logic/piaz_logic_icarus.vvp: benches/include/piaz_logic_icarus.v build/logic/piaz_seq.v build/logic/piaz_tot.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s piaz_logic_icarus -o $@ $< \
		$(ICARUS_KIT_VERILOG)/primitives.v $(ICARUS_KIT_VERILOG)/sky130_fd_sc_hd.v build/logic/piaz_seq.v build/logic/piaz_tot.v
