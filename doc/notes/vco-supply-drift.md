# vco: the ring's current followed the supply and had no temperature term

In the first bias, band 2 at vtune 0.825 V ran 11.3% faster at 1.89 V than at 1.71 V and 8.4% slower
at 105 °C than at −20 °C (tt). The load copy drew its minimum current through a 42 kohm resistor from a
node one diode drop below vdda, and through a triode device with its gate on vdda. Both currents
scale with the supply. Nothing in the bias rose with temperature, while at fixed current the ring
itself slowed by about 5% to 7% from −20 to 105 °C.

We replaced both with a self-biased reference whose resistor carries the threshold difference between
an lvt and a standard NMOS as well as a PTAT term. A start-up device pulls it out of its zero state.
A mirror sinks 2.25 times its current from the load copy as the minimum current, and the vtune
follower adds the tuning slope on top. The reference moves by about 1.5% over the supply range, and
its ratio and resistor set the temperature term. The wider tails and loads that the tail room needed
(see the note on tail room and the fastest band) made the ring's own drift at fixed current positive
at ss and negative at ff, so we set the reference to balance the two ends.

| process | 1.71 V, −20 to 105 °C | 1.89 V, −20 to 105 °C | 1.71 to 1.89 V at −20 °C | at 105 °C |
|---|---|---|---|---|
| ss | +4.49% | +1.14% | +5.23% | +1.85% |
| tt | −0.06% | −1.76% | +3.13% | +1.38% |
| ff | −4.04% | −4.95% | +2.18% | +1.21% |

Every figure is band 2 at 0.825 V, from `python3 -m alsring.spice benches/vco.sp --corner C --vdd V
--temp T --param vt=0.825 --param b1=1` (schematic). The process spread of the ring's own drift is
about 9%, which no setting of the reference removes, so ss at 1.71 V and ff at both supplies stay
above the 3% we aimed at. The slow ss ring at 1.71 V and −20 °C also gives the largest supply term.
