Design review
=============

The plan of the channel was reviewed before design by reading and hand calculation, with no
simulation. Each finding below names the case that fails, how serious it is, what the design does
about it, and the bench, test or run that covers it. A finding with no such run says so and why.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The threshold follows the absolute MIM value. At ss with the cap corner high, a 6 fF Cf grows
       to about 7.4 fF and the threshold moves to about 1930 e- with the pin held. A bench that
       injects through Cinj hides it, because Cinj grows too.
     - serious
     - Cf, Cth, CAC and Cinj are built from one 2 x 2 um cap_mim_m3_1 unit. Threshold benches drive
       the sensor pulse at the in-time phase and never use Cinj.
     - threshold bench, detect and reject rows at tt, ss and ff
   * - R2
     - A counter clocked through the clock-aligned HIT misses fast strobes, so 10 ke- in the fast
       range counts about 6 of 12 decisions.
     - serious
     - The counter counts on STROBE, enabled by the held decision DISC. HIT is an output flag only.
     - channel bench (count equal to latch decisions in both ranges)
   * - R3
     - CLK40 edges land inside a running fast burst and make runt or doubled strobes.
     - serious
     - A busy flag in piaz_osc blocks CLK40 starts while the loop runs. The start pulse has a fixed
       width.
     - fast bench, charge arrival swept in eight steps over one loop period measured at each of
       tt, ss and ff
   * - R4
     - DISC is sampled by the edge that changes it, so the first or last decision can be lost.
     - serious
     - The counter counts on the falling edge of STROBE while the output latch holds DISC.
     - channel and channel_fast benches. The flow's setup and hold rows are not built yet.
   * - R5
     - The stored threshold leaks through minimum off switches at ff and 60 C within an orbit.
     - serious
     - Switches on floating nodes are long-channel.
     - hold bench: the stored threshold at the latch input over a whole orbit of 89.1 us at ff and
       60 C with the clock stopped (row hold, at most 50 e-); make orbit reruns it with a 2 ns step
   * - R6
     - The switch sequence is shorter than the preamplifier settling, so input-switch injection is
       only partly stored.
     - minor
     - Four CLK40 cycles between the input and latch-side openings. A dummy Cth sits on the signal
       input.
     - threshold and dispersion benches
   * - R7
     - The latch strobes and the logic leaves reset before the threshold exists, so channels count
       on their own offset after AZ.
     - serious
     - The sequencer piaz_seq holds the latch in reset and the loop off until two cycles after the
       threshold step, and releases the logic reset synchronously.
     - channel bench, AZ falling 0.7 ns after, 12.9 ns after and 0.6 ns before a CLK40 edge in both
       ranges, with a quiet window after each, at tt, ss and ff
   * - R8
     - A RANGE change unbalances the Krummenacher loop.
     - serious
     - The compensation mirror switches with RANGE in the ratio of the Krummenacher tail.
     - range bench: RANGE toggled both ways with 0 and 5 nA, a baseline phase one orbit later, then
       drift and false hits (rows range_drift and range_false_hits) at tt, ss and ff; startup and
       stability benches
   * - R9
     - The dispersion budget does not close with a 10 mV latch offset and a gain of 6.
     - serious
     - Latch offset under 6 mV, preamplifier gain of at least 9, IKRUM mirror under 4%.
     - dispersion bench, 30 fixed seeds
   * - R10
     - CI runs longer than its aim on 2 cores.
     - serious
     - Logic only in the channel and power benches, steps of 0.1 ns or longer.
     - CI wall time recorded in the README
   * - R11
     - The logic and strobe power lines of the budget were low.
     - minor
     - The budget was corrected to 26 uW against 32 uW.
     - power bench
   * - R12
     - The ENC divisor was Q/Cf instead of the signal at the strobe.
     - minor
     - The ENC measurement divides by the signal at the strobe, measured in the same deck.
     - ENC integration tests in tests/enc.test, noise bench

