# vco: filtered floor and the bias path's share of the jitter

The floor current carries no vtune, so its mirror gate is filtered below the loop's band. A PMOS
copy of the reference current feeds a floor diode of its own (Xfloordiode, 24/12 um), four
res_high_po units of 0.35/124 um (about 500 kohm, Xfloorres0 to Xfloorres3) lead to the floor gate,
and one MIM unit of 48 by 48 um (Xfloorcap0, 4.6 pF) with the gate of Xfloor (216/12 um, about
20 pF) holds it. The corner sits at 16.1 kHz at tt, 13.6 kHz at ss and 19.0 kHz at ff, and at
14.5 kHz (ss, −20 °C) and 17.9 kHz (ff, 105 °C, 1.71 V). The capacitor never loads refdiode, so the
reference starts as before, and a PMOS bypass (Xfloorbypass) shorts the resistor while preset is
high (see the note on the floor bypass). The sections below describe the path to this sizing, and
their first designs had four MIM units and a floor device of 108/12 um. With the floor device
at 216/12 um and one 42 by 42 um unit the corner reached 20.0 kHz at ff, just over the 20 kHz
bound, so the unit is 48 by 48 um.

The budget is the bias path's share of the integrated jitter at tt, 7.4 ps. The design review
(R27) put the unfiltered bias path at 24.3 ps. With the filter in place and the bias devices as
they were, the estimate gave 10.70 ps at band 4 and 0.915 V, and 12.19 ps at band 3 and 0.665 V,
most of it from the replica tail (8.4 and 9.3 ps), the floor mirror and the amplifier's mirror.

## First remedy, area for flicker (not kept as drawn)

The replica tail went from 112/1 to 316/4 um and Xfloor to 108/12 um. A 4 um device conducts more
per square than the ring's 1 um tails, so the replica needed 79 squares to set the same tailbias
at the top of the window. This brought the path to 8.1 ps at band 3. But the 4 um device does not
follow the 1 um tails over temperature. At 1.71 V, band 2 and vtune 0.825 V the ring rose 12.9% from
−20 to 105 °C at ss, against 7.3% with the 112/1 replica, and fell 0.2% at ff against 4.0%. That
would take most of the drift budget, so the replica tail is now 170/2 um, which rises 7.2% at ss and
falls 3.8% at ff. At 1 MHz the replica tail's noise is partly channel thermal noise, so extra
area buys less than flicker alone would suggest.

A mirror of 60/6 um made tailbias ring after a tuning step (31% overshoot, settling beyond 40 ns).
With mirrors of 60/6 and 80/8 um the ring's bias was still moving when the jitter estimate's kicks
began, and its impulse-sensitivity fit degraded (0.53 and 0.79 ps residual, 0.65 and 0.58
linearity). A mirror of 20/8 um starved the amplifier pair, and the replica sat 150 mV below the
copy at ss.

## Second remedy, lower diode gm and a stronger amplifier (kept)

The amplifier's noise reaches tailbias through the copy and replica diodes' gm over the replica
tail's. Series resistors of 2/1.8 um (about 0.5 kohm) in place of 2/0.55 um lower the diodes' gm as
far as the follower's room allows at ss (copy at 0.60 V at the top of the window). The amplifier
source went from 120/2 to 180/2 um and the mirror from 40/4 to 30/4 um.

| bias (tt, band 3, vtune 0.665 V; replica tail 316/4 from the second row) | bias path (ps) | tailbias step overshoot, tt |
|---|---|---|
| filter only, bias devices as before | 12.19 | 21% |
| area: floor 108/12, amplifier source 240/2 | 8.10 | 16% |
| and diode resistors 2/1.2 um | 7.48 | 25% |
| and diode resistors 2/1.8 um | 7.09 | 34% |
| resistors 2/1.8, amplifier source 120/2 | 7.36 | 20% |
| resistors 2/1.8, amplifier source 180/2, mirror 30/4 | 7.10 | 25% |

With the replica tail at 170/2 um and the rest as in the last row, the fit locks at band 4 and
0.888 V (Kvco/f 0.356 per volt) and its estimate gives 6.83 ps for the bias path, 0.57 ps under the
budget. The total is 8.79 ps (ring 5.12 ps, floor resistor 0.89 ps), and the largest devices are the
replica tail (5.25 ps), Xfloor (1.93 ps) and the mirror (1.87 and 1.82 ps). The same bias at band 3
and 0.665 V gives 8.01 ps, since at low vtune the floor carries almost all of the copy current, so
the figure holds only while the lock stays in the upper half of a band.

The replica loop keeps 114 MHz at ss, 160 MHz at tt and 206 MHz at ff (benches/vco_step.sp), with
33% overshoot at tt, and a 0.65 V step down at ss and −20 °C settles in 4.0 ns. At ss, band 0 at
1.2 V runs at 1041 MHz (1042 MHz before) with 73 mV of tail margin.

## Third remedy, a replica of a whole stage (kept)

The drawn ring moved the lock point. On the first extraction the fit at tt locks N = 32 in band 2
at 0.769 V, low in the band, and the estimate gave 7.89 ps for the bias path against 7.4 (9.72 ps
in all). The replica tail gave 5.96 ps of it. Its gate noise reaches tailbias one for one, and at
2 um its length is set by temperature tracking, so the only way to more area at the same current
density is more current. The replica now copies a whole stage instead of half of one: replica tail
340/2, input 16/0.3 and diode 240/1 um, and the load copy follows with its diode at 240/1 um, the
follower at 160/2 um, the slope resistor at 2/6.5 um and Xfloor at 216/12 um. Xfloor's larger gate
takes the place of three of the four MIM units. The copy and replica resistors are 4/1.8 um, so
every node sits at the voltage it had before.

The same extraction also showed the drift bench at ff 9 mV outside the window (N = 32, band 6, at
1.89 V, since the ring slows by 7.0% from −20 to 105 °C there). The reference's lvt device went from
28 to 29.75 um and its resistor from 11.75 to 12.6 um, which keeps the current at 42.5 °C and makes
it fall about 2% less over the range. The ring at fixed vtune then gains 9.4% at ss (band 0,
0.5 V, 1.71 V) and loses 4.3% at ff (band 4, 0.6 V, 1.89 V) on the schematic, against 7.9% and 5.4%
before, so the margin moves from ss, which had 94 mV, to ff.

| extracted ring, tt, N = 32, band 2 at 0.769 V | bias path (ps) | total (ps) |
|---|---|---|
| replica of half a stage (first drawing) | 7.89 | 9.72 |
| replica of a whole stage, reference retuned (drawing of 19:55) | 6.30 | 8.31 |

At the same lock point on the schematic the whole-stage replica gives 5.69 ps against 7.14 ps. It
costs about 1 mA more from vdda, so the ring draws about 1.8 mW more. The replica loop keeps 94 MHz
at ss and 133 MHz at tt (benches/vco_step.sp), and the tail keeps 71 mV above its Vdsat at ss at the
top of the window (benches/vco.sp), both on the schematic.

A replica tail of two 2 um devices in series (340 um each) gave 5.78 ps on the schematic, but it
added 1.7 to 2.4% of rise with temperature at ss and moved the ring's speed by 7%, so it was not
kept. The sign-off figures of the kept design are those of runs/fit-tt.log and runs/drift-CORNER.log.

Figures of this section come from `signoff sim signoff/alsring.toml fit --corner tt` and `drift`
on the extraction of each drawing, from alsring.jitter's estimate at the first extraction's lock
point with SIGNOFF_NETLIST on a copy of the schematics, and from a short transient of the ring with
a converter on every tap at −20 and 105 °C for the temperature figures.
