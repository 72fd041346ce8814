# pfd: overlap attempt 3, the copied loop with the output edges restored

This attempt keeps the idea of attempt 2. The outputs rise only once a copy of the reset loop has run,
so the loop's gate delay drops out of the overlap, and a res_high_po resistor into an nfet gate
capacitor sets what is left. We mended the three faults that attempt 2 left behind.

- The output gate is still a NOR of the flop state and the copy, but the pmos device on the flop
  state now sits next to the output. When the flop clears, that device turns off and hides the
  middle node, so the fall sees one drain. With a 2 um nmos device on the flop input, the fall of
  up_early and dn_early went back to 36 ps (80 % to 20 %, tt), against 34 ps before.
- The late lock sample reads the two flop states and is set only when exactly one of them is set.
  Its threshold is now the 2 ns delay itself and no longer shrinks with the reset loop.
- The complement drivers were scaled to the new loads (upb 0.95 um and 1.1 um, dnb 2.38 um and
  0.64 um, dn's pass nmos 0.42 um). The dn copy's resistor and its match on upb were shortened
  from 14.5 um to 12.6 um, to win back part of the copy's delay in the delayed-dn sample.

The reset resistor is 12.5 um long and the gate capacitor is 2 um by 1 um. A probe of the loop and of
the copy at tt put their gate delays within 1 ps of each other, and the copy stays within 10 ps of the
loop at ss, ff and ss at -20 C.

The figures are from benches/pfd.sp, schematic (`python3 -m alsring.spice benches/pfd.sp --corner
CORNER` and `python3 -m alsring.crossings --block pfd --case CASE`). The compact detector as it was
is given for comparison. With fb 1 ps late (`--param err=1p`) net_ps moves from -1.9 to -0.9 ps at
tt, so there is no dead zone. benches/pfd_offset.sp at tt balances with fb 9.9 ps late, against 1.9 ps
before, which follows the larger width skew.

| case | overlap_ps | skew_ps | stop_skew_ps | width_skew_ps | inphase flags failed | overlap before |
|---|---|---|---|---|---|---|
| tt | 304.5 | 6.1 | -4.8 | 7.5 | none | 273.9 |
| ss | 346.3 | 5.3 | 4.8 | 12.7 | none | 376.0 |
| ff | 257.7 | 6.9 | -4.1 | 4.0 | none | 208.2 |
| ss, -20 C, res and cap high | 373.5 | 4.5 | -9.2 | 17.1 | -3 ns | 355.6 |
| ff, 105 C, 1.71 V, res and cap low | 253.8 | 11.1 | 7.1 | -2.2 | none | 259.3 |
| ss, 105 C, res and cap low | 268.2 | 14.4 | 2.7 | 29.8 | none | 342.2 |
| ff, -20 C, 1.89 V, res and cap high | 332.5 | 1.9 | 3.0 | -5.8 | none | 235.3 |

The overlap now holds at tt, ss, ff and three crossings. It still misses at ss, -20 C and 1.71 V, by
23.5 ps. There the reset stage alone (both_b falling to rst rising) takes 402.5 ps against 316.9 ps at
tt, 27 % more, while the resistor is only 8 % high. At -20 C and 1.71 V the slow pmos device of the rst
inverter turns on only when the ramp is well below mid-rail, and the tail of the resistor's ramp is
slow, so the trip point costs more there than at any other case. The copy cannot take this out,
because it is driven by sharp edges. Any cure has to make the trip point steady, for example a ramp
that crosses the threshold steeply. The resistor's own spread (-13.6 % to +15.4 % over the seven
cases) already uses 87 ps of the 100 ps window, so there is little room for anything else.

At the same crossing, fb 3 ns early now reads as in phase. The dn copy's ramp (2.54 ns there) is slow
for the same reason, because its input stage has the same trip point problem, and the copy starts the
loop's delay later than the flop. A shorter dn copy moves the pump's width skew at tt (the resistor's
load on dnb and upb), so it was not shortened further.

The skew_ps misses at ss and at ff with 1.71 V and low passives are the input skew between refclk and
fb (the refclk delay's load), which is treated on its own. The stop skew at the two 1.71 V crossings
is the pump's, see the note on the stop skew at ff and 105 C. The width skew has grown at tt, ss and
the ss crossings, and with it the static offset. The detector now draws about 29 uW at
tt, against 15 uW before, because each copy switches every cycle.

## As landed

This detector landed with refclk and fb loaded alike (doc/notes/pfd-input-loads.md) and with the
pump's three take-back devices (doc/notes/pump-stop-attempt-4.md). The input skew is then -0.1 to
-0.2 ps everywhere, the up/down skew stays under 10 ps at every case, and fb 3 ns early reads as out
of phase again at ss and -20 C, because the buffered refclk delay is a little longer there (2.75 ns).
The overlap at ss and -20 C stays over its budget after the three recorded attempts. Schematic,
benches/pfd.sp:

| case | overlap_ps | skew_ps | stop_skew_ps | width_skew_ps | input_skew_ps | inphase flags failed |
|---|---|---|---|---|---|---|
| tt | 304.5 | 6.8 | -2.55 | 11.17 | -0.2 | none |
| ss | 345.4 | 8.5 | 0.12 | 18.96 | -0.2 | none |
| ff | 258.2 | 5.9 | -1.90 | 6.08 | -0.1 | none |
| ss, -20 C, res and cap high | 372.8 | 8.2 | -2.53 | 24.42 | -0.2 | none |
| ff, 105 C, 1.71 V, res and cap low | 254.8 | 8.8 | -0.01 | -2.60 | -0.2 | none |
| ss, 105 C, res and cap low | 269.6 | 8.8 | -0.64 | 25.94 | -0.2 | none |
| ff, -20 C, 1.89 V, res and cap high | 330.9 | 5.7 | 4.72 | 1.38 | -0.1 | none |
