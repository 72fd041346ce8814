# vco: tail room and the fastest band pulled against each other

At ss, 105 °C and 1.71 V, with band 0 at vtune 1.2 V, the first ring's tails fell to 0.22 V against a
Vdsat of 0.28 V. When we lengthened the tails to 1 um for the replica and widened them for a lower
Vdsat, the ring slowed. Going from 80 to 160 um took band 0 at ss, −20 °C and 1.71 V from 798 to
693 MHz while the margin over Vdsat rose from 26 to 117 mV.

The tail node falls at every crossing, when both inputs sit at the common level, and the charge for
its capacitance comes out of the tail current. A wider tail brings more drain junction and takes
more of that current. More tail current instead raised the swing at ss, which lowered the crossing
and the tail node with it.

We widened the loads from 10 and 4 um to 18 and 7.2 um. That lowers the swing at ss, which raises the
crossing, and it cost less speed than widening the tails. The tails ended at 112/1 um.

| ring (ss, band 0, vtune 1.2 V) | tail margin, 105 °C (mV) | MHz at 105 °C | MHz at −20 °C |
|---|---|---|---|
| tails 80 um, loads 10/4 um | 39 | 845 | 798 |
| tails 120 um, loads 10/4 um | 91 | 807 | 740 |
| tails 112 um, loads 18/7.2 um (kept) | 60 | 882 | 841 |

At −20 °C the kept ring keeps 41 mV at the same point. All rows are at 1.71 V from
`python3 -m alsring.spice benches/vco.sp --corner ss --temp T`, which now prints tail_min_v and
tail_margin_v (schematic). The first two rows had an earlier bias, so their currents differ a little
from the kept row's.
