# Measurement test inputs

These files were written by the project for the tests in `tests/`. They are not simulator output. Each one is a hand-built ngspice `wrdata` file whose answer is known exactly, or a deck whose window lines select parts of one.

| file | contents | answer |
|---|---|---|
| enc_white.txt | 1 uV/sqrt(Hz) from 0 to 1 MHz | 1 mV rms, so 100 e- at 10 uV/e- |
| enc_ramp.txt | density 1 nV/sqrt(Hz) times sqrt(f / 1 Hz), 0 to 1 MHz | 0.7071 mV rms, so 70.71 e- at 10 uV/e- |
| enc_two_vectors.txt | two vectors with a header, 1 and 2 uV/sqrt(Hz) | 100 and 200 e- at 10 uV/e- |
| enc_swapped.txt | density and frequency columns swapped | error |
| enc_negative.txt | one negative density | error |
| enc_signal.txt, enc_signal_fast.txt | a noise bench signal of 10 and 20 uV/e- at the strobes of 625.7 and 601.7 ns | with enc_caps.txt, enc_stored.txt, enc_residue.txt, enc_white.txt as the latch spectrum and enc_ramp.txt as the CSA spectrum in both ranges: enc_e 149.61, enc_raw_e 100, enc_fast_e 74.81 |
| enc_caps.txt | Caz capacitances of 50 fF on both latch inputs | 40.71 e- of kT/C at 27 C and 10 uV/e- |
| enc_stored.txt | CSA and preamp input signals of 10 and 5 uV/e-, preamp input capacitances of 50 fF | with enc_ramp.txt as the CSA spectrum: 70.71 e- stored on CAC, 81.43 e- of input kT/C at 27 C |
| enc_residue.txt | a step of -2 mV on input A that leaves -1 mV at the latch input | r 0.25 in the slow range and 0.125 in the fast range, so residues of 26.96 and 13.48 e- |
| enc_caps_half.txt | 25 fF on both latch inputs | enc_e 155.06 in place of enc_caps.txt |
| enc_caps_unequal.txt, enc_caps_unequal_swapped.txt | 40 and 80 fF, in both orders | enc_e 149.27 |
| enc_residue_double.txt | the same step leaving -2 mV, so r 0.5 | enc_e 156.73 |
| enc_stored_csa_half.txt | a CSA signal of 5 uV/e-, so 141.42 e- stored on CAC | enc_e 152.72 |
| enc_stored_inputs_quarter.txt | preamp input capacitances of 12.5 fF, so 162.85 e- of input kT/C | enc_e 153.71 |
| enc_signal_old.txt, enc_caps_old.txt | three signals and four capacitances, the noise bench's earlier format | error |
| enc_signal_zero.txt, enc_signal_no_strobe.txt | a zero signal, and a zero strobe time | error |
| enc_caps_short.txt, enc_caps_negative.txt | one capacitance, and a negative one | error |
| enc_stored_short.txt, enc_stored_nonnumeric.txt, enc_stored_zero.txt, enc_stored_swapped.txt | three numbers, a letter O, a zero input signal, the capacitances first | error |
| enc_residue_short.txt, enc_residue_nonnumeric.txt, enc_residue_zero.txt | one number, a letter O, a zero step | error |
| enc_residue_opposite.txt, enc_residue_whole.txt | a latch change against the step, and one giving r 1.25 in the fast range | error |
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
| scurve_exact.txt | hit counts of 100000 trials a charge from 1200 to 1900 e-, equal to trials times the probability for threshold 1500 e- and noise 150 e-, rounded | threshold 1500 e-, noise 150 e-, errors 0.207 and 0.202 e- from the Fisher information |
| scurve_exact_descending.txt | scurve_exact.txt with its lines in descending charge | as scurve_exact.txt |
| scurve_exact_quarter.txt | the same probabilities with 25000 trials a charge | as scurve_exact.txt, with twice its errors |
| scurve_sampled.txt | binomial draws of 200 trials a charge from 1100 to 1900 e-, threshold 1500 e-, noise 150 e- | threshold 1496.65 e-, noise 151.15 e-, each within three errors of the truth |
| scurve_overlap.txt | no hits at 1200 and 1300 e-, 10 and 40 of 50 at 1450 and 1550 e-, all hits at 1700 and 1800 e- | threshold 1500 e-, noise 58.72 e- |
| scurve_overlap_reversed.txt | scurve_overlap.txt with the full points first | as scurve_overlap.txt |
| scurve_separated.txt | misses up to 1500 e-, hits from 1500 e-, and one point between at 1500 e- | error |
| scurve_separated_reversed.txt | scurve_separated.txt in descending charge | error |
| scurve_all_zero.txt | no hits at any charge | error |
| scurve_all_full.txt | hits in every trial | error |
| scurve_no_between.txt | misses at the low charges and hits at the high ones, with no point between | error |
| scurve_falling.txt | a hit fraction that falls as the charge rises | error |
| scurve_empty.txt | comments only | error |
| scurve_nonnumeric.txt | a letter O in a count | error |
| scurve_nan.txt | nan as a charge | error |
| scurve_truncated.txt | a last line of two fields | error |
| scurve_extra.txt | a line of four fields | error |
| scurve_over.txt | more hits than trials | error |
| scurve_negative.txt | a negative charge | error |
| scurve_negative_hits.txt | a negative hit count | error |
| scurve_fraction.txt | a fractional hit count | error |
| compare_inj.spice | a small injection cell: a MIM capacitor, two switches and a wire load | reference for the netlist comparison |
| compare_inj_redrawn.spice | the same lines in another order, split differently over continuation lines | same circuit, 4 lines |
| compare_inj_wide.spice, compare_inj_renamed.spice, compare_inj_short.spice, compare_inj_ports.spice | XM2 twice as wide, the wire load on net1, the wire load missing, two ports swapped | 2, 2, 2 and 1 differences |
| compare_no_subckt.spice | a device line with no .subckt | error |

Edges in the transient files are linear ramps of 0.2 ns sampled at their corners, so a crossing at 0.9 V falls exactly at the middle of a ramp.
