# pfd: overlap attempt 2, reset loop copied into the output's rise

The compact detector's overlap is the gate delay of its reset loop, so it follows the process (273.9 ps
at tt, 376.0 ps at ss, 208.2 ps at ff). In this attempt each output rose only after a chain of six gates
that copies the loop gate for gate (the set inverter, the reset gate, the reset driver with the other
flop's load, the arm node, the state node and the output gate). The output gate became a NOR of the
flop state and the end of that chain, so the rise waited for the chain while the fall still followed the
flop at once. The loop's gate delay then dropped out of the overlap, and what was left came from a
12.6 um res_high_po resistor into a 2 um by 1 um nfet gate capacitor, which moves only with the
resistor (about +-15 %) because gate oxide hardly moves over the corners.

The figures are from benches/pfd.sp, schematic, at the three corners and at the four crossings with
the settings of `python3 -m alsring.crossings`.

| case | overlap_ps | skew_ps | stop_skew_ps | width_skew_ps | inphase flags failed |
|---|---|---|---|---|---|
| tt | 313.7 | 7.9 | -16.5 | -12.5 | none |
| ss | 362.7 | 8.4 | 2.4 | -21.1 | none |
| ff | 263.7 | 8.0 | -17.9 | -11.7 | +1 ns |
| ss, -20 C, res and cap high | 374.7 | 7.3 | -15.5 | -15.8 | -3 ns |
| ff, 105 C, 1.71 V, res and cap low | 267.4 | 12.1 | -2.9 | -33.9 | +1 ns |
| ss, 105 C, res and cap low | 285.6 | 17.4 | -0.2 | -6.6 | +1 ns |
| ff, -20 C, 1.89 V, res and cap high | 339.1 | 3.0 | -13.0 | -16.4 | none |

The copy tracked the loop well. A probe of the loop and of the chain at tt, ss and ff put the
difference of their gate delays at 9, 21 and 4 ps, so the overlap spread shrank to that of the
resistor. The resistor was a little long, which puts ss over 350 ps, and the slow, cold crossing was
worse still (see attempt 3).

Three other figures went wrong. First, the NOR's two series pmos devices of 6 um hung their drains on
the output gate's node and slowed its fall from 34 to about 49 ps (80 % to 20 %, tt). The down switch lets go
early in dn's fall, so the down current stopped sooner and the stop skew fell from -3.2 to -16.5 ps at
tt and -17.9 ps at ff. Second, the lock sample read up or dn, which now stay high for the whole loop
(the copy's delay as well as the overlap), so at ff fb 1 ns late was no longer in phase. Third, the dn
copy for the delayed-dn sample started later by the same delay, so at ss and -20 C fb 3 ns early read as in
phase.
