# STROBE clock gate unknown after reset

## Symptom

The first piaz_tot netlist gated the counter clock with the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) on the inverted STROBE. The RTL testbench passed, but the same testbench on the synthesised netlist with the kit's functional models (tests/logic/tb_piaz_logic.sv, `make logic-sim`) showed COUNT unknown in the slow range after the first baseline phase. When the gates returned to the kit cell, a trial netlist with the gate clocked by the plain inverted STROBE gave HIT unknown at 2825 ns, after the fast-range baseline phase (`unknown_after_reset = 2`).

## Cause

The enable latch inside the gate is transparent only while STROBE is high. STROBE is held low from AZ rising until strobing is released, so the latch keeps its power-up state through the whole reset, and the gated clock is unknown when RST_N is released. In silicon the random state does no harm, because no clock edge can come from it, but the logic row needs a netlist with no unknown output bit after reset.

## Fix

The STROBE domain now has one kit clock gate (sky130_fd_sc_hd__dlclkp_4), so that the timing flow sees a clock gate, but its clock is the inverted STROBE ANDed with RST_N (one sky130_fd_sc_hd__nor2b_1). Through the reset the gate's clock is low, its latch is transparent and takes the reset value of its enable. The CLK40 gates need no such clock, since CLK40 runs during reset and their enables are reset values.

Releasing the reset raises the gate clock while STROBE is low. The gate's enable therefore takes DISC only through a copy of RST_N delayed by a sky130_fd_sc_hd__dlygate4sd3_1, so that its latch has closed on a zero before DISC reaches it (see the note on a stale decision at the reset release).

## Check

`make logic-sim` prints `unknown_after_reset = 0` and `failures = 0` on the RTL and on the gate netlists.
