# vco: the tuning follower ran out of drain voltage at the top of the window

In a version with 40/1 um copy and replica diodes, each with about 0.8 kohm in series, band 0 at ss
fell to a Kvco/f of 0.12 per volt between vtune 1.125 and 1.2 V. At ss, −20 °C and 1.71 V with vtune
at 1.2 V, the load copy sat at 0.44 V and the follower's source at 0.39 V, so the follower was in
triode and the copy current stopped rising.

At ss and −20 °C the lvt PMOS diode needs about 1 V at the top current, and the resistor takes more.
We widened the copy and replica diodes to 60 um, shortened their resistors, and widened the follower
to 80/2 um for a lower Vdsat. At that point the copy node now sits at 0.57 V, and the copy current rises
by 52 uA over the top half of the window against 41 uA over the bottom half. At the ss corner band 0
keeps a Kvco/f of 0.26 per volt between 1.125 and 1.2 V, where the version above had 0.12.
