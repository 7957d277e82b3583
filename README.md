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

`make` runs the whole channel at typical through one baseline phase and one 10 ke- hit in each
range, and prints the hit window, the latch decisions, COUNT and a pass or fail for each range.
[doc/datasheet.md](doc/datasheet.md) describes PIAZ for a user: its pins, its operating cycle, the
design, its key parameters in both ranges with their sources, and plots of the main curves.

## Results

Every figure below comes from transistors unless it names the model: the drawn piaz_disc extracted
from its layout (capacitance only), piaz_csa, piaz_bias and piaz_inj as xschem schematics with
junction areas and estimated internal wire loads, and the logic as the kit's transistor netlists in
the power bench and the race bench's channel runs and in Icarus through d_cosim in the other channel
decks.
The figures are from the `.ci/run` of commit 3937883 on a clean clone pinned to two cores (see
Commands), which ran every bench of `signoff/piaz.toml` at tt, ss and ff. Rows that the
configuration judges at one corner give that figure. Each row names its bench in `benches/`. Rows
marked as the project's are not in the specification's locked limits.

| row (bench) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| detect_2000e_typical, detect_2000e (threshold, slow range) | at least 1 hit | 1 | 1 | 1 | met |
| reject_1000e_typical, reject_1000e (threshold, slow range) | at most 0 hits | 0 | 0 | 0 | met |
| function_typical, function (channel, slow range) | pass | pass | pass | pass | met |
| function_fast_typical, function_fast (channel_fast, 10 ke-), project's | pass | pass | pass | pass | met |
| function_fast_short (race, 4 ke- aimed at the fall of its start pulse, every channel run on transistor logic), project's | pass | pass | pass | pass | met |
| race_at_fall (race), distance of that decision from the pulse's fall, project's | at most 0.5 ns | 0.077 | 6.95 | 0.073 | unmet at ss, pending |
| function_fast_edge (channel_fast_edge, 3 and 20 ke-), project's | pass | pass | pass | pass | met |
| enc (noise), estimate from .noise plus sampled terms | at most 220 e- rms | 182.8 | 167.5 | 194.5 | met |
| dispersion (dispersion), sigma of 30 samples at tt | at most 150 e- | 85.7 | | | met |
| tot_fast (fast), charge in time | at most 90 ns | 86.47 | 78.69 | 85.55 | met |
| osc_frequency (fast) | 160 to 320 MHz | 282.5 | 164.3 | 306.8 | met |
| power (power) | at most 32 uW | 33.39 | | | unmet, pending |
| csa_stability (stability) | at least 60 deg | 80.1 | 81.1 | 82.0 | met |
| krummenacher_stability (stability) | at least 60 deg | 67.9 | 71.9 | 64.0 | met |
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
| range_drift (range), project's | at most 40 e- | 12.2 | 20.4 | 5.1 | met |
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
oscillator frequency at tt from 296.1 to 248.6 MHz) by the osc_frequency row, and the counter that
wraps past 63 by the logic bench. The picture
below is written by scripts/layout_png.py (`make layout-png`) from the GDS that `make layout` builds.

![layout of piaz_disc](doc/piaz_disc_layout.png)

Figures printed beside the rows by the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| threshold with VTH at 0.105 V (threshold bench) | 1516 e- | 1641 e- | 1297 e- |
| threshold before compensation, mean and sigma of 30 samples (dispersion bench, stored offset added back) | 1544 e-, 610 e- | | |
| ENC from .noise alone, slow range (noise bench) | 124 e- | 112 e- | 134 e- |
| ENC estimate in the fast range (noise bench) | 205 e- | 191 e- | 218 e- |
| CSA_OUT undershoot after 10 ke-, slow and fast range (stability bench) | 4.3, 10.7 mV | 3.4, 9.3 mV | 5.6, 12.1 mV |
| fast-range count for 10 ke-, lowest and highest over the arrival sweep (fast bench) | 14 to 22 | 7 to 12 | 16 to 24 |
| count for 10 ke-, slow and fast range (channel, channel_fast) | 11, 21 | 12, 11 | 11, 23 |
| idle power in the fast range (power bench) | 142.5 uW | | |
| model parameters: CSA gain, discharge slope, oscillator frequency at full input, residual offset (model bench) | 34.85 uV/e-, 5.90 mV/ns, 296.1 MHz, -0.92 mV | 28.6 uV/e-, 4.69 mV/ns, 178.7 MHz, -0.58 mV | 41.22 uV/e-, 7.26 mV/ns, 327.3 MHz, -1.56 mV |
| delay from the charge to the threshold crossing, and its distance from the nearest CLK40 edge (model bench) | 3.94 ns, 12.02 ns | 3.82 ns, 12.03 ns | 3.87 ns, 12.03 ns |

