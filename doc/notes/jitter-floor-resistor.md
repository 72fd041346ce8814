# jitter: the floor resistor as a source, and period jitter

With the floor current filtered, a spot figure on tailbias no longer bounds the bias path, so the
estimate now gives the bias path as its share of the integrated jitter, and splits off the floor
filter's resistor as a source of its own. The `.noise` run at tailbias of the bias copy writes every
device's contribution in ngspice's noise1 plot. We sum each instance's vectors (a kit resistor has a
body and its heads) and check that the devices add up to the total within 0.1%, so that a vector
that goes missing fails the run rather than shrinking a source. The resistor is every device named
Xfloorres in the schematic. An extraction numbers its devices, so there it is the chain of kit
resistors of the same kind between the two nets that end the schematic's chain (floordiode and
floorgate), which the layout must label. Magic gives the drawn resistor as 32 segments of
res_high_po_0p35, and the chain's length must match the schematic's within 2% (496 um in both). The
bias run now takes 10 points a decade, because the filter's corner bends the spectrum within a
decade. On a draft of this netlist, one point a decade read the resistor's share 3% low.

Every bias device is also taken through the loop on its own, and the five largest are printed. That
list is where to look first when the bias share moves.

## Period and cycle-to-cycle jitter

A PHY's timing budget uses the period jitter and the cycle-to-cycle jitter. Both come from the
output's one-sided phase spectrum S(f):

| figure | variance |
|---|---|
| `period_jitter_ps` | (1/w0²) ∫ S(f) · 4 sin²(πf/f0) df |
| `cc_jitter_ps` | (1/w0²) ∫ S(f) · 16 sin⁴(πf/f0) df |

Both are integrated from 10 kHz to f0/2 (400 MHz). The sampled loop model's gain repeats every
fref, so it is used only up to fref/2 (12.5 MHz). Above that the loop leaves the ring and its bias
path free-running, and we continue their spectra along the power laws of the `.noise` points. R2,
R3, the pump and refin enter ahead of the ring's integration, so they are continued along their
last decade's slope and never fall slower than 1/f². The converters, dividers and output stage are
not in the estimate, so these are the ring's and the loop's part of the period jitter only. For a
spectrum a/f² the test compares both figures with their closed forms in the sine integral. At
12.5 MHz the sampled loop still gives 1.10 times the free-running power, so the spectrum steps down
by 0.4 dB where the continuation takes over. Most of the period variance lies above 12.5 MHz (92% in
the run below) and 91% of the cycle-to-cycle variance above 100 MHz, so these two figures
rest on the continuation far more than `jitter_ps` does.

`l_free_1m_dbc` is the free-running ring's phase noise at 1 MHz, ring devices and bias path
together, before the loop.

## Figures

Both runs are at tt, N = 32, and are model estimates (not a noisy transient). The schematic run is
`python3 -m alsring.fit --corner tt` with SIGNOFF_NETLIST set to the schematic blocks of the working
tree over commit 28924a7, after the floor filter went in (band 3 at vtune 0.661 V, loop bandwidth
1.14 MHz). The second run puts the first extraction of the ring with the floor filter in place of
its schematic, with the fit redone on it (band 2 at 0.854 V), and runs the estimate with
`python3 -m alsring.jitter --corner tt` on that fit's params-n32.toml.

| figure | schematic | extracted ring |
|---|---|---|
| `jitter_ps` | 9.36 ps | 8.72 ps |
| ring | 5.66 ps | 4.73 ps |
| bias path without the floor resistor | 7.06 ps | 6.94 ps |
| floor resistor (`jitter_floor_res_ps`) | 1.04 ps | 0.96 ps |
| bias path in all (`jitter_bias_ps`) | 7.14 ps | 7.01 ps |
| R2, R3, pump, refin | 1.69, 0.94, 0.95, 0.05 ps | 1.68, 0.93, 0.95, 0.05 ps |
| `period_jitter_ps` | 0.652 ps | 0.570 ps |
| `cc_jitter_ps` | 0.675 ps | 0.565 ps |
| `l_free_1m_dbc` | −92.8 dBc/Hz | −93.5 dBc/Hz |

The bias path is within its 7.4 ps share in both. On the schematic its largest devices through the
loop are the replica tail (4.81 ps), the floor mirror (2.39 ps) and the amplifier's mirror pair
(2.23 and 2.19 ps). The extraction splits them into fingers with numbered names, so its list is of
less use. On the schematic the floor resistor is at −117.1 dBc/Hz at 1 MHz before the loop. The
cycle-to-cycle figure is close to the period figure because the bias path's part falls faster than
1/f² above a few tens of MHz, so it adds to the period jitter and little to the cycle-to-cycle
jitter.

## Run time

The additions cost about 0.3 s of CPU in an estimate of 111 s with the stock ngspice
(`FARM_NGSPICE=0`, `python3 -m alsring.jitter --corner tt` on the schematic run's params), or
0.3%. The finer bias sweep adds 0.1 s to ngspice (the bias run of 51 points against 6, timed
alone) and 0.08 s to reading its file, and the split, the device list and the two new integrals
take 0.13 s of Python. The committed estimate on the committed netlist took 84 s, but the netlists
differ, so the two totals do not compare.
