# div4 output duty skewed high

The first version of the divider used unit-width devices in every TSPC stage and a 2/1 um output
inverter. It divided correctly at every corner, but benches/div4.sp showed a duty of 52.4% at tt and
53.1% at ss with a 1.6 GHz clock, and the error grew with frequency.

The cause is the unequal path lengths in the second stage. The output q rises when z2 is pulled down
by the clocked three-device stack, which is one gate after the clock edge. It falls when z2 is pulled
up, and that needs y2 to discharge first through its two-device stack, so the falling edge of q
comes one gate later than the rising edge.

We widened the y discharge pair and the z pull-up to 1.5 um and moved the output inverter to 3/1.5 um,
which brings the duty to 50.5% at 800 MHz and keeps it between 50.1% and 51.6% from 200 MHz to
2 GHz at every corner.