The dispersion sigma was 90.0 e- before piaz_bias and piaz_inj were redrawn. Their netlists are
the same circuit with the devices listed in another order, so the fixed-seed mismatch run gives
each device another draw; the range_drift and stability figures moved in their last digits for
the same reason. The latch's decision time near balance, the transistor S-curve and the plots are in the
datasheet. The ENC estimate counts the .noise spectrum at the latch input twice, because Caz freezes a sample of it, and adds the kT/C of Caz and the part of the CSA-stored and input kT/C terms that the latch-side auto-zero leaves, each over the signal per electron at the foot of a STROBE rise. ngspice has no periodic noise analysis, so this is an estimate and is labelled as one. The transistor S-curve at tt fitted 162 +- 14 e- against it (datasheet). The latch hysteresis, 0.8 e- at tt and 5.8 e- at ss, comes from
benches/blocks/disc_hysteresis.sp on the extracted core of commit 2d629ea with the pin at 0.105 V,
run by hand and not in CI. The block benches at the crossings of the ranges are in
doc/crossings.md.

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
| `make scurve` | runs the transistor S-curve at tt in the slow range with seeded input noise and fits it (outside CI, about 45 CPU minutes on four cores) |
| `make plots` | runs the latch bench at tt, ss and ff and writes the datasheet's plots into `doc/plots/` from the run folders of `make test` and `make scurve` (outside CI, needs gnuplot from Debian's gnuplot-nox) |
| `make schematic-png` | exports the schematics of piaz_csa, piaz_preamp, piaz_latch and piaz_osc as pictures for the datasheet (outside CI, needs xvfb-run from Debian's xvfb) |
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

`.ci/run` on a clean clone of commit 3937883, with an empty HOME and pinned to two cores
(`taskset -c 0,1 .ci/run`), took 3329 s (55.5 minutes) of wall time and 104 CPU minutes (6237 s of
user time in `make test`), inside CI's 120 minutes and the budget of 150 CPU minutes, though over
the aim of 30 minutes. The same pinned run of commit 7d72d92 had taken 4556 s and 142 CPU minutes;
nothing else ran on cores 0 and 1 during either run, and the difference was not traced to one
bench. On all eight cores of this machine a clean clone of commit 8b2b0f0 (the tree of 7d72d92
with only this README changed) took 2040 s and 132 CPU minutes, while other simulations used up
to four cores for part of the time. Commit e17f35f (3937883 with the noise post printing the
residue fraction that the S-curve reads) passed `.ci/run` unpinned on eight cores in 1382 s and
100 CPU minutes with the same figures, while `make` ran beside it for 40 s; it was not run pinned.
Commit 25740c2, which changes only documents and a comment beside the .ic of the channel netlist,
passed `.ci/run` on a clean clone with an empty HOME, pinned to two cores, in 3102 s and 97 CPU
minutes (5810 s of user time in `make test`), with the figures of the tables above and 199 tcltests
passed. Commit 1159152, which changes only documents and signoff/pending, passed the same pinned
run in 2050 s and 65 CPU minutes (3878 s of user time in `make test`) with 199 tcltests; its
values.csv was read against the tables above from the threshold rows to flow_setup, and its two
misses were the same figures. The 1052 s between the two pinned runs was not traced to one bench.
Commit ed034b0, which adds only that run to this README, passed `.ci/run` unpinned on eight cores
in 777 s and 57 CPU minutes, and its values.csv gave every figure of the tables above. The two
sign-off configurations run at once. The largest parts are the race bench, whose channel runs keep
the logic as kit transistor netlists (about 8, 11 and 20 CPU minutes at tt, ss and ff in runs by
hand with `signoff sim`), and the 30 dispersion samples. The other channel decks, whose logic runs
in Icarus, take 30 to 45 CPU s a corner.

## Design

The design, the pins and the operating cycle are described in the datasheet, and the logic's edge
tables in doc/logic.md. The schematics in `xschem/` are the sources, each device with the reason
for its size beside it.

## Unmet rows

The power row misses with the drawn core, the model's slow-range INL (a stretch row) misses at ff,
and the loop frequency missed at one crossing of the ranges. At ss no arrival of a 4 ke- charge
brings a start-pulse decision within 0.5 ns of the pulse's fall (race_at_fall), and the flow does
not check the hold path from STROBE to CLK40. Each stands in `signoff/pending` with its figure and
reason, beside the open findings of the design review, and each failure has a note in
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
| `scripts/` | Yosys synthesis, the SPICE pin mapper, the Tcl measurements (ENC, ToT edges, channel windows, S-curve fit), the model bench, the crossings report, the netlist comparison, the datasheet plots and the layout picture |
| `benches/` | the sign-off decks, one per bench, and their shared includes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, the logic testbench and the planted faults; inputs written by the project in `tests/cases/` |
| `doc/` | the datasheet with its plots and schematic pictures (`doc/plots/`), the design review table, the crossings, the logic notes, the layout picture and notes on design failures |
