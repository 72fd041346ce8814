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
       every corner (rows ``pump_mismatch``, ``pump_leakage``, ``pump_window_low`` and
       ``pump_window_high``). The ``settle`` run at ss also locks in a band next to the search's,
       nearest a window end, and its static error has the row ``static_phase_edge``.
   * - R2
     - A band's middle one count above the target (810 MHz for 800 MHz at N = 32). The 32-cycle
       count reads 32 in most starts and keeps a band that cannot reach 800 MHz.
     - high
     - Count the chosen band and its neighbour over 64 cycles and keep the nearer. Kvco/f at least
       0.30 per volt. ``n_reachable`` goes through the model's search, and the transistor runs start
       from the band that search picks.
     - ``tests/test_model.py`` runs the model's search with a band middle one count above and
       below the target at N = 16 and 32, and the ``rtl`` cases ``r2_above_n16``,
       ``r2_below_n16``, ``r2_above_n32`` and ``r2_below_n32`` run the logic's search on the same
       bands.
   * - R3
     - The loop rails at 808 MHz for an 800 MHz target. Each 32-cycle count reads 32 or 33, so a
       count-only detector declares lock while the pfd slips a cycle every 4 µs.
     - high
     - The pfd's ``inphase`` sampler, lock after 128 in-phase cycles in a row, loss on two
       out-of-phase samples in 16 cycles.
     - The ``rtl`` case ``fastest_band_short`` (band 0 tops out 2% short) ends with ``locked``
       low and ``cal_fail`` high.
   * - R4
     - tt, N = 28, pump current stuck at zero. The search ends in band 2 and the sequencer waits
       forever with ``cal_fail`` low.
     - medium
     - A 30 µs time-out from the start of every search, one retry, then ``cal_fail`` and a stop
       with the preset applied.
     - The ``rtl`` case ``pump_zero`` (tt, N = 28, the model's pump current at zero) ends in
       ``cal_fail`` after exactly one retry.
   * - R5
     - The reference stops for 10 µs while locked. The refclk logic freezes with ``locked`` high
       and vctrl falls to near 0 V.
     - medium
     - An fb-clocked watchdog clears ``locked``, sets ``lost``, drops ``pump_en`` and presets
       after four fb cycles without a refclk toggle.
     - The ``rtl`` case ``reference_stop`` stops the reference for 10 µs in lock at N = 32,
       checks ``lost`` and ``locked`` low within 1 µs, and relocks after it returns.
   * - R6
     - ss, N = 32, every gain term at its low end. The crossover lands at 0.59 to 0.63 MHz against
       the 0.6 MHz floor.
     - medium
     - Nominal crossover 1.05 MHz, one Kvco/f range of 0.30 to 0.45 per volt, window mismatch in
       the gain spread, R3·C3 at 20 MHz or more at ss.
     - The ``fit`` bench's bandwidth and margin rows at every corner, and the model sweep over
       the corners of the gain spread in ``runs/model-sweep.log``.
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
     - The ``loop`` bench judges lock from the phase error and the fb edge count over 4 µs, and
       the flag is judged in the ``rtl`` bench.
     - The ``loop`` bench prints ``runtime_min`` beside its figures, and CI prints the CPU time
       of the whole sign-off run and its longest run.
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
     - The pfd bench sweeps both signs of phase error (1, 3 and 10 ns). The ``rtl`` case
       ``band_floor_804`` (a band whose lowest frequency is 804 MHz at N = 32) ends with
       ``locked`` low and ``cal_fail`` high.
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
     - The clkout bench (code against duty) and the dutycmp bench (both signs). The ``rtl`` cases
       ``duty_above`` and ``duty_below`` run the logic's duty search against the model with the
       duty before trim above and below 50%, and each ends within one trim step of 50% on the
       correct side of code 16.

Review of the first transistor loop
-----------------------------------

The first whole-transistor loop (ten leaf blocks, locked at tt, N = 32) was reviewed by reading its
netlists, benches, measurement code and logs, and by short block simulations at single corners. A
later reading of the revised plan added R20 to R24. Rows whose test belongs to a part that is not
built yet stand in ``signoff/pending`` until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - tt, N = 32. The loop settles with fb 102.7 ps early. Down stops about 37 ps before up at
       the end of each pulse, fb reaches the detector with a 227 ps edge against refclk's 79 ps,
       and vtune still falls 0.41 mV/µs at the end of the run.
     - high
     - The detector drives each steering pair from one node, with the complements skewed so
       that each pair is briefly both on at a handover, and three devices on vctrl take back
       the up switch's gate charge (two PMOS on up, one of them in its own well on vctrl, and an
       NMOS on upb), so that the take-back follows temperature and supply as the gap does. fb leaves the counter through a copy of refin's output
       stages. The band capacitors' plates, which floated while a bit was off, are held at the
       tap's level. The loop judges the static error only once vtune moves less than
       0.05 mV/µs.
     - Rows ``static_phase_typical`` (``loop``), ``static_phase`` and ``static_phase_edge``
       (``settle``), ``pfd_stop_skew`` (``pfd`` bench) and ``fb_edge`` (``count`` bench). The
       offset bench driven by the real refin and counter is recorded in
       ``runs/pfd-offset-tt.log``, and the drift at fixed vtune in ``benches/vco_drift.sp``.
   * - R11
     - tt process, band 2 at 0.825 V runs at 853.9 MHz cold at 1.89 V and 707.2 MHz hot at
       1.71 V. The ring's current has terms that follow VDD and none that holds it over
       temperature, so a band chosen cold cannot hold lock hot.
     - high
     - A reference current that does not follow VDD, from the threshold difference of an lvt and
       a standard NMOS across a res_high_po, whose temperature term holds the band, sets the
       floor and the tuning current.
     - The ``drift`` bench and its row ``drift`` at every corner, run on the extracted ring.
   * - R12
     - ``.noise`` at tailbias gives 68 nV/√Hz at 1 MHz, about −79 dBc/Hz against −98 dBc/Hz,
       because every tail is set by devices of 0.4 to 2 µm² and tailbias has no capacitor.
     - high
     - Bias devices sized for flicker (L of 1 µm or more) and a filtered tail bias.
     - The jitter estimate inside ``fit`` at tt (row ``jitter``), which lists the bias path as a
       source, and ``doc/img/phase_noise.png``. ``benches/vco_noise.sp`` gives the noise at
       tailbias with ``.noise``.
   * - R13
     - ss, 105 °C, vtune 1.2 V, band 0. The tail sits at 0.22 V against a Vdsat of 0.28 V while
       the replica tail sits at 0.49 V, so the replica no longer copies the ring.
     - medium
     - Room for the tail and more gain in the replica amplifier.
     - ``fit`` runs the oscillator bench at the top of the window at every corner and prints
       the least tail voltage and its margin over Vdsat (row ``tail_margin``).
   * - R14
     - On the ring's own tap the converter gives 54.95% against −6.5 ps on a symmetric source,
       and with mismatch the trim needs about 87 ps in one direction.
     - high
     - Centre d2s on the real tap and drive the corrector bench from the ring's taps.
     - d2s was re-centred on the extracted ring's taps. ``make converter`` holds the ring at the
       bands the search picks for 800 and 400 MHz and gives the converters' duty error on those
       taps (runs/converter-CORNER.log). The ``corrector`` bench replays the ring's tap, recorded in
       the same run, through its output resistance into d2s, clkout and dutycmp and runs the
       logic's search inside one mismatch sample (row ``duty_cycle``, ten samples at tt, ss and
       ff at 800 MHz in sign-off). The 400 MHz grade runs as ``make corrector MHZ=400
       SAMPLES=10``, ten samples at each corner in runs/corrector400-CORNER.log.
   * - R15
     - A counter stuck at 28 would lock band 2 at 700 MHz and read locked, since the lock test
       counts one fb edge a reference cycle. ``cycles.edges`` cannot tell 31 from 33.
     - high
     - ``loop.locked`` also needs clk_out at N × 25 MHz within 0.1% over the lock
       window. ``cycles`` prints the clk_out edges in every fb period, and ``fit`` divides
       every N on the transistor dividers.
     - Rows ``cycles_output_count``, ``divider_codes`` and ``divider_top``, and
       cases with a wrong-N clock in ``tests/test_measure.py`` and ``tests/test_cycles.py``.
   * - R16
     - The ten cycles start 300 ns after the pump is enabled, while its bias takes 465 ns at tt.
     - medium
     - ``cycles`` makes one run from a settled lock with the pump enabled in the
       operating point, and takes each step's neutral error from the cycle just before it.
     - ``cycles`` prints ``error_first_ps``, ``enable_wait_ns`` and the pump bias's drift
       over the run (``pump_bias_drift_mv``).
   * - R17
     - Logs in ``runs/`` named a commit that could not have printed them, and one header was
       rewritten afterwards. Block budgets in the pending list were run by hand only, and the
       runner had no mismatch seed.
     - high
     - Every log is written by the run that made it, headed by the commit and command it read
       itself, and never edited. Block budgets run as sign-off benches with rows.
     - Logs in ``runs/`` are written through ``--log`` and head themselves with
       ``git describe``, the command and the corner. Rows on the ``pfd``, ``count`` and ``trim``
       benches, and the pump's window edges measured by interpolation. The runner takes
       ``--seed`` or ``SIGNOFF_SEED``.
   * - R18
     - Four of ten simple mutations of the measurement code passed the tests (the missing-fall
       check, magnitudes averaged in the lock decision, ``stop`` ignored in two windows).
     - medium
     - A test for each mutation, each named for it.
     - ``tests/test_measure.py``, ``test_pll.py``, ``test_cycles.py``, ``test_loop.py`` and
       ``test_spice.py``, one case named for each mutation.
   * - R19
     - No crossing run was recorded, and one made by hand found the counter holding state on
       floating nodes at ss, 105 °C and a slow clock.
     - medium
     - Each block's shortest bench at each crossing, recorded in ``runs/``.
     - ``make crossings`` (``alsring/crossings.py``) runs each block's shortest bench at ss and
       −20 °C, at ff, 105 °C and 1.71 V, and with passives against transistors (ss with low
       resistors and capacitors, ff with high), and the counter at ss, 105 °C with its slowest
       clock (50 MHz), logged in ``runs/crossings-BLOCK.log``. The counter holds every code there.
       refin, pump, filter, the ring, the counter, div4 behind the divider's own converter
       (``d2sdiv``, at 1.2 times the ring's top and from the slowest band's taps) and dutycmp hold
       their budgets at every crossing. The detector holds its skew, input skew and stop skew at
       every crossing (``runs/crossings-pfd.log``), and its overlap at ss and −20 °C and the trim's
       step at the two temperature crossings stand in ``signoff/pending`` (``crossing_pfd``,
       ``crossing_trim``). The settling run is recorded at the four crossings
       (``runs/settle-CROSSING.log``, ``make settle CROSSING=...``) and locks at each, and the
       whole-transistor loop at ss and ff with N = 32 and at tt with N = 16
       (``runs/loop-CORNER-nN.log``, at ff also run for 6 µs in ``runs/loop-ff-n32-6us.log``).
   * - R20
     - N = 32, bands 1 to 3 at 893, 820 and 759 MHz. Band 2 reads 32 in about 20% of starts, the
       search ends in band 1, and band 1 is kept 10.4% from the window's middle.
     - high
     - Count the result and both its neighbours over 64 cycles and keep the nearest.
     - ``tests/test_model.py`` runs the model's search with a band one count above the target
       at each of bits 3 to 1 and with band middles one count above and below at N = 16 and 32.
       The ``rtl`` cases ``r20_bit3``, ``r20_bit2`` and ``r20_bit1`` run the logic on such bands
       and must end in the nearest band, and ``search_matches_model`` checks that the logic keeps
       the band that the model's search keeps on the same bands and count start phases.
   * - R21
     - Two bands at 774 and 826 MHz for 800 MHz can each be kept in about 8% of starts, so a
       drift row that sees one outcome of the search can pass a part that fails.
     - high
     - The drift bench takes every band the search can return over the count's start phases.
     - The ``drift`` bench judges every band that ``alsring.model.middle_outcomes`` returns
       for every grade at the start temperature, and its pytest cases include two bands that
       can each be kept.
   * - R22
     - At 400 MHz the converter's offset and mismatch are about ±60 ps and 90 ps at 3σ against
       a 5-bit trim that spans 78 to 109 ps.
     - high
     - A trim LSB of 7.5 to 9 ps (range ±115 to ±140 ps), and d2s within ±30 ps at 800 MHz and
       ±45 ps at 400 MHz on the ring's taps.
     - The ``trim`` bench's rows ``trim_lsb``, ``trim_range_up`` and ``trim_range_down`` at every
       corner (runs/trim-CORNER.log), the converter runs on the ring's taps at 800 and 400 MHz
       (runs/converter-CORNER.log), and the ``corrector`` bench at 800 MHz in sign-off and at
       400 MHz, ten samples at each corner, in runs/corrector400-CORNER.log.
   * - R23
     - 68 nV/√Hz at tailbias gave −79 dBc/Hz, so the 8 nV/√Hz first proposed gives about
       −97.6 dBc/Hz, not −104.
     - medium
     - The budget stays −104 dBc/Hz at 1 MHz, about 3 nV/√Hz at tailbias at the highest Kvco.
     - The jitter estimate converts the noise at tailbias through the fitted gain and lists the
       bias path as a source.
   * - R24
     - ss, 1.71 V. Band 0 reaches 810 MHz hot but only 779 MHz cold, so a cold search cannot
       reach 800 MHz.
     - medium
     - The end bands reach 800 and 400 MHz at both temperatures and supplies, with the drift
       budget to spare.
     - The drift bench prints both end bands' reach at both temperatures and supplies, and the
       ``ring`` bench of the drawn ring holds band 0 at 1.20 V to 800 MHz (row ``ring_top``).

