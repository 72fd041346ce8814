# cycles: the coarse sweep's window missed the slowest bands at ss

With the preset sweep cut to 10 ns windows, `cycles` at ss stopped before its first run: band 14 at
the window's middle runs near 198 MHz at ss, and a 10 ns window after the settling time held fewer
than two of its edges, so the frequency measurement refused it (window 14, schematic). The band
search reads every band's middle frequency, so the slow bands cannot be left out. The coarse window
is now 16 ns, three periods of the slowest band at ss (188 MHz), and the fine sweep in the chosen
band keeps its 10 ns windows.
