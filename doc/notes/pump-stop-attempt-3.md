# pump: stop skew attempt 3, a wider idle switch

With up falling before upb rises, the up pair hands over while both switches conduct, so a wider
Pup_idle should draw the current away from vctrl as soon as up falls. We moved Pup_dummy's gate width
into Pup_idle (3.65 um with no dummy, or 3.13 um beside a 0.52 um dummy in its own well), keeping the
gate width on up. Schematic, benches/pfd.sp at the crossings:

| variant | case | stop_skew_ps | Pup_on stop, ps | width_skew_ps |
|---|---|---|---|---|
| idle 3.65 um, no dummy | ff-hot-low | -43.04 | 72.6 | 30.4 |
| idle 3.65 um, no dummy | ff-passives-high | -31.44 | 75.6 | 34.6 |
| idle 3.13 um, dummy 0.52 um | ff-hot-low | -1.99 | 69.6 | 22.9 |
| idle 3.13 um, dummy 0.52 um | ff-passives-high | 14.78 | 72.8 | 26.5 |

Pup_on's own stop moved later (66 and 71 ps with the 2 um idle switch), and the width difference,
which sets the static offset, grew by about 28 ps. The gap between the two crossings is unchanged.
Rejected.
