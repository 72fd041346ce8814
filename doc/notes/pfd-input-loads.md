# pfd: refclk and fb loaded alike

refclk drove the 2 ns delay's 16 um res_high_po straight into its 8 by 8 um MIM capacitor, while fb
carried a fixed 1.5 by 1.5 um MIM capacitor as its match. The resistor draws current during refclk's
own edge, and how much depends on the resistor corner, so the two inputs matched at one corner only.
We added the mid-rail crossing of refclk less that of fb to benches/pfd.sp (input_skew_ps), with both
inputs driven by the same two-inverter driver (schematic, compact detector as it was):

| case | input_skew_ps before | skew_ps before | input_skew_ps after | skew_ps after |
|---|---|---|---|---|
| tt | -2.9 | 6.0 | -0.2 | 8.0 |
| ss | -5.7 | 5.4 | -0.2 | 10.3 |
| ff | -1.0 | 6.7 | -0.1 | 6.7 |
| ss, -20 C, res and cap high | -6.3 | 4.6 | -0.2 | 10.6 |
| ff, 105 C, 1.71 V, res and cap low | -1.1 | 10.4 | -0.2 | 9.3 |
| ss, 105 C, res and cap low | -1.2 | 13.8 | -0.2 | 10.6 |
| ff, -20 C, 1.89 V, res and cap high | -4.1 | 1.9 | -0.1 | 6.6 |

The delay now hangs behind a buffer (a minimum inverter, then a 2/1 um inverter into the resistor),
and fb carries a copy of that buffer and of the three refclk gates of the delayed-dn sample, so both inputs see
the same gate loads at every resistor and capacitor corner. The resistor went from 16 to 14.7 um to
keep the delay near 2 ns with the buffer in it (1.98 ns at tt).

With the inputs equal, the detector's own up path still lags its down path by 7 to 11 ps. Earlier,
refclk arriving 1 to 6 ps early had hidden part of that lag. The lag comes from the outputs' loads,
since up drives Pup_idle and Pup_dummy (3.65 um of PMOS gate) while dn drives Ndn_on (0.5 um of NMOS
gate). Widening up's pass gate alone took skew_ps to 4.7 ps at tt and 5.6 ps at ss but moved the
overlap up by 7 to 10 ps and the stop skew to -5.3 ps at tt, so the output balance was settled
together with the reset loop (doc/notes/pfd-overlap-attempt-3.md). The detector that landed gives
input_skew_ps of -0.1 to -0.2 ps and skew_ps of 6.2 to 9.2 ps at the three corners and the four
crossings (runs/pfd-CORNER.log, runs/crossings-pfd.log).
