# dutycmp: sizing the complement's one-step skew

The complement inverter is now skewed so that clkb stays high about one trim step longer than clk_out
stays low, which moves the comparator's trip point about half a step above 50%. The new trip bench (python3 -m alsring.trim --trip,
benches/dutycmp_trip.sp, schematic) drives clkout at code 16 from a swept-duty source with the PHY's
100 fF and dutycmp on clk_out. It sweeps clk_out's duty up through the trip point at 2% per µs and back
down, and takes the mean of the two flips, so the averagers' lag cancels. A short steady run ahead of
the sweep finds clkout's duty offset and the skew of the complement from the waveforms' own averages.
Trip offsets are in steps of 8.25 ps, the nominal LSB, not the LSB measured at the corner.

With the old sizing (nfet 3 µm, pfet 6.4 µm) the trip point was 49.95% at tt, 0.08 of a step low, and
the skew behind clkout was -3.5 ps at tt, -0.7 ps at ss and -2.3 ps at ff.

We tried four sizings. The skews below are from the steady run at 50% behind clkout with a 10 ps
step limit (in ps).

| nfet, pfet (µm) | tt | ss | ff | ss in steps of 8.27 ps | result |
|---|---|---|---|---|---|
| 2, 6.4 | 6.2 | 12.9 | 4.9 | 1.56 | trip about 0.8 step at ss |
| 3, 10 | 6.1 | 11.7 | 5.1 | 1.41 | trip about 0.7 step at ss |
| 3, 12 | 9.6 | 16.2 | 8.2 | 1.96 | trip near a step at ss |
| 3, 9.3 | 4.9 | 10.2 | 4.4 | 1.23 | kept |

The skew follows temperature more than process. Every sizing gave two to two and a half times the
skew at ss (105 C) as at ff (-20 C), and the kept one gives 2.4 ps at ss and -20 C against 11.1 ps at
ff and 105 C, while the trim step was made flat over the corners. A wider pfet spread it a little less
than a narrower nfet did, so we took the pfet. The trip bench gives these figures for the kept sizing.

| case | complement_skew_ps | trip_pct | trip_offset_lsb |
|---|---|---|---|
| tt | 5.32 | 50.263 | 0.398 |
| ss | 10.65 | 50.436 | 0.660 |
| ff | 4.94 | 50.248 | 0.375 |
| ss, -20 C, 1.71 V, res and cap high | 2.36 | 50.224 | 0.340 |
| ff, 105 C, 1.71 V, res and cap low | 11.08 | 50.493 | 0.747 |

The flip lies 0.05% (tt), 0.01% (ss) and 0.05% (ff) from the point where the waveforms' averages
balance, which is the comparator's own offset and its kickback. Each flip is read at a 40 ns decision,
so the trip point carries up to 0.04% (0.06 of a step) from the sweep. The bench runs with a 5 ps step
limit. At 10 ps the tt and ss trip offsets read 0.434 and 0.573, at 2.5 ps 0.411 and 0.612, and at
20 ps the tt figure moved to 0.601, so 20 ps is too coarse. The crossings were run once with the
bench's own headers for those cases, outside signoff. A run takes 1.46 CPU-minutes at tt on the stock
ngspice (0.65 on the faster build).

    python3 -m alsring.trim --trip --corner tt --dir build/runs/trip-tt

The dutycmp testbench, whose strong buffer gives faster edges than clkout, reads a skew of 7.7 ps at
tt, 12.5 ps at ss and 5.7 ps at ff. Its skew_mv is now the part left after one nominal step (8.25 ps),
0.75 mV, -5.86 mV and 3.84 mV, within 0.17% of duty. The wider pfet adds 9 µW to the clkout testbench
at tt (1.172 to 1.181 mW, the comparator's input included) and 4 µW to the comparator's own supply.
