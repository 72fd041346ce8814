# vco: gain spread with a resistor-only current floor

In a version where the minimum current came from a 24 kohm resistor on the load copy alone,
benches/vco.sp gave Kvco/f at 0.825 V from 0.295 /V (ss, band 0) to 0.444 /V (tt, band 15). The
spread used the whole of the 0.30 to 0.45 /V window, and ss band 0 fell just below it.

Two effects add up. In the slow bands the edges are slew-limited, so frequency follows the tail
current more closely than in band 0 (at tt the exponent rose from 0.48 to 0.58). At ss the loads run
at higher overdrive, so the swing grows faster with current and the frequency grows less.

We now take about a quarter of the branch current from a long NMOS in triode with its gate on vdda
(0.42/4.4 um, 12 uA at tt). Its current falls to 7 uA at ss and rises to 18 uA at ff, which raises
the gain at ss and trims it at ff. Kvco/f now spans 0.345 to 0.437 /V over all bands at tt, ss and ff,
and 0.302 to 0.382 /V at the ss -20 C crossing.
