# Slow fb edge into the detector

The counter drove fb straight from its flop's 1.5/0.75 um output inverter. Into the detector's fb
input, the logic's input and 10 fF of routing, that gave a 213 ps rising and a 164 ps falling edge
(20 to 80%) in benches/count.sp at tt and 200 MHz, against 58 and 49 ps on refclk from refin. The
detector switches each input at its own threshold, so an edge four times slower than the other
shows up as a static phase error that moves with the threshold.

We now take the flop's output (fb_q) for the ring logic only and drive fb through a copy of refin's
two stages, a 2/1 um inverter and an 8/4 um driver. The same bench gives fb 46 and 37 ps against
refclk's 59 and 49 ps at tt, and the worst difference over tt, ss and ff is 14.4 ps, at ff. The two
stages add about 75 ps from clk to fb (308 to 384 ps at tt), which the loop takes up.

All figures are from the schematic, run as `python3 -m alsring.spice benches/count.sp --corner C` with
the default clock of 200 MHz and M = 8 (the first figure with the old count.spice in the same bench).
