# PIAZ datasheet

PIAZ is one readout channel for a hybrid pixel detector in SKY130 (sky130A, 1.8 V devices). It
integrates the charge of a 100 fF sensor in a charge-sensitive amplifier (CSA) with Krummenacher
feedback and measures the time over threshold (ToT) of the CSA pulse as a 6-bit count. A clocked
regenerative latch compares the auto-zeroed preamplifier output with the threshold. In the slow
range the 40 MHz bunch clock strobes the latch, so one count is 25 ns. In the fast range the latch
runs as its own oscillator while the signal is above threshold, so one count is one loop period, 3.3
to 6.1 ns over the corners. The threshold is a capacitor ratio times the VTH pin, and the discriminator offset
is stored on MIM capacitors during a baseline phase once an orbit, so the channel has no trim DAC.

```
 sensor 100 fF --+-- IN --> piaz_csa --> CSA_OUT --> piaz_disc ------------- DISC, STROBE --> piaz_tot --> HIT, COUNT[5:0]
 piaz_inj -------+             ^ IKRUM 15/60 nA       (preamp --> latch <--> osc loop)               ^
 (INJ, VCAL_HI, VCAL_LO)       |                        ^ VTH       ^ switch phases, strobe enable   | reset
                          piaz_bias <-- IREF, RANGE     |           +----------- piaz_seq <-- AZ, CLK40
```

## Pins

| pin | type | level | timing and use |
|---|---|---|---|
| IN | analog in | set by the CSA's input device | sensor bump: 100 fF, leakage up to 5 nA drawn from the node |
| VDD, VSS | supply | 1.62 to 1.98 V | -30 to 60 C |
| IREF | analog in | 1 uA into the pin | from a source at VDD; every bias current is a copy of it |
| VTH | analog in | 0.105 V for 1500 e- at typical | ground-referred, held at one voltage over the corners |
| VCAL_HI, VCAL_LO | analog in | 0 to VDD | calibration step through Cinj, one 2 x 2 um cap_mim_m3_1 cell (8 fF of area capacitance plus its perimeter, following the capacitor corner), so 20 mV of VCAL_HI minus VCAL_LO injects more than 1 ke- at typical. Calibrate it against a known charge. |
| INJ | digital in | CMOS, VDD | rising edge steps Cinj down and injects electrons |
| CLK40 | digital in | CMOS, VDD | 40 MHz, 50% duty cycle |
| AZ | digital in | CMOS, VDD | baseline phase, asynchronous to CLK40, high for at least 250 ns once an orbit |
| RANGE | digital in | CMOS, VDD | 0 slow range (IKRUM 15 nA, strobed by CLK40), 1 fast range (IKRUM 60 nA, local oscillator); changed only outside data taking |
| HIT | digital out | CMOS, VDD | CLK40-aligned hit flag, high at least one CLK40 period a hit |
| COUNT[5:0] | digital out | CMOS, VDD | above decisions of the last hit, saturating at 63, loaded where HIT falls |
| DISC, STROBE | test out | CMOS, VDD | latch decision and strobe; the counter's inputs load them with 3.1 and 1.6 fF, so probe them lightly |

## Operation

### A hit

The sensor collects electrons, so CSA_OUT rises from its 0.4 V baseline and the Krummenacher pair
discharges the feedback capacitor at IKRUM/2, which makes the ToT nearly proportional to the
charge. The preamplifier's output is sampled by the latch at every strobe.

In the slow range STROBE follows CLK40, and each above decision adds one count. HIT rises at the
second CLK40 edge after the strobe of the first above decision and falls at the second edge after
the strobe of the first below decision. In the fast range a CLK40 edge fires a start pulse, and
each above decision returns through a current-starved inverter pair as the next strobe, until a
below decision ends the burst. CLK40 starts are blocked while a burst runs. HIT rises at the first
CLK40 edge after the start pulse of the first above decision (the second edge if that decision
ended after the start pulse fell) and falls at the edge after the start pulse that follows the
burst.

