# Latch energy over its target

## What failed
The latch draws 128 fJ a strobe at tt with a decision that toggles every strobe (92 fJ at ss, 195 fJ at ff), against 50 fJ. In the discriminator at 40 MHz with no hits it draws 2.5 uA (4.5 uW) against 2.5 uW.

## Cause
Most of the charge goes into the pair drains and the regeneration nodes, which swing rail to rail every strobe. The 2.4 um2 low-Vt input pair, needed for the offset and the decision time, forms a large channel charge at each strobe, and the output inverters, the SR latch and the decision flag add their own toggling.

## Fix so far
The pair-drain precharge devices were removed, which saved about 10 fJ. The remaining excess is open. Smaller regeneration devices, a lower swing on the pair drains, or a double-tail latch are the next candidates.

## Trial decision flag
A trial latch (not in the tree, see the note "Threshold moved by a second layout of the latch rows") had no STROBE_B inverter or
series device in its decision flag, and a skewed flag gate (pull-ups W 0.42, pull-downs W 0.84).
The latch bench (benches/blocks/disc_latch.sp on the
schematic latch, with the kit's tt, ss and ff corners and their supply and temperature) gave
88.6 fJ at tt, 59.7 fJ at ss and 142.1 fJ at ff a strobe, against 95.2, 66.0 and 157.7 fJ before,
with the decision at 1 mV in 0.68, 0.89 and 0.61 ns. The energy stayed over 50 fJ.

