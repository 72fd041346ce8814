# pump: follower offset moved charge at the window edges

The idle node was first held by two five-transistor amplifiers (one NMOS pair, one PMOS pair) with
their outputs tied. benches/pump.sp at tt showed idle up to 18 mV above vctrl at 0.45 V and 10 mV
below it at 1.2 V. Longer loads and input devices brought this down to 8 mV and 5 mV, but the
locked-state runs with vctrl held still gave +13 ps at 0.45 V and -11 ps at 1.2 V of equivalent
phase offset, against -4 ps at mid-window.

Each amplifier sees its diode side at one gate voltage and its output at vctrl, so the mismatch in
drain voltage across 0.45 to 1.2 V turns into an input offset that changes sign across the window.
Whenever a switch hands a steering node from idle to vctrl, the difference times the node's
capacitance goes into the filter, about 3.6 ps per mV here. We replaced the pair with a folded
cascode with complementary inputs, whose mirror and current sources keep equal drain voltages on
both sides. The follower error is now at most 1.3 mV at every corner, and with smaller cascodes on
the steering nodes the locked-state offset stays within 11 ps over the window.
