# clkout: trim step follows temperature at the ss and ff crossings

The resized trim meets its step and range in the trim bench at tt, ss and ff, and here at both
crossings with the passives swapped, which give the ss and ff figures again because the trim has no
resistor or MIM capacitor. At ss with -20 C and at ff with 105 C and 1.71 V it misses. The figures
are benches/clkout.sp at codes 0, 16 and 31 at 800 MHz, schematic (runs/crossings-clkout.log).
Nothing has been mended.

| case | lsb_ps | range_up_ps | range_down_ps |
|---|---|---|---|
| budget | 7.5 to 9 | 115 to 140 | 115 to 140 |
| ss, -20 C, 1.71 V, res and cap high | 12.02 | 172.3 | 200.4 |
| ff, 105 C, 1.71 V, res and cap low | 6.97 | 112.1 | 103.9 |
| ss, 105 C, 1.71 V, res and cap low | 8.16 | 120.4 | 132.6 |
| ff, -20 C, 1.89 V, res and cap high | 7.86 | 124.7 | 118.9 |

The code 0 to 31 fall delay spans 370 ps at ss and -20 C against 252 ps at ss and 105 C, while
the rise delay stays within 3 ps over the codes in every case, so the whole change is in the trimmed
ramp. The trim switches are 0.75 um long so that their lag grows at ss and hides part of each load
from the slower ramp, which pulls the ss and ff steps together. At the ss and ff corners temperature
moves with process (105 C at ss, -20 C at ff), and the switch lag was tuned for that pairing. Our
reading is that at the crossings the lag moves the other way. Cold ss switches put nearly every load
on the ramp, so the step grows by half, and hot ff switches at low supply hide more of it, so the
step drops below 7.5 ps. We have not probed the load nodes to confirm it.
