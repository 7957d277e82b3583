# PIAZ

PIAZ is a hybrid-pixel readout channel for the readout chip of a silicon pixel tracker, designed in
SKY130 (sky130A, 1.8 V devices). It converts the charge of a 100 fF sensor into a 6-bit
time-over-threshold (ToT) count in two ranges. In the slow range a clocked regenerative latch is
strobed by the 40 MHz bunch clock. In the fast range the same latch runs as its own local
oscillator while the signal is above threshold, so the count has a finer unit. The discriminator
offset is stored on MIM capacitors during a baseline phase once an orbit, and there is no threshold
trim DAC.

```
 sensor 100 fF --+-- IN --> piaz_csa --> CSA_OUT --> piaz_disc ------------- DISC, STROBE --> piaz_tot --> HIT, COUNT[5:0]
 piaz_inj -------+             ^ IKRUM 15/60 nA       (preamp --> latch <--> osc loop)               ^
 (INJ, VCAL_HI, VCAL_LO)       |                        ^ VTH       ^ switch phases, strobe enable   | reset
                          piaz_bias <-- IREF, RANGE     |           +----------- piaz_seq <-- AZ, CLK40
```

## Results

Every figure below comes from transistors unless it names the model: the drawn piaz_disc extracted
from its layout (capacitance only), piaz_csa, piaz_bias and piaz_inj as xschem schematics with
junction areas and estimated internal wire loads, and the logic as the kit's transistor netlists in
the power bench and the race bench's channel runs and in Icarus through d_cosim in the other channel
decks.
The figures are from the `.ci/run` of commit 7d72d92 on a clean clone pinned to two cores (see
Commands), which ran every bench of `signoff/piaz.toml` at tt, ss and ff. Rows that the
configuration judges at one corner give that figure. Each row names its bench in `benches/`. Rows
marked as the project's are not in the specification's locked limits.

| row (bench) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| detect_2000e_typical, detect_2000e (threshold) | at least 1 hit | 1 | 1 | 1 | met |
| reject_1000e_typical, reject_1000e (threshold) | at most 0 hits | 0 | 0 | 0 | met |
| function_typical, function (channel, slow range) | pass | pass | pass | pass | met |
| function_fast_typical, function_fast (channel_fast, 10 ke-), project's | pass | pass | pass | pass | met |
| function_fast_short (race, 4 ke- aimed at the fall of its start pulse, every channel run on transistor logic), project's | pass | pass | pass | pass | met |
| race_at_fall (race), distance of that decision from the pulse's fall, project's | at most 0.5 ns | 0.077 | 6.95 | 0.073 | unmet at ss, pending |
| function_fast_edge (channel_fast_edge, 3 and 20 ke-), project's | pass | pass | pass | pass | met |
| enc (noise), estimate from .noise plus sampled terms | at most 220 e- rms | 142.8 | 130.6 | 161.1 | met |
| dispersion (dispersion), sigma of 30 samples at tt | at most 150 e- | 90.0 | | | met |
| tot_fast (fast), charge in time | at most 90 ns | 86.47 | 78.69 | 85.55 | met |
| osc_frequency (fast) | 160 to 320 MHz | 282.5 | 164.3 | 306.8 | met |
| power (power) | at most 32 uW | 33.39 | | | unmet, pending |
| csa_stability (stability) | at least 60 deg | 80.1 | 81.1 | 82.0 | met |
| krummenacher_stability (stability) | at least 60 deg | 67.9 | 71.9 | 64.1 | met |
| startup (startup) | at most 80 us | 56.7 | 65.6 | 50.0 | met |
| model_agreement (model), fast-range count for 10 ke-, model against transistors | at most 2 counts | 1 (18, 17) | 0 (9, 9) | 1 (20, 19) | met |
| logic_bench (logic), self-checking bench around the model | 0 failures | 0 | | | met |
| logic_reset (logic), unknown outputs after reset, RTL and gates | 0 | 0 | | | met |
| flow_setup, flow_hold (flow), worst of the kit's slow and fast corners, 5% derate | at least 0 ns | 0.301, 0.205 | | | met |
| flow_routing (flow) | 0 violations | 0 | | | met |
| leakage_shift (leakage), stretch, bisection step 3.9 e- | at most 100 e- | 89.8 | 54.7 | 23.4 | met |
| inl_slow (model), stretch, best-fit line, 3 to 20 ke- | at most 1 count | 0.965 | 0.519 | 1.006 | unmet at ff |
| inl_fast (model), stretch, best-fit line, 3 to 20 ke- | at most 1 count | 0.795 | 0.525 | 0.560 | met |
| hold (hold), over one orbit, project's, judged at ff | at most 50 e- | | | 1.4 | met |
| late_hit_shift (late_hit), project's | at most 50 e- | 27.7 | 31.9 | 21.6 | met |
| late_hit_false_hits (late_hit), project's | 0 | 0 | 0 | 0 | met |
| range_drift (range), project's | at most 40 e- | 11.7 | 20.2 | 5.3 | met |
| range_false_hits (range), project's | 0 runs | 0 | 0 | 0 | met |

