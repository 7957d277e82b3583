# Switches open through the operating point with the logic in Icarus

## What failed
The first fast-range channel deck with its logic in Icarus (d_cosim) decided only twice in its hit
window and counted 0, and the latch's loop stuck with STROBE high. Its latch inputs sat at 0.22 V
instead of the 0.71 V of VCM.

## Cause
The dac_bridge outputs hold 0 through the operating point, before Icarus has seen AZ. AZ_IN and
AZ_LAT were therefore low, so the input and latch-side switches were open and the Caz nodes came
out of the operating point near 0 V. When AZ_LAT closed at 1 ns, the latch side of Caz pulled VCM
down to 0.27 V, and the weak VCM source needed far longer than the baseline phase to recover. The
kit transistor logic never showed it, because its flops resolve into their reset state inside
the operating point.

## Fix
The Icarus wrapper (benches/include/piaz_logic_icarus.v) sends AZ_IN and AZ_LAT inverted and their
bridges map 0 to VDD, so the operating point has the switches closed as the logic's reset leaves
them. The same deck then gave 21 decisions and COUNT 21 at tt, as with the transistor logic.
