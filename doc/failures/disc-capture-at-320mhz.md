# DISC capture at 320 MHz in the slow corner

## Symptom

OpenSTA on the first piaz_tot netlist with the sky130_fd_sc_hd__ss_n40C_1v60 library, STROBE at 3.125 ns with a 50% duty cycle and DISC arriving 1.0 ns after the STROBE rising edge, reported a worst setup slack of -0.74 ns. Two paths failed. DISC reached the last-count flops through a mux2 (0.90 ns), and DISC reached the clock gate enable through an OR and the enable latch (0.94 ns), both within the 0.56 ns left before STROBE falls.

## Cause

DISC settles late near threshold (close to 1 ns at 1 mV of overdrive) and the counter samples it on the falling edge, so every gate between DISC and a capturing element comes out of half a strobe period.

## Fix

DISC now goes straight to one flop (`decision`, sky130_fd_sc_hd__dfrtn_1) clocked by the falling edge of STROBE. The count, the hit tracking and both clock gate enables work on that flop one strobe later, so their paths have a whole strobe period. The count of a hit is complete at the falling edge of the strobe that made the first below decision, which is the strobe that ends a fast burst, so no extra strobe is needed. The last count of a fast burst is stored at the next strobe (the start strobe of the next CLK40 edge), which precedes the CLK40 edge where HIT falls.

## Check

With the same constraints the only remaining setup path is DISC to `decision`, with -0.05 ns at ss_n40C_1v60 and +0.38 ns at ff_n40C_1v95. Hold slack is at least 0.28 ns at ff. DISC must therefore settle within 0.95 ns of the STROBE rising edge at the slow corner when STROBE runs at 320 MHz with a 50% duty cycle. The constraints were written for this check only and are not part of the flow.
