# clkout: the trim step followed the ramp current over the corners

The trim bench (python3 -m alsring.trim) gave a step of 5.85 ps at tt, 6.59 ps at ss and 5.33 ps at
ff, a spread of 24%. The wider step of 7.5 ps to 9 ps leaves room for only about 14% once the range
of 115 ps to 140 ps each way is also asked for. Scaling every load by 1.4 raised the step to 7.95 ps
at ss but only 6.6 ps at ff, so larger loads alone could not fit the window.

Each step is a load capacitance over the ramp PMOS current. The lvt PMOS loads barely change over
the corners, while the ramp current is weakest at ss (1.71 V, 105 C) and strongest at ff.

We lengthened the trim switches from 0.15 um to 0.75 um. Each load now charges through a switch
whose lag is part of the ramp time, and that lag grows at ss, where it hides some of the load from
the slower ramp, and shrinks at ff. The loads went up 2.2 times and the ramp PMOS from 2.9 um to
3.83 um. The low codes still take smaller steps at ff, because a light ramp is fast against the
lag, so bit 4 is 5% heavier than the other bits' scale to keep the down range above 115 ps there.
The step is now 8.71 ps at tt, 8.16 ps at ss and 7.86 ps at ff, with 120 ps to 137 ps each way.
Every code still raises the duty. The carry into code 16 is the largest step, 14.3 ps at tt, and
the first steps at ff are 4.3 ps.
