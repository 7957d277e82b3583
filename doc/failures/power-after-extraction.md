# Idle power over its limit with the drawn core

## What failed
The power bench gave 38.48 uW at tt with the first extracted piaz_disc in the channel, against at
most 32 uW (whole signoff run, slow range, 40 MHz strobe, no hits). The fast range, printed beside
it, drew 100.6 uW.

## Measurement
benches/blocks/power_breakdown.sp splits the supply by block. With the first extracted core
(tt) it gave bias 5.30, CSA 8.11, piaz_disc 19.86, sequencer 0.53, piaz_tot 1.79 and IREF 1.80 uW,
37.41 uW in all. With the three port wire estimates of piaz_analog, which the bench now carries as
the power bench does, it gives 38.20 uW with piaz_disc at 20.67 uW. A
copy with the schematic leaves of the core on supplies of their own gave 8.36 uW for the core
(preamplifier 2.47, latch 2.83, oscillator 3.07). The 11.5 uW between the two are wiring that
switches at 40 MHz. Each net's share was taken from a copy of the bench that also writes every
node of the core: the extracted capacitance on the net times VDD times its rising swing per cycle.

| net (schematic name) | first core | rising swing a cycle | power | trial core | power |
|---|---|---|---|---|---|
| XP (latch) | 18.5 fF | 1.9 V | 2.49 uW | 13.2 fF | 1.82 uW |
| SLOW_N (oscillator) | 17.2 fF | 1.8 V | 2.28 uW | 5.2 fF | 0.7 uW |
| STROBE | 16.9 fF | 1.9 V | 2.24 uW | 10.3 fF | 1.4 uW |
| DEC (latch) | 10.6 fF | 1.9 V | 1.52 uW | 6.1 fF | 0.8 uW |
| STROBE_B (latch) | 8.8 fF | 1.8 V | 1.37 uW | removed | |
| SETN (latch) | 9.5 fF | 1.8 V | 1.32 uW | 7.3 fF | 1.2 uW |
| XN (latch) | 18.3 fF | 0.3 V | 0.41 uW | 13.5 fF | 0.4 uW |
| DRP, DRN, TAILN (latch) | 4.5, 2.8, 5.3 fF | 1.2, 1.2, 0.4 V | 0.76 uW | 3.9, 2.6, 5.7 fF | 0.8 uW |
| SO_P1 (oscillator) | 1.3 fF | 1.3 V | 0.12 uW | idle | |

CLK40 (about 3 fF in the core) is driven by the clock source of the bench, not by VDD. No
fast-range glue net toggles in the slow range; START_N, CLKF and DLD1 move only by coupling.

## Cause
The rows of the first core put the latch outputs, the decision flag, the strobe driver and the
starved pair in one 10.4 um tall row, the SLOW_N cell two rows away from the driver, and the strobe
inverter of the decision flag on a net of its own, so every net of the strobe path ran 25 to 30 um
of trunk.

## Trial layout
The changes below were drawn and signed off alone, then withdrawn because they moved the threshold
(note "Threshold moved by a second layout of the latch rows"). The first core is in the tree.

- The decision flag takes no STROBE_B term (its gate is NAND(XN, XP)), so the strobe inverter and
  its net are gone.
- The output latch, the decision flag and the first loop stage sit in the latch rows, the driver
  and the delay stages in the two rows above them, and the SLOW_N cell in the cell row right above
  the driver. The starved sources have a row of their own at the top of the core.
- The series pull-up pair of the driver has its BD_N device next to STROBE, so SO_P1 no longer
  follows STROBE in the slow range. MSOP0, the slow-range pull-up, is cut from W 1 to W 0.6.
- The lanes beside the switched nets (XP, XN, SETN, DEC, STROBE, SLOW_N) are kept free and their
  trunks 1.4 um from any other, which removes most of their sidewall coupling.

With the trial core the power bench gave 31.71 uW at tt in the slow range and 125.9 uW in the fast
range (`signoff sim signoff/piaz.toml power --corner tt`, extracted trial core, CSA and bias as the
schematics of the tree at the time of the run). The fast-range figure was not split by block, and
the CSA was being changed at the same time.

## What is left
The row misses again with the first core. The trial met it, 1.7 uW short of the 30 uW aim, and its
switched wiring still cost
about 6.5 uW, most of it on XP (13.2 fF), STROBE (10.3 fF), SETN (7.3 fF), DEC (6.1 fF) and
SLOW_N (5.2 fF). In this routing style every net that has both source-drain and gate terminals in
the two latch rows needs a trunk across about 12 um of rows and channels, which is 5 to 6 fF
before any track. The set inverter output SETN toggles on every idle strobe, and the NAND latch
that would avoid it failed on hysteresis (note "Output latch set directly by XN and XP"). A shorter core would need
the MIM array over the devices or a denser channel pitch.

## Later runs
With the bias and CSA schematics of a later tree, the same second layout gives 32.60 uW at tt
(`signoff sim` of the power bench, extracted second layout). Its shielded version (note "Threshold
moved by a second layout of the latch rows") gives 33.18 uW on the same blocks. Neither meets the
row, so the 0.3 uW margin of the first measurement is gone.
