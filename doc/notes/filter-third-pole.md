# filter: third pole below 20 MHz at ss

The fit bench measures R3 and C3 at each corner (benches/filter.sp). With R3 at 30 um of res_high_po
the pole R3·C3 sat at 25.4 MHz at tt but 19.1 MHz at ss, where the res and cap corners are both
high, against the 20 MHz that the loop's phase margin budget assumes there (fit at ss, commit
f16638c, schematic). R3 is now 27 um long, which puts the pole at 28.1 MHz at tt, 21.2 MHz at ss and
37.6 MHz at ff (benches/filter.sp, schematic). The third pole sits well above the 0.75 to 1 MHz
crossover, so the margin moves by a fraction of a degree.

The ring's tuning input was later counted on C3, and R3 and C3 were cut down for it
(doc/notes/filter-ring-input.md).
