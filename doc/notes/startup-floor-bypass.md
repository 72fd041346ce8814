# startup: the floor settled too slowly at ss and −20 °C

The start-up bench ramps vdda from 0 with preset high, as the logic holds it from reset, and times
the floor current (the drain current of Xfloor) to within 2% of its operating point at full supply.
The logic waits 2 us after vdda before it starts the band search, so the floor must be settled by
then. The start-up device (Xstartkick) must also end below 1% of the reference current.

The 100 us ramp simulates the bias alone, with each pair of ring taps shorted so that the ring sits
at its common-mode level with its tail currents flowing and does not oscillate. The 1 us ramp runs
the whole ring, with a converter on every tap, at its slowest band (band 15) in place of the reset
band 0, which takes a third of the steps. At tt both bands gave 1.277 us.

## First run, an NMOS bypass

With the first floor filter, the reference was up within about 0.2 us of vdda reaching its value
at every corner, but at ss the floor was not.

| corner, supply, temperature | 100 us ramp (us) | 1 us ramp (us) | floor at full supply (uA) |
|---|---|---|---|
| tt, 1.80 V, 25 °C | 0.00 | 1.24 | 352.0 |
| ss, 1.71 V, −20 °C | 1.22 | 5.53 | 300.6 |
| ff, 1.71 V, 105 °C | 0.00 | 1.34 | 411.9 |

The bench stops 3 us after the ramp, so at ss it printed 3.0 us as a flagged lower bound. The
5.53 us comes from the same deck run for 10 us after the ramp.

The bypass switch was an nfet_01v8 of 1 by 0.15 um with its gate on preset and both ends near
0.85 V. Body effect lifted its threshold to 0.96 V at ss and −20 °C, above the 0.86 V that its gate
had, so it conducted in weak inversion at about 78 kohm (23 kohm at tt, 13 kohm at ff, from the
operating point). With the floor diode's 4.1 kohm it charged the floor gate's 24 pF with a time
constant near 2 us, and 2% took about four of those. The resistor was in effect not shorted.

## Second run, a PMOS bypass (kept)

The bypass became a pfet_01v8_lvt of 8 by 0.35 um, driven by preset through a small inverter
inside the ring, about 1 kohm at ss and −20 °C. With that alone, ss settled in 1.68 us. The floor
diode was then widened from 12 to 24 um at 12 um length, which gave the table below.

| corner, supply, temperature | 100 us ramp (us) | 1 us ramp (us) | floor at full supply (uA) | kick device at the end, share of reference | CPU (min) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 °C | 0.00 | 0.71 | 348.0 | 2e-22 | 0.89 |
| ss, 1.71 V, −20 °C | 0.00 | 1.02 | 297.6 | 4e-23 | 0.81 |
| ff, 1.71 V, 105 °C | 0.00 | 0.59 | 392.0 | 7e-18 | 0.85 |

Every corner now settles well inside the 2 us wait. On the slow ramp the reference starts through
its own leakage near 1.1 V, and the kick device peaks at 0.07 uA or less. On the fast ramp it peaks
at 2 to 3 uA, and it ends off at every corner.

CPU time is on the development shell's ngspice, with at most one other run beside it. CI's stock
ngspice takes 3 to 6 times as long.

Figures of the first run and the 1.68 us come from `python3 -m alsring.startup --corner C` with
SIGNOFF_NETLIST set to the blocks of spice/ in one file, the 5.53 us from the same deck with a
longer stop time, and the switch's resistance from an operating point of the bench's deck. The
table above comes from `signoff sim signoff/alsring.toml startup --corner C --schematic`. Nothing
was run on the extraction.
