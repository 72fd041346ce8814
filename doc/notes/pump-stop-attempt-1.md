# pump: stop skew attempt 1, a linear take-back on the down outputs

The charge that Pup_dummy takes back grows as the pmos threshold falls, so we tried a take-back
without a threshold in it. A single MIM capacitor from up to vctrl is too large at the kit's 1 um
minimum (2 fF, about 3.4 fC at 1.71 V, where some 0.6 fC is needed), so we used a pair whose
difference sets the charge. Both sit in the down pump, from dn and from dnb to vctrl, with dn's plate
the larger (1.165 um against 1 um by 1 um), so that the falling dn removes the net charge from vctrl
and the down current appears to stop later. Pup_dummy was removed (or cut to 0.6 um with the pair at
1.105 um).

The extra 2 fF on each down output moved the detector far more than the pump. Schematic,
benches/pfd.sp through the crossings' conditions (`python3 -m alsring.crossings --block pfd --case ...`,
same deck with the variant netlist):

| variant | case | stop_skew_ps | skew_ps | width_skew_ps |
|---|---|---|---|---|
| no dummy, pair 1.165/1 | ss-cold | 19.06 | -27.9 | -18.7 |
| no dummy, pair 1.165/1 | ff-hot-low | 3.96 | -8.8 | -19.2 |
| dummy 0.6 um, pair 1.105/1 | ss-cold | 18.66 | -24.1 | -16.2 |
| dummy 0.6 um, pair 1.105/1 | ff-hot-low | 13.83 | -6.0 | -17.7 |

The present pump gives skew_ps 8.9 and 9.2 and width_skew_ps 21.9 and -4.4 at these two cases. The
dn output rises up to 37 ps later with the added plate, so any take-back must replace gate load
that an output already carries rather than add to it. Rejected.
