# STROBE clock gate unknown after reset

## Symptom

The first piaz_tot netlist gated the counter clock with the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) on the inverted STROBE. The RTL testbench passed, but the same testbench on the synthesised netlist with the kit's functional models (tests/logic/tb_piaz_logic.sv, `make -f mk/logic.mk logic-sim`) showed COUNT unknown in the slow range after the first baseline phase.

## Cause

The enable latch inside the gate is transparent only while STROBE is high. STROBE is held low from AZ rising until strobing is released, so the latch keeps its power-up state through the whole reset, and the gated clock is unknown when RST_N is released. In silicon the random state does no harm, because no clock edge can come from it, but the logic row needs a netlist with no unknown output bit after reset.

## Fix

Both STROBE gates are now written in RTL as a latch with an asynchronous clear on RST_N followed by an AND with the inverted STROBE. Yosys maps them to sky130_fd_sc_hd__dlrtp_1 and sky130_fd_sc_hd__nor2b_1. The CLK40 gates keep the kit cell, since CLK40 runs during reset and their enables are reset values.

## Check

`make -f mk/logic.mk logic-sim` prints `unknown_after_reset = 0` and `failures = 0` on the RTL and on the gate netlist.
