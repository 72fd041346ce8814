# clkout: the carries into codes 8 and 16 were the largest steps

The trim bench now reads all 32 codes in one transient (python3 -m alsring.trim, benches/trim.sp,
schematic, 800 MHz). With the loads as they were, the carry into code 16 was 1.63 mean steps at tt
and the carry into code 8 was 1.42 at ss, against a limit of 1.5. The first codes took the smallest
steps, about 0.55 of the mean at every corner.

| corner | lsb_ps | step_max_lsb (code) | step_min_lsb (code) |
|---|---|---|---|
| tt | 8.73 | 1.634 (16) | 0.561 (1) |
| ss | 8.19 | 1.422 (8) | 0.634 (1) |
| ff | 7.87 | 1.299 (16) | 0.552 (1) |

The low codes run on a light ramp, which is fast against the switch lag, so the lag hides more of
each small load than it does once bit 4 or bit 3 is on. Bits 0 to 2 therefore weigh less than their
share exactly where the carries compare them with bit 3 and bit 4. The codes 17 to 23 step about
9 ps at tt while the codes 1 to 7 step 5 to 8 ps.

We tried three sets of load and switch widths, with each switch scaled with its load so that the lag
stays the same for every bit. The rise ramp's copies were scaled in the same way.

| attempt | bit 4 | bits 0, 1, 2 | tt step_max | ss step_min | ff range_down_ps |
|---|---|---|---|---|---|
| A | -2% | +8%, +8%, +8% | 1.342 (12) | not run | not run |
| B | -1% | +12%, +8%, +5% | 1.174 (12) | 0.572 (16) | 117.99 |
| C | as it was | +12%, +8%, +3% | 1.201 (16) | 0.704 (1) | 119.26 |

Lowering bit 4 (A and B) brought the ss carry into code 16 down to 0.57 of a step and moved the ff
down range toward its 115 ps limit, so bit 4 keeps its width and we took C. Raising the low bits
moves the carries instead. C gives these figures.

| corner | lsb_ps | range_up_ps | range_down_ps | step_max_lsb (code) | step_min_lsb (code) |
|---|---|---|---|---|---|
| tt | 8.83 | 135.94 | 137.75 | 1.201 (16) | 0.619 (1) |
| ss | 8.27 | 123.29 | 133.13 | 1.182 (11) | 0.704 (1) |
| ff | 7.97 | 127.78 | 119.26 | 1.143 (15) | 0.600 (2) |

Each row comes from one run of the trim bench at its corner, for example

    python3 -m alsring.trim --corner tt --dir build/runs/trim-tt

The bench holds each code for three cycles and reads the last one with a 3 ps step limit. At tt a
1.5 ps limit and a four-cycle hold each moved no step by more than 0.2 ps and no figure by more than
0.1 ps. A run takes 0.45 CPU-minutes at tt on the stock ngspice (0.18 on the faster build).

At the two crossings that already miss the step and range rows (see the note on the trim step
following temperature), the carry into code 16 is also out at ss, -20 C, which was not mended.

| crossing | lsb_ps | range_up_ps | range_down_ps | step_max_lsb (code) | step_min_lsb (code) |
|---|---|---|---|---|---|
| ss, -20 C, 1.71 V, res and cap high | 12.19 | 176.85 | 200.93 | 1.647 (16) | 0.672 (1) |
| ff, 105 C, 1.71 V, res and cap low | 7.08 | 115.08 | 104.41 | 1.254 (17) | 0.583 (8) |
