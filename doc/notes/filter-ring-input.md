# filter: the ring's tuning input on C3 took the phase margin below 55 degrees

The model took C3 from benches/filter.sp, the filter alone, although the ring's tuning input hangs
on vtune beside C3. That input is the gate of the 160/2 um lvt follower. An AC run on the extracted
ring at the lock point, with preset low, gives about 0.7 pF mid-window, as much as the 0.62 pF MIM
C3 itself. At the top of the window at ss and -20 C the floor current pulls the load copy down until
the follower leaves saturation, and the input grows to about 1.5 pF at 1.12 V (N = 32, band 0).
Below the third pole C3 and the ring sit in parallel with C2, so the upper pole fell from about
fc*6 to about fc*3.5. The settling deck stood in for the input with a 10/0.3 um gate and 5 fF.

fit now takes C2 and C3 from the filter with the idle pump on vctrl and the extracted ring on vtune
at each grade's lock point. On the old filter that gave 53.9 / 53.0 degrees at N = 16 / 32 at tt,
51.5 / 51.3 at ss and 55.1 / 55.1 at ff, 54.9 / 46.8 at ss, -20 C, 1.71 V and 50.7 / 49.1 at ff,
-20 C, 1.89 V with high passives (runs/fit-CORNER.log and fit-CROSSING.log as recorded at commit
181a77f, model on the extracted ring's figures). The rows phase_margin_n16 and phase_margin_n32
failed at tt and ss.

## Fix

C2 went from 0.86 to 0.21 pF (a 10 um MIM square), C3's MIM from 0.61 to 0.10 pF (7 um), and R3
from 9.1 to 3.9 kohm (10.8 um of res_high_po), so that C2, the pump's output, C3 and the ring's
input together stay near the old C2 plus C3 and the third pole stays above 20 MHz with the ring
counted. R2, C1 and the pump are unchanged. The settling deck's stand-in is now a copy of the ring's
tuning input read from its netlist: the follower, the load copy with its resistor, the slope
resistor, and the floor device with its reference and filter, which sets where the follower leaves
saturation.

The ring's input itself was not made lighter, since that moves the tuning curve, the bands and the
drawn cell. The worst case stays N = 32 at ss and -20 C, where the ring's input near the window's
top is the largest capacitance on vtune.

After the change the margin is 65.8 / 65.4 degrees at tt, 65.6 / 65.8 at ss and 64.5 / 65.2 at ff,
with the bandwidth at 0.96 to 1.08 MHz, and 58.2 degrees at N = 32 at ss, -20 C, 1.71 V, where the
third pole sits at 23.0 MHz (runs/fit-CORNER.log and fit-CROSSING.log at commit 9be32bc, model on
the extracted ring's figures). The whole loop on transistors at tt, N = 32, agrees with the model
within 9.5% on the 1 ns step (12.0% before), and the spur at ss rose from -94.2 to -87.7 dBc.
