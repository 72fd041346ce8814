# d2s: the clock converter stalls at 400 MHz at ss and -20 C

The corrector was run at the crossing of ss transistors, -20 C, 1.71 V and high passives at both
grades, ten mismatch samples each (runs/corrector-ss-cold-800.log and corrector-ss-cold-400.log,
extracted ring into schematic blocks). At 800 MHz every sample trims to 48.5 to 50.6% (mean +- 3
sigma). At 400 MHz five samples of ten stop in the start run because clk_out never toggles, and the
other five leave 38.9 to 62.1% after trim, since their duty at code 16 (31.3 to 71.6%) lies beyond
the trim's reach.

We reran the start deck of seed 1 for 80 ns. The tap pair swings 0.73 V differential around a high
common mode (0.72 to 1.45 V on each side, band 7 at 0.76 V of vtune), against 0.63 to 1.67 V at
800 MHz in band 0. The converter's output (clkd) sits at 1.71 V for the whole run, so the converter,
not the trim or the comparator, stops the clock. With its resistor tail and loads, a tap that never
rises above about 1.45 V leaves too little drain swing at the cold slow corner for the lvt pull-ups
and the pull-down gates to trip once mismatch is added. The same converter drives the divider from tap
1, so a part whose divider converter stalls the same way could not lock at 400 MHz either. That was
not run.

The same converter also stopped at 500 MHz there without mismatch. Both converters now compare
their drains through mirrors instead of tripping gates at a fixed level
(doc/notes/d2s-cold-crossing-stall.md), and the converter bench keeps this crossing at 500 and
400 MHz with ten seeds as a sign-off row.

    python3 -m alsring.corrector --crossing ss-cold --mhz 400 --samples 10 --seed 1
