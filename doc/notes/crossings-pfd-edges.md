# pfd: edge skew and current stop outside budget at the crossings

benches/pfd.sp misses a detector budget at each of the four crossings, and nothing has been mended
yet. The figures are from `make crossings` (runs/crossings-pfd.log), schematic, with the pump at
code 12 and its filter as load.

| crossing | overlap_ps | skew_ps | stop_skew_ps | width_skew_ps |
|---|---|---|---|---|
| budget | 250 to 350 | within 10 | within 5 | |
| ss, -20 C, 1.71 V, res and cap high | 355.6 | 4.6 | -11.8 | -3.3 |
| ff, 105 C, 1.71 V, res and cap low | 259.3 | 10.4 | 8.6 | -20.3 |
| ss, 105 C, 1.71 V, res and cap low | 342.2 | 13.8 | -3.3 | 15.1 |
| ff, -20 C, 1.89 V, res and cap high | 235.3 | 1.9 | 1.5 | -12.0 |
| ss corner, for comparison | 376.0 | 5.4 | 1.3 | -0.9 |
| ff corner, for comparison | 208.2 | 6.7 | -3.3 | -6.4 |

The overlap misses at ss and -20 C and at ff with high passives continue the overlap spread that the
ss and ff corners already show, so they belong with that miss. The stop skew at ss and -20 C is the
cold-corner miss that is already listed for the pump.

The rise skew and the stop skew at ff are new. With res and cap low at ss, up rises 13.8 ps after
dn. We added mid-rail crossing times of refclk and fb to a copy of the deck and found the inputs 1.2
ps apart, against 5.7 ps (refclk first) at the ss corner. So the detector's own up path lags its
down path by about 11 ps at ss and 15 ps at this crossing, and at the ss corner the earlier refclk
edge hides most of it. refclk carries the 2 ns delay's capacitor (8 by 8 um, about 130 fF) behind a
16 um res_high_po, while fb carries a fixed 4.5 fF capacitor. Our reading is that the two loads
match at one resistor corner only, which fits refclk moving 4.5 ps later against fb when the
resistor is low. The pump current also rises to 21 uA with the low resistor, against 16 uA at ss. At
ff, 105 C and 1.71 V the rise skew is 10.4 ps with the inputs 1.1 ps apart, just over the budget.

At ff, 105 C and 1.71 V, the down current stops 8.6 ps after the up current, where the ff corner has
it 3.3 ps before. At mid-rail up falls about 6 ps after dn there, the other way round, so the
difference arises in the pump's switches rather than in the detector's outputs. We have not found
which switch. The width skew of -20 ps at this crossing is the larger figure for the static phase
error, and the loop has not been run there.

## Fix

The inputs are now loaded alike (doc/notes/pfd-input-loads.md), the reset loop's gate delay is taken
out of the overlap by a copy of the loop in each output's rise (doc/notes/pfd-overlap-attempt-3.md),
and the pump's take-back on vctrl is split into three devices whose shares follow temperature and
supply differently (doc/notes/pump-stop-dummy.md, pump-stop-attempt-4.md). The skew and stop skew
then hold at every crossing. The overlap at ss and -20 C is still over its budget.
