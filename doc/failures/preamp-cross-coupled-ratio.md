# Preamplifier gain set by a near-latching load

## What failed
The first preamplifier had cross-coupled PMOS loads at 0.82 of its diode loads. Its gain went as 1/(1 - 0.82), so a few percent of load mismatch moved it by tens of percent. In the dispersion bench, sample 1 stored an output offset worth 2048 e- and gave a raw threshold of -288 e-. The output also settled too slowly for the latch.

## Cause
With the cross-coupled part close to the diode, the differential load conductance is the small difference of two large ones. Mismatch changes that difference directly, and the load capacitance of five units a side is driven by almost no conductance.

## Fix
Each load side is now two diode units and one cross-coupled unit of the same pfet_01v8_lvt, W 0.42 L 5, so the ratio is exactly 0.5 and the gain is about 10. The long, narrow load lowers the load gm/Id, which a larger ratio would otherwise have had to supply. The input pair is nfet_01v8_lvt W 4 (two fingers) L 0.5, in weak inversion. The tail is two identical units of 1.5 uA behind identical switches, and RANGE turns the second one on.

| figure (disc_settle, slow range) | tt | ss |
|---|---|---|
| gain, A - B to OP - ON | 10.1 | 10.0 |
| gain in the fast range | 12.1 | 12.0 |

The stored output offset was checked with the kit's mismatch (disc_offset_mm, ss, 30 seeds). The offset has a mean of 22 mV, a sigma of 56 mV and a worst case of 115 mV. The linear range, where the incremental gain stays within 20% of its value at the centre of the transfer, runs from about -185 to +200 mV in every sample, so the worst stored point is still 93 mV inside it. The least incremental gain at a stored point is 9.6.

Note that the incremental gain rises towards the edge of the linear range (about 50 at 0.45 V of output) before the pair runs out of current. This is the cross-coupled part, and it stays finite at a ratio of 0.5.
