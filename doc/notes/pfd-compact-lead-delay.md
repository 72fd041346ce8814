# pfd: compact detector missed fb 3 ns early at ss and -20 C

The dn copy was first delayed by a 17 um res_high_po resistor into an 8 um by 8 um MIM capacitor, read by the input stage of the phase-lead sample flop. benches/pfd.sp at ss with the temperature at -20 C and err at -3 ns gave inphase 1. The delay there was 3.0 ns, longer than at ss and 105 C (2.5 ns), because the cold slow input stage crosses its threshold late on the slow ramp, so the dn copy had not risen by the refclk sample. The resistor is now 14.5 um long, which gives 1.81 ns at tt, 2.65 ns at ss and -20 C and 1.38 ns at ff, 105 C and 1.71 V, and the same case reads inphase 0.
