# clkout: code 16 duty moved with the input edge rate

The fall ramp is driven straight from in, while the rise ramp is driven through the input
inverter. When the bench source was made faster (150 ps to 60 ps edges at in), benches/clkout.sp
at ss and 800 MHz put the fall edge 17 ps later than the rise edge at code 16, so clk_out's duty sat
1.4 % above in's. With the slow source it had been 2.5 ps.

The ramp PMOS turns on during the input edge, so the fall path speeds up with a sharper input more
than the rise path does, whose inverter restores the edge first. We resized the restoring inverter
on the fall path (3 um over 1.5 um) and the input inverter (3 um over 1.5 um) for 60 ps edges. Code
16 is now within 0.6 % of in's duty at tt, ss and ff. With 140 ps edges at in it moves to within
1.1 % (ss is the worst), which the trim absorbs.
