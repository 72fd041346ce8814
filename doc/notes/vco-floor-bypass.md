# vco: an NMOS bypass left the floor filter slow at ss and −20 °C

The floor filter's resistor is shorted while preset is high, so the floor current follows the
reference within the logic's 2 us bias wait. The first bypass was an nfet_01v8 of 1/0.15 um with
its gate on preset. Both of its ends sit near the floor diode's level, about 1 V, so body effect lifts
its threshold above the gate drive at ss and −20 °C, and it barely conducts. After a 1 us ramp of
vdda to 1.71 V at ss and −20 °C the floor current was still 59% short 2 us after vdda settled.

The bypass is now a pfet_01v8_lvt of 8/0.35 um driven from presetb by a minimum inverter inside the
ring. Its gate sits at vssa while preset is high, 1.05 to 1.19 V below its source, and it is
about 1.4 kohm at ss and −20 °C (0.8 kohm at ff and 105 °C, both at 1.71 V). The same ramp now leaves the floor within 0.42% after 2 us at ss and −20 °C, and within 0.01% at ff,
105 °C and 1.71 V. After a 100 us ramp the floor is settled within 0.01% at both corners. We
estimate that on release the switch puts about 6 fC on the floor gate, which moves it by about
0.3 mV against its 24 pF.

The floor branch then still took 1.67 us at ss and −20 °C in the start-up bench, because its half
reference current needed about 0.55 us to charge the floor gate's 24 pF by 1 V. With a whole reference
current in the floor branch (Xfloormirror 48/4 um, Xfloordiode 24/12 um) the floor settles 1.02 us
after vdda at ss, −20 °C and 1.71 V, 0.71 us at tt and 0.59 us at ff, 105 °C and 1.71 V, and the
kick device ends off at every corner (`python3 -m alsring.startup --corner C`, 1 us ramp, schematic
blocks from spice/). The branch costs about 0.16 mW.

The first figures are from a ramp deck of the schematic ring with preset following vdda and 100 pF on every
tap to slow the ring, run with `python3 -m alsring.spice DECK --corner ss --temp -20` and
`--corner ff --temp 105 --vdd 1.71`. The floor current is Xfloor's drain current, compared with its
average 20 to 24 us after the ramp.