Second review of the plan
-------------------------

The IDs of this review were S1 to S5 in earlier versions of this file; they are C1 to C5 now, so
that S1 to S5 name the review of the changes after the first cut below.

A second reading of the plan and the specification, again without simulation, found the cases
below. Each was checked against the first-cut circuit with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Auto-zero stores the CSA's instantaneous noise on CAC when the input switches open, and a hit
       later carries independent noise, so the two add in quadrature. A noise figure from .noise
       alone misses this term.
     - serious
     - The noise bench adds the CSA output noise, integrated over the band and referred to the
       signal at the strobe, as a sampled term of the ENC estimate. The input reset is not made
       resistive, so the term is counted in full.
     - noise bench (enc row at tt, ss and ff)
   * - C2
     - A fast-range hit shorter than one CLK40 period is counted but never flagged, because the flop
       that would raise HIT samples after busy has cleared.
     - serious
     - piaz_tot sets a pending flag at the first above decision, synchronises it to CLK40 and holds
       HIT high for at least one cycle.
     - channel bench, a 4 ke- hit in the fast range whose burst is shorter than one CLK40 period,
       and a 3 ke- hit in each range, at tt, ss and ff
   * - C3
     - A hit just before the baseline phase leaves signal on CSA_OUT that CAC stores as baseline,
       and the threshold stands far too high for a whole orbit.
     - serious
     - AZ must fall at least 2 us after the last possible hit, which the abort gap allows. The rule
       is in the port table.
     - late_hit bench: a 20 ke- hit 50 ns before AZ rises, AZ falling 2 us after it, in both ranges
       (rows late_hit_shift and late_hit_false_hits) at tt, ss and ff
   * - C4
     - One lost latch decision leaves busy set, so every later CLK40 start is blocked and the fast
       range is dead until the next baseline phase.
     - serious
     - piaz_tot raises BUSY_CLR for one CLK40 cycle when busy stays set with no STROBE edge, and
       piaz_osc clears busy on BUSY_CLR and on STROBE_EN low.
     - logic block bench with one suppressed decision (benches/blocks/piaz_logic_fast.sp, run at tt
       by hand, not in CI); the case is not run with the transistor oscillator
   * - C5
     - COUNT is overwritten at the first decision of a new hit while HIT is still low, when a reader
       takes it as valid.
     - serious
     - COUNT is driven from an output register that is loaded at the CLK40 edge where HIT falls.
     - channel bench (COUNT unchanged while HIT is low before each hit)

Review of the changes after the first cut
-----------------------------------------

A third reading, of the changes planned after the first cut against its netlists and sign-off
logs, again by hand, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A faster preamplifier cannot remove the latch kickback (0.12 V at the latch input), so 3 to
       4 mV would remain at the next strobe, about 200 e- of hysteresis.
     - serious
     - Measured first. The large kick appears only far from balance, where the unbalanced input
       pair changes its gate charge, and points towards zero. Near the threshold about 1 mV
       remains, so no neutralising capacitors were added.
     - benches/blocks/disc_hysteresis.sp, two ramps through the threshold and back, run by hand
       on the extracted core: -2.4 e- at tt and +1.2 e- at ss, with a band of alternating
       decisions 32 to 35 e- wide (limit for a fix at the source: 150 e-). Not in CI.
   * - S2
     - Twice the fast-range input current leaves the Krummenacher loop near 51 deg at ff.
     - serious
     - The fold node lacked headroom, so more current barely raised the loop gain. A low-Vt output
       cascode gives the source units headroom, RANGE adds 55 source and 20 load units (27.5 uA),
       and the Krummenacher pair is a low-Vt 0.42/1 device (see D4).
     - stability bench with piaz_disc itself as the load, krummenacher_stability row at tt, ss
       and ff, and the undershoot after 10 ke- printed beside it
   * - S3
     - The CI budget was half of what was measured.
     - serious
     - Block benches start with a 100 ns baseline phase and bracket their searches; the channel
       bench is split by range and the fast range again in two decks that run side by side; the
       hold bench runs a whole orbit at a 20 ns step in seconds.
     - CI wall time and CPU minutes in the README. The last run (commit 83670a7, shielded core)
       took 31.6 minutes and 200 CPU minutes, over both aims, and stands in signoff/pending
       (ci_time)
   * - S4
     - The idle power had 0.3 uW of margin and no plan to win 2 uW.
     - serious
     - A per-block breakdown was measured and piaz_tot's clocking cut (2.24 uW won before
       drawing, 29.45 uW). The drawn core then added switched wiring, and the power row misses.
     - benches/blocks/power_breakdown.sp (by hand, schematic); power row on the extracted core
   * - S5
     - Wire loads moved up a level cannot reach nets inside an undrawn cell.
     - medium
     - piaz_csa, piaz_bias and piaz_inj keep their internal estimates. The drawn core's leaves carry
       none, and extraction gives them.
     - every row, with piaz_disc extracted; LVS of piaz_disc

