# Crossings

The block benches ran once at the crossings of the specification's supply, temperature and
process ranges, outside CI, with `make crossings` (scripts/crossings.tcl), with piaz_disc extracted
from its layout and the other blocks as schematic netlists, on
2026-12-23 from commit 2d629ea
(with uncommitted changes). The run took 333 s.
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
| ENC with 100 fF, slow range, estimate from .noise plus the auto-zero kT/C term | at most 220 | e- rms | 170.7 | ff_passives_high | met on the schematic |
| time over threshold, fast range, 10 ke- | at most 90 | ns | 87.96 | ff_passives_high | met on the schematic |
| latch oscillator frequency, fast range, 10 ke-, extracted layout | at least 160, at most 320 | MHz | 156 | ss_passives_low | missed on the schematic |
| phase margin of the charge-sensitive amplifier's loop through its feedback capacitor, worse of the two ranges | at least 60 | deg | 77.074 | ss_cold_high | met on the schematic |
| phase margin of the Krummenacher baseline loop with its leakage compensation, worse of the two ranges | at least 60 | deg | 62.304 | ss_passives_low | met on the schematic |
| from a supply ramp of 10 us to the amplifier baseline within 1 mV (about 40 e-) of its final value, within one orbit so the first abort gap gives a valid baseline | at most 80 | us | 65.65 | ss_passives_low | met on the schematic |
| drift of the stored threshold over one orbit of 89.1 us with the clock stopped, referred to the input | at most 50 | e- | 8.7512 | ff_hot_low | met on the schematic |

## stability

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| undershoot_slow_mv | 3.3 | 3.374 | 5.579 | 2.927 | 7.164 |
| undershoot_fast_mv | 9.218 | 9.131 | 11.98 | 8.319 | 14.49 |
| csa_pm_deg | 80.23 | 77.07 | 85.87 | 79.16 | 82.92 |
| krum_pm_deg | 71.82 | 72.31 | 64.4 | 73.13 | 62.3 |

## startup

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| final_baseline_v | 0.3975 | 0.4856 | 0.348 | 0.347 | 0.4833 |
| settle_us | 57.85 | 64.15 | 50.85 | 49.95 | 65.65 |

## threshold

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| hit_2000e | 1 | 1 | 1 | 1 | 1 |
| hit_1000e | 0 | 0 | 0 | 0 | 0 |
| threshold_e | 1641 | 1672 | 1266 | 1578 | 1234 |

## fast

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| tot_ns | 81.99 | 82.41 | 83.23 | 87.96 | 74.35 |
| osc_mhz | 166.8 | 272 | 282.4 | 307.1 | 156 |
| count | 13 | 21 | 21 | 25 | 11 |
| count_min | 9 | 14 | 20 | 17 | 7 |

## noise

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| enc_e | 154.8 | 127.5 | 156.1 | 170.7 | 122.8 |
| enc_raw_e | 82.06 | 68.7 | 89.11 | 104.8 | 66.95 |
| enc_fast_e | 188.5 | 155.9 | 179 | 195.8 | 151.7 |

## hold

| figure | ss_hot | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| input_drift_mv | 0.00871 | 0.0085 | 0.00716 | 0.00895 | 0.00629 |
| cf_mid_drift_mv | 0.000136 | 0.0001786 | -8.048e-5 | 0.0002772 | 6.53e-5 |
| latch_drift_mv | 0.4366 | -0.4847 | 0.6116 | -0.2142 | 0.3691 |
| droop_e | 6.586 | 7.044 | 8.751 | 3.144 | 5.218 |
