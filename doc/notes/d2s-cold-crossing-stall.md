# d2s: the clock converter stopped at 500 MHz at ss, -20 C and 1.71 V

At slow transistors, -20 C, 1.71 V and high passives the slow bands' taps swing only 0.69 to
1.48 V and cross near 1.0 V. The converter's resistor tail then sat at 0.18 to 0.49 V, and its drains
fell no lower than about 0.9 V. d2s drove halfp and halfn with pull-ups whose gates sat on the drains
and with pull-downs behind ratioed gate nodes (an lvt PMOS against a long, weak NMOS, both on the
other drain). Against drains that low the gate nodes peaked at about the pull-down's threshold, so
at 500 MHz (band 5) clk_out never switched, and elsewhere mismatch moved the switching point by many
points of duty. The divider's converter compares its drains with each other and kept dividing, so a
part could lock with clk_out dead.

The converter bench now runs the chain from the ring's own taps at a crossing, at every grade and
with mismatch seeds, and counts the runs whose clk_out does not follow the taps edge for edge. On the
old converter, at 500 and 400 MHz with seeds 1 to 10, it counted 12 of 22 runs: the nominal 500 MHz
run, 8 seeds at 500 MHz and 3 at 400 MHz (runs/converter-ss-cold.log as recorded at commit f09469e,
extracted ring into schematic blocks). The nominal 400 MHz run switched, at 61.2% duty before trim.
The corrector at 800 MHz there, seeds 1 to 10 (recorded at 28ee904 on the old converter), had
trimmed to 48.48 to 50.58%, although the duty at code 16 already spread from 39.1 to 61.6%.

After the fix no run stops at any grade, with seeds 1 to 10, at tt, ss, ff and the four crossings.
At ss, -20 C and 1.71 V the clock converter's duty error is -15.5 ps at 800 MHz and -23.6 ps at
400 MHz without mismatch, with a sigma of 22.9 and 44.1 ps over the seeds (runs/converter-ss-cold.log
at commit 1ba2252), and the corrector trims ten samples to 48.88 to 50.28% at 800 MHz and 49.21 to
50.22% at 400 MHz (runs/corrector-ss-cold-800.log and corrector-ss-cold-400.log).

## Fix

Both halves of d2s now work like d2sdiv's comparator. Each compares the two drains through a PMOS
mirror, with long sense devices that always conduct, so it trips where the drains cross whatever
their level: halfp is high while drainp is the lower drain, halfn while drainn is. The restoring
inverters, the edge alignment latch and the output driver follow as before, with the driver's NMOS
at 1.2 um so that clk_out sits near 48% at code 16 on the ring's taps, as before. The input pair, tail and loads
did not change, so the taps see the same pair. d2sdiv's dummy drain gates became a copy of the
second sense device, so taps 1 and 3 carry the same load.

## Attempts

Scratch runs of the converter deck on candidate netlists, not kept in runs/, at the crossing with
seeds 1 to 10:

| candidate | 500 MHz | 800 MHz |
|---|---|---|
| mirrors drive only the pull-downs, pull-ups still on the drains | one seed stops, the others -254 to +218 ps | -70 to +53 ps |
| mirrors drive both halves (the fix) | -40 to +95 ps | -27 to +56 ps |
| the same with sense and mirror devices of four times the area, before the driver was resized | -51 to +140 ps | slower, one seed gave no duty reading |

The first candidate still tripped its pull-ups near the bottom of the drain swing, where the drains
hardly move. The larger comparators were slower and no better, because the input pair's own offset
dominates: a DC sweep at the crossing's common mode gives 16.5 mV sigma on the drains and 18 to 21 mV
at the comparators' trip points.