The fast-range ToT came under its limit at ff when the counter's inputs became lighter (DISC
3.1 fF and STROBE 1.6 fF against 4.4 and 2.4 fF), which removed the one stretched loop strobe of
the worst arrival. Its margin at ff rests on that load (doc/design_review.rst, E6). The INL of the
model is the largest distance of a count from the least-squares line of count on charge.

The drawn core alone (`signoff/piaz_disc.toml`) is DRC-clean in the kit's KLayout deck and in
Magic's full rules, matches its schematic in netgen (163 devices, 17 ports), holds 475 fF of
extracted wiring and measures 39.8 x 117.3 um (4707 um2 by signoff's area figure). Its planted layout fault is caught by
LVS. The planted faults of `signoff/piaz.toml` are caught too: the single Cf unit by the
detect_2000e row, the IOSC unit drawn twice as long in piaz_bias (which moves the model's extracted
oscillator frequency at tt from 295.2 to 247.8 MHz) by the osc_frequency row, and the counter that
wraps past 63 by the logic bench. The picture
below is written by scripts/layout_png.py (`make layout-png`) from the GDS that `make layout` builds.

![layout of piaz_disc](doc/piaz_disc_layout.png)

Figures printed beside the rows by the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| threshold with VTH at 0.105 V (threshold bench) | 1516 e- | 1641 e- | 1297 e- |
| threshold before compensation, mean and sigma of 30 samples (dispersion bench, stored offset added back) | 1538 e-, 608 e- | | |
| ENC from .noise alone, slow range (noise bench) | 78 e- | 74 e- | 98 e- |
| ENC estimate in the fast range (noise bench) | 175 e- | 158 e- | 193 e- |
| CSA_OUT undershoot after 10 ke-, slow and fast range (stability bench) | 4.3, 10.7 mV | 3.4, 9.3 mV | 5.6, 12.1 mV |
| fast-range count for 10 ke-, lowest and highest over the arrival sweep (fast bench) | 14 to 22 | 7 to 12 | 16 to 24 |
| count for 10 ke-, slow and fast range (channel, channel_fast) | 11, 21 | 12, 11 | 11, 23 |
| idle power in the fast range (power bench) | 142.5 uW | | |
| model parameters: CSA gain, discharge slope, oscillator frequency at full input, residual offset (model bench) | 34.85 uV/e-, 5.90 mV/ns, 296.1 MHz, -0.92 mV | 28.6 uV/e-, 4.69 mV/ns, 178.7 MHz, -0.58 mV | 41.22 uV/e-, 7.26 mV/ns, 327.3 MHz, -1.56 mV |
| delay from the charge to the threshold crossing, and its distance from the nearest CLK40 edge (model bench) | 3.94 ns, 12.02 ns | 3.82 ns, 12.03 ns | 3.87 ns, 12.03 ns |

The latch bench (benches/latch.sp) measures the decision time of the latch schematic with its
inputs held at the corner's VCM. signoff runs no bench that no row uses, so it did not run in CI;
`signoff sim signoff/piaz.toml latch` on commit 272ddb5 gave these figures, from STROBE rising to
the decision flag:

| latch input | tt | ss | ff |
|---|---|---|---|
| 0.1 mV | 1.00 ns | 1.00 ns (decided the wrong way) | 1.42 ns |
| 1 mV | 0.83 ns | 0.83 ns | 1.02 ns |
| 10 mV | 0.69 ns | 0.66 ns | 0.76 ns |

Inside the drawn core the latch decides about five times more slowly (3.48 ns at 45 mV at tt, from
the model bench's oscillator run), which this schematic bench does not show and which is not yet
explained.

The ENC estimate adds, in quadrature, the CSA output noise that CAC stores when the input switches
open and the kT/C of the input nodes and of Caz (with the corner's capacitances) to the .noise
figure at the latch input. ngspice has no periodic noise analysis, so this is an estimate and is
labelled as one. The latch hysteresis, 0.8 e- at tt and 5.8 e- at ss, comes from
benches/blocks/disc_hysteresis.sp on the extracted core of commit 2d629ea with the pin at 0.105 V,
run by hand and not in CI. The block
benches at the crossings of the ranges are in doc/crossings.md.

## Commands

You need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Yosys, tclsh
with tcllib, and `signoff`, the sign-off command that judges the benches against the limits of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole channel at typical through one baseline phase and one 10 ke- hit, both ranges at once (logic in Icarus, 0.1 ns step, under a minute), printing the hit window, COUNT and a pass or fail for each |
| `make test` | builds everything, runs the Tcl measurement tests and the logic testbench on the RTL and on the gates, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make logic-bench` | runs the self-checking logic bench and reset test around the model, on the RTL and on the gates |
| `make flow` | takes the logic through the stock OpenROAD flow for sky130hd into `build/flow/orfs` and prints its slack and violations |
| `make layout` | draws piaz_disc in Magic from `layout/piaz_disc.tcl` into `build/layout/` |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and process ranges and writes `doc/crossings.md` (outside CI) |
| `make orbit` | reruns the hold bench over a whole orbit at ff with a 2 ns step (outside CI) |
| `signoff sim signoff/piaz.toml BENCH --corner tt` | runs one bench at one corner while you design |

`.ci/run` installs the Debian packages it uses, checks the tools of the machine image and runs
`make test`.

The sign-off configuration `signoff/piaz.toml` includes the locked limits and lists the analog leaf
cells piaz_csa, piaz_bias, piaz_inj and piaz_disc in its library. The logic is not listed: the
netlists that `make` synthesises into `build/logic/` are `.include`d by `spice/piaz_pixel.spice`, and
`signoff` supplies the kit's sky130_fd_sc_hd transistor netlists for their cells. The power bench and
the race bench's channel runs (benches/race.sp), which carry the latch-to-counter interface at every
corner, simulate those transistor netlists. The channel, channel_fast and channel_fast_edge decks and the run behind `make`
only need the logic to do its job, so they run the same synthesised netlists in Icarus through
ngspice's d_cosim (`spice/piaz_pixel_icarus.spice`, with the kit's Verilog models), which is about
ten times faster; each deck's header says which it uses. Four command benches complete the
configuration: `race` (scripts/measure/race.tcl) finds on the analog chain the arrival of a 4 ke-
charge whose first decision ends at the fall of its fixed-width start pulse and runs the whole
channel there with its transistor logic, `model` (scripts/model/model.tcl) takes the model's parameters from short block runs
at its corner and compares the model's fast-range count with the transistors', `logic`
(tests/logic/logic_bench.tcl) runs the self-checking bench and reset test around the model, and
`flow` (flow/run.tcl) runs the stock OpenROAD flow. The schematics in
`xschem/` are the sources: you edit them in xschem, and each device carries the reason for its size
in a note beside it. `signoff/piaz_disc.toml` signs off the drawn core alone, extracted, and
`signoff/demo/` and `signoff/crossings/` hold the configurations behind `make` and `make crossings`,
which CI does not run.

`.ci/run` on a clean clone of commit 7d72d92, with an empty HOME and pinned to two cores
(`taskset -c 0,1 .ci/run`), took 4556 s (75.9 minutes) of wall time and 142 CPU minutes (8534 s of
user time in `make test`), inside CI's 120 minutes and the budget of 150 CPU minutes, though over
the aim of 30 minutes. It was not run unpinned on all eight cores of this machine; the run before
the model, the flow and the logic changes (commit ac00287) took 1774 s and 194 CPU minutes on eight
cores, and 5504 s pinned to two. The two sign-off configurations run at once. The largest parts
are the race bench, whose channel runs keep the logic as kit transistor netlists (about 8, 11 and
20 CPU minutes at tt, ss and ff in runs by hand with `signoff sim`), and the 30 dispersion samples.
The other channel decks, whose logic runs in Icarus, take 30 to 45 CPU s a corner.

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
comes back, which is most of the fast-range ToT after the CSA has returned. Its reference input carries a matching dummy CAC, and the threshold capacitor Cth (one
unit cell) steps its bottom plate from VSS to VTH after auto-zero. The output offset is stored on
Caz (five unit cells a side). Cf, Cth, CAC and Cinj are built from one 2 x 2 um cap_mim_m3_1 cell,
so their ratios hold over the capacitor corners.

The latch is a StrongARM stage with an SR output latch that holds DISC while STROBE is low. In the
slow range STROBE follows CLK40. In the fast range a CLK40 edge fires a start pulse and sets busy,
each above decision returns through a current-starved inverter pair as the next strobe, and a below
decision clears busy. CLK40 starts are blocked while busy. The oscillator's glue logic is kit
standard cells, while the starved pair, the strobe driver and the start one-shot's delay chain are
custom transistors.

### Baseline phase and logic

AZ runs once an orbit. piaz_seq synchronises it to CLK40 in its own gated flops, which AZ itself
reopens, and every action of AZ follows that synchronised edge in order: strobing stops on the next
falling CLK40 edge, a finished hit loads its count, the logic is reset, and the switches close.
When AZ falls, piaz_seq opens the input reset switches, four cycles later the latch-side switches,
one cycle later steps the threshold, and four cycles later releases strobing and the logic
together, once the threshold step has settled to within 2% at the latch input (84 ns at tt in
benches/blocks/disc_settle.sp). piaz_tot takes each decision on the next rise of STROBE, after the
latch has held it through the whole low phase, so a decision that ends after the fall of a
fixed-width strobe is still counted exactly once. It counts above decisions through one clock gate
and saturates at 63. HIT is raised in the CLK40 domain for at least one cycle per hit, COUNT is
loaded into an output register where HIT falls, and a watchdog pulses BUSY_CLR when busy stays set
with no strobe. doc/logic.md gives the edge tables.

### Threshold setting

The threshold is VTH times the Cth to CAC ratio at the preamplifier input, referred to the input
through the CSA gain and the shaping at the strobe. On the extracted core the pin is set to 0.105 V
for 1500 e- at typical, and held at that voltage at every corner. The wiring of the drawn core
loads the preamplifier, so the threshold is not proportional to VTH. The latch inputs are shielded
so that every net that switches during a decision couples to LATP and LATN within 0.03 fF of each
other. An earlier core without the shields needed only 0.055 V, because its unequal couplings
lowered the threshold, so the pin must be set again whenever the latch rows are redrawn.

### Ports

| port | direction | description |
|---|---|---|
| IN | analog in | sensor bump, 100 fF, up to 5 nA of leakage drawn from the node |
| VDD, VSS | supply | 1.62 to 1.98 V, -30 to 60 C |
| IREF | analog in | 1 uA into the pin from a source at VDD |
| VTH | analog in | threshold voltage, 0.105 V for 1500 e- at typical on the extracted core |
| VCAL_HI, VCAL_LO | analog in | calibration levels of the injection step |
| INJ | digital in | injection strobe; high steps Cinj down and injects electrons |
| CLK40 | digital in | 40 MHz clock |
| AZ | digital in | baseline phase, asynchronous to CLK40, at least 250 ns once an orbit; AZ must fall at least 2 us after the last possible hit. Every action follows the second CLK40 edge that sees AZ high. A hit whose below decision was taken by then loads its count; a hit still running is dropped (HIT falls at the logic reset and COUNT reads 0) |
| RANGE | digital in | 0 slow (strobed by CLK40, IKRUM 15 nA), 1 fast (local oscillator, IKRUM 60 nA) |
| HIT | digital out | slow range: rises at the second CLK40 edge after the strobe of the first above decision and falls at the second edge after the strobe of the first below one. Fast range: rises at the first CLK40 edge after the start pulse of the first above decision (the second if that decision ended after the start pulse's fall) and falls at the edge after the start pulse that follows the burst |
| COUNT[5:0] | digital out | above decisions of the last hit, saturating at 63, loaded where HIT falls and valid from 2 ns after that edge for at least one CLK40 period, until the next load or the logic reset after a baseline phase |
| DISC, STROBE | test out | latch decision and strobe |

### What is not built yet

The S-curve fit and its transistor run and the datasheet are not built yet. The power row misses
with the drawn core, the model's slow-range INL (a stretch row) misses at ff, and the loop frequency
missed at one crossing. At ss no arrival of a 4 ke- charge brings a start-pulse decision within
0.5 ns of the pulse's fall (race_at_fall), and the flow does not check the hold path from STROBE to
CLK40.
Each stands in `signoff/pending` with its figure and reason, and each failure has a note in
`doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: piaz_csa, piaz_bias, piaz_inj, piaz_preamp, piaz_latch, piaz_osc |
| `layout/` | the Magic Tcl script that draws piaz_disc |
| `spice/` | hand-written levels above them: piaz_disc, piaz_analog (the chain without logic), piaz_pixel (the channel with the logic as kit transistor netlists) and piaz_pixel_icarus (the same with the logic in Icarus through d_cosim) |
| `rtl/` | piaz_seq (baseline sequencer) and piaz_tot (ToT counter and hit flag) |
| `model/` | the real-number SystemVerilog model of the channel around the RTL |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `scripts/` | Yosys synthesis, the SPICE pin mapper, the Tcl measurements, the model bench, the crossings report and the layout picture |
| `benches/` | the sign-off decks, one per bench, and their shared includes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, the logic testbench and the planted faults; inputs written by the project in `tests/cases/` |
| `doc/` | the design review table, the crossings, the logic notes, the layout picture and notes on design failures |
