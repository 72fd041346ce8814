# corrector: a step of a fiftieth of a period read the duty 0.1% high

At 800 MHz the search deck ran with a largest step of 25 ps. On a 100 ns run at code 16 the duty came
out 55.88%, against 55.79% at 12.5 ps and 55.77% at 6.25 ps. Halving the step for the whole run would
add about a fifth to a sample's time.

We put a pulse source with a corner every 10 ps on an unloaded node over the final window alone, which
gave 55.77% at a few seconds' cost. The search itself now runs at 70 steps a period, where the
decisions' readings stay within 0.06% of duty of a 6.25 ps run (see the note on the search grid).
duty_code16_pct is read at the search's step.
