# Detector too costly for the whole-loop run

The first detector timed its reset and its 2 ns delays with a ramp discharged by a copy of a
temperature-proportional bias current, which held the overlap at 285 to 308 ps over tt, ss and ff.
It took about 200 transistors. In the whole-transistor loop every kit MOSFET costs the same time at
each step, and a 100 ns run of the top level took 107 s at tt with that detector, so the 5 µs `loop`
bench would have run for about 90 minutes.

We replaced it with a compact detector of 60 transistors that times its reset with a res_high_po
resistor and a MIM capacitor. Its overlap is 286 ps at tt but 385 ps at ss and 220 ps at ff, outside
the 250 to 350 ps budget, so the miss stands in the pending list. At the pump's worst mismatch of
2.2% the extra overlap costs under 9 ps of static phase error.
