# Fast-range threshold at ff

## Design
In the fast range the latch is strobed once at every CLK40 edge while the loop is idle. The edge
fires the start one-shot, whose pulse holds STROBE high, and only an above decision made before the
pulse ends sets busy and starts the loop. The loop strobes after it end on the decision itself, so
they wait for a slow decision, but the start strobe does not. The fast-range threshold is the
charge whose latch input is decided above inside the start strobe. It is not the slow-range
threshold, because the CSA is faster (three times the input current), the preamplifier has a
second tail unit and the start strobe is shorter than the 12.5 ns high phase of CLK40.

## Measurement
`benches/blocks/fast_threshold.sp` follows the threshold bench: the baseline phase driven from the
bench, both ends of a bracket checked (1500 and 3000 e-, moved to 0 or 6000 e- when they agree),
then six bisection steps to about 25 e-. A bracket that does not bracket prints no threshold. DISC
is judged from 1 ns after the first strobe after strobing starts, because DISC keeps its power-up
state until that strobe's decision, which ends 7 to 13 ns after the CLK40 edge. The deck takes its
corner and cells from signoff, so you list it in a configuration that includes
`signoff/piaz.toml`:

```toml
include = "signoff/piaz.toml"

[[bench]]
name = "fast_threshold"
deck = "benches/blocks/fast_threshold.sp"
```

and run `signoff sim CONFIG fast_threshold --corner ff`. The sensor pulse arrives tpk before the
CLK40 edge. The default of 45 ns is the phase of the fast-range channel decks, and `--at tpk=29n`
puts the peak of the latch input at the edge, because in the fast range the latch input peaks 28
to 29 ns after the charge at every corner.

| corner | tpk 45 ns | tpk 29 ns | slow range, threshold bench |
|---|---|---|---|
| tt | 2098 e- | 2027 e- | 1484 e- |
| ss | 2027 e- | 2191 e- | 1453 e- |
| ff | 3586 e- | 3352 e- | 1578 e- |

All figures are on the extracted piaz_disc (capacitance only) of commit 90ec28a with the other
blocks as schematics, VTH at 0.055 V. Note that the start strobe rises 1.8 ns after the CLK40 edge at tt, 1.2 ns at ff
and 6.1 ns at ss. At ss a tpk of 45 ns therefore strobes the pulse 26 ns after the charge at the
previous edge, nearer its peak than the 35 ns that a tpk of 29 ns gives, and the threshold is
lower.

## What failed
At ff the fast-range threshold is 3586 e- at the phase of the channel decks and 3352 e- in time,
more than twice the slow range's, so a 3 ke- hit gives no decision.

## Cause
The latch decides slowly at ff, and the start strobe is shortest there. The latch side of Caz is
reset to VCM, which piaz_bias makes from the gate voltage of an NMOS diode and which therefore
falls with the NMOS threshold: 0.706 V at tt, 0.776 V at ss and 0.659 V at ff. The latch-side
switches then take 65 mV more at ff (46 mV at tt, 15 mV at ss) when they open, and the strobe's
kick another 80 to 90 mV during the evaluation, so at ff the lvt input pair evaluates at about
0.50 V of common mode. A trial copy of the bench with no charge (latch input at -75 mV) gives:

| corner | latch input common mode, idle | start strobe high | start strobe to DEC | margin |
|---|---|---|---|---|
| tt | 0.660 V | 8.8 ns | 3.4 ns | 5.4 ns |
| ss | 0.761 V | 7.9 ns | 2.8 ns | 5.1 ns |
| ff | 0.594 V | 7.05 ns | 5.1 ns | 1.9 ns |

Near the threshold the decision takes longer still. At ff a latch input of +28 mV at the start of
the strobe, rising to +68 mV, had brought DEC only to 0.7 to 1.0 V when the start pulse ended
7.05 ns later, too little to set the output latch, and +7 to +10 mV gave no decision at all.

## Fix
The latch needs its input common mode near 0.75 V at every corner. A trial copy of the extracted
core, with the latch-side switches reset to 0.80 V from an ideal source instead of VCM (trial
only), gave an idle common mode of 0.748 V at ff, a decision at -75 mV 1.78 ns after STROBE rose,
and a fast-range threshold of 2145 e- at ff (tpk 45 ns). With the same trial core the
channel_fast_edge deck passes at ff (see "Small fast-range hit missed at ff").

A denser VCM diode was tried in piaz_bias and not adopted (see "VCM falls at ff"). It raises VCM
from 0.666 to 0.694 V at ff at no cost in current. With the extracted core of commit 95c74aa the bench gives
3539 e- at ff with the old diode and 2777 e- with the new one (tpk 29 ns). A still denser diode
(L 16 + 8 um, 0.716 V at ff) gave 2426 e- and passed the channel_fast_edge deck at ff, but it
lengthens tot_fast at tt to 92.14 ns (see "VCM falls at ff"). A copy of the bench with no charge
shows the latch faster, though still near the end of the 7.05 ns start strobe:

| VCM diode | VCM at ff | latch input common mode, idle | start strobe to DEC at -0.09 V |
|---|---|---|---|
| L 16 um | 0.662 V | 0.578 V | 5.15 ns |
| L 16 + 4 um | 0.687 V | 0.608 V | 4.02 ns |

VCM cannot go much higher. On an earlier layout of the core, later withdrawn, whose start strobe
was 5.65 ns at ff, the same bench gave:

| VCM at ff | latch input common mode, idle | start strobe to DEC at -0.10 V | fast-range threshold, tpk 29 ns |
|---|---|---|---|
| 0.662 V, diode L 16 um | 0.585 V | 3.33 ns | 3773 e- |
| 0.693 V, diode L 16 + 4 um | not probed | not probed | 3258 e- |
| 0.786 V, diode L 16 + 16 um with a PMOS diode from VDD (tried) | 0.740 V | 1.35 ns | 3023 e- |
| 0.72, 0.80, 0.90, 1.00 V from an ideal source (trial only) | 0.755 V at 0.80 V | 1.27 ns at 0.80 V | 3023, 3070, 3117, 3211 e- |

Above about 0.72 V the latch is no longer the limit. With VCM at 0.80 V and 3000 e- the latch
input is +29 mV before the strobe at the edge, the kick takes it to +11 mV 1 ns later, and the
latch decides below 3.2 ns after STROBE rises. A higher VCM also raises the fast-range loop
frequency at ff (360 MHz at 0.786 V against at most 320 MHz). More margin must come from the core,
for example by ending the start strobe on the decision as the loop strobes do. A faster latch
alone also needs a lower oscillator current at ff to keep the loop under 320 MHz.
