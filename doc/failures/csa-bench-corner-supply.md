# Testbench supply overridden by the deck

## What failed
In the stability testbench with the discriminator load, the operating point of the first .ac run printed VDD = 1.8 V at ss and ff, while signoff had set 1.62 V and 1.98 V. The second run, after alterparam and reset, used the corner's supply, so the loop gain was combined from two runs at different supplies.

## Cause
signoff writes `.param vdd` for the corner ahead of the deck, and the deck kept its own `.param vdd=1.8`. With the sensor subcircuit included first (it has .param lines of its own), ngspice used the deck's later value until the first reset re-read the parameters. The first-cut stability deck, without the sensor include, happened to get the corner's value.

## Fix
The stability, noise and start-up testbenches no longer define vdd, so the corner's value is the only one. The noise testbench prints the supply of its transient as supply_v. Every other testbench that defines vdd and runs an analysis before its first reset (channel, channel_fast, power) should be checked the same way. The fast and threshold testbenches reset before every analysis, and the fast testbench at ss was seen to run at 1.62 V.