Repairs after the first cut
---------------------------

These cases were found by reading the first cut's netlists, benches and logic, and by its
waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The BUSY_CLR watchdog fired inside healthy fast bursts, because it waited no longer than
       its echo's synchroniser.
     - serious
     - The watchdog waits three CLK40 cycles (WATCH_CYCLES).
     - tests/logic/tb_piaz_logic.sv (BUSY_CLR low in every healthy burst), run by make test on the
       RTL and on the gates; 20 ke- fast hit in the channel_fast_edge bench
   * - F2
     - Both fast-range misses were blamed on the power row, which is the slow range.
     - serious
     - See S2. The fast range spends its own current, printed beside the power row.
     - krummenacher_stability and tot_fast rows at tt, ss and ff; power.supply_fast_uw
   * - F3
     - The fast bench swept the arrival over 3.2 ns, less than the 5.3 ns loop period at ss.
     - minor
     - The first run measures the period at the corner and seven more step by an eighth of it.
     - fast bench
   * - F4
     - The threshold searches never checked their bracket, so a stuck DISC reported a threshold.
     - serious
     - Both ends are simulated first, and no threshold is printed when they do not bracket it.
     - threshold, dispersion and leakage benches
   * - F5
     - Cf is two units in series whose middle node is held only by leakage.
     - serious
     - Kept with numbers (doc/failures/csa-floating-cf-node.md): one unit halves the signal per
       electron and put the fast ToT at 109.9 ns at ss.
     - hold bench (CF_MID drift over an orbit printed); CF_MID at 20 ke- at the ff, 1.62 V, 60 C
       crossing by hand
   * - F6
     - Cross-coupled preamplifier loads at 0.82 of the diodes made the gain follow mismatch.
     - serious
     - Identical load units, two diodes and one cross-coupled a side (ratio 0.5), gain about 10.
     - dispersion row (30 samples); benches/blocks/disc_offset_mm.sp at ss by hand (stored offset
       sigma 56 mV, worst 115 mV, inside the linear range of -185 to +200 mV)
   * - F7
     - The stability bench loaded CSA_OUT with stand-in capacitors.
     - medium
     - It loads CSA_OUT with piaz_disc, switches open.
     - stability bench
   * - F8
     - The noise bench held preamplifier and latch nodes with 10 GOhm during its transient too.
     - minor
     - The resistors are kept to the .noise pass.
     - noise bench
   * - F9
     - The 3 ke- hit after the near-edge baseline phase was left out of function_ok.
     - serious
     - Every hit window of a deck is judged, and the windows are read from the deck.
     - tests/channel.test (a hit window with no decision fails); channel, channel_fast and
       channel_fast_edge benches
   * - F10
     - The kT/C terms used fixed capacitances.
     - minor
     - They are taken from the corner.
     - noise bench, tests/enc.test
   * - F11
     - The S-curve fit that the specification asks for was not listed.
     - minor
     - Listed in signoff/pending.
     - not yet covered
   * - F12
     - After 10 ke- in the fast range CSA_OUT undershot its baseline by about 45 mV for 50 ns.
     - serious
     - See S2.
     - stability bench prints the undershoot after 10 ke- in both ranges
   * - F13
     - The threshold step was still settling when strobing started, and the latch kicked back.
     - serious
     - The sequencer waits four cycles (SETTLE_CYCLES) from the threshold step to strobe release;
       84 ns to 2% at tt. Kickback: see S1.
     - benches/blocks/disc_settle.sp by hand; the testbench runs piaz_seq with 1, 4 and 8 cycles
   * - F14
     - CI took twice its budget with one long thread.
     - serious
     - See S3.
     - README
   * - F15
     - The idle power was 5.7 uW over the plan.
     - serious
     - See S4.
     - power row
   * - F16
     - A hit just before a baseline phase, a range change and the hold over an orbit had no bench.
     - serious
     - late_hit, range and hold benches with rows of the project's configuration.
     - rows late_hit_shift, late_hit_false_hits, range_drift, range_false_hits, hold
   * - F17
     - The benches' own supply parameter overrode the corner's until their first reset, so decks
       that simulate before a reset ran at 1.8 V at ss and ff.
     - serious
     - No bench defines vdd. The first cut's channel and power figures at ss and ff came from
       1.8 V and are void.
     - every bench; the noise bench prints the supply of its transient
   * - F18
     - The drawn core moved the threshold to 2531 e- at 0.13 V.
     - serious
     - The pin is set to 0.105 V for 1500 e- at tt on the extracted shielded core (0.055 V on the
       first core, whose unequal latch input couplings lowered the threshold).
     - threshold rows at tt, ss and ff on the extracted core
   * - F19
     - No block had been run at the crossings of the ranges.
     - medium
     - make crossings runs the block benches at five crossings and writes doc/crossings.md.
     - doc/crossings.md; with the present CSA the Krummenacher margin is met at every crossing
       (62.3 deg at worst), and the loop frequency misses at one (156 MHz, listed in
       signoff/pending)
   * - F20
     - The xschem files were drawn by generators with a label on every pin, so no schematic could
       be followed, and sizes lived in four files.
     - medium
     - The generators are retired and the .sch files are the sources. All six leaf cells are
       wired schematics with a note beside each device. piaz_csa, piaz_bias and piaz_inj were
       redrawn last, keeping every instance and net name.
     - LVS of piaz_disc against its schematics; scripts/compare_netlists.tcl on the netlists of
       piaz_csa, piaz_bias and piaz_inj before and after their redrawing (same circuit, 73, 58 and
       10 lines)
   * - F21
     - The discriminator core was not drawn.
     - serious
     - layout/piaz_disc.tcl draws it with common-centroid input pairs, a matched MIM array with a
       dummy ring and a substrate ring. It is 37.9 x 103.0 um, over the plan's 30 x 30 um.
     - signoff/piaz_disc.toml (DRC, LVS, extraction, osc_frequency); every bench of
       signoff/piaz.toml simulates the extracted core
   * - F22
     - No planted fault existed.
     - medium
     - A circuit fault (the second Cf unit of piaz_csa wired to IN) and a layout fault (the
       latch's inner input pair crossed), each a patch applied to a copy.
     - faults of signoff/piaz.toml (detect_2000e) and signoff/piaz_disc.toml (lvs)

Findings on the drawn core
--------------------------

These cases were found by running the benches on the extracted core and reading their
waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The late_hit and range benches read CSA_OUT inside the kick that each strobe gives it
       through CAC, and judged DISC before the first decision after the baseline phase, when it
       still held the decision made before.
     - serious
     - Both read CSA_OUT 1 ns before the last strobe ahead of their second read, and judge DISC
       from the fall of the first strobe, the edge on which piaz_tot takes the decision.
     - late_hit and range benches at tt, ss and ff
   * - D2
     - The drawn core's wiring from ON, OP, LATP and LATN to the preamplifier inputs (6.7 fF) carries
       the strobe kick into CSA_OUT, and the Krummenacher loop then holds a baseline that the
       baseline phase did not store.
     - serious
     - The core is drawn again with VSS lanes beside A, B, LATP and LATN, which takes these
       couplings to 0.47 fF. Its balanced latch inputs need the pin at 0.105 V.
     - late_hit_shift (27.7, 31.9, 21.6 e-) and range_drift (12.1, 20.4, 5.5 e-) rows at tt, ss
       and ff
   * - D3
     - After a late hit the slow-range compensation node COMP had not recovered when AZ_IN opened.
     - serious
     - A second COMP filter capacitor (M44, 12 x 6 um) is switched in by RANGE_N, so a large hit
       moves COMP less.
     - benches/blocks/csa_recovery.sp by hand; late_hit_shift row
   * - D4
     - The Krummenacher margin missed at ff with the extracted core as the load (58.5 deg).
     - serious
     - 55 fast-range source units (27.5 uA), and M28 at L 11 um so that the source filter keeps
       its settling time with the larger gate load.
     - krummenacher_stability and startup rows at tt, ss and ff
   * - D5
     - At ff the fast-range threshold was 3586 e-, because VCM follows the NMOS threshold down and
       the latch decided slower than the fixed start strobe, so a 3 ke- hit was missed.
     - serious
     - Denser VCM diodes were tried and not adopted. The shielded core with the faster fast-range
       preamplifier (D11) gives 2332 e- at ff (trial bias with the extra units always on), and
       the deck passes.
     - benches/blocks/fast_threshold.sp by hand; function_fast_edge row at tt, ss and ff
   * - D6
     - The fast-range decks sent the charge 45 ns before the clock edge, but since the CSA rework
       the latch input peaks 28 to 29 ns after the charge.
     - minor
     - The decks send it 29 ns before the edge.
     - channel_fast, channel_fast_edge and fast benches; the race bench bisects its arrival
       around the same timing
   * - D7
     - The fast-range decks need a 0.1 ns step: at 0.25 ns one counter bit toggled on both edges of
       a 1 ns clock pulse at ff.
     - medium
     - Settled as a solver artefact (19 decisions and 19 counts at 0.1 and 0.05 ns); the decks keep
       0.1 ns. The counter takes a STROBE low phase below about 0.3 V for 0.4 ns at ss.
     - benches/blocks/fast_count_low.sp by hand; channel_fast at three steps by hand
   * - D8
     - The idle power missed with the drawn core (38.5 uW).
     - serious
     - Not mended. A second layout with the strobe path in the latch rows gave 31.71 uW but moved
       the threshold. Its shielded version, now the core in the tree, draws 32.77 uW.
     - power row (unmet, pending); benches/blocks/power_breakdown.sp on the extracted core by hand
   * - D9
     - The threshold searches ran at a 0.1 ns step, which made them the largest share of CI after
       the channel decks.
     - minor
     - They run at 0.25 ns, which gave the same thresholds at tt within one bisection step.
     - threshold, leakage and dispersion benches
   * - D10
     - The settling wait is written in the sequencer and again in three benches.
     - minor
     - A test compares every copy with SETTLE_CYCLES.
     - tests/settle.test
   * - D11
     - The fast-range ToT was set by the preamplifier, not by the CSA. A 10 ke- hit swings its
       output by about 0.6 V, which comes back 38.6 ns after the CSA has fallen below the threshold.
     - serious
     - piaz_bias triples IPRE in the fast range (six more units switched by RANGE through a PMOS
       switch), so the tail carries 9 uA there.
     - tot_fast and osc_frequency rows (fast bench) at tt, ss and ff
   * - D12
     - At ss the first 10 ke- hit of the channel deck gives 12 decisions on the shielded core, and
       its count is lost, because the deck starts the next baseline phase on the edge that would
       load it.
     - serious
     - Mended in the logic (E1 below). The deck is kept.
     - function row at tt, ss and ff
   * - D13
     - At ff one loop strobe near the end of a fast burst stayed high for 12.7 ns, because the latch
       input was near zero and the latch regenerates slowly at the low common mode of ff.
     - medium
     - Not mended in the core. It put tot_fast at ff 0.38 ns over its limit until the counter's
       inputs became lighter (E6 below).
     - tot_fast row at tt, ss and ff

Review of the drawn core
------------------------

These cases were found by reading the landed netlists, logic and benches with the run folders of
a whole CI run on the drawn core, by short runs at corners that CI does not run, and by a reading
of the plan's changes after the drawn core against the landed logic. IDs E1 to E8 are the review's
own; the fixes follow the order in which they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In the channel deck at ss the first 10 ke- hit has 12 decisions, HIT falls at 1051.2 ns and
       the deck raises AZ at 1050.0 ns. AZ cleared the sequencer's run flag asynchronously, and run
       is the counter's reset, so COUNT stayed 0 and the function row failed at ss.
     - serious
     - AZ acts only through its synchronised edge in piaz_seq, whose own clock gate AZ reopens.
       After that edge strobing stops, a finished hit loads its count, the logic is reset and the
       switches move, in that order (doc/logic.md).
     - function row at tt, ss and ff (channel deck, the case kept as it was); logic bench cases
       with AZ on the load edge, one CLK40 period before it and one after, in both ranges
   * - E2
     - At a corner outside CI's three, the first decision of a 4 ke- fast burst ended 0.1 ns after
       its 8.2 ns start strobe fell. The counter counted 8 and the bench 7. On the extracted core
       at ff a start-strobe decision ends 0.84 ns after the fall (fast bench, run 5).
     - serious
     - piaz_tot takes each decision on the next rise of STROBE, after DISC has been held through
       the whole low phase, and scripts/measure/channel.tcl counts DISC at that same instant. The
       counter clock is then STROBE's high phase rather than its short low phase.
     - logic bench cases with the model's decision ending 0.1 ns before, at and 0.1 ns after the
       strobe's fall; the race bench at tt, ss and ff (function_fast_short and race_at_fall rows),
       which aims a 4 ke- start-pulse decision at the pulse's fall on the analog chain and runs the
       whole channel there on the kit's transistor netlists (doc/failures/race-deck-aim.md); at ss
       no arrival brings the decision within 0.5 ns of the fall (listed in signoff/pending); flow
       setup row with DISC's latest change after the fall as its input delay; channel.tcl tests;
       tests/race.test
   * - E3
     - With the fix of E1 alone, piaz_tot stays live for one or two CLK40 edges after AZ while the
       strobe is cut and the threshold plate drops, so a cut strobe can decide above and raise HIT
       with no charge.
     - serious
     - Strobing stops first, on a falling CLK40 edge so that no slow strobe is cut, and no strobe
       follows a cut fast-range strobe, so its decision is never taken. The logic is reset before
       the switches move.
     - quiet windows after every baseline phase in the channel decks and the logic bench;
       late_hit and range benches
   * - E4
     - With the fix of E1, the count loaded at the AZ edge was cleared by the following reset
       25 to 50 ns later, after the deck's window had ended.
     - serious
     - COUNT is valid from HIT falling for at least one CLK40 period and until the reset that
       follows a baseline phase (README, ports). channel.tcl reads COUNT 2 ns after HIT falls and
       lets the hit window end after that read.
     - channel decks; channel.tcl tests
   * - E5
     - The output latch can change after the fall of a fixed-width strobe, while the counter's
       STROBE-domain gate takes DISC through its enable, and a runt gated clock can upset several
       count bits.
     - serious
     - As E2. The gate's latch now samples DISC while STROBE is low and DISC is steady.
     - as E2
   * - E6
     - One loop strobe near the end of a fast burst at ff stays high for 12.7 ns, which puts
       tot_fast at 90.38 ns against 90 ns. The latch's decision time near balance had no budget.
     - medium
     - Measured, not mended here. benches/latch.sp prints the decision time of the latch schematic
       at 0.1, 1 and 10 mV at every corner (latch bench). Inside the drawn core the latch decides
       much more slowly (the model bench's oscillator run), which the schematic bench does not
       show. With the lighter inputs of the new counter on DISC and STROBE (3.1 and 1.6 fF
       against 4.4 and 2.4 fF) the fast bench no longer shows the stretched strobe, and tot_fast
       is 86.5, 78.7 and 85.6 ns at tt, ss and ff, so its margin at ff rests on that load.
     - latch bench at tt, ss and ff; model bench (loop decision law); tot_fast row
   * - E7
     - The fast bench's arrival sweep holds both 16 and 23 counts for 10 ke- at ff, so an arrival
       taken from it lies within about 2 ns of a CLK40 edge, where a timing error of 1 to 2 ns in
       the model moves the count by a CLK40 period's worth of strobes.
     - serious
     - The model carries the measured delay from the charge to the threshold crossing, and the
       model bench compares at an arrival whose transistor crossing lies about 12 ns from the
       nearest CLK40 edge, which it prints.
     - model_agreement at tt, ss and ff (model bench)
   * - E8
     - CI took 194 CPU minutes on 8 cores and 92 minutes pinned to two cores before the model, the
       flow and their faults. The four channel decks were two thirds of it, because the logic ran
       as kit transistor netlists (250 to 570 CPU s per simulated microsecond).
     - serious
     - Three channel decks and the run behind make simulate the synthesised logic in Icarus through
       d_cosim (spice/piaz_pixel_icarus.spice). The race bench's channel runs and the power bench
       keep the kit's transistor netlists at every corner they run; the race bench takes over the
       case of the former channel_fast_short deck (AZ falling 12.9 ns after a clock edge, a 4 ke-
       burst) and finds its arrival on the analog chain, so that one to three transistor runs a
       corner suffice. The model-moving fault aims at the fast
       bench, the logic fault at the Icarus logic bench.
     - CI user time and two-core wall time in the README

Findings while building the model and the flow
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - `make`, run on a clean clone as a new user would, printed "decisions 20, COUNT 22: FAIL" for
       the fast range, because its deck ran both ranges at a 0.25 ns step, which the fast range
       does not hold.
     - medium
     - The deck behind make runs at 0.1 ns with the logic in Icarus, so both ranges finish in
       under a minute at typical.
     - `make` (demo bench at tt, both ranges)
   * - G2
     - The leakage bench bisected to 31.25 e-, so its 93.74 e- at tt lay anywhere from about 62 to
       125 e- against the stretch row's 100 e-.
     - medium
     - Ten bisection steps give 3.9 e-, printed beside the figure as bisection_step_e. A 0.1 ns
       step gave the same two thresholds at tt.
     - leakage_shift row (stretch)
   * - G3
     - benches/blocks/power_breakdown.sp named the kit by a fixed path and set the threshold pin to
       an old value.
     - minor
     - It runs through signoff sim, which supplies the kit and the corner, and every bench takes
       the pin from benches/include/pin.inc.
     - power_breakdown through signoff sim at tt (total equal to the power bench)
   * - G4
     - A first fix of E2 captured DISC 0.24 to 0.76 ns after STROBE fell, through a delay cell. The
       flow found setup slack of -0.93 ns at the fast corner, because DISC can change 0.84 ns after
       a start strobe's fall at ff, and no longer delay survives the 0.6 ns low phases of the fast
       loop. The delay cell also drew about 1.1 uW.
     - serious
     - Replaced by the capture on the next rise of STROBE (E2).
     - flow_setup row
   * - G5
     - The model bench found that the latch inside the drawn core decides about five times more
       slowly than the latch schematic with stiff inputs (3.48 against 0.59 ns at 45 mV at tt).
     - medium
     - Not explained yet. The extracted core puts unequal couplings on the latch's inner nodes
       (for example 1.1 against 0.42 fF to DISC), which is a likely cause. The model takes its
       loop decision law from the drawn core, and its clocked decisions from the schematic latch.
     - model bench (model_agreement); listed in signoff/pending
   * - G6
     - An arrival or charge that put a start-pulse decision at the pulse's fall on the analog chain
       did not do so on the channel with its transistor logic (1.23 ns before the fall at tt, the
       next pulse at another arrival). The transistor sequencer comes out of the operating point in
       any state, and a deck that held AZ for 163 ns, under the pin's 250 ns minimum, left a 75 ns
       baseline phase and the latch inputs' common mode 19 mV off.
     - medium
     - The race deck holds AZ for 262.9 ns, and the bench's fine bisection replays the logic's
       outputs from a channel run (doc/failures/race-deck-aim.md).
     - race bench at tt, ss and ff

Findings while building the S-curve and the datasheet
------------------------------------------------------

These cases were found by the transistor S-curve run and by reading the three leaf schematics
while they were redrawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The transistor S-curve at tt, with a seeded white input noise sized so that the noise
       bench's formula gave its 142.8 e-, fitted 195.5 +- 16.5 e-. The bench took the signal per
       electron at the latch input from a baseline inside a strobe's high phase, where the latch's
       kickback pulls the difference down by about 20 mV (104.2 against 64 uV/e- at the strobe),
       and it added the CSA noise stored on CAC and the input kT/C, which the latch-side auto-zero
       mostly cancels, while it counted the preamplifier noise that Caz freezes only once.
     - serious
     - The noise bench reads the latch difference at the foot of each STROBE rise, counts the
       .noise spectrum at the latch input twice, and adds the Caz kT/C and the part r of the
       CSA-stored and input kT/C terms that the latch-side auto-zero leaves, measured with a step
       on the preamplifier input (doc/failures/enc-estimate-at-strobe.md). The estimate rose
       from 142.8, 130.6 and 161.1 e- to 182.8, 167.5 and 194.5 e- at tt, ss and ff.
     - enc row at tt, ss and ff; make scurve (fitted noise against the estimate)
   * - H2
     - piaz_inj drives one switch of each pair from INJ and the other from INJ_N, one inverter
       later, so VCAL_HI and VCAL_LO are shorted through the plate for an inverter delay at each
       INJ edge.
     - minor
     - None for one channel, whose calibration levels are its own. Calibration lines shared by a
       pixel core need break-before-make switching.
     - read in the schematic, not simulated; listed in signoff/pending
   * - H3
     - The fast-range IPRE source in piaz_bias had about 25 mV of drain-source margin over its
       saturation voltage at tt, against about 60 mV for the slow-range units, in one operating
       point of the bias cell alone.
     - medium
     - None yet. No bench measures that margin at ss or -30 C.
     - fast-range rows at ss (fast, channel_fast); listed in signoff/pending
   * - H4
     - Some notes beside devices disagreed with the circuit: L 0.5 um devices called minimum size,
       the VCM diode called strongly inverted at 89 nA, the VCN feed called 0.1 uA against about
       0.15 uA. IPRE_F and RANGE_N in piaz_bias carry no wire-load estimate.
     - minor
     - The notes are corrected. The two wire loads are not added, because the redrawn netlists
       had to stay the same circuit.
     - read in the schematics
   * - H5
     - The datasheet omitted: fast-range detection depends on CLK40 arrival phase; raised
       threshold after a large hit; power-up, checked by a small injection; 20 mV injects over
       1 ke-.
     - serious
     - Stated in the datasheet.
     - no bench, runs by hand; signoff/pending
