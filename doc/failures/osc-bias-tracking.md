# Loop frequency follows the starving bias weakly

## What failed
The fast-range loop runs at 260 MHz at tt, 172 MHz at ss and 313 MHz at ff, inside 160 to 320 MHz. But a 20% cut of IOSC lowers the frequency by only 7 to 9%, so the starved pair sets about a third of the period instead of at least 70%.

## Cause
In the first version each starved stage had its switch transistor above the starving source. At each edge the output shared its charge with the stack's inner nodes, so part of the fall did not depend on the current, and the stack's swing kicked the IOSC diode node by up to 36 mV. The latch, the strobe driver and the decision flag also take a fixed 1.5 to 2 ns of each period.

## Fix so far
A MOS decoupling capacitor (W/L 4/3) holds the IOSC node, and the decision flag now falls with the strobe instead of after the latch reset. Moving the starving source next to the output removed the charge sharing, but at a mirror ratio of 9 the loop ran at only 97 MHz, so that version was not kept. Reaching 70% needs that stack order with a mirror ratio near 25 and a faster latch and strobe driver, which is open.
