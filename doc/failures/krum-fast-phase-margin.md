# Krummenacher loop phase margin low in the fast range

## What failed
The stability testbench gives the Krummenacher loop, with its leakage compensation, 43 deg at tt, 45 deg at ss and 35 deg at ff in the fast range (IKRUM 60 nA), against at least 60 deg. The slow range has 65 to 71 deg and the loop through Cf has 68 to 81 deg at every corner. In the fast range a small pulse returns with an undershoot of about 30% of its height (11 mV after 1500 e- at tt), and 10 ke- leaves 41 mV below the baseline.

## Cause
The Krummenacher loop crosses over at 6.4 to 7.0 MHz in the fast range, while the amplifier with Cf closes its own loop at only 12 to 14 MHz, so the amplifier adds about 30 deg of lag at the crossover. The crossover is g/Cf, where g is half the transconductance of one pair device at IKRUM/2. With the pair in weak or moderate inversion, g is tied to the discharge slope IKRUM/2 that the fast ToT needs, so it cannot be lowered without widening the linear range of the pair. The amplifier's loop is set by 4 uA in the input device (about 85 uS), the 125 fF on IN and about 32 fF on CSA_OUT, most of it the next stage.

## Tried
- A long pair (W/L 0.42/8) lowers gm/Id but puts 19 fF on CSA_OUT, so the amplifier slows down more than the Krummenacher loop: 26 deg.
- An asymmetric pair (long device on VREF, short device on CSA_OUT) makes a pole at the tail node: below 0 deg.
- A cross-coupled cancelling pair gave 41 deg with a small device, and more only through its overlap capacitance, which adds to Cf.
- A well-driven pair reaches 67 to 71 deg at tt, but its source and drain junctions are forward biased, the baseline moves to 0.56 to 0.71 V and the fast ToT at 20 mV grows from 76 ns to 150 ns for 10 ke-.
- Input device sizes and a larger compensation capacitor change the margin by 1 to 3 deg.

## Open
The row needs the Krummenacher crossover at about a quarter of the amplifier's loop, which takes either about twice the input current in the fast range or a lower IKRUM in the fast range, and each of those meets another limit (power at 32 uW, ToT at 90 ns). The current design keeps the 4 uA input branch and IKRUM of 60 nA.
