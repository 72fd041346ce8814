# vco: floating capacitor plates made the ring drift at fixed vtune

In the whole-transistor loop at tt (N = 32, band 2) vtune was still falling 0.41 mV/us at the end of
the 5 us run while the frequency held. The drift bench (benches/vco_drift.sp) holds vtune at the
loop's 0.915 V with band 2 and a converter on every tap, and starts the ring from the loop's own
initial conditions. On the schematic at tt it showed the ring speeding up by 147 ppm/us over the last
1.5 us, which at the fitted Kvco/f of 0.361 /V is a vtune slope of 0.41 mV/us, the whole of what the
loop showed. The tail bias, replica and load copy were constant to within 1 uV from the first window
on, so the bias was not involved.

The cause was the band bank. While a band bit is off, the plate between its MIM capacitor and its
NMOS switch had no DC path except leakage, so the operating point left it near ground. The tap
swing then took it down to about -0.33 V, where the off switch conducts backwards and its drain
junction is forward biased. That charged the plate upwards, and the partly conducting switch added
capacitance that shrank as the plate rose. Near equilibrium the charging current is exponentially
small, so there was no single time constant. The drift fell from about 3000 ppm/us at 0.2 us to
130 ppm/us at 4.7 us, and the average of the bit 3 plate was still rising 6 mV/us at the end.

We added a minimum-size PMOS (pfet_01v8, 0.42/0.15 um) across each band capacitor, from the plate to
its tap, with its gate on the band bit. With the bit off it holds the plate at the tap's mean level
(about 1.17 V at tt), so the plate never goes below vssa. With the bit on, its gate is at vdda and it
is off. A first try with a 0.42/4 um low-threshold device did hold the plates, but its gate capacitance
loaded every tap and pulled band 0 down to 309 MHz at tt. The small device costs about 2% of
frequency (band 0 at 0.825 V in benches/vco.sp at tt went from 1036 to 1015 MHz).

After the change the drift bench gives 1.6 ppm/us over the last 1.5 us at tt, which is 0.004 mV/us
of vtune and below the bench's resolution of about 4 ppm per window. The plates sit at their final
level from the first window. Band 2 at 0.915 V now runs at 791.6 MHz, and the band sweep puts the
N = 32 lock point at 0.954 V, where the drift is 3.2 ppm/us (0.010 mV/us at Kvco/f 0.335 /V). The
band sweep (`python3 -m alsring.fit`) still meets its limits at every corner: the fastest band reaches
870 MHz at 1.20 V at ss, the slowest is at 334 MHz at 0.45 V at ff, adjacent bands overlap by 39.6% or
more, and Kvco/f spans 0.307 to 0.391 /V.

| run (schematic, band 2) | vtune (V) | frequency (MHz) | drift (ppm/us) | vtune slope (mV/us) | CPU time (min) |
|---|---|---|---|---|---|
| floating plates, tt | 0.915 | 803.8 | 147 | 0.41 | 5.1 |
| plates held, tt | 0.915 | 791.6 | 1.6 | 0.004 | 7.1 |
| plates held, tt | 0.954 | 802.8 | 3.2 | 0.010 | 7.2 |
| plates held, ss | 0.915 | 590.8 | 0.0 | 0.000 | 6.3 |
| plates held, ff | 0.915 | 1061.7 | 0.0 | 0.000 | 9.9 |

Every row comes from `python3 -m alsring.spice benches/vco_drift.sp --corner C`, the 0.954 V row with
`--param vt=0.954 --param kvco=0.335`. The vtune slope uses Kvco/f of 0.361 /V unless stated.
