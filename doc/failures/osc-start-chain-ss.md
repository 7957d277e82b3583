# No start strobe at ss after the delay chain was split over the core

## What failed
On a trial layout with the NMOS of the start delay chain moved to the top row, `signoff sim` of the
fast bench at ss stopped at its first measurement: STROBE never rose after STROBE_EN. A probe run
showed CLKD_N stuck low, because DLY1 and DLY2 no longer swung in the 12.5 ns halves of CLK40.

## Cause
Every inverter of the chain was W 0.42 L 2.5. At ss and -30 C such a PMOS gives a few uA, and with
18 to 19 fF of wiring on DLY1 and DLY2 plus the L 2.5 gates of the next stage each rising edge took
7 to 8 ns. The chain then could not recover inside the low half of CLK40, so CLKD_N never rose and
the start gate never fired. With the devices back in neighbouring rows (about 7 fF each) the
recovery was still near its limit.

## Fix in the trial core
In the trial core, later withdrawn for its threshold (note "Threshold moved by a second layout of the latch rows"), only the three devices that set the width of the start pulse kept L 2.5 (MDL0N, MDL1P, MDL2N). The
recovery devices (MDL0P, MDL1N, MDL2P) were L 0.5, and the delay chain NMOS sat in the row beside its
PMOS. The fast bench at ss then ran (169.9 MHz, ToT 73.0 ns on the trial extraction).
