# corrector: a step of a fiftieth of a period read the duty 0.1% high

At 800 MHz the search deck runs with a largest step of 25 ps. On a 100 ns run at code 16 the duty came
out 55.88%, against 55.79% at 12.5 ps and 55.77% at 6.25 ps. Halving the step for the whole run would
add about a fifth to a sample's time.

We keep 25 ps for the search and put a pulse source with a corner every 10 ps on an unloaded node over
the final window alone, which gave 55.77% at a few seconds' cost. The comparator's decisions still see
clk_out at the coarser step, so they can be off by about 0.1% of duty, a sixth of a trim step.
duty_code16_pct is read at the coarser step as well.
