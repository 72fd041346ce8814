# pump: stop skew attempt 2, the dummy in its own well on vctrl

Pup_dummy's gate couples to vctrl only through its overlaps until up falls a pmos threshold below
vctrl, and the channel charge after that follows the threshold. With the dummy's n-well tied to vctrl
as well as its source and drain, the gate couples to vctrl through the accumulated well above vctrl
and through the channel below it, and only the short depletion stretch between depends on the
threshold. The take-back becomes almost a fixed charge (0.65 to 0.78 fC at 0.53 um against 0.43 to
0.91 fC for the present 1.65 um dummy), and the lighter up output lowers skew_ps by about 4 ps.

Schematic, benches/pfd.sp (`python3 -m alsring.spice benches/pfd.sp --corner tt` and the crossings),
the dummy at 0.53 um by 0.15 um:

| case | stop_skew_ps | skew_ps | width_skew_ps | overlap_ps |
|---|---|---|---|---|
| tt | 2.97 | 4.0 | 8.5 | 307.3 |
| ss | 2.86 | 4.7 | 14.8 | 349.2 |
| ff | 5.34 | 3.5 | 2.5 | 260.6 |
| ss-cold | 3.25 | 4.7 | 21.3 | 376.3 |
| ff-hot-low | -1.42 | 5.6 | -5.9 | 258.0 |
| ss-passives-low | 0.32 | 5.0 | 21.2 | 273.4 |
| ff-passives-high | 15.64 | 3.4 | -2.0 | 333.2 |

At 0.42 um the same dummy gave -4.90 at ss-cold and -9.43 at ff-hot-low. A fixed charge cannot serve
both ends, though. The switches themselves leave the up current 26 ps after the down current at ff
and -20 C (1.89 V) but 37 to 40 ps after it at 105 C, because that gap follows the detector's edge
times, and the fixed charge rises slightly with the supply. Splitting the stop edge into the drain
charges of Pup_on and Ndn_on and the dummy's charge (zero-volt sources in a copy of the pump) gives
the take-back each case needs for a stop skew of zero: 0.49 fC at ff-passives-high but 0.76 fC at
ff-hot-low, whose 5 ps windows do not overlap. The overlap also rises by 3 to 4 ps, because up rises
earlier. Rejected as it stands. Restoring the up load with a pmos load to vdda
instead (1.23 um beside a 0.42 um dummy) put skew_ps at 15.3 (ss-cold) and 13.1 (ff-hot-low).
