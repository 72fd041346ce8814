# vco: the bias path is still noisier than its budget

The bias path may add −104 dBc/Hz at 1 MHz offset at 800 MHz. The first bias gave 68 nV/√Hz on
tailbias at 1 MHz with a vtune-to-tailbias gain of 0.115. Through Kvco/f of 0.45 per volt that is
−76.5 dBc/Hz, the way benches/vco_noise.sp counts it. Its bias devices were 3 um² or less.

Two groups of sources remain after the devices were lengthened and enlarged. The first is the path
from the replica to the tail gates. The replica tail's own gate noise appears on tailbias almost one
for one, because the loop holds its current. None of it can be filtered, since a pole on tailbias
below about 30 MHz would slow the bias beyond the 15 ns that each band-sweep point allows, and it
would sit inside the PLL's loop. The second is the reference behind the minimum current. Its resistor
carries only about 0.12 V, so a few nV of device noise in its core is a large share of its current.
About three quarters of the copy current at the window's middle is 2.25 times that reference.

| bias (tt, band 2, vtune 0.825 V) | tailbias (nV/√Hz) | gain | dBc/Hz at 1 MHz |
|---|---|---|---|
| first bias | 67.7 | 0.115 | −76.5 |
| long devices, reference at 34 uA with 2 um channels | 27.4 | 0.067 | −79.7 |
| reference at 85 uA | 19.7 | 0.068 | −82.6 |
| reference devices 4 um long, four times the area (kept) | 16.7 | 0.063 | −83.5 |

Every row is `python3 -m alsring.spice benches/vco_noise.sp --corner tt` on that netlist
(schematic), with Kvco/f taken as 0.45 per volt at 800 MHz. The kept bias gives −82.4 dBc/Hz at ss
and −84.2 dBc/Hz at ff. A steeper tuning slope gave −85.1 dBc/Hz at tt, but its Kvco/f ran from 0.42
to 0.47 per volt over the bands, so we did not keep it. In the kept bias the reference devices give
about two thirds of the noise power and the replica tail about a fifth. The replica tail alone would
put the ring at about −90 dBc/Hz, so it needs more area as well, which means longer and wider ring
tails and a slower ring. A reference with several times more voltage on its resistor, or a minimum
current that is filtered and still starts within the 2 µs that the logic waits for the bias, would
remove most of the rest.
