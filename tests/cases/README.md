# Measurement test inputs

These files were written by the project for the tests in `tests/`. They are not simulator output. Each one is a hand-built ngspice `wrdata` file whose answer is known exactly.

| file | contents | answer |
|---|---|---|
| enc_white.txt | 1 uV/sqrt(Hz) from 0 to 1 MHz | 1 mV rms, so 100 e- at 10 uV/e- |
| enc_ramp.txt | density 1 nV/sqrt(Hz) times sqrt(f / 1 Hz), 0 to 1 MHz | 0.7071 mV rms, so 70.71 e- at 10 uV/e- |
| enc_two_vectors.txt | two vectors with a header, 1 and 2 uV/sqrt(Hz) | 100 and 200 e- at 10 uV/e- |
| enc_swapped.txt | density and frequency columns swapped | error |
| enc_negative.txt | one negative density | error |
| edges_burst_250mhz.txt | DISC and STROBE, a start strobe and 12 loop strobes every 4 ns | 12 counted, 44 ns from the first to the last counted edge, 48 ns of DISC, 250 MHz |
| edges_burst_named.txt | the same burst with a header and the vectors in the other order | as above |
| edges_burst_333mhz.txt | the same burst every 3 ns | 12 counted, 33 ns, 333.3 MHz |
| edges_powerup.txt | the 250 MHz burst after a DISC pulse from 0.6 to 5.1 ns, as a latch settles into its power-up state | as the 250 MHz burst when edges before 8 ns are ignored |
| edges_inverted.txt | the 250 MHz burst with DISC inverted | error |
| *_truncated.txt, *_nonnumeric.txt, *_empty.txt | a cut last line, a text field, an empty file | error |

Edges in the transient files are linear ramps of 0.2 ns sampled at their corners, so a crossing at 0.9 V falls exactly at the middle of a ramp.
