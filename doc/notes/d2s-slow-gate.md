# d2s: weak pull-down gates turned the ring's slow taps into duty error

On the extracted ring, with both converters on taps 3 and 1, dummy input stages on taps 0 and 2 and
each converter loaded by clkout or div4 (python3 -m alsring.converter), the clock converter's output
stayed high 55 ps too long at 800 MHz and 155 ps too long at 400 MHz at tt. The divider's converter
was 21 ps to 24 ps worse. The symmetric source of benches/d2s.sp had given -6.5 ps. The tap rises in
412 ps and falls in 142 ps (20 to 80%) at 800 MHz, and in 730 ps and 343 ps at 400 MHz, and the
error grew with those edge times.

The output rises as soon as the pull-up PMOS sees its drain fall, but it falls only after the gate
inverter on the other drain has switched. That inverter had a 1/0.35 um low-threshold PMOS against a
0.5/0.5 um NMOS, so it tripped near the bottom of the drain swing, 450 ps after the drain's midpoint
at 400 MHz. On a fast source the two paths differ by a gate delay. On the ring's taps the drains move
slowly, and the late trip point became a time error proportional to the edge time.

We made the gate PMOS as strong as the pull-up it races (2/0.35 um) and the NMOS long and weak
(0.42/1 um), so the gate trips high on the falling drain, close to where the pull-up turns on. The
restoring inverters' PMOS went from 1.2 um to 1 um to centre the two converters between their loads.
The clock converter is now within 8 ps and the divider's within 21 ps at 800 MHz and 400 MHz at tt,
ss and ff.
