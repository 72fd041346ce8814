# pump: preset switches leaked with the pump disabled

While preset is low the middle node of the preset switches is parked on idle, so the open switches
to vc1 and vctrl see almost no voltage. With pump_en low the follower is off, idle drifts to about
1.5 V, and the parked node goes with it. benches/pump.sp at ff, 105 C and 1.71 V then showed 9.3 nA
into vctrl with low-threshold PMOS in the switches, and 5.4 nA after the switches were widened to
16 um with standard PMOS of 0.15 um length, most of it through the PMOS to vc1.

The PMOS half of these switches hardly conducts at mid-rail anyway, so we made it a standard device
of 0.5 um length. The disabled current is now 0.26 nA at that corner, and the preset still settles
within 0.65 us at ss.
