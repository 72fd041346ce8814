# corrector: a sample took 5.4 CPU-minutes on CI's simulator

The thirty sign-off samples took about 152 CPU-minutes in CI, against 90. One sample at tt (seed 1,
800 MHz, schematic blocks with the extracted ring) on the stock simulator showed where it went. The
preset swept all 16 bands in 26 ns windows and then five control voltages in 20 ns windows, 516 ns
of ring in all. The tap record let the ring settle 35 ns from its start kick, and the search ran
3.2 us at 50 steps a clock period.

## Preset over the bands the search can read

The model's binary search reads four bands and then the result and its two neighbours, so at one
corner it never reaches most of the table. `pll.bands_read` walks the model's search over every
count its start phases allow, with the whole table moved by any factor within 20%, and returns every
band it read. The tables are the recorded ones (tests/cases/bands-*.log, schematic). Near 800 MHz the
extracted ring runs within 10% of them (ss, tt and ff, no mismatch), so the margin also covers
mismatch. Further from the target it runs up to 23% off (bands 4 and 8 at ss), which only matters
for 400 MHz. At 800 MHz that gives bands 0 to 4 and 8 at tt, 0, 1, 2, 4 and 8 at ss, and 0 to 8 at ff.

The search runs on the swept bands alone and raises `UnsweptBand` if it reads any other. The preset
then sweeps that band in a run of its own and searches again, and `preset_bands_added` in the log
counts these extra runs. The coarse windows are 10 ns of settling and 10 ns of measurement, and the
fine sweep takes three levels (0.70, 0.825 and 0.95 V) in 18 ns windows, since every preset in the
last sign-off run lay between 0.74 and 0.94 V. The band was the same as before and the control
voltage came out 0.9 mV lower (0.7649 V), which moved the tap 0.04% in frequency.

The margin is now 5%. Mismatch moves a band by about 1%, and a band the search reads outside the
list costs one sweep of its own rather than a failure, so 20% bought nothing at tt and ss and four
bands too many at ff. At 800 MHz the lists are unchanged at tt and ss and drop to bands 2 to 6 and 8
at ff, with no band added in the seed 1 runs below.

## Tap record settling

From the start kick the ring settles to 0.02% in frequency and 0.1 mV in its tap averages by 14 ns at
ff, 20 ns at tt and 21 ns at ss (band 0 at 0.91 V for ss and band 5 at 0.77 V for ff, seed 1), so the
tap window now starts at 24 ns. Starting the record from the fine sweep's end state would save about
10 ns more, but the two decks load the ring differently and we have not done it.

## Result

CPU seconds of one sample on the stock simulator (FARM_NGSPICE=0), tt, seed 1, with clkout and dutycmp
as committed. The old and new bench ran side by side on the same machine, so both saw the same load
(load average 1.4 to 2.0 on 8 cores, the two runs included). The old bench printed only the preset
and the total, so its other parts come from the run's file times.

| part | before | after |
|---|---|---|
| preset | 122.3 | 46.7 |
| tap record | 25 | 19.4 |
| search | 128 | 170.1 |
| final read | 0.3 | 0.6 |
| sample | 275.6 | 236.8 |

Both runs ended at code 14 with the same decisions, at 49.210% before and 49.212% after. The search
grid went from 50 to 70 steps a period to hold the decisions' readings (see the note on the search
grid), which adds a third to the search, 42 s of the 81 s that the preset and tap record gave back.
CPU time on this machine moves by a fifth with its load. The new bench alone on a quieter machine
took 193.4 s (36.6, 16.7, 139.6 and 0.6 s), with the clkout whose low bits sit over their share and
the dutycmp whose complement is skewed by half a step.

The other corners ran side by side with each other on those same circuits, seed 3 with its mismatch
in the preset too, as in sign-off (`SIGNOFF_SEED=3 FARM_NGSPICE=0 python3 -m alsring.corrector
--corner ss`). Neither added a band.

| corner | bands swept | preset | tap record | search | final read | sample |
|---|---|---|---|---|---|---|
| ss | 0, 1, 2, 4, 8 | 38.2 | 21.2 | 139.1 | 0.6 | 199.1 |
| ff | 0 to 8 | 67.2 | 19.3 | 153.0 | 0.5 | 240.1 |

At 3.2 to 4.0 CPU-minutes a sample the thirty samples come to about 100 to 120 CPU-minutes, over the
90 allowed. The search alone takes 2.3 to 2.8 of the 3.0 CPU-minutes a sample may use, so the budget
cannot be met while every trial lasts 16 reference cycles. The trial lengths sit in one table
(`HOLDS`), so shorter windows for the low bits would be a one-line change in the bench once the logic
has them.

