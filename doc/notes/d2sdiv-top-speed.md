# d2sdiv: the divider's converter from the ring's top down to its slowest taps

The divider used to take its clock from a second d2s on tap 1. After d2s was re-centred for the
clock's duty (2/0.35 um lvt PMOS over 0.42/1 um NMOS in its pull-down gates), that copy stopped
switching above about 1.33 GHz at ff, 105 C and 1.71 V, where div4 must divide at 1.2 times the
ring's top. We probed both gate sizings in benches/div4.sp (schematic converter and divider):

| gate sizing | case | drains (V) | gate nodes (V) | div4 |
|---|---|---|---|---|
| 2/0.35 lvt over 0.42/1 | ff, 105 C, 1.71 V, 1.517 GHz | 0.80 to 1.41 | 0.93 to 1.71 | no clock |
| 1/0.35 lvt over 0.5/0.5 | ss, -20 C, 1.71 V, 400 MHz, taps 0.72 to 1.45 V, 1 ns edges | 0.89 to 1.72 | 0 to 0.76 | no clock |

At the top the drains never return to vdda within a half period, so the high-trip gate stays on
and both pull-downs hold the outputs low. At cold with the slowest band's taps the drains fall
only to 0.89 V, which the low-trip gate never sees. No single trip point serves both ends.

## Design

d2sdiv keeps the input pair, tail and loads of d2s, so tap 1 carries the same input devices as the
other taps. Behind them the two drains are compared with each other. Each drain drives a long NMOS
(0.42/1 um), one into a PMOS diode (2/0.25 um) and one against its mirror, so the output trips
where the drains cross rather than at a fixed level. Both sense devices always conduct, so the mirror never
starts from off. A restoring inverter and the d2s output driver follow. A 2/0.35 um lvt PMOS gate
on each drain makes up the gate load of the d2s pull-ups, so tap 1 loads the ring as tap 3 does.
The output's duty is not centred (44 to 47% at 800 MHz), since div4 toggles on one edge.

## Attempts that failed

The first version drove two 1/0.35 um lvt PMOS from the drains into an NMOS mirror. It divided at
1.517 GHz at ff, 105 C and 1.71 V and from the 0.72 to 1.45 V source at ss and -20 C, but in the
extracted ring at band 7 (ss, -20 C, 1.71 V, passives high) it stopped once 50 uA was drawn from
both tap-1 nodes, which lowered the tap's top to 1.36 V. In the bench it stopped with taps at 0.53
to 1.26 V. The PMOS got only 0.65 V of gate drive there, and the NMOS diode did not turn off within
a half period. Wider PMOS (2/0.35 and 4/0.35 um) and a 2:1 mirror did not help. A reset NMOS on
the diode, gated from the other drain, took all of the weak side's current. We turned the sensing
round to NMOS, whose gates see the drains at up to vdda.

## Results

div4 ratio from benches/div4.sp, with d2sdiv, div4 and the counter on schematic and the ring's top
from benches/ring.sp on the extracted ring:

| case | clock | ratio |
|---|---|---|
| tt, 1.2 x 1090.8 MHz | 1.309 GHz | 4 |
| ss, 1.2 x 875.7 MHz | 1.051 GHz | 4 |
| ff, 1.2 x 1383.6 MHz | 1.660 GHz | 4 |
| ss-cold, 1.2 x 818.6 MHz | 982 MHz | 4 |
| ff-hot-low, 1.2 x 1299.5 MHz | 1.559 GHz | 4 |
| ss-passives-low, 1.2 x 992.9 MHz | 1.191 GHz | 4 |
| ff-passives-high, 1.2 x 1148.9 MHz | 1.379 GHz | 4 |
| each crossing, taps from vdd - 0.99 V to vdd - 0.26 V, 1 ns edges | 400 MHz | 4 |
| ff, 105 C, 1.71 V, mismatch seeds 1 to 5 | 1.517 GHz | 4 |
| ff, 105 C, 1.71 V | 1.9 GHz | 4 |
| ff, 105 C, 1.71 V | 2.0 GHz | none |
| ss, -20 C, 1.71 V, taps 0.72 to 1.45 V, seeds 1 to 10 | 400 MHz | 4 |
| ss, -20 C, 1.71 V, taps 0.53 to 1.26 V, seeds 1 to 5 | 400 MHz | 4 |
| ss, -20 C, 1.71 V, taps 0.43 to 1.16 V | 400 MHz | 4 |
| ss, -20 C, 1.71 V, taps 0.33 to 1.06 V | 400 MHz | none |

On the extracted ring at band 7 and 0.762 V of vtune (ss, -20 C, 1.71 V, passives high), with both
converters, the dummies and div4 as at the top level, div4 divided by 4 without mismatch and at
seeds 1, 4 and 6, the samples whose clock converter had stalled in the corrector. With 100 uA and
200 uA drawn from both tap-1 nodes (tap 1 at 0.68 to 1.29 V and 0.65 to 1.17 V), seed 1 still
divided. The clock converter on tap 3 had stopped in those two runs.

The fit's divider check at ff with the ring's top of 1383.6 MHz divides at every code and at
1660 MHz. benches/d2s_div4.sp gives 0.20 mW at tt, 0.16 mW at ss and 0.26 mW at ff at 800 MHz
(d2s: 0.42 mW at tt), with 530 ps and 470 ps delays at tt.

The clock converter's figures on the ring at tt (python3 -m alsring.converter) stay within the
bench's own resolution. With d2s still on tap 1, changing only the maximum step from 1/60 to 1/61 of
a period moves clk_out's duty error by 1.2 ps at 800 MHz and 1.7 ps at 400 MHz, and clkd's by
0.1 ps and 0.4 ps, about as much as d2sdiv moves them.

| figure | with d2s on tap 1 | with d2sdiv on tap 1 |
|---|---|---|
| freq_mhz_800 | 798.6 | 798.6 |
| clkd_duty_err_ps_800 | -2.17 | -2.17 |
| clk_out_duty_err_ps_800 | -23.00 | -23.01 |
| freq_mhz_400 | 399.4 | 399.4 |
| clkd_duty_err_ps_400 | 2.27 | 1.97 |
| clk_out_duty_err_ps_400 | -12.07 | -10.27 |

    python3 -m alsring.crossings --block div4 --case ff-hot-low --dir build/runs/crossings/div4-ff-hot-low
    python3 -m alsring.spice benches/div4.sp --corner ff --vdd 1.71 --temp 105 --param fclk=1.517e9 --seed 1
    python3 -m alsring.spice benches/div4.sp --corner ss --temp -20 --param fclk=400e6 --param droop=0.26 --param swing=0.73 --param tedge=1n
    python3 -m alsring.dividers --corner ff --top-mhz 1383.59
    python3 -m alsring.converter --corner tt
