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
     - fast bench, charge arrival swept over five points of one loop period at tt, ss and ff
   * - R4
     - DISC is sampled by the edge that changes it, so the first or last decision can be lost.
     - serious
     - The counter counts on the falling edge of STROBE while the output latch holds DISC.
     - channel bench. The flow's setup and hold rows are not built yet.
   * - R5
     - The stored threshold leaks through minimum off switches at ff and 60 C within an orbit.
     - serious
     - Switches on floating nodes are long-channel.
     - not yet covered: the hold bench is not built yet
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
     - startup and stability benches at tt, ss and ff, and the block bench
       benches/blocks/csa_range.sp run by hand at tt. The range bench is not built yet.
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
   * - S1
     - Auto-zero stores the CSA's instantaneous noise on CAC when the input switches open, and a hit
       later carries independent noise, so the two add in quadrature. A noise figure from .noise
       alone misses this term.
     - serious
     - The noise bench adds the CSA output noise, integrated over the band and referred to the
       signal at the strobe, as a sampled term of the ENC estimate. The input reset is not made
       resistive, so the term is counted in full.
     - noise bench (enc row at tt, ss and ff)
   * - S2
     - A fast-range hit shorter than one CLK40 period is counted but never flagged, because the flop
       that would raise HIT samples after busy has cleared.
     - serious
     - piaz_tot sets a pending flag at the first above decision, synchronises it to CLK40 and holds
       HIT high for at least one cycle.
     - channel bench, a 4 ke- hit in the fast range whose burst is shorter than one CLK40 period,
       and a 3 ke- hit in each range, at tt, ss and ff
   * - S3
     - A hit just before the baseline phase leaves signal on CSA_OUT that CAC stores as baseline,
       and the threshold stands far too high for a whole orbit.
     - serious
     - Not built. AZ must fall at least 2 us after the last possible hit, which the abort gap allows.
     - not yet covered: the channel case with a 20 ke- hit just before AZ rises is not built
   * - S4
     - One lost latch decision leaves busy set, so every later CLK40 start is blocked and the fast
       range is dead until the next baseline phase.
     - serious
     - piaz_tot raises BUSY_CLR for one CLK40 cycle when busy stays set with no STROBE edge, and
       piaz_osc clears busy on BUSY_CLR and on STROBE_EN low.
     - logic block bench with one suppressed decision (benches/blocks/piaz_logic_fast.sp, run at tt
       by hand, not in CI); the case is not run with the transistor oscillator
   * - S5
     - COUNT is overwritten at the first decision of a new hit while HIT is still low, when a reader
       takes it as valid.
     - serious
     - COUNT is driven from an output register that is loaded at the CLK40 edge where HIT falls.
     - channel bench (COUNT unchanged while HIT is low before each hit)
