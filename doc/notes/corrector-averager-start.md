# corrector: the averagers' start at code 16

In the product the duty code returns to 16 whenever `locked` falls and stays there through the
preset, band search and lock declaration, over 10 us. So the first trial of every search finds the
averagers settled at code 16, and bit 4's window of 6 reference cycles only covers the decision
latency. The bench has to start its averagers there too, since the slow pole is near 100 ns and six
cycles from vdd/2 are far from settled. The figure `start_drift_lsb` is how far the averages apart
move from the search's first edge to the first evaluation, in trim steps (8.25 ps of duty, 23.8 mV
apart at 1.8 V and 800 MHz).

## What the bench does

A short run of the search deck's own circuit (to 14 ns at code 16, at the search step, about 2 s on
the stock simulator) gives the means of clk_out and its complement over clk_out's whole periods from
4 ns. The search deck starts all four averager nodes at those means with `.ic`. It then holds code 16
for five reference cycles (200 ns) with the comparator clocked before the search's first edge.

## What we tried first

dutycmp on clk_out in the tap record deck, clock held low, with the means taken over the four tap
periods. The averages then moved 1.22 LSB at tt and 1.25 LSB at ss, and clk_out read 49.60% at code
16 in the tap record against 50.70% in the search deck. Without mismatch it moved 0.06 LSB. The two
decks list their devices in a different order, and each converter, clkout and dutycmp device draws
its mismatch in that order, so the tap record's clk_out is not the one that is searched. dutycmp is
not in the tap record any more.

The start run alone (no hold) gave +0.125 LSB at tt, +0.139 at ss and +0.063 at ff (stock, the
start run then at a quarter of the search step), and +0.213 at the ss-cold crossing. Those small figures hide two larger errors of opposite sign. The converters
start from the operating point a cycle late, so clk_out stays high about 0.6 ns too long (1.1 to
1.3 V ns on each side), which moves the averages apart by about +0.45 LSB at the first evaluation.
Once the comparator is clocked, its kickback moves them apart by about -0.4 LSB for good. At tt the
averages read 30.4 mV apart at the first evaluation and settle near 18 mV, about 0.5 LSB off.

Taking the start-up charge off the first averager node (from each side's time constant, measured in
the start run as 39 ns at tt, 29 ns at ff and 49 ns at ss-cold) removed the first error and left the
second. That gave -0.296, -0.396 and -0.270 LSB at tt, ff and ss-cold, and we dropped it.

## Result with the hold

| case | start_drift_lsb | off the settled difference at the first evaluation |
|---|---|---|
| tt | -0.166 | about 0.09 LSB |
| ss-cold crossing | -0.214 | about 0.13 LSB |

The last column is extrapolated from the averages apart at the reference edges during the hold,
which fall geometrically (0.73 a cycle at ss-cold). Fast simulator, seed 1, 800 MHz, schematic blocks
with the extracted ring, `python3 -m alsring.corrector --corner tt --seed 1` and
`python3 -m alsring.corrector --crossing ss-cold --seed 1`. The ss-cold sample ended at code 12 and
49.183%, with clk_out at 53.10% at code 16. At the ff-hot-low crossing (`--crossing ff-hot-low`) the
figure was -0.157 LSB, and the sample ended at code 13 and 49.941% (51.46% at code 16).

On the stock simulator the figure came to -0.166 at tt, -0.243 at ss and -0.132 at ff (see the cost
note), so every case stays within a quarter LSB, ss with the least to spare.
