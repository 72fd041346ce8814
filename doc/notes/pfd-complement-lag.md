# pfd: complement outputs one gate behind the true outputs

In the compact detector upb and dnb were inverters driven by up and dn, so they lagged by one gate (27 ps at tt). The pump's up current is switched off by upb and its down current by dn, so at the end of every pulse the down current stopped first. benches/pfd.sp at tt, with each pump current sensed at vctrl, put the down current's stop 40 ps ahead of the up current's. That is the largest term of the static phase error found in the whole-transistor loop.

Both outputs of each flop now come from one node (up_early, dn_early). The complement goes through one inverter and the true output through an always-on pass gate of about the same delay. In that form the two crossed at 0.84 to 1.04 V and within 10 ps of each other at tt, ss and ff (the complement drivers were skewed later on purpose, see the note on the handover). The reset gate and the state keepers take the early node, which keeps the overlap where it was (274 ps at tt).

Matched crossings alone were not enough, because the up switch's gate edge also puts charge into vctrl. The rest of the fix is in the pump (see the note on the up switch's gate charge).