After a large hit the CSA baseline undershoots while the Krummenacher loop recovers, so the
threshold stands higher for a few microseconds. At ss a 2000 e- hit 1 us after a 20 ke- hit is not
detected (a run by hand of the whole channel on the kit's transistor logic, not kept as a bench).

COUNT is loaded where HIT falls. It is valid from 2 ns after that CLK40 edge for at least one CLK40
period, and stays until the next load or until the logic reset of the next baseline phase. Sample
COUNT on the CLK40 edge after HIT falls.

### Baseline phase

Raise AZ for at least 250 ns once an orbit, in the abort gap. The stored offset and threshold hold
for the whole orbit (89.1 us), so AZ must fall at least 2 us before the first possible hit. AZ
acts only through its synchronised edge, the second CLK40 edge that sees AZ high, and then in a
fixed order:

1. No new strobe starts after the next falling CLK40 edge. A running fast burst ends on its own.
2. A hit whose below decision was taken by then loads its count.
3. The logic is reset. A hit still running is dropped: HIT falls and COUNT reads 0.
4. The switches close, and the preamplifier and latch inputs are reset.

When AZ falls, the input switches open two CLK40 edges later, the latch-side switches four edges
after that, the threshold steps one edge later, and strobing and the logic are released four edges
after the threshold step, once it has settled at the latch input.

After power-up the sequencer can hold the switches open, and the storage nodes then lie far below
VCM. The first baseline phases do not restore them. From that state a 10 ke- hit was not detected
after one or two baseline phases of 300 ns at tt and ss (runs by hand of the analog chain, not kept
as benches). After power-up, repeat the baseline phase until an injection just above the
threshold gives a hit, and only then take data. A large injection gives a hit too early. At ss an
injection of 200 mV gave a hit after the third baseline phase of 300 ns, and 1000 e- was then
detected and 2000 e- missed until the sixth (a run by hand of the same kind).

### Range

RANGE may change only outside data taking, and one whole orbit must pass between a change and the
next baseline phase.

## Design

### Signal path

The sensor collects electrons, so the CSA output rises from a baseline near 0.4 V. The CSA is a
single-ended folded cascode with an NMOS input device and a feedback capacitor Cf of two MIM unit
cells in series (about 4.2 fF with the middle node's parasitics). The input branch carries about
4 uA in the slow range, and RANGE switches in 55 more source units for about 28 uA in the fast
range. A low-Vt output cascode keeps the fold node's current sources out of triode. A Krummenacher
pair discharges Cf at IKRUM/2 and compensates up to 5 nA of sensor leakage. IKRUM is 15 nA in the
slow range and 60 nA in the fast range, switched inside piaz_csa together with the compensation
mirror, so a range change leaves the loop balanced. In the slow range a second MOS capacitor on the
compensation node is switched in, so that a large hit moves the compensated baseline less.

The preamplifier couples CSA_OUT through CAC (four unit cells) into a differential pair loaded by
identical long-channel PMOS units, two diode-connected and one cross-coupled a side, so that the
cross-coupled share is exactly half and the gain is about 10. RANGE adds a second tail unit in the
fast range, and piaz_bias triples IPRE there, so the tail carries six times its slow-range 1.5 uA.
A 10 ke- hit swings the preamplifier output by about 0.6 V, and the tail current sets how fast it
comes back, which is most of the fast-range ToT after the CSA has returned. Its reference input
carries a matching dummy CAC, and the threshold capacitor Cth (one unit cell) steps its bottom
plate from VSS to VTH after auto-zero. The output offset is stored on
Caz (five unit cells a side). Cf, Cth, CAC and Cinj are built from one 2 x 2 um cap_mim_m3_1 cell,
so their ratios hold over the capacitor corners.

The latch is a StrongARM stage with an SR output latch that holds DISC while STROBE is low. In the
slow range STROBE follows CLK40. In the fast range a CLK40 edge fires a start pulse and sets busy,
each above decision returns through a current-starved inverter pair as the next strobe, and a below
decision clears busy. CLK40 starts are blocked while busy. The oscillator's glue logic is kit
standard cells, while the starved pair, the strobe driver and the start one-shot's delay chain are
custom transistors.

### Logic

piaz_seq turns AZ into the switch phases in its own gated flops, which AZ itself reopens, so no
flop runs on a free clock. piaz_tot takes each decision on the next rise of STROBE, after the latch
has held it through the whole low phase, so a decision that ends after the fall of a fixed-width
strobe is still counted exactly once. It counts above decisions through one kit clock gate and
saturates at 63. HIT is raised in the CLK40 domain, COUNT is loaded into an output register where
HIT falls, and a watchdog pulses BUSY_CLR when the oscillator's busy flag stays set with no strobe.
The threshold step settles to within 2% at the latch input in 84 ns at tt
(benches/blocks/disc_settle.sp), inside the four CLK40 periods before strobing is released.
doc/logic.md gives the edge tables.

### Threshold setting

The threshold is VTH times the Cth to CAC ratio at the preamplifier input, referred to the input
through the CSA gain and the shaping at the strobe. On the extracted core the pin is set to 0.105 V
for 1500 e- at typical, and held at that voltage at every corner. In the fast range the idle latch
decides only in the start pulse of each rising CLK40 edge, so the threshold depends on when the
charge arrives in the CLK40 cycle. At ss and ff, 2000 e- arriving 12.5 to 21.9 ns after a rising
CLK40 edge is not detected in the fast range (runs by hand of the analog chain with the core
extracted, arrivals 3.1 ns apart, not kept as benches). Set the CLK40 phase so that in-time charge
arrives less than 12.5 ns after a rising edge. The wiring of the drawn core loads the preamplifier,
so the threshold is not proportional to VTH. The latch inputs are shielded so that every net that
switches during a decision couples to LATP and LATN within 0.03 fF of each other. An earlier core
without the shields needed only 0.055 V, because its unequal couplings lowered the threshold, so the
pin must be set again whenever the latch rows are redrawn.

## Key parameters

Conditions: 100 fF sensor, the VTH pin at 0.105 V, IREF 1 uA. The corners are those of the
sign-off: tt (typical devices, 1.8 V, 27 C), ss (slow devices, 1.62 V, -30 C, resistors and MIM
capacitors high) and ff (fast devices, 1.98 V, 60 C, resistors and MIM capacitors low). Each figure names its source:
**X** is the transistor-level channel with the discriminator core extracted from its layout
(capacitance only) and the other blocks as schematics, **S** a block schematic alone, **M** the
real-number model with its parameters taken from block runs at the same corner. Unless a row says
otherwise, the figures come from `.ci/run` of commit 3937883 (see README), each from the bench
named in brackets.

| parameter | conditions | min | typ | max | unit | limit | source (bench) |
|---|---|---|---|---|---|---|---|
| threshold after auto-zero | slow range only, for the fast range see Threshold setting | 1297 | 1516 | 1641 | e- | 2000 e- detected, 1000 e- not | X (threshold) |
| threshold before auto-zero | tt, mean of 30 mismatch samples, stored offset added back | | 1544 | | e- | | X (dispersion) |
| threshold dispersion after auto-zero | tt, sigma of 30 samples | | 85.7 | | e- | at most 150 | X (dispersion) |
| threshold dispersion before auto-zero | tt, sigma of the same samples | | 610 | | e- | | X (dispersion) |
| ENC, slow range | estimate: .noise plus sampled terms | 167.5 | 182.8 | 194.5 | e- rms | at most 220 | X (noise) |
| ENC before auto-zero, slow range | .noise alone | 111.8 | 124.3 | 133.8 | e- rms | | X (noise) |
| ENC, fast range | estimate | 191.4 | 205.4 | 217.8 | e- rms | | X (noise) |
| S-curve threshold and noise | tt, slow range, seeded noise sized from the ENC estimate | | 1468 +- 15, 162 +- 14 | | e- | | X (scurve, outside CI) |
| ToT, fast range, 10 ke- | charge in time, longest over the arrival sweep | 78.69 | 86.47 | 86.47 | ns | at most 90 | X (fast) |
| loop frequency, 10 ke- | fast range | 164.3 | 282.5 | 306.8 | MHz | 160 to 320 | X (fast, piaz_disc alone) |
| COUNT for 10 ke-, slow range | | 11 | 11 | 12 | counts | | X (channel) |
| COUNT for 10 ke-, fast range | | 11 | 21 | 23 | counts | | X (channel_fast) |
| ToT INL, slow range, 3 to 20 ke- | best-fit line | 0.519 | 0.965 | 1.006 | counts | at most 1 (stretch) | M (model) |
| ToT INL, fast range, 3 to 20 ke- | best-fit line | 0.525 | 0.795 | 0.795 | counts | at most 1 (stretch) | M (model) |
| model against transistors, fast-range COUNT for 10 ke- | | 0 | 1 | 1 | counts | at most 2 | M and X (model) |
| threshold shift with 5 nA leakage | bisection step 3.9 e- | 23.4 | 89.8 | 89.8 | e- | at most 100 (stretch) | X (leakage) |
| supply power, no hits | tt, slow range, 40 MHz | | 33.39 | | uW | at most 32 | X (power, logic as kit transistors) |
| supply power, no hits | tt, fast range | | 142.5 | | uW | | X (power) |
| CSA phase margin | | 80.1 | 80.1 | 82.0 | deg | at least 60 | X (stability) |
| Krummenacher loop phase margin | | 64.0 | 67.9 | 71.9 | deg | at least 60 | X (stability) |
| start-up to a settled baseline | | 50.0 | 56.7 | 65.6 | us | at most 80 | X (startup) |
| threshold droop over one orbit | ff | | | 1.4 | e- | at most 50 (the project's) | X (hold) |
| CSA gain | fast range, 10 ke- | 28.6 | 34.85 | 41.22 | uV/e- | | S (model) |
| CSA discharge slope, fast range | | 4.69 | 5.90 | 7.26 | mV/ns | | S (model) |
| residual offset after auto-zero | at the latch input | -1.56 | -0.92 | -0.58 | mV | | X (model) |
| latch decision time | 1 mV at the latch input | 0.83 | 0.83 | 1.02 | ns | | S (latch, outside CI) |
| piaz_disc size | drawn core | | 39.8 x 117.3 | | um | | layout |

Not every limit is met. Supply power at tt is 33.39 uW against at most 32 uW, mostly the switched
wiring of the drawn core. The model's slow-range INL is 1.006 counts at ff against the stretch
limit of 1 count. At ss no arrival of a 4 ke- charge brings a fast-range start-pulse decision within
0.5 ns of the start pulse's fall, so the counter is shown to agree with the latch at that instant
at tt and ff only (race bench). At one crossing of the ranges outside the sign-off corners (ss
devices, 1.62 V, -30 C, resistors and capacitors low) the loop ran at 156 MHz against at least
160 MHz. The drawn core measures 39.8 x 117.3 um, longer than the 50 um pixel pitch. Each of these
stands in `signoff/pending` with its best figure and reason.

## Noise and the S-curve

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the ENC is
an estimate, built from the terms of the auto-zero cycle. Caz freezes a sample of the
preamplifier's output noise when the latch-side switches open, and a hit is decided at least
1.9 us later, so the latch sees the .noise spectrum at its input twice in power. The kT/C of the
Caz switches adds to it. The CSA noise that CAC stores when the input switches open, and their
kT/C, are stored again on Caz and mostly cancel, because the input switches open first. The part
r that is left (0.41 at tt in the slow range) is measured in the noise bench with a step on the
preamplifier input. Every term is divided by the signal per electron at the latch input at the foot
of a STROBE rise, which is what the latch sees. The figure before auto-zero in the key parameters is
the .noise term alone.

| term at tt, slow range (noise bench) | e- rms |
|---|---|
| .noise at the latch input, at the decision | 124.3 |
| the same, frozen on Caz | 124.3 |
| kT/C of Caz | 5.3 |
| CSA noise stored on CAC and input kT/C, times r = 0.408 | 49.7 |
| estimate | 182.8 |

The transistor S-curve checks the estimate. `make scurve` adds a seeded white current at the
sensor node, sized so that the estimate's method gives the noise bench's 182.8 e- for it, and runs
40 baseline phases and hits at each of nine charges from 1100 to 1900 e- in the slow range at tt,
one seed a run. The error-function fit by maximum likelihood gave a threshold of 1468 +- 15 e-,
against 1516 e- from the threshold bench's bisection, and a noise of 162 +- 14 e-, against the
estimate of 182.8 e- (ratio 0.88 +- 0.08). The noise at the latch input at the deciding strobe,
measured over the same runs, was 182.7 +- 6.8 e-, so the estimate's terms hold. The fitted width
is narrower because a hit near threshold can be taken at any of two or three strobes, whose noise
is 0.96 correlated, and that also lowers the fitted threshold by about 20 e-. The run took 2214 CPU
seconds on four cores, on the tree of commit 3937883. Before the noise bench read its signal at the
strobe, its estimate was 142.8 e- at tt, and the same S-curve fitted 195.5 +- 16.5 e- against it
(doc/failures/enc-estimate-at-strobe.md).

At the crossings of the ranges outside the sign-off corners (doc/crossings.md) the corrected noise
bench, run by hand with `signoff sim signoff/crossings/piaz.toml noise` on the same tree, gave
these figures, all within the limit of 220 e-:

| crossing | devices | supply | temperature | resistors and capacitors | ENC estimate |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 60 C | high | 198.8 e- |
| ss_cold_high | ss | 1.98 V | -30 C | high | 163.5 e- |
| ff_hot_low | ff | 1.62 V | 60 C | low | 192.5 e- |
| ff_passives_high | ff | 1.98 V | 60 C | high | 210.8 e- |
| ss_passives_low | ss | 1.62 V | -30 C | low | 152.0 e- |

The ENC figures in doc/crossings.md itself are from the estimate before that correction.

![S-curve at tt](plots/scurve.png)

## Plots

The plots are written by `scripts/datasheet_plots.tcl` (`make plots`) from the run folders that
`make test` leaves in `build/signoff/`, from `signoff sim` of the latch bench at tt, ss and ff, and
from the run folder of `make scurve`.

![COUNT against charge](plots/tot_count.png)

COUNT against input charge at tt. The lines are the model's sweep from 3 to 20 ke-, and the points
are the transistor channel decks (channel, channel_fast and channel_fast_edge).

![loop frequency](plots/oscillator_frequency.png)

The fast-range loop frequency with 10 ke- on the extracted core, one point for each charge arrival
of the fast bench.

![threshold dispersion](plots/threshold_dispersion.png)

Thresholds of the 30 fixed-seed mismatch samples at tt after auto-zero.

![latch decision time](plots/latch_decision.png)

Decision time of the latch schematic from STROBE rising to its decision flag, against the
difference at its inputs. At ss the 0.1 mV point decided the wrong way and is left out of the plot, so the latch
schematic has a systematic offset between 0.1 and 0.3 mV there. The figures are from `signoff sim`
of benches/latch.sp, which `make plots` runs:

| latch input | tt | ss | ff |
|---|---|---|---|
| 0.1 mV | 1.00 ns | wrong way | 1.42 ns |
| 1 mV | 0.83 ns | 0.83 ns | 1.02 ns |
| 10 mV | 0.69 ns | 0.66 ns | 0.76 ns |

Inside the drawn core the latch decides about five times more slowly (3.48 ns at 45 mV at tt, from
the model bench's oscillator run). This bench does not show it, and the cause is not found yet. Near the end of a fast burst the latch input approaches balance, and
the decision time there sets how far a loop strobe can stretch, so it sets the margin of the
fast-range ToT.

## Schematics and layout

The CSA and the three cells of the discriminator core as drawn in xschem (exported by `make
schematic-png`):

![piaz_csa](plots/piaz_csa.png)

![piaz_preamp](plots/piaz_preamp.png)

![piaz_latch](plots/piaz_latch.png)

![piaz_osc](plots/piaz_osc.png)

The drawn discriminator core, written by scripts/layout_png.py (`make layout-png`):

![layout of piaz_disc](piaz_disc_layout.png)
