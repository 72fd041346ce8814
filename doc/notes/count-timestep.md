# False delay spread in the count bench from a coarse time step

The first version of benches/count.sp capped the time step at a fiftieth of the clk period only. At
50 MHz that allowed 400 ps steps, and the bench at ff reported a delay_spread_ps of 10.8 ps for M = 4,
while the same netlist showed less than 0.1 ps at 200 MHz. At tt the delay itself moved by about 10 ps
between a 100 ps and a 20 ps step. The circuit was not at fault. The clk and fb crossings were
interpolated over steps longer than their edges, because the trapezoidal error control (default trtol
of 7) let the steps stay long across the edges. The bench now caps the step at 100 ps and sets trtol=1,
which brings the delay within 1 ps of the 20 ps reference and the spread to 1.1 ps or less at every
corner and frequency.
