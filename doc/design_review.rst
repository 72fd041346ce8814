Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given
only the requirements and the plan. They worked concrete cases through it by reading and calculation,
and reported only faults they could show. A second reading of the plan and the specification added
cases S1 to S4. The table keeps each failing case, how bad it is, what was changed, and the test or
run that covers it. Where that test belongs to a part that is not built yet, the case stands in
``signoff/pending`` until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, 1.71 V, 105 °C, lock near a window edge. Icp falls to 0.84 of nominal, so 20 nA of
       leakage and 10% mismatch over a 450 ps overlap give 93 to 140 ps of static phase error.
     - high
     - Icp 20 µA nominal, leakage 5 nA or less at 105 °C, mismatch 5% or less over the window,
       overlap 350 ps or less, skew 10 ps. The budget totals 40 ps.
     - The pump bench inside ``fit`` prints the worst mismatch and leakage inside the window at
       every corner (rows ``pump_mismatch`` and ``pump_leakage``). The ``settle`` run at ss started
       one band off is not built yet (pending).
   * - R2
     - A band's middle one count above the target (810 MHz for 800 MHz at N = 32). The 32-cycle
       count reads 32 in most starts and keeps a band that cannot reach 800 MHz.
     - high
     - Count the chosen band and its neighbour over 64 cycles and keep the nearer. Kvco/f at least
       0.30 per volt. ``n_reachable`` goes through the model's search, and the transistor runs start
       from the band that search picks.
     - Model and ``rtl`` cases with a band middle one count above and below the target at N = 16
       and 32 (pending, logic and model not built).
   * - R3
     - The loop rails at 808 MHz for an 800 MHz target. Each 32-cycle count reads 32 or 33, so a
       count-only detector declares lock while the pfd slips a cycle every 4 µs.
     - high
     - The pfd's ``inphase`` sampler, lock after 128 in-phase cycles in a row, loss on two
       out-of-phase samples in 16 cycles.
     - An ``rtl`` case whose fastest band tops out 2% short must end with ``locked`` low and
       ``cal_fail`` high (pending, logic not built).
   * - R4
     - tt, N = 28, pump current stuck at zero. The search ends in band 2 and the sequencer waits
       forever with ``cal_fail`` low.
     - medium
     - A 30 µs time-out from the start of every search, one retry, then ``cal_fail`` and a stop
       with the preset applied.
     - An ``rtl`` case with the model's pump current at zero (pending).
   * - R5
     - The reference stops for 10 µs while locked. The refclk logic freezes with ``locked`` high
       and vctrl falls to near 0 V.
     - medium
     - An fb-clocked watchdog clears ``locked``, sets ``lost``, drops ``pump_en`` and presets
       after four fb cycles without a refclk toggle.
     - An ``rtl`` case that stops the reference for 10 µs, checks ``lost`` within 1 µs and relocks
       (pending).
   * - R6
     - ss, N = 32, every gain term at its low end. The crossover lands at 0.59 to 0.63 MHz against
       the 0.6 MHz floor.
     - medium
     - Nominal crossover 1.05 MHz, one Kvco/f range of 0.30 to 0.45 per volt, window mismatch in
       the gain spread, R3·C3 at 20 MHz or more at ss.
     - The ``fit`` bench's bandwidth and margin rows at every corner, and a recorded model sweep
       over the corners of the gain spread (pending, model not built).
   * - R7
     - Thirty trim searches with 64-cycle decisions and a 300 ns averager need 8 to 19 minutes a
       sample.
     - medium
     - Averager time constant about 100 ns, a decision every 16 cycles, averagers started at
       VDD/2, and a differential source in place of the ring.
     - The corrector bench records its run time with its figures (pending, bench not built).
   * - R8
     - tt, N = 32. The four-window lock flag needs 5 to 6.4 µs before it can rise, which takes the
       whole-transistor run past 30 minutes.
     - medium
     - The ``loop`` bench judges lock from the phase error and the fb edge count over 5 µs, and
       the flag is judged in the ``rtl`` bench.
     - The ``loop`` bench prints ``runtime_min`` beside its figures.
   * - R9
     - No block drove ``clk_outb``, and a complement taken before the trim makes the trim settle at
       1 − D of the other path. The filter had no port for the R3·C3 node.
     - medium
     - ``dutycmp`` makes the complement with an inverter on ``clk_out`` at the load, and the filter
       has a ``vtune`` port.
     - ``spice/dutycmp.spice`` and ``spice/filter.spice`` as wired in ``spice/alsring.spice``. The
       corrector bench converging to 48 to 52% with d2s at its worst duty error is pending.
   * - S1
     - fb leads refclk by 10 ns in a band whose bottom is 804 MHz at N = 32. dn has been reset by
       the time the 2 ns-delayed sample is taken, so ``inphase`` reads high for a slipping loop.
     - high
     - The pfd also samples a 2 ns-delayed copy of dn on the undelayed refclk edge, and
       ``inphase`` is high only when both samples are low.
     - The pfd bench sweeps both signs of phase error (1, 3 and 10 ns). The ``rtl`` case is
       pending.
   * - S2
     - Lock at −20 °C, then warm to 105 °C. The band chosen at start-up leaves only 4.7% of the
       window for drift, and mobility alone moves the ring by more.
     - high
     - Budget the drift in the replica bias.
     - A bench that keeps the band chosen at one temperature and supply extreme and moves to the
       other, with vctrl inside the window (pending, not built).
   * - S3
     - At 400 MHz a 6% d2s duty error is 150 ps, beyond the ±100 ps trim.
     - medium
     - The d2s duty error is held within ±75 ps at every speed grade, and the trim is checked at
       400 MHz.
     - The d2s and clkout benches at 400 MHz. The corrector bench at 400 MHz is pending.
   * - S4
     - The polarity of ``cmp`` and of the duty code was undefined between the logic and the
       corrector.
     - medium
     - ``cmp`` = 1 means ``clk_out`` is above 50%, and a higher duty code raises the duty cycle.
     - The clkout bench (code against duty) and the dutycmp bench (both signs). The logic's model
       is pending.
