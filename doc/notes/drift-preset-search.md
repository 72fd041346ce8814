# drift: the search at the preset voltage, and lock across supply

The drift bench used to run the search on each band's frequency at the window's middle, 0.825 V.
The search really runs at whatever vc1 the preset gives, which now comes from the ring's bias
reference. So the bench first reads that voltage at each supply and temperature, from the ring with
preset high into the pump's switch and the filter at DC, and sweeps every band there. The search's
outcomes over all count phases come from those frequencies. The locked row keeps its meaning, every
band the search can return at one temperature held at the other, at the same supply.

The same band tables give two more results. The first is the ring's supply term, the extra vtune
that a band locked at 1.89 V needs at 1.71 V at the same temperature, also as a share of frequency
through Kvco/f, and the frequency's sensitivity to vdda at fixed vtune in ppm/mV. The second is the
row across supply (figure `supply_margin_v`). Every band the search can return at one supply and
temperature is held at the other supply and the other temperature, in all four directions, and the
least distance of its vtune from the window's edge is printed with the worst case named. The bench
also prints the budget 0.375·Kvco/f − 6.6% less the supply term as `supply_budget_pct`.

## Keeping the CPU time

The ends of the window (0.45 and 1.20 V) are swept only for the bands that the search can return at
any of the four supply and temperature points, and for bands 0 and 15. A band's middle is then read
off the parabola through its two ends and its frequency at the preset, so no band is swept at a
fourth level. That parabola is the band's own only when the preset sits near the middle. The first
version of the preset source put vc1 at 1.04 to 1.09 V at tt, and there the parabola read band 4's
middle 7 MHz (1%) above the sweep. So the bench sweeps the middle as well whenever the preset lies
more than 50 mV from 0.825 V.

At tt the bench took 1.85 CPU minutes against 1.57 for the old one on the same netlist, 18% more,
each run alone on the development shell's ngspice.

## Results on the schematic

| figure | ss | tt | ff |
|---|---|---|---|
| preset at 1.71 V, −20 / 105 °C (V) | 0.839 / 0.781 | 0.843 / 0.789 | 0.851 / 0.803 |
| preset at 1.89 V, −20 / 105 °C (V) | 0.843 / 0.785 | 0.848 / 0.794 | 0.857 / 0.809 |
| margin_v, the locked row | −0.050 | +0.123 | −0.010 |
| its worst case | N 28, band 3, 105 to −20 °C, 1.71 V | N 32, band 4, 105 to −20 °C, 1.71 V | N 16, band 15, −20 to 105 °C, 1.89 V |
| supply_margin_v | −0.189 | +0.123 | −0.010 |
| its worst case | N 32, band 2, 1.89 V 105 °C to 1.71 V −20 °C | N 32, band 4, 1.89 V 105 °C to 1.71 V −20 °C | N 16, band 15, 1.71 V −20 °C to 1.89 V 105 °C |
| supply term, largest (mV) | 214 | 144 | 76 |
| supply term, largest (% of frequency) | 9.55 | 5.90 | 2.52 |
| sensitivity at fixed vtune, largest (ppm/mV) | 358 | 245 | 159 |
| supply_budget_pct | −5.21 | −0.58 | 2.42 |
| CPU (min) | 1.71 | 1.88 | 1.71 |

With the first preset source, at 1.04 to 1.09 V, the locked row read −0.218 V at tt. The search
there keeps slower bands, which then lock high in the window, and N = 28 kept band 7 cold at 1.89 V
and needed 1.418 V hot. This is the case that searching at the middle could not show.

The preset moves by 5 mV between the supplies and falls by 50 to 60 mV from −20 to 105 °C, so it no
longer tracks vdda. The supply term is largest cold. At tt, band 4 at N = 32 locks at 0.934 V at
1.89 V and −20 °C, and needs 144 mV more at 1.71 V. At 105 °C the same band needs 51 mV more. As a
check on the band curves, on the netlist before the last resize of the bias, band 4 swept at
0.934 V and −20 °C at both supplies gave 769.7 and 802.0 MHz, which is 233 ppm/mV against the
239 ppm/mV that the bench read off its tables there.

At ss the schematic ring gains 16.7% from −20 to 105 °C at fixed vtune at 1.71 V. A band kept hot at
N = 28 (band 3) then needs 1.250 V cold, above the window, and band 2 kept at 1.89 V and 105 °C at
N = 32 needs 1.389 V at 1.71 V and −20 °C. At ff the slowest band reaches 401.3 MHz at 0.45 V, so
N = 16 sits at the window's bottom. The extracted ring runs slower than the schematic and drifted
less with temperature (8.6% at ss before the new bias), so these schematic figures do not predict
the extracted rows, and no extracted run has been made with the new bias.

Figures come from `signoff sim signoff/alsring.toml drift --corner C --schematic`, with pump and
filter added to the bench's cells, and the check from settle.sweep_points on the schematic.
