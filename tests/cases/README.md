# Measurement test inputs

These files were written by the project for the tests in `tests/`. They are not simulator output. Each one is a hand-built ngspice `wrdata` file whose answer is known exactly, or a deck whose window lines select parts of one.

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
| channel_run.dat | the channel vectors (clk40 az strobe disc hit count5 to count0) over 2.6 us, strobing from 325 ns: hits of 10 decisions (COUNT 10), 4 (COUNT 4), 5 (COUNT left at 4), 3 (HIT 5 ns after its clock edge) and 1 (COUNT 1), a stray decision at 1362 ns and no decision from 2050 to 2300 ns | see the decks |
| channel_good.sp, channel_small.sp | windows over the good parts of channel_run.dat | function_ok 1, count 10 and 1 |
| channel_order_first.sp, channel_order_second.sp | good windows listed latest first, and earliest first | count of the earliest hit window, 10 and 4 |
| channel_short.sp, channel_late.sp, channel_stray.sp, channel_no_decision.sp | a window over each fault | function_ok 0 |
| channel_no_window.sp, channel_bad_*.sp, channel_overlap.sp, channel_quiet_only.sp, channel_beyond.sp | no window line, a garbled window line, overlapping windows, no hit window, a window past the end of the run | error |
| channel_capture.dat | written by channel_capture.tcl: slow-range vectors over 1.9 us, STROBE rising 0.4 ns after CLK40 from 100 ns, DISC left high from before the baseline phase until the first strobe, HIT 1.1 ns after its clock edges; hits of 7 decisions (the first ending 0.1 ns after its strobe's fall, COUNT 7), 5 (HIT falls at 901 ns, COUNT 5), 3 (COUNT loads 3.5 ns late), 2 (COUNT cleared 10 ns after it loads), 3 (COUNT 4) and 4 (COUNT 3) | see the decks |
| channel_capture_good.sp | the stale first strobe, the 7-decision hit, a quiet window and the hit whose HIT falls after its window | function_ok 1, count 7, and function_ok 0 with STROBE inverted |
| channel_capture_overrun.sp, channel_capture_late.sp, channel_capture_cleared.sp, channel_capture_over.sp, channel_capture_under.sp | a window over each fault of channel_capture.dat | function_ok 0 |
| model_csa_pulse.txt | a CSA pulse from the model's own equations: 30 uV/e-, 10 ke- at 100 ns, rise 4 ns, slope 5 mV/ns, knee 50 mV | those parameters, fitted back by the model bench's extraction |
| model_csa_garbled.txt | the same pulse with a nan field | error |

Edges in the transient files are linear ramps of 0.2 ns sampled at their corners, so a crossing at 0.9 V falls exactly at the middle of a ramp.
