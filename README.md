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

DESIGN_TEXT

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
