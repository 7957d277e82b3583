# Crossings

The block benches ran once at the crossings of the specification's supply, temperature and
process ranges, outside CI, with `make crossings` (scripts/crossings.tcl), with piaz_disc extracted
from its layout and the other blocks as schematic netlists, on
2026-12-23 from commit 689861c
(with uncommitted changes). The run took 433 s.
Every figure that a bench printed is listed, failures too. An empty cell means that the run gave
no figure, which is a failure of that run. This file is written by scripts/crossings.tcl;
the status column is signoff's own wording for a design run.

| crossing | conditions |
|---|---|
| ss_hot | ss devices, 1.62 V, 60 C, res and cap high |
| ss_cold_high | ss devices, 1.98 V, -30 C, res and cap high |
| ff_hot_low | ff devices, 1.62 V, 60 C, res and cap low |
| ff_passives_high | ff devices, 1.98 V, 60 C, res and cap high |
| ss_passives_low | ss devices, 1.62 V, -30 C, res and cap low |

## Rows

| row | limit | unit | worst | where | status |
|---|---|---|---|---|---|
| 2000 e- gives a hit, threshold pin set for 1500 e- at typical, slow range | at least 1 | hit | 1 | ss_hot | met on the schematic |
| 1000 e- gives no hit, threshold pin set for 1500 e- at typical, slow range | at most 0 | hit | 0 | ss_hot | met on the schematic |
| 2000 e- gives a hit with the threshold pin held at its typical setting | at least 1 | hit | 1 | ss_hot | met on the schematic |
| 1000 e- gives no hit with the threshold pin held at its typical setting | at most 0 | hit | 0 | ss_hot | met on the schematic |
| ENC with 100 fF, slow range, estimate from .noise plus the auto-zero kT/C term | at most 220 | e- rms | 148.5 | ff_passives_high | met on the schematic |
| time over threshold, fast range, 10 ke- | at most 90 | ns | 89.24 | ff_passives_high | met on the schematic |
| latch oscillator frequency, fast range, 10 ke-, extracted layout | at least 160, at most 320 | MHz | 170.9 | ss_passives_low | met on the schematic |
| phase margin of the charge-sensitive amplifier's loop through its feedback capacitor, worse of the two ranges | at least 60 | deg | 87.167 | ss_cold_high | met on the schematic |
| phase margin of the Krummenacher baseline loop with its leakage compensation, worse of the two ranges | at least 60 | deg | 56.002 | ss_passives_low | missed on the schematic |
| from a supply ramp of 10 us to the amplifier baseline within 1 mV (about 40 e-) of its final value, within one orbit so the first abort gap gives a valid baseline | at most 80 | us | 58.75 | ss_passives_low | met on the schematic |
| drift of the stored threshold over one orbit of 89.1 us with the clock stopped, referred to the input | at most 50 | e- | 14.373 | ff_hot_low | met on the schematic |

## stability

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| undershoot_slow_mv | 7.145 | 7.104 | 9.904 | 6.038 | 10.95 |
| undershoot_fast_mv | 11.22 | 10.9 | 19.53 | 10.92 | 21.69 |
| csa_pm_deg | 87.6 | 87.17 | 92.34 | 90.26 | 87.31 |
| krum_pm_deg | 66.26 | 66.47 | 58.75 | 67.84 | 56 |

## startup

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| final_baseline_v | 0.3975 | 0.4856 | 0.348 | 0.347 | 0.4832 |
| settle_us | 35.15 | 37.95 | 31.55 | 30.75 | 58.75 |

## threshold

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| hit_2000e | 1 | 1 | 1 | 1 | 1 |
| hit_1000e | 0 | 0 | 0 | 0 | 0 |
| threshold_e | 1453 | 1578 | 1359 | 1609 | 1234 |

## fast

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| tot_ns | 86.25 | 80.6 | 82.25 | 89.24 | 74.45 |
| osc_mhz | 179.8 | 250.5 | 258.6 | 297.8 | 170.9 |
| count | 15 | 18 | 18 | 23 | 12 |
| count_min | 14 | 17 | 17 | 22 | 11 |

## noise

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| enc_e | 147.3 | 118.4 | 144.4 | 148.5 | 125.1 |
| enc_raw_e | 105.1 | 83.76 | 93.58 | 102.2 | 90.03 |
| enc_fast_e | 215.3 | 174.8 | 200.3 | 215.7 | 175.8 |

## hold

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| input_drift_mv | 0.02644 | 0.02615 | 0.03575 | 0.02464 | 0.03879 |
| cf_mid_drift_mv | 0.0001037 | 8.514e-5 | 9.405e-5 | 0.0001841 | 3.08e-5 |
| latch_drift_mv | 0.5695 | 0.5322 | 0.8473 | 0.6656 | 0.6799 |
| droop_e | 9.904 | 8.926 | 14.37 | 11.18 | 11.31 |
