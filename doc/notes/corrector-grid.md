# corrector: the search grid moved the decisions' readings by 0.1% of duty

The search deck ran at 50 steps a clock period (25 ps at 800 MHz). We took one tap record (tt, seed 1,
800 MHz, schematic blocks with the extracted ring) and ran the search from it at several grids, each
run held to the same decisions (1 0 0 0 1), so every reading is taken at the same trial code. A
reading is the averagers' difference at the latch evaluation that a decision uses, given as duty
(2 vdd of difference is 100% of duty, so 36 mV is 1% at 1.8 V).

| steps a period | step (ps) | decision 1 | decision 2 | decision 3 | decision 4 | decision 5 |
|---|---|---|---|---|---|---|
| 25 | 50 | +0.613 | -5.378 | -2.177 | -0.538 | +0.292 |
| 50 | 25 | +0.711 | -5.128 | -2.157 | -0.419 | +0.305 |
| 60 | 20.8 | +0.911 | -5.342 | -2.198 | -0.467 | +0.359 |
| 70 | 17.9 | +0.837 | -5.231 | -2.195 | -0.489 | +0.439 |
| 100 | 12.5 | +0.824 | -5.250 | -2.211 | -0.492 | +0.400 |
| 120 | 10.4 | +0.819 | -5.260 | -2.220 | -0.496 | +0.394 |
| 141 | 8.9 | +0.815 | -5.265 | -2.224 | -0.500 | +0.390 |
| 200 | 6.25 | +0.809 | -5.272 | -2.231 | -0.507 | +0.384 |

Readings in % of duty. The circuits were clkout with its low bits 3 to 12% over their share and
dutycmp as it was before the half-step skew of its complement. The series came from a short script
that calls `corrector.search` with its `forced` decisions at each grid, and `--grid N --grid-check`
gives any pair of it.

Halving the step from 50 steps a period moved the readings by up to 0.12%, which is a fifth of a trim
step. The error does not shrink evenly with the step, so we judge a grid by the halving and by the
6.25 ps run together. At 60 steps the halving moved 0.09% but decision 1 still sat 0.10% from the
6.25 ps run. At 70 steps the halving moved 0.05% at most and every reading lay within 0.06% of the
6.25 ps run, so the search now runs at 70 steps a period. The final duty window keeps its 10 ps
breakpoints and read 49.416% at every grid.

Tighter error control is no cheaper way there. At 50 ps with trtol=1 the readings came within 0.03%
of the 6.25 ps run, but the search took 2.2 times the CPU of the same grid without it, which is more
than 70 steps a period costs. Breakpoints cannot give a fine grid over part of each trial either,
because ngspice restarts from a tiny step at every breakpoint and takes six to ten points for each.

The search at 70 steps has a third more time points than at 50 and costs a third more CPU (170.1 s
against 128 s on the stock simulator, side by side).

`python3 -m alsring.corrector --corner tt --seed 1 --grid-check` runs one sample at the grid and at
half its step, with the second run held to the first run's decisions, and prints each reading at both
and the largest move. With the clkout whose low bits sit over their share and the dutycmp whose
complement is skewed by half a step, it gave the figures below. All five latch decisions were the
same at both steps, and the final duty read 50.234% at both.

| decision | trial code | 17.9 ps | 8.93 ps | move |
|---|---|---|---|---|
| 1 | 16 | +0.4947 | +0.4349 | -0.0597 |
| 2 | 8 | -5.5855 | -5.6445 | -0.0591 |
| 3 | 12 | -2.5223 | -2.6054 | -0.0830 |
| 4 | 14 | -0.8487 | -0.8818 | -0.0331 |
| 5 | 15 | +0.0255 | +0.0158 | -0.0096 |

With the windows of 6, 17, 15, 12 and 10 reference cycles, the averagers started at their code 16
means and 200 ns of code 16 before the search, the same check at tt (seed 1, fast simulator) gave
the figures below. Both searches start from the one start run at 17.9 ps. All five decisions agreed and the final
duty read 50.234% at both steps, so 70 steps a period still holds.

| decision | trial code | 17.9 ps | 8.93 ps | move |
|---|---|---|---|---|
| 1 | 16 | +0.5646 | +0.4974 | -0.0672 |
| 2 | 8 | -5.6128 | -5.6672 | -0.0543 |
| 3 | 12 | -2.5380 | -2.6215 | -0.0834 |
| 4 | 14 | -0.8989 | -0.9471 | -0.0482 |
| 5 | 15 | -0.0367 | -0.0675 | -0.0308 |
