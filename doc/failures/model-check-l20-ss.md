# Model check fails for W 0.42 um, L 20 um at ss

## What failed
The start-up testbench at ss stopped with a BSIM4 fatal error (Pclm not positive) in the VCM and VCN diodes.

## Cause
The kit's ss parameters give a negative Pclm for nfet_01v8 and pfet_01v8 at W 0.42 um and L 20 um. The same sizes pass at tt and ff, and pfet_01v8_lvt at that size passes at ss.

## Fix
The VCM, VCN and VCP generator devices use L 16 um. No device of those two models is drawn at W 0.42 um with L 20 um.
