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

RESULTS_TABLE

## Commands

You need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Yosys, tclsh
with tcllib, and `signoff`, the sign-off command that judges the benches against the limits of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the whole channel at typical, printing HIT and COUNT for 10 ke- in both ranges |
| `make test` | builds everything, runs the Tcl measurement tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `signoff sim signoff/piaz.toml BENCH --corner tt` | runs one bench at one corner while you design |

`.ci/run` installs the Debian packages it uses, checks the tools of the machine image and runs
`make test`.

CI_TIME

## Design

### Signal path

The sensor collects electrons, so the CSA output rises from a baseline near 0.4 V. The CSA is a
single-ended folded cascode with an NMOS input device (3.9 uA) and a feedback capacitor Cf of two MIM
unit cells in series (about 4.6 fF, 30 uV/e- at the peak). A Krummenacher pair discharges Cf at
IKRUM/2 and compensates up to 5 nA of sensor leakage. IKRUM is 15 nA in the slow range and 60 nA in
the fast range, switched inside piaz_csa together with the compensation mirror, so a range change
leaves the loop balanced.

The preamplifier couples CSA_OUT through CAC (four unit cells) into a differential pair with
diode-connected and cross-coupled PMOS loads. Its reference input carries a matching dummy CAC, and
the threshold capacitor Cth (one unit cell) steps its bottom plate from VSS to VTH after auto-zero.
The output offset is stored on Caz (five unit cells a side). Cf, Cth, CAC and Cinj are built from
one 2 x 2 um cap_mim_m3_1 cell, so their ratios hold over the capacitor corners.

The latch is a StrongARM stage with an SR output latch that holds DISC while STROBE is low. In the
slow range STROBE follows CLK40. In the fast range a CLK40 edge fires a start pulse and sets busy,
each above decision returns through a current-starved inverter pair as the next strobe, and a below
decision clears busy. CLK40 starts are blocked while busy.

### Baseline phase and logic

AZ runs once an orbit. piaz_seq synchronises it to CLK40, opens the input reset switches, four
cycles later the latch-side switches, one cycle later steps the threshold, and two cycles later
releases strobing and the logic together. piaz_tot counts above decisions on the falling edge of
STROBE, enabled by DISC through a clock gate, and saturates at 63. HIT is raised in the CLK40 domain
for at least one cycle per hit, COUNT is loaded into an output register where HIT falls, and a
watchdog pulses BUSY_CLR when busy stays set with no strobe.

### Threshold setting

The threshold is VTH times the Cth to CAC ratio at the preamplifier input, referred to the input
through the CSA gain and the shaping at the strobe. With the pin at 0.13 V the threshold is near
1500 e- at typical. The pin is held at that voltage at every corner.

### Ports

| port | direction | description |
|---|---|---|
| IN | analog in | sensor bump, 100 fF, up to 5 nA of leakage drawn from the node |
| VDD, VSS | supply | 1.62 to 1.98 V, -30 to 60 C |
| IREF | analog in | 1 uA into the pin from a source at VDD |
| VTH | analog in | threshold voltage, 0.13 V for 1500 e- at typical |
| VCAL_HI, VCAL_LO | analog in | calibration levels of the injection step |
| INJ | digital in | injection strobe; high steps Cinj down and injects electrons |
| CLK40 | digital in | 40 MHz clock |
| AZ | digital in | baseline phase, asynchronous to CLK40, at least 250 ns once an orbit |
| RANGE | digital in | 0 slow (strobed by CLK40, IKRUM 15 nA), 1 fast (local oscillator, IKRUM 60 nA) |
| HIT | digital out | rises at the CLK40 edge after the first above decision, high for at least one cycle |
| COUNT[5:0] | digital out | above decisions of the last hit, saturating at 63, valid while HIT is low |
| DISC, STROBE | test out | latch decision and strobe |

### What is not built yet

The real-number model, the logic bench and flow, the drawn and extracted piaz_disc, the hold and
range benches and the planted faults are not built yet. Each stands in `signoff/pending` with its
reason, together with every row that misses.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: piaz_csa, piaz_bias, piaz_inj, piaz_preamp, piaz_latch, piaz_osc |
| `spice/` | hand-written levels above them: piaz_disc, piaz_analog (the chain without logic), piaz_pixel (the channel) |
| `rtl/` | piaz_seq (baseline sequencer) and piaz_tot (ToT counter and hit flag) |
| `scripts/` | Yosys synthesis, the SPICE pin mapper and the Tcl measurements |
| `benches/` | the sign-off decks, one per bench, and their shared includes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites; inputs written by the project in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
