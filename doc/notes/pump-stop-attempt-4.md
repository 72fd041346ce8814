# pump: stop skew attempt 4, three take-back devices with different corner shapes

From the split of attempt 2, the take-back each case needs (in ps of its own current) is about 27 ps
at ff and -20 C (1.89 V, either passives), 33 to 35 ps at tt, ss and -20 C and ss with low passives,
and 37 to 40 ps at 105 C. We measured the take-back of each device shape per um of width at the
corners and fitted their mix by linear programming, then checked it in benches/pfd.sp:

- Pup_dummy as it is (n-well on vdda), whose share grows when hot and at low threshold,
- the dummy in its own n-well on vctrl (attempt 2), nearly a fixed charge that grows with the supply,
- an nmos with its gate on up, source and drain on vctrl, or on upb, where it gives charge back.

An nmos on up takes back as well (its channel empties into vctrl as up falls), so a mix of all three
pmos and nmos take-backs (0.57, 0.42 and 0.42 um) took back 62 to 75 ps and gave stop_skew_ps of
26 to 48. The nmos has to sit on upb to give back. Schematic, stop_skew_ps of benches/pfd.sp:

| well dummy | Pup_dummy | nmos on upb | ff-hot-low | ff-passives-high | ss-cold | ss |
|---|---|---|---|---|---|---|
| 1.25 um | none | 1.01 um | 1.86 | 11.99 | | |
| 1.00 um | none | 0.75 um | -2.04 | 8.57 | | |
| 0.82 um | 0.52 um | 0.75 um | -0.01 | 4.72 | -2.53 | 0.12 |

The last row is the pump we kept (Pup_take, Pup_dummy and Nup_give). Schematic, benches/pfd.sp
(`python3 -m alsring.spice benches/pfd.sp --corner CORNER` and
`python3 -m alsring.crossings --block pfd --case CASE`), with the present pump's figures in parentheses:

| case | stop_skew_ps | skew_ps | width_skew_ps | overlap_ps |
|---|---|---|---|---|
| tt | -2.55 (-4.68) | 6.8 (7.3) | 11.17 (8.96) | 304.5 (304.0) |
| ss | 0.12 (4.94) | 8.5 (8.8) | 18.96 (16.40) | 345.4 (345.1) |
| ff | -1.90 (-4.05) | 5.9 (6.3) | 6.08 (3.10) | 258.2 (257.8) |
| ss-cold | -2.53 (-9.01) | 8.2 (8.9) | 24.42 (21.88) | 372.8 (372.1) |
| ff-hot-low | -0.01 (6.87) | 8.8 (9.2) | -2.60 (-4.44) | 254.8 (254.4) |
| ss-passives-low | -0.64 (2.23) | 8.8 (9.1) | 25.94 (23.0) | 269.6 (269.3) |
| ff-passives-high | 4.72 (3.26) | 5.7 (6.2) | 1.38 (-1.5) | 330.9 (330.4) |

Every stop skew is now inside 5 ps, although ff-passives-high keeps only 0.3 ps of margin. Skew and
overlap stay within 0.7 ps of the present pump. The overlap at ss-cold was already above 350 ps and
belongs to the detector. The extra gate on upb delays Pup_on's turn-on, so width_skew_ps grows by 2.2
to 3.0 ps at tt, ss, ff, ss-cold and both passive crossings. It falls at ff-hot-low. With the real
refin and counter, though, benches/pfd_offset.sp at tt balances at 7.75 ps (offset_ps) against
9.9 ps with the present pump. Narrowing Pup_on to 1.55 um to bring upb's load back made the width
difference far worse (33.62 ps at tt, 51.42 ps at ss-cold), so we did not keep it.

The pump's own figures do not move, because the take-back devices carry no DC current
(benches/pump.sp, `python3 -m alsring.spice benches/pump.sp --corner CORNER` and
`python3 -m alsring.crossings --block pump --case CASE`):

| case | mismatch_pct | window_low_v | window_high_v | leak_na | preset_us |
|---|---|---|---|---|---|
| tt | 1.51 | 0.218 | 1.585 | 0.0032 | 0.259 |
| ss | 1.48 | 0.240 | 1.496 | 0.040 | 0.347 |
| ff | 2.09 | 0.227 | 1.671 | 0.0027 | 0.193 |
| ss-cold | 2.19 | 0.173 | 1.497 | 0.0034 | 0.336 |
| ff-hot-low | 2.18 | 0.263 | 1.482 | 0.040 | 0.210 |
| ss-passives-low | 1.47 | 0.269 | 1.466 | 0.040 | 0.210 |
| ff-passives-high | 2.35 | 0.227 | 1.695 | 0.0030 | 0.323 |

The leakage at ss rises from 0.029 nA to 0.040 nA, and benches/pump_current.sp gives 20.27, 16.41 and
25.25 uA at tt, ss and ff.
