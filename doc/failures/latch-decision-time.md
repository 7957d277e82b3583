# Latch decision slow at 1 mV

## What failed
The first latch with a regular-Vt input pair (W/L 2/1.2) and regular-Vt PMOS cross-coupled devices decided a 1 mV input in 2.3 ns at tt, against 1 ns.

## Cause
With the inputs at VCM (0.75 V) the regular-Vt pair has only about 0.15 V of overdrive, so it discharges the pair drains slowly. The PMOS cross-coupled pair, with a threshold near 1 V, joins the regeneration late.

## Fix
The input pair is nfet_01v8_lvt, W/L 3/0.8 (2.4 um2 each), and the PMOS cross-coupled pair is pfet_01v8_lvt at L 0.35 um. The decision at 1 mV now takes 0.79 ns at tt, 0.68 ns at ff and 1.04 ns at ss, so ss is still slightly over 1 ns.
