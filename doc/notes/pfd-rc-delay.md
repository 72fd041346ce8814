# pfd: resistor-capacitor delays too long at the slow corner

The 2 ns delays of the lock detector were first built as a res_high_po resistor into a cap_mim_m3_1 capacitor followed by an inverter. benches/pfd.sp at ss gave 3.54 ns for the refclk delay and 3.65 ns for the dn copy, over the 3 ns limit, because the resistor and the capacitor are both high at that corner and the inverter is slow as well. Each delay is now a gate capacitor discharged by one unit copy of the temperature-proportional bias current, the same scheme as the reset ramp, which gives 2.1, 2.1 and 2.0 ns at tt, ss and ff for the refclk delay.
