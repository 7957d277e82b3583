# ENC estimate taken off the strobe

## What failed
The transistor S-curve (`make scurve`) adds a seeded white current at the sensor node and counts
hits at nine charges around the threshold. Its source was sized so that the noise bench's formula,
applied to that source, gave the bench's own estimate at tt, 142.8 e-. The fitted S-curve was
195.5 +- 16.5 e- wide, 1.37 times the estimate, and the noise at the latch input at the deciding
strobe, measured over the same 360 runs, was 209.7 e-.

## Cause
Two errors in the noise bench, each shown with a short run at tt:

1. The signal per electron at the latch input was the peak over 540 to 700 ns less a baseline at
   530 ns. That baseline lies in a strobe's high phase, where the latch's kickback pulls the
   latch difference down by about 20 mV (-26.2 mV at 530 ns against -5.8 mV at the foot of the
   strobes, with and without charge), and the peak lies between strobes. The bench used
   104.2 uV/e-, while the latch sees 64.1 uV/e- at the foot of the strobe of the in-time peak.
2. The sampled terms were the wrong ones. The CSA noise that CAC stores when AZ_IN opens, and the
   input kT/C, are stored again on Caz when AZ_LAT opens and mostly cancel, which is why the input
   switches open first. What Caz freezes when AZ_LAT opens is a sample of the preamplifier-output
   noise itself, and a hit is decided at least 1.9 us later, so the latch sees that noise twice in
   power. A step on preamplifier input A as AZ_IN opens still left part of itself at the latch,
   because the preamplifier has not settled in the 100 ns before AZ_LAT opens.

## Fix
benches/noise.sp reads the latch difference at the foot of each STROBE rise, the baseline at a
strobe before the charge and the signal at the largest of the four strobes after it. It also
injects a small step on input A as AZ_IN opens and reads what is left at the latch at the strobe
before the hit, as the fraction r of a signal of the same size. scripts/measure/noise_post.tcl
adds in quadrature the .noise spectrum at the latch input twice, the kT/C of Caz, and r times the
CSA noise stored on CAC and the input kT/C. The figure stays an estimate from .noise plus the
sampled terms, and says so.

| corner | estimate before | estimate after | .noise alone after | r |
|---|---|---|---|---|
| tt | 142.8 e- | 182.8 e- | 124.3 e- | 0.408 |
| ss | 130.6 e- | 167.5 e- | 111.8 e- | 0.501 |
| ff | 161.1 e- | 194.5 e- | 133.8 e- | 0.343 |

The figures after the fix are from `signoff sim signoff/piaz.toml noise` at each corner on the
tree of this change. The fast-range estimate rose from 174.6 to 205.4 e- at tt and reaches
217.8 e- at ff; the specification gives the fast range no ENC limit. The S-curve rerun with the
source sized by the corrected method is in the datasheet.
