# pump: stop skew at the 1.71 V crossings follows the thresholds of two switches

At ff, 105 C, 1.71 V and low passives the down current stops 7.1 ps after the up current, and at ss,
-20 C, 1.71 V and high passives it stops 9.2 ps before it, against 5 ps either way. We split each
current at vctrl into its switch's own drain current (Pup_on, Ndn_on) and the charge of Pup_dummy by
putting zero-volt sources in a copy of the pump inside benches/pfd.sp. The stop edges are taken as
in the bench, in ps after the bench's reference point 60 ps inside the pulse. Schematic, detector of
the overlap attempt 3.

| case | Pup_on stops | Ndn_on stops | Pup_dummy takes back | up at vctrl | stop_skew_ps |
|---|---|---|---|---|---|
| tt | 60.7 | 26.6 | -29.3 | 32.5 | -6.8 (earlier sizing) |
| ff | 62.9 | 36.9 | -23.5 | 40.6 | -4.1 |
| ff, 105 C, 1.71 V, res and cap low | 62.8 | 27.4 | -44.0 | 19.6 | 7.1 |
| ss, -20 C, 1.71 V, res and cap high | 47.1 | 14.7 | -25.6 | 22.4 | -9.2 |

The switches alone leave the up current 26 to 35 ps after the down current in every case, and the
dummy is what brings them together. Its share is not steady, though. It nearly doubles at 105 C on
fast transistors (44.0 ps against 23.5 ps at ff), because the dummy forms a channel once up falls below
vctrl by a pmos threshold, and that channel's charge grows as the threshold falls. The smaller current
at that crossing (22.0 uA against 25.6 uA) stretches the same charge further. At ss and -20 C the
opposite happens on the down side. Ndn_on sits in triode with dn_steer near 0.55 V, so it lets go
while dn is still above dn_steer plus an nmos threshold, and with the cold, slow threshold that
is early in dn's fall (14.7 ps, against 36.9 ps at ff).

So the switch at fault at ff, 105 C and 1.71 V is Pup_dummy, with Ndn_on's let-go point as the second
term at the cold crossing. Both are threshold terms, and the outputs' own timing moves little (up
falls within 4 ps of dn in every case). A cure needs a take-back charge without a threshold in it,
such as a plain coupling capacitor from up to vctrl, and a down pair that hands over at the crossing
of dn and dnb rather than at a threshold. Either change moves the pump's window and leakage figures
(benches/pump.sp and benches/pump_current.sp at every corner), and neither was made yet.