Review of the drawn ring and the whole loop
-------------------------------------------

The landed tree with the drawn ring, the logic, the flow and the corrector was reviewed by reading its
netlists, benches, logic and logs, by calculation on the project's own model, by short runs at single
corners and by one clean-clone CI run, and a later reading of the revised plan added R34 to R36. The
rows below answer R25 to R38: the ring's bias, the preset and the drift bench, and then the duty
trim, the logic and the entry points.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - runs/drift, fit, settle and cycles came from a commit before the reference was retuned and
       d2s and clkout changed, so the drift log read a failure that the sign-off run did not.
     - high
     - Every bench whose circuit changed is recorded again at the commit that lands the circuit,
       and older logs go in the same commit.
     - runs/fit-CORNER.log, drift, settle, cycles and startup at tt, ss and ff, and
       runs/loop-tt-n32.log, all headed by one commit. Logs of older circuits that were not run
       again (the 400 MHz corrector and the ss, ff and N = 16 loops) were removed.
   * - R26
     - The drift bench searched at 0.825 V while the preset divider gave 0.782 V at 1.71 V and
       0.869 V at 1.89 V, and no run crossed supply with temperature.
     - high
     - The bench reads vc1 with the preset applied at each supply and temperature and searches
       there, prints the ring's supply term, and a project row holds a band across supply and
       temperature.
     - The ``drift`` bench at every corner (rows ``drift`` and ``drift_supply``,
       runs/drift-CORNER.log).
   * - R27
     - tt, 800 MHz: 24.3 ps of jitter, 93% from 15.9 nV/√Hz at tailbias.
     - high
     - The floor current is filtered by an RC low-pass (about 500 kΩ of res_high_po and 25 pF)
       on a diode branch of its own, with a bypass while preset is high, and the replica copies a
       whole stage for twice its tail's area.
     - ``fit`` at tt: jitter 8.29 ps, bias path 6.29 ps (rows ``jitter`` and ``jitter_bias``), and
       the fault ``floor_bypass_reversed``, caught by the row ``jitter_bias`` (13.9 ps). The whole
       estimate under the fault reads 14.9 ps, just inside the row ``jitter``.
   * - R28
     - The search kept the last code at or below 50%, so every result lay up to one step low, the
       carry into code 16 was 14.3 ps against an 8.71 ps mean, and the bench decided on a grid of a
       fiftieth of a period.
     - medium
     - The complement in dutycmp is skewed by about one step, bits 0 to 2 of the trim are 12%, 8%
       and 3% heavier so that the carries stay even, and the search transient runs at 70 steps a
       period.
     - The ``trim`` bench reads all 32 codes (rows ``trim_step_max`` and ``trim_step_min``: largest
       step 1.20, 1.18 and 1.14 steps at tt, ss and ff), runs/corrector-grid-tt.log (readings move
       0.083% of duty at most when the step is halved), and the corrector at ss, -20 °C and at ff,
       105 °C, 1.71 V with ten samples at 800 and 400 MHz (runs/corrector-CROSSING-MHZ.log). At
       ss and -20 °C the carry is still 1.65 steps and at 400 MHz the converter stalls in five
       samples, both listed in ``signoff/pending``.
   * - R29
     - No bench ramped vdda, so the self-biased reference's start was shown by no run.
     - medium
     - The ``startup`` bench ramps vdda in 100 µs and in 1 µs with preset high, at ss and −20 °C,
       at ff, 105 °C and 1.71 V, and at tt.
     - Rows ``startup_settle`` and ``startup_kick_off``, runs/startup-CORNER.log.
   * - R30
     - locked rose about 3 µs before the duty trim was done.
     - medium
     - ``ready`` (pin and status bit 14) is locked and duty_done together and falls with locked,
       the watchdog's override included. The trim's windows shrink with the bit (6, 17, 15, 12 and
       10 cycles), with code 16 held whenever locked is low, so ready comes 61 cycles after lock.
     - rtl cases ``ready_cold``, ``ready_reference_stop``, ``ready_n_change`` and
       ``duty_relock``, the ``averager`` bench (row ``duty_window_margin``), and the start-up in
       runs/model-CORNER-n32.log (ready at 25.84, 23.16 and 25.92 µs at tt, ss and ff).
   * - R31
     - A parameter file without icp, c1 and kvco ran typical values with no word.
     - medium
     - Every key but the band table is required, and a missing key, a value that is not a number
       or a syntax error stops the run with one line naming the file. ``make model`` takes
       ``PARAMS=`` and ``CORNER=`` and refuses a corner without figures. The model no longer
       imports the co-simulation.
     - tests/test_model.py (``test_file_holding_only_the_ratio_fails`` and the cases beside it).
   * - R32
     - ``make ring-gds`` only drew the ring.
     - low
     - The target draws, runs the ring configuration's drc, lvs and pex checks, fails unless all
       three pass, and writes the extraction that the loop's benches read. The two layout faults
       build with ``make ring-draw``.
     - CI's ``make test`` runs it, and runs/ring-gds.log records a clean clone's run.
   * - R33
     - CI was timed on the development shell's faster ngspice.
     - high
     - The clean-clone CI run is timed on the stock build (``FARM_NGSPICE=0``) on an idle machine.
     - CI prints its CPU-minutes and its longest run, and the README records both.
   * - R34
     - A preset that tracks vdda: searched at 1.89 V with 0.869 V, a band can need 1.165 V at
       1.71 V.
     - high
     - The preset comes from the ring's bias reference, through two halves of the tuning follower
       fed a fixed share of the reference current, and moves 26 mV per volt of vdda.
     - The ``drift`` bench prints the preset at each supply and temperature, the supply term and
       ``drift_supply``.
   * - R35
     - With the floor filtered, a spot figure at 1 MHz no longer bounds the bias path.
     - high
     - The bias path is budgeted as its share of the integrated jitter, 7.4 ps at tt.
     - The jitter estimate prints every source and the bias path's devices, and the row
       ``jitter_bias`` holds the share.
   * - R36
     - 100 pF on the reference's core node left tailbias 87 mV low 2 µs into start-up; 20 pF and
       80 kΩ left 4.4 ps from the resistor.
     - high
     - 25 pF or less with the corner at 13.6 to 19 kHz over the corners and crossings, on the
       floor's own diode branch, and the resistor listed as a source.
     - The ``startup`` bench and the estimate's ``floor_res`` source (about 1 ps).
   * - R37
     - A skew of half a step on the complement moved the trip point by only a quarter step.
     - medium
     - The complement's PMOS is widened to 9.3 µm, which skews it by 5 to 11 ps over the corners,
       about one step, and puts the trip near half a step above 50%.
     - The ``trip`` bench sweeps a duty with real edges through clkout and reads the flip (row
       ``dutycmp_trip``: 0.40, 0.66 and 0.38 steps at tt, ss and ff, runs/trip-CORNER.log).
   * - R38
     - The 750-cycle timeout expired one cycle inside the 751-cycle budget.
     - medium
     - The timeout is 875 cycles (35 µs) from the preset step.
     - rtl cases ``timeout_lock_874`` (lock in the budget's last cycle, no retry) and
       ``timeout_lock_875`` (retried).
   * - R44
     - ss, −20 °C, 1.71 V, 500 MHz: d2s's ratioed gates never switch on drains above 0.9 V.
     - high
     - Each half compares the drains through a mirror.
     - Rows ``converter_cold_*`` at 500 and 400 MHz with ten seeds.
   * - R60
     - tt, N = 32: the ring's 0.7 pF tuning input on C3, left out of the model, gave 53° of margin.
     - high
     - ``fit`` loads the filter with the ring and pump; C2, C3 and R3 cut down.
     - Rows ``phase_margin_n16``, ``phase_margin_n32``, ``third_pole_n16`` and ``third_pole_n32``.
   * - R61
     - Neither document said that writes count only from the third refclk edge after rst_n, or that
       the duty code found at lock is held through later temperature changes.
     - medium
     - Both are stated at the pin table, the registers and the trim.
     - No test; README and datasheet.
