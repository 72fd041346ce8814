# vco: wide copy and replica diodes slowed the bias loop

With the copy and replica diodes at 120/1 um and no series resistor, the step bench
(benches/vco_step.sp) at ss, 105 °C gave a tail-gate rise of 24.6 ns, about 14 MHz, against the 30 MHz
that the band sweeps need. Doubling the amplifier's current did not help (15.9 MHz).

The loop's gain runs through the replica tail's transconductance over the replica diode's. A wide
diode at this current is close to weak inversion, so its transconductance is high and the loop gain
and bandwidth fall. The same ratio multiplies the amplifier's noise.

We made both diodes 60/1 um with a short res_high_po in series, which lowers their transconductance,
and gave the amplifier about 125 uA. The same step now settles to 90% in 6.8 ns at ss (90 MHz), 4.4 ns
at tt and 5.0 ns at ff, and a 0.65 V step down at ss and −20 °C settles in 4.9 ns
(`python3 -m alsring.spice benches/vco_step.sp --corner C --param vt=V`, schematic).
