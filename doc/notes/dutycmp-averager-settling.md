# dutycmp: averager settling against the search windows

The duty search holds each trial for its own number of reference cycles, 6, 17, 15, 12 and 10 for bits
4 to 0, and takes its decision from the comparator 3 cycles before the window ends. The logic returns
the duty code to 16 whenever `locked` falls, so the averagers have settled at code 16 long before the
first trial, and bit 4's trial makes no code step at all. Its window needs only the latency. Every
later trial steps the code by 8, 4, 2 or 1 LSB (bits 3 to 0), and the averaged difference must be
within a quarter LSB of its final value when the decision is taken.

## Bench

The averager bench (`python3 -m alsring.trim --settle`, benches/dutycmp_settle.sp, schematic) drives
clk_out through the strong buffer of the dutycmp testbench with the PHY's 100 fF, and steps its duty
by 16 nominal LSB (8.25 ps each) at a comparator clock edge. It reads avgp - avgn just before each of
the next 40 edges. A second run without the step is subtracted, so the averagers' own start-up
cancels. The averagers are linear, so each trial's error is the 16-step error scaled to its own step.
The bench prints, for every bit:

| figure | meaning |
|---|---|
| settle_bitK_cycles | cycles after the trial's step until the error stays under a quarter LSB |
| margin_bitK_cycles | window, less the 3 cycles of latency, less settle_bitK_cycles |
| residual_bitK_lsb | error at the decision, with every earlier trial's remaining error added in the worst sign |
| window_margin_min_cycles | least margin over the five bits, judged by the row duty_window_margin (at least 0) |

The windows are taken from the model's table, so a change there is judged at once.

## Results

Schematic runs, one per case, with the faster ngspice 45 build of the development machines. The
stock build gave the same figures at ss.

| case | bit 3 (8 LSB) | bit 2 (4 LSB) | bit 1 (2 LSB) | bit 0 (1 LSB) | window_margin_min_cycles | residual_max_lsb |
|---|---|---|---|---|---|---|
| tt | 11 | 9 | 7 | 5 | 2 | 0.104 |
| ss (105 C) | 14 | 12 | 9 | 6 | 0 | 0.226 |
| ff | 8 | 7 | 5 | 4 | 3 | 0.046 |
| ss, -20 C, 1.71 V, res and cap high | 13 | 11 | 8 | 6 | 1 | 0.187 |

The bit columns are settle_bitK_cycles. A step of one LSB moves the difference by 25.3 mV at tt,
23.9 mV at ss and 26.7 mV at ff. The slow end is hot, not cold. Fitted over cycles 4 to 16, the
slow time constant is 150 ns at ss and 105 C against 140 ns at ss and -20 C (114 ns at tt and 87 ns
at ff). The first windows (6, 16, 14, 11 and 9), derived at the cold crossing, missed by one cycle
for bits 3, 2 and 1 at ss (note "dutycmp: decision windows short at ss"), so the windows are now
6, 17, 15, 12 and 10. The table above is for those windows. The least margin is 0 cycles at ss, and
the largest decision error, with every earlier trial's remaining error added, is 0.226 LSB there.

The run costs 0.62 CPU-minutes at ss on the stock ngspice build, with two other simulations on the
machine.

## Bench accuracy

The first version drove clk_out from a sawtooth compared with a duty level in a behavioural source,
and ran 25 cycles after the step. At a 20 ps step limit its settled difference wandered by about
1.5 mV from cycle to cycle at tt (0.06 LSB), since the solver's steps fell anywhere on the driver's
edges, and the last sample still moved at ss. A 5 ps limit removed the wander at three times the
cost. Two pulse sources (one at each duty) now drive the buffer, so every edge is a breakpoint and the
20 ps limit reads the same settled value as the 5 ps one to 0.1 mV. The run was lengthened to 40
cycles, and the bench fails when its last 8 cycles still move by more than a tenth of a quarter LSB
of the 8-LSB step.

    python3 -m alsring.trim --settle --corner tt
    python3 -m alsring.trim --settle --corner ss
    python3 -m alsring.trim --settle --corner ff
    python3 -m alsring.trim --settle --corner ss --temp -20
    FARM_NGSPICE=0 python3 -m alsring.trim --settle --corner ss
