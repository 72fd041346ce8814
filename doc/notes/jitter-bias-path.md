# jitter: bias path noise on tailbias

The first jitter estimate at tt gave 50.4 ps rms from 10 kHz to 12.5 MHz at 800 MHz, against the
15 ps limit (`python3 -m alsring.jitter --corner tt` on the tt fit's params-n32.toml, commit
0d22358, schematic). The bias path gave 49.8 ps of it, or 97% of the variance.

`.noise` at tailbias read 68 nV/rtHz at 1 MHz. With the vtune to tailbias gain of 0.117 and the
Kvco of 269 MHz/V at the lock point, tailbias moves the ring by 2.30 GHz/V, so the bias path alone
puts the free-running ring at -79.1 dBc/Hz at 1 MHz. The budget allows it -104 dBc/Hz. Nearly all of
that noise is flicker from the replica's tail device (44% at 1 MHz) and the amplifier's output
mirror (50%), and nothing filters tailbias on its way to the four tail gates. The loop removes little
of it, because the bias path's phase noise peaks near 200 kHz, close to the loop bandwidth.

The fix belongs to the oscillator's bias, which is being reworked with long bias devices and a
filtered tail bias. The estimate reads the nets vtune and tailbias by name, so a rerun picks up the
new bias. With the ring and the loop as they are (8.3 ps without the bias path), the row needs the
bias path at -91 dBc/Hz or better at 1 MHz, and the 12 ps stretch row needs -94.5 dBc/Hz. At the
budget's -104 dBc/Hz the bias path would give 2.8 ps, and the total would be 8.8 ps.

The ring itself came out at -94.5 dBc/Hz at 1 MHz, against -98 dBc/Hz in the budget, and gives
8.1 ps after the loop where the budget has 6 ps. Its 1/f^3 part comes from the tail devices' flicker
(88% at 1 MHz), and its white part from the input pairs (40%) and the tails (38%).

As a check on the sensitivities, the ring's frequency moves by 2.35 GHz per volt on tailbias when
the tail currents are weighted by the measured impulse sensitivities, against 2.30 GHz/V from Kvco
over the bias gain.
