# corrector: the whole ring made one sample take 25 minutes

The first corrector deck ran the extracted ring, both converters, the dummy stages, the divider,
clkout and dutycmp in one transient over the five 640 ns trials. At tt it took 45 s of CPU for each
100 ns, with 42 points a nanosecond and five iterations a point, so a sample came to about 25 minutes
against a budget of two. Without the ring the same deck took 7 s for each 100 ns.

We now run the ring in a short deck of its own for each sample, with the converters, the divider, the
dummies and clkout at code 16 on it, and the sample's mismatch. After 24 ns four periods of tap 3 are
taken, and then 20 uA drawn from both tap nodes moves their averages by the ring's output resistance
(about 730 ohm at tt). The search deck drives its clock converter from each tap side's Thevenin
source, the tap voltage plus that resistance times the current the converter drew, so the converter
sees the tap it saw on the ring.

A PWL of the recorded points made things worse. Every corner is a breakpoint, and the simulator took
five times as many points. We replay the mean of the four periods as a Fourier series of 12 harmonics
in a B-source instead, which has no breakpoints and stays within 0.5 mV of the recording. Averaging
the four periods drops the divider's pattern on the tap, which is under 1 mV.

The ring and the search deck draw their mismatch from the same seed, but the converter, clkout and
dutycmp take different draws in the two, since the devices come in a different order. The ring's own
mismatch reaches the search through the taps.
