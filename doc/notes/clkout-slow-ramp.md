# clkout: first ramps were too slow to finish inside half a period

The first version charged each ramp through a 1 um PMOS into 2 fF load units, with 16 units on the
rise ramp. benches/clkout.sp at tt and 800 MHz put the rise edge 655 ps after the input edge, past
the next input edge, and at code 31 clk_out lost its edges altogether, so every measurement failed.

The ramp node carried about 50 fF and was charged with roughly 125 uA, which took about 400 ps to
reach the sense threshold at code 16 and longer than the 625 ps half period at code 31. We went to
a 2.9 um pull-up and smaller loads (about 1.6 fF of lvt PMOS for the smallest step), which brings
the ramp at code 31 to 0.8 V in about 200 ps at tt and 245 ps at ss, well inside the 550 ps that a
56 % input duty leaves.
