# vco: fastest band short of 800 MHz at ss once drawn

The drawn ring ran band 0 at vtune 1.20 V at 768 MHz at ss, 1.71 V and 105 °C, and at 733 MHz at
−20 °C, against 800 MHz at both temperatures with the drift budget to spare. The slowest band leaves
little room the other way, since it must still come down to 400 MHz at vtune 0.45 V at ff and 1.89 V.

Band 0 carries a fixed load that does not scale with the ring. That is the tap wiring, the bottom
plates' substrate capacitance and the off switches, which band 0 sees through every unit. Raising the
current, the ring's devices and the band units together by 15% gave band 0 only 2.5%. Band 15 is
mostly band capacitance and follows the current over the unit size, so any gain for band 0 that comes
from current alone reaches band 15 first.

The loads turned out to be the lever. They are the largest device capacitance on a tap, and a
narrower load also gives a larger swing, which slows band 15 at ff more than band 0 at ss. We doubled
the ring's current (floor, follower slope, copy and replica together), doubled the inputs, tails and
replica half-cell with it, made the band units 1.75 times larger, and kept the loads at 1.4 times
their old width rather than 2. Doubling the tail gates halved the replica loop's bandwidth, so the
amplifier and its mirror were doubled as well. Its current source is drawn 120/2 rather than 240/4, because
the wider device broke Magic's latch-up rule on its tap distance.

| ss 1.71 V, vtune 1.20 V (extracted) | current | band units | loads | band 0, −20 °C (MHz) | band 0, 105 °C (MHz) | band 15 at ff, 1.89 V, −20 °C (MHz) |
|---|---|---|---|---|---|---|
| before | 1 | 1 | 1 | 733 | 768 | 330 |
| all scaled | 1.15 | 1.15 | 1.15 | 747 | 787 | |
| units lag the current | 1.5 | 1.25 | 1.5 | 789 | 830 | 389 |
| narrower loads | 1.5 | 1.25 | 1.2 | 801 | 847 | 383 |
| wider loads | 1.5 | 1.25 | 1.88 | 770 | 802 | 391 |
| kept | 2 | 1.75 | 1.4 | 835 | 886 | 375 |

The columns give each group's width against the old design. At ss, 105 °C, 1.71 V, band 0 and vtune
1.20 V the tail keeps 77 mV over its Vdsat, against 74 mV before, and the oscillator draws 7.4 mW
instead of 4.2 mW.

The reference's temperature term was set for the old ring and has not followed yet. At ss and 1.71 V,
band 0 at a fixed vtune of 0.5 V now speeds up by 11.5% from −20 to 105 °C, where it rose 9.4% before.
The drift bench at ss misses by 17 mV, at N = 28 where a cold search keeps band 0 and the hot ring
needs 0.433 V.

Figures come from the ring and oscillator benches on the extraction that `make extract` leaves,
and from `python3 -m alsring.drift --corner ss`.
