# vco: NMOS-input bias amplifier starved at ss

The first bias amplifier had an lvt NMOS pair (4/0.5 um) with a PMOS mirror and a 20 kohm tail
resistor to vssa. A 50 mV step on vtune in the step bench (benches/vco_step.sp) at ss, with vtune at
1.15 V, took 10 ns from 10% to 90% on the tail gate, so the bias bandwidth was only about 35 MHz.

The amplifier compares the replica with the load copy, and both sit one load drop below vdda. At ss
with vtune near 1.2 V that level falls to 0.59 V. The pair's sources were then near 0.1 V and the tail
resistor passed a few microamps.

We turned the amplifier over: an lvt PMOS pair with its tail resistor from vdda and an NMOS mirror.
Its output cannot rise as close to vdda, so the ring tails were widened from 12 to 20 um to bring
the tail gate down to about 0.9 V. The same step now settles in under 6 ns at every corner.