Command: `FARM_NGSPICE=0 python3 -m alsring.corrector --corner tt --seed 1`. The log prints each
part as `cpu_preset_s`, `cpu_tap_s`, `cpu_search_s` and `cpu_read_s`, beside `run_s`.

## Windows that shrink with the bit's weight

The logic now holds the trials for 6, 17, 15, 12 and 10 reference cycles (bit 4 first, 60 cycles
against 80), and the duty code returns to 16 whenever `locked` falls. The bench takes the table from
the model, so its timeline, evaluations and bit times follow it. A start run of about 2 s gives the
averagers' start at code 16, and the search deck holds code 16 for 200 ns before the search (see the
note on the averagers' start). The search transient is 2.62 us long where it was 3.2 us.

CPU seconds of one sample, seed 1, 800 MHz, on the stock simulator (FARM_NGSPICE=0). tt and ss ran
side by side and ff alone, with other work on the machine (load average 0.6 to 1.6 on 8 cores).

| corner | bands swept | preset | tap record | start | search | final read | sample |
|---|---|---|---|---|---|---|---|
| tt | 0 to 4, 8 | 34.4 | 13.8 | 0.9 | 102.9 | 0.4 | 152.4 |
| ss | 0, 1, 2, 4, 8 | 27.7 | 15.8 | 1.0 | 91.3 | 0.5 | 136.3 |
| ff | 2 to 6, 8 | 42.7 | 16.2 | 1.1 | 113.5 | 0.4 | 173.8 |

A sample averages 154 s here, so we expected the thirty at about 77 CPU-minutes, or 85 with the
tenth that CI's load was thought to add, against the 90 allowed. The search is two thirds of a sample, and the 200 ns hold
before it costs about 8 s. The narrower band margin sweeps six bands at ff where it swept nine,
and an earlier ff run with it spent 34.8 s on the preset against 67.2 s. On the fast simulator the
tt sample took 53.8 s (11.3, 5.1, 0.6, 36.5 and 0.3 s).

| corner | code | duty (%) | duty at code 16 (%) | start_drift_lsb |
|---|---|---|---|---|
| tt | 15 | 50.234 | 50.700 | -0.166 |
| ss | 15 | 50.591 | 51.109 | -0.243 |
| ff | 14 | 49.442 | 50.482 | -0.132 |

At tt the code and duty are the ones the 16-cycle windows gave (code 15, 50.234%). An ff run beside
the grid check took 238.7 s, 1.6 times as long in every part, and is not used here. Starting the
tap record from the fine sweep's end state was not tried.

## In CI

The clean-clone CI run of commit 0398a61 (`.ci/run`, stock simulator, eight runs at once on eight
idle cores) took 119.4 CPU-minutes for the thirty samples, 4.0 a sample, against 152 in the run of
ed584e4. Every part cost about 1.6 times what it costs with one or two runs on the machine, as the
ff run beside the grid check had shown: preset 50 to 61 s, tap record 23 to 25 s, start run 1.6 to
2.1 s and search 155 to 172 s (tt_sample_1, ss_sample_1, ff_sample_1 and two more, read from the
samples' logs under build/signoff/alsring/spec/corrector/). The row duty_cycle was met at every
corner (49.1 to 50.8% at tt, 49.4 to 50.8% at ss, 48.8 to 50.5% at ff). The 90 CPU-minutes are not
met, and the search, at 60 cycles on a 70-step grid, is most of what is left. A shorter averager
time constant would shorten its windows at the cost of ripple, and the tap record from the fine
sweep's end state would save about a tenth of a sample. This is the second recorded attempt.

The clean-clone CI run of commit 0074cdf, whose corrector bench is the same, took 98.4 CPU-minutes
for the thirty samples (150 to 244 s a sample; tt_sample_1 preset 49.8, tap 21.4, search 154.6 s;
ff_sample_1 44.9, 17.2 and 107.0 s), and 260.6 CPU-minutes in all against 298.0. The same benches
move by about a fifth between two runs on this machine, so one CI run does not settle whether the
90 are met. In both runs they were not.

Command: `FARM_NGSPICE=0 python3 -m alsring.corrector --corner CORNER --seed 1`. The log prints
`cpu_preset_s`, `cpu_tap_s`, `cpu_start_s`, `cpu_search_s`, `cpu_read_s` and `run_s`.
