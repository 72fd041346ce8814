# alsring

alsring is a 400 to 800 MHz clock generator with a duty-cycle corrector, built as hard IP on SKY130
for the base die of a stacked-memory PHY. It runs from 1.8 V ± 5% over −20 to 105 °C, takes a 25 MHz
reference and clocks the PHY's double-data-rate lanes in five speed grades (N = 16, 20, 24, 28, 32).
Inside is an integer-N charge-pump PLL whose oscillator is a four-stage latched-load differential ring
with a replica bias and 16 switched-capacitor bands, followed by a differential-to-CMOS converter, a
5-bit duty trim and a clocked duty comparator. A small block of logic at the reference rate picks the
band, trims the duty cycle and reports lock.

```
ref (50 ohm) -> refin --+--> pfd -> pump -> filter -> vco (4 stages, 16 bands) -+-> d2s -> clkout -> clk_out (100 fF)
                        |     ^  \ inphase                                       |              |
                        |     +---- count (/4../8) <- div4 (TSPC /4) <- d2sdiv <-+          dutycmp
                        v                                                                       | cmp
                      logic (25 MHz): registers, sequencer, band search, duty trim, lock <------+
```

## Results

The oscillator is drawn (`layout/vco.py`), and every bench that runs it simulates the ring as Magic
extracts it, with its wiring capacitance. Figures marked "extracted" come from such benches, in which
the other blocks are hand-written SPICE with junction areas and estimated wire loads, simulated in
ngspice 45 on the PDK's models. Figures marked "schematic" come from benches without the ring.
Figures marked "model" come from the sampled z-domain loop model (`alsring/model.py`), whose
parameters `fit` measures on the blocks at the same corner, and "logic" from the SystemVerilog in
Icarus Verilog with that model closed around it. The loop filter changed at commit 9be32bc, and
every bench that simulates it was recorded again there (fit at the corners and crossings, drift,
start-up, settle, cycles, the loops and the filter's crossings), and the model's loop cases with
their model and logic runs at ffb268a. Both converters changed at commit 1ba2252, where the benches
that simulate them without the filter were recorded (the ring's own bench, the converters, the
corrector, and the crossings of d2s, div4 and the ring). The detector and the pump changed at commit
bcd6e63, and their own benches and crossings were recorded there. The trim and the comparator
changed at commit e414434 and their own benches' runs stand (trim, trip, averager, clkout,
dutycmp). Figures marked "sign-off" come from
the clean-clone `signoff run` at commit ca1b2ba, recorded in `runs/signoff-alsring.log`. The
[datasheet](doc/datasheet.md) lists every row at every corner.

| figure | tt | ss | ff | limit | view, run |
|---|---|---|---|---|---|
| slowest band at 0.45 V | 268 MHz | 199 MHz | 374 MHz | 400 MHz or less | extracted, runs/fit-CORNER.log |
| fastest band at 1.20 V | 1096 MHz | 882 MHz | 1383 MHz | 800 MHz or more | extracted, runs/fit-CORNER.log |
| Kvco/f over every band's window | 0.350 to 0.382 /V | 0.344 to 0.386 /V | 0.325 to 0.354 /V | 0.30 to 0.45 /V | extracted, runs/fit-CORNER.log |
| drift: least distance of a held band's vtune from the window's edge | 0.169 V | 0.084 V | 0.014 V | 0 V or more | extracted, runs/drift-CORNER.log |
| drift across supply and temperature, the same distance | 0.123 V | 0.052 V | 0.008 V | 0 V or more (project row) | extracted, runs/drift-CORNER.log |
| loop bandwidth, N = 16 / 32 | 0.993 / 1.073 MHz | 0.964 / 1.005 MHz | 0.974 / 1.084 MHz | 0.6 to 1.8 MHz | model, runs/fit-CORNER.log |
| phase margin, N = 16 / 32 | 65.8 / 65.4° | 65.6 / 65.8° | 64.5 / 65.2° | 55° or more | model, runs/fit-CORNER.log |
| third pole with the ring's tuning input, N = 16 / 32 | 47.1 / 48.0 MHz | 40.5 / 42.9 MHz | 51.5 / 57.3 MHz | 20 MHz or more (project row) | model parameters from the extracted ring and schematic filter, runs/fit-CORNER.log |
| cold start to lock | 23.5 µs | 24.3 µs | 23.3 µs | 40 µs | logic and model, runs/fit-CORNER.log |
| reference spur at 800 MHz | | −87.7 dBc | | −35 dBc | schematic detector and pump with the extracted ring's gain, runs/fit-ss.log |
| integrated jitter, 10 kHz to 12.5 MHz | 7.92 ps | | | 15 ps (stretch 12 ps) | model estimate, runs/fit-tt.log |
| of it the ring's bias path, floor resistor included | 6.00 ps | | | 7.4 ps (project row) | model estimate, runs/fit-tt.log |
| period and cycle-to-cycle jitter at 800 MHz, rms | 0.53 / 0.58 ps | | | none | model estimate, runs/fit-tt.log |
| free-running ring at 1 MHz offset, bias path included | −94.4 dBc/Hz | | | none | model estimate, runs/fit-tt.log |
| bias start-up: floor current within 2% after vdda settles | 0.65 µs | 0.90 µs (−20 °C) | 0.58 µs (105 °C, 1.71 V) | 2 µs (project row) | extracted, runs/startup-CORNER.log |
| settling run from a 1 ns step: static phase error | 3.3 ps | −4.5 ps | −1.2 ps | ±80 ps | schematic with oscillator and dividers fitted on the extracted ring, runs/settle-CORNER.log |
| whole loop on transistors, N = 32: static phase error, model agreement | −7.8 ps, 9.5% | −20.6 ps, 7.8% | 0.6 ps, 14.2% | ±80 ps, 20% | extracted, runs/loop-CORNER-n32.log |
| whole loop on transistors, N = 16: static phase error, model agreement | −2.5 ps, 7.7% | | | ±80 ps, 20% | extracted, runs/loop-tt-n16.log |
| power at 800 MHz, corrector included | 11.6 mW | 9.9 mW | 15.0 mW | 28 mW at tt | extracted, runs/cycles-CORNER.log |
| power at 400 MHz, corrector included | 10.7 mW | 8.5 mW | 13.4 mW | none | extracted, runs/cycles400-CORNER.log |
| duty cycle after trim, 800 MHz, ten mismatch samples (mean ± 3σ) | 49.1 to 50.6 % | 49.3 to 50.9 % | 49.0 to 50.4 % | 48 to 52% | extracted ring's tap into schematic blocks, sign-off `corrector` |
| duty cycle after trim, 400 MHz, ten mismatch samples (mean ± 3σ) | 49.4 to 50.3 % | 49.5 to 50.6 % | 49.5 to 50.1 % | 48 to 52% | extracted ring's tap into schematic blocks, runs/corrector400-CORNER.log |
| duty trim step | 8.83 ps | 8.27 ps | 7.97 ps | 7.5 to 9 ps | schematic, runs/trim-CORNER.log |
| largest and smallest step between adjacent codes, in mean steps | 1.20, 0.62 | 1.18, 0.70 | 1.14, 0.60 | 1.5 or less, 0.5 or more (project rows) | schematic, runs/trim-CORNER.log |
| comparator trip point above 50%, in steps of 8.25 ps | 0.40 | 0.66 | 0.38 | 0.2 to 0.8 (project row) | schematic, runs/trip-CORNER.log |
| least settling margin of the averagers in the trim's decision windows | 2 cycles | 0 cycles | 3 cycles | 0 or more (project row) | schematic, runs/averager-CORNER.log |
| ready after reset, N = 32 | 25.8 µs | 23.2 µs | 25.9 µs | none | logic and model, runs/model-CORNER-n32.log |
| logic flow: DRC violations, worst setup / hold slack slow, fast | 0, 4.53 / 0.321 ns, 6.66 / 0.123 ns | | | 0, no negative slack | routed logic, sign-off `flow` |
| logic cases failed, unknown outputs after reset | 0, 0 | | | 0, 0 | logic and model, sign-off `rtl` |

Rows of the specification that are missed stand in `signoff/pending` with their reasons, and CI
prints that list. Every row of the specification is met. The detector's overlap at ss and −20 °C,
the trim step at two crossings, the ring's power budget and the CI time are listed. clkout and dutycmp
draw 1.26 mW at tt with the trim at code 16 and 1.59 mW at ff at code 31 against their 1.6 mW
(clkout with its load and dutycmp's input, runs/clkout-tt.log and clkout-ff-code31.log, plus
dutycmp's own supply, runs/dutycmp-CORNER.log, schematic).

The whole-transistor `loop` starts in lock from a preset band and control voltage, found by a short
open-loop run that measures the ring and corrects vtune by the frequency error, then moves the
reference by 1 ns at the first compared edge (997 ps there). The loop pulls in within about 0.5 µs
and then settles on the filter's zero. The static error is judged only once vtune moves less than
0.05 mV/µs over the last 1.5 µs of the 4 µs run, and the lock flag also requires clk_out at
N × 25 MHz within 0.1%. At tt it locks with −7.8 ps and the output at 48.2% duty before trim, in
24.8 CPU-minutes (runs/loop-tt-n32.log, extracted). At N = 16 it locks with −2.5 ps
(runs/loop-tt-n16.log), at ss with −20.6 ps (runs/loop-ss-n32.log) and at ff with 0.6 ps
(runs/loop-ff-n32.log). Vtune moves 0.050 and 0.049 mV/µs over the last 1.5 µs at tt and ff, just
inside the limit, and run for 6 µs at ff the loop settles with 2.4 ps (runs/loop-ff-n32-6us.log,
42.9 CPU-minutes). The detector and
pump alone, fed by the real refin and counter, balance with fb 7.8 ps late (runs/pfd-offset-tt.log,
schematic).

The loop filter is R2 (35 kΩ) with C1 (30 pF) to ground from vctrl, C2 on vctrl, and R3 into C3 on
vtune, all res_high_po and cap_mim_m3_1. The ring's tuning input, the gate of its 160/2 µm lvt
follower, sits on vtune beside C3 and adds about 0.7 pF mid-window, and up to 1.5 pF near the top
of the window at ss and −20 °C, where the floor current pulls the load copy down until the follower
leaves saturation. Below the third pole C3 and the ring load vctrl together with C2 and the pump's
output, so C2 is only 0.21 pF and C3's MIM part 0.10 pF, and R3 is 3.9 kΩ. `fit` takes C2 and C3
with the idle pump and the extracted ring on the filter at each grade's lock point, and the
settling deck carries a copy of the ring's tuning input read from its netlist. At the four
crossings, and at ss, −20 °C and 1.89 V, the margin is 62.6 to 67.1° (model,
runs/fit-CROSSING.log and fit-ss-cold-1v89.log), except at N = 32 at ss, −20 °C and 1.71 V, the
worst case, where it is 58.2° with the third pole at 23.0 MHz (doc/notes/filter-ring-input.md).

The detector's outputs rise only once a copy of its own reset loop has run, gate for gate, while they
still fall as soon as the flops clear. The loop's gate delay then drops out of the up/down overlap,
and what is left is set by a res_high_po resistor into an NMOS gate capacitor, which moves with the
resistor alone. The overlap is 304.5, 345.4 and 258.2 ps at tt, ss and ff against 250 to 350 ps,
where the compact detector gave 273.9, 376.0 and 208.2 ps (runs/pfd-CORNER.log, schematic). The
refclk delay hangs behind a buffer and fb carries copies of the same gate loads, so the inputs arrive
within 0.2 ps of each other at every corner and crossing. The pump's gate-charge take-back on vctrl is
split over three devices whose shares follow temperature and supply differently, and up and down
stop within 2.6 ps of each other at the corners and 4.7 ps at the crossings. The settling run at the
four crossings locks with 3.7, 4.8, 10.4 and −7.9 ps (ss and −20 °C, ff at 105 °C and 1.71 V, ss with
low passives, ff with high passives; runs/settle-CROSSING.log). At ss and −20 °C the overlap is still
372.8 ps after three recorded attempts, because the reset stage's inverter trips late on the slow
resistor ramp there, and it stays in `signoff/pending` (runs/crossings-pfd.log).

Closed around the logic, the model starts cold at N = 16 on the typical bands, locks in 24.2 µs and
raises `ready` at 26.6 µs, then relocks 21.0 µs after N is changed to 32, with `ready` again at
23.5 µs (runs/model-n16.log, logic and model). The phases of the cold start are below, against the
architecture's budget. `python3 -m alsring.cosim` runs it (`make model N=16`), and the datasheet gives
the same sequence at N = 32 for tt, ss and ff (runs/model-CORNER-n32.log).

| phase of the cold start, N = 16 | logic and model | budget |
|---|---|---|
| bias wait and preset | 3.2 µs | 3 µs |
| band search | 5.8 µs | 6 µs |
| neighbour check | 8.2 µs | 8.3 µs |
| pull-in | 1.9 µs | 10 µs |
| lock declaration | 5.1 µs | 5.1 µs |
| lock (later of the flag and the phase error within 50 ps) | 24.2 µs | 32.4 µs, limit 40 µs |
| duty trim, then `ready` | 2.4 µs, 26.6 µs | none |

Over the four corners of the gain spread (Kvco/f 0.30 and 0.45 per volt, pump current ±5% in four
terms), the model gives 0.67 to 1.41 MHz with 62.3° of margin or more (runs/model-sweep.log,
model).

![phase error and vtune in the loop run](doc/img/lock.png)

![oscillator bands at tt, ss and ff](doc/img/tuning.png)

![sampled open loop at N = 16 and 32, each corner's fitted loop](doc/img/loop_gain.png)

The plots are written by `python3 -m alsring.plots` (`make plots`, which needs matplotlib) from the
run folders of the recorded runs at commit 9be32bc: the lock plot from the `loop` run, the bands
from the `fit` runs, and the loop gain from the parameter files that the `fit` runs wrote
(`params-n32.toml`), each at the pump table's code. `make plots` also draws the phase noise plot
from the tt fit's parameters (`python3 -m alsring.jitter --plot`) and the layout plot
(`layout/vco.py --png`).

CI runs the stock ngspice build. A clean clone of commit ca1b2ba, run as CI runs it (`.ci/run` with
an empty HOME and `FARM_NGSPICE=0`) on eight otherwise idle cores, passed in 44.6 minutes and
282.8 CPU-minutes, 272.7 of them in 60 command runs, and its longest run was the `loop` at
31.8 CPU-minutes (31.9 minutes), which is over the 30 minutes allowed a run. CPU time of each bench
on one thread in that run, as the benches printed it (the bench logs under `build/signoff/alsring/`
of that run, which are not kept; `runs/signoff-alsring.log` records its figures):

| bench | tt | ss | ff | runs in CI | budget a run |
|---|---|---|---|---|---|
| `fit` | 10.5 min (with the jitter estimate) | 6.8 min | 7.9 min | 3, and 1 more at tt for its fault | 8 min |
| `drift` | 9.5 min | 7.6 min | 9.6 min | 3 | 8 min |
| `loop` | 31.8 min | | | 1 | 30 min |
| `settle` | 4.6 min | 5.4 min | 5.2 min | 3 | 5 min |
| `cycles` | 9.2 min | 8.1 min | 10.1 min | 3 | 8 min |
| `startup` | 3.1 min | 2.5 min | 2.8 min | 3 | none given |
| `corrector` | 2.9 to 4.0 min a sample, 104.3 min for the thirty | | | 30 | 3 min a sample |
| `converter` | | 6.7 min (at ss, −20 °C, 1.71 V) | | 1 | 6 min |
| `trim`, `trip`, `averager` | 0.4, 1.9, 0.9 min | 0.4, 1.8, 0.9 min | 0.4, 1.9, 0.9 min | 3 each | none given |
| `flow` | 4.5 min | | | 1 | 10 min |
| `rtl` | 1.8 min | | | 1, and 1 more for its fault | 3 min |

Against the run of b088e7c before it (265.6 CPU-minutes, loop 30.8), the new `converter` bench adds
6.7 CPU-minutes and the corrector's thirty samples took 104.3 against 93.3. d2s now runs two
comparators, but CPU time on this machine moves by about a fifth between runs of the same decks
(298.0 at 0398a61, 260.6 at 0074cdf), so that rise is not put down to the circuit alone. The
corrector's thirty samples are over the 90 CPU-minutes asked of them (doc/notes/corrector-cost.md),
the converter run is over its 6, and the whole run is still over the 180 CPU-minutes that would let
a two-core CI finish inside its 120 minutes. All stand in `signoff/pending` (`bench_runtime`).

## Oscillator

The ring has four differential stages, each an lvt input pair (16/0.3 µm) over a 224/1 µm tail, with
diode and cross-coupled lvt PMOS loads (25.2 and 10.08 µm) and a 4-bit bank of 29 fF MIM units on
every output. Its current comes from a reference that does not follow the supply. An lvt NMOS and a
standard one set their threshold difference, plus a PTAT term, across a res_high_po, and a start-up
device pulls the reference out of its zero state. Nine reference currents from a load copy form the
floor, and an lvt follower over a 1.15 kΩ res_high_po adds the tuning current from vtune. An
amplifier (a 60/1 µm PMOS pair over a 30/4 µm mirror) holds a replica of one stage at the copy's
level by driving the four tail gates, whose capacitance is the filter on tailbias and the bias loop's
dominant pole (94 MHz at ss, schematic).

The floor carries no vtune, so its gate is filtered outside the loop. The reference feeds a floor
diode of its own, and about 500 kΩ of res_high_po with 25 pF (one MIM unit and the floor device's
own gate) put the corner at 13.6 to 19 kHz over the corners and crossings, so the reference's
flicker never reaches the ring above it. The capacitor never loads the reference's core node, and a
PMOS switch shorts the resistor while `preset` is high, so the floor follows the reference inside
the logic's 2 µs bias wait. The replica's tail noise reaches tailbias one for one, and its length is
held at 2 µm because a longer device stops following the 1 µm ring tails over temperature, so the
replica copies a whole stage rather than half of one, for twice the gate area at the same density
(`doc/notes/vco-bias-filter.md`).

The pump's preset voltage also comes from the reference. Two halves of the tuning follower over two
halves of its slope resistor carry a fixed share of the reference current, so `vpreset` sits where
the follower carries that current, 0.79 to 0.86 V over the corners, supplies and temperatures, and
moves 26 mV per volt of vdda, where the earlier divider moved 0.48 V (`doc/notes/vco-preset-source.md`).
Its branch is cut while `preset` is low.

The `startup` bench ramps vdda from 0 in 100 µs and in 1 µs with `preset` high, as the logic holds
it from reset, at tt, at ss and −20 °C, and at ff, 105 °C and 1.71 V. It sets supply and
temperature itself. The 100 µs ramp runs the bias with each tap pair shorted, so that the ring does
not oscillate for 100 µs, and the 1 µs ramp runs the whole ring at its slowest band with a converter
on every tap. The floor current comes within 2% of its final value 0.65, 0.90 and 0.58 µs after
vdda settles, and the start-up device ends off (runs/startup-CORNER.log, extracted).

The ring is drawn by `layout/vco.py`, one klayout.db script that places the four stages in columns
with their band banks above and below, and the bias in two blocks beside them, the floor branch
below the rest, with the MIM unit at the foot. It labels the ports on metal. The cell is 305 × 174 µm.
`signoff run signoff/ring.toml` checks it in Magic (DRC and extraction), in KLayout's DRC deck and in
netgen (LVS), and runs the `ring` bench on the extraction, where band 0 reaches 1091, 876 and
1383 MHz at 1.20 V at tt, ss and ff (runs/ring-CORNER.log). A planted fault
(`tests/faults/ring_tail_gate.patch`) leaves stage 2's tail gate off the tail-bias line, and LVS
catches it. Magic puts 25 to 31 fF of wiring capacitance on each tap. A first drawing of the earlier
ring made only 768 MHz at ss, so the ring's current was doubled with narrower loads than a plain
scaling would give (`doc/notes/vco-band-reach.md`).

![the drawn ring](doc/img/layout.png)

The drift bench sets the supply to 1.71 and 1.89 V and the temperature to −20 and 105 °C itself. At
each of the four it reads the control voltage that the preset really applies (the ring and pump at
DC with `preset` high), sweeps the bands there and runs the search's every outcome over the counts'
start phases. It holds each band the search can return and finds the vtune that the grade needs at
the other temperature (the locked row `drift`), and at the other supply and the other temperature
(the project row `drift_supply`). It also prints the ring's supply term, the extra vtune that a held
band needs from 1.89 to 1.71 V, which is 128 mV at tt, 179 mV at ss and 61 mV at ff, and the ring's
sensitivity to vdda at fixed vtune, 209, 296 and 100 ppm/mV. The ring itself speeds up with
temperature at ss and slows down at ff, so the reference's current falls about 4.5% from −20 to
105 °C, which moves every corner the same way. Its lvt device is 29.75 µm wide over a 12.6 µm
res_high_po. The tightest case is N = 32 at ff, where band 6 needs a vtune 14 mV inside the
window, and 8 mV across supply (runs/drift-ff.log, extracted).

The jitter estimate (`alsring/jitter.py`) takes the ring's impulse sensitivity from small charge kicks
on a tap and on a tail in one transient of the extracted ring, the device noise from `.noise` at 16
bias points across the cycle, the bias path from `.noise` at tailbias with each device's share, and
R2, R3, the pump and refin, each shaped by the model's loop. It is an estimate from sensitivities and
device noise, not a transient's jitter. At tt it gives 7.92 ps. The ring itself gives 4.79 ps, the
bias path 5.91 ps and the floor filter's resistor 1.08 ps, so the path's whole share is 6.00 ps
against its 7.4 ps budget, and R2 gives 1.59 ps (runs/fit-tt.log, model estimate on the extracted
ring). Before the floor was filtered the bias path alone gave 23.9 ps. The period and
cycle-to-cycle jitter, 0.53 and 0.58 ps rms, come from the same spectra, continued above the
reference's Nyquist rate by the free-running ring and bias path, since the sampled loop repeats
there. They leave out the converters, dividers and output stage.

The planted fault `tests/faults/floor_bypass_reversed.patch` drives the bypass switch from `preset`
instead of its complement, in the netlist and in the drawing, so the switch shorts the filter's
resistor in lock. The bias path's share then reads 13.9 ps and the whole estimate 14.9 ps, just
inside the 15 ps row, so the fault is aimed at the row `jitter_bias`, which catches it (13.93 ps in
the sign-off run at 0074cdf). The pump's own fault, its reference string drawn at 0.35 µm, is caught at every
corner by the short `pump_current` deck, whose Icp·R2 falls from 0.67 to 0.74 V to about 0.23 V
against the loop gain's 0.42 to 1.05 V.

![phase noise at 800 MHz by source, tt, model estimate](doc/img/phase_noise.png)

## Output and duty corrector

Two converters sit on taps 3 and 1 of the ring, with dummy input stages on taps 0 and 2. Each has
an NMOS pair over a resistor tail with resistor loads, so every tap carries the same pair. The
ring's tap is far from symmetric (at 800 MHz and tt it rises in 410 ps and falls in 142 ps, 20 to
80%), and in the slowest bands at ss, −20 °C and 1.71 V it swings only 0.69 to 1.48 V, which leaves
the drains no lower than about 0.9 V. The converters therefore never trip a gate at a fixed level.
They compare their two drains with each other through a PMOS mirror, with long sense devices that
always conduct, so they switch where the drains cross, whatever their level.

The clock's converter, d2s, has two such comparators, one for each polarity, and a weak cross-coupled
latch behind their restoring inverters, so both output edges follow the same kind of comparator
edge. Its output driver's NMOS is sized so that clk_out sits near 48% at code 16 on the ring's taps.
The divider's converter, d2sdiv, has one comparator, and a dummy gate on each drain stands in for the
other's sense device, so taps 1 and 3 carry the same load. div4 divides by 4 behind it at 1.2 times
the ring's top at every corner and crossing (1.56 GHz at ff, 105 °C, 1.71 V and low passives), and
from taps swinging 0.72 to 1.45 V at 400 MHz at every crossing (runs/crossings-div4.log). Its duty
is left off centre (45 to 48% at 800 MHz), since div4 toggles on one edge only.

`make converter` holds the ring at the band that the search picks for each grade and runs both
converters with their loads (`SEEDS=10` adds mismatch seeds, `CROSSING=` a crossing). clk_out
follows the taps and div4 divides them by four at every grade, in every seed, at tt, ss and ff and
at the four crossings (runs/converter-CORNER.log and converter-CROSSING.log, schematic converters on
the extracted ring). The sign-off bench `converter` keeps the case of ss, −20 °C, 1.71 V and high
passives at 500 and 400 MHz with seeds 1 to 10, where the earlier converter, with ratioed gates
behind its drains, stopped in 12 of 22 runs (doc/notes/d2s-cold-crossing-stall.md).

| clock converter (d2s) duty error on the ring's taps | tt | ss | ff | ss, −20 °C, 1.71 V | budget |
|---|---|---|---|---|---|
| 800 MHz, no mismatch | −5.3 ps | −3.0 ps | −4.2 ps | −15.5 ps | ±30 ps |
| 400 MHz, no mismatch | −8.2 ps | −5.1 ps | −4.4 ps | −23.6 ps | ±45 ps |
| sigma of seeds 1 to 10, 800 / 400 MHz | 19.6 / 28.4 ps | 27.6 / 37.4 ps | 15.0 / 22.8 ps | 22.9 / 44.1 ps | none, the trim takes it |

The divider's converter is 33 to 47 ps short of half a period at 800 MHz and 46 to 79 ps at
400 MHz at tt, ss and ff. These come from runs/converter-CORNER.log and converter-ss-cold.log at
commit 1ba2252.

clkout moves the falling edge only. A PMOS ramp charges a bank of lvt PMOS loads behind 0.75 µm
switches, and the rising edge runs through a copy of the bank fixed at code 16. The long switches
hide part of each load when the ramp is slow, so the step tracks the corners: 8.83, 8.27 and 7.97 ps
at tt, ss and ff, with 119 to 138 ps of reach either side of code 16. Bits 0 to 2 are 12%, 8% and 3%
heavier than their share, because the light ramp of the low codes hides more of each load, and so
every step between adjacent codes, carries included, lies within 0.60 to 1.20 mean steps at the
three corners (runs/trim-CORNER.log, all 32 codes in one transient, schematic). dutycmp averages
clk_out and its complement, made by an inverter at the load, in two RC sections each, and a
StrongARM latch compares them on refclk. The complement's PMOS is wide enough to keep it high about
one trim step longer than clk_out stays low, so the comparator trips about half a step above 50%
(0.40, 0.66 and 0.38 steps, runs/trip-CORNER.log), and the search keeps the code nearest 50% rather
than the last one below it.

The `corrector` bench runs the logic's trim search inside one mismatch sample. It sweeps the
extracted ring only in the bands that the model's search can read for the grade at the corner, and
sweeps any other band the search asks for on its own (`preset_bands_added`). It records tap 3 and
its output resistance with every tap loaded, and replays the tap as a Fourier series through that
resistance into d2s, clkout with 100 fF and dutycmp. A short run of the same circuit at code 16
gives the averagers' starting levels, as the product holds code 16 before every search, and the
search deck holds code 16 for a further 200 ns. The five decisions, in windows of 6, 17, 15, 12 and
10 reference cycles with the synchroniser's latency, run in one transient at 70 steps a period that
stops before each decision to set the next trial code. Halving that step moves no decision's reading
by more than 0.083% of duty (runs/corrector-grid-tt.log). Every sample prints the CPU time of the
preset, the tap record, the start run and the search. Sign-off runs ten samples at each corner at
800 MHz. The 400 MHz grade runs as `make corrector MHZ=400 SAMPLES=10` (runs/corrector400-CORNER.log),
and `--crossing ss-cold` or `--crossing ff-hot-low` runs the sample at those crossings
(runs/corrector-CROSSING-MHZ.log). Both crossings trim to 48.9 to 50.6% at 800 MHz and to 49.2 to
50.2% at 400 MHz (mean ± 3σ of ten samples). The whole loop was not run at the crossings.

## Calibration logic

The logic in `rtl/` runs on refclk. Once `enable` is written, it releases the dividers, waits 2 µs
for the bias, presets the control voltage for 1 µs and searches the four band bits from the top,
counting fb edges over 32 reference cycles for each. A count above 32 keeps the slower half. Because
a count near 32 can misread at any bit, the result and both its neighbours are then counted over 64
cycles each, and the one nearest 64 is kept. The preset is released and the pump enabled, and lock
is declared after 128 cycles in a row with `inphase` high and every 32-cycle count within one of 32.
The duty trim then runs a 5-bit successive approximation, bit 4 first, with a decision window for
each bit of 6, 17, 15, 12 and 10 cycles. The duty code sits at 16 whenever `locked` is low, so the
first trial (code 16) finds the comparator's averagers settled and needs only the synchroniser's
latency, while each later window covers the averagers' settling to a quarter step after a step of
8, 4, 2 or 1 codes at ss with high resistors and capacitors (the `averager` bench and its row
`duty_window_margin`). `ready` rises when the loop is locked and the trim is done, 61 cycles after
`locked`, and falls with `locked`, so the PHY starts its lanes on a trimmed clock. The duty code is
found once, when lock is declared, and held while the loop stays locked. It is trimmed for the
temperature and supply of that moment, so after the die temperature has moved, write ctrl with
enable and restart to trim again.

Lock is lost on two low `inphase` samples within 16 cycles or a count off by two. That sets `lost`
and restarts the search from the preset. A search that has not locked 875 cycles (35 µs) after its
preset began is retried once, since the cold-start budget already spends 751 cycles from that step, and then `cal_fail` is set and the logic stops with the preset
applied. Writing a new `nsel` restarts the search without setting `lost`. The edge counter and a
reference watchdog run on fb, which can be almost three times faster than refclk during the search.
The count crosses to refclk in Gray code. When refclk stops for four fb cycles, the watchdog drops
`locked`, `ready` and `pump_en` and applies the preset at once, since every refclk flop is frozen, and the
logic searches again when refclk returns. `inphase` and `cmp` pass through two-flop synchronisers.

| pin | direction | width | function |
|---|---|---|---|
| `refclk` | in | 1 | 25 MHz reference from refin |
| `fb` | in | 1 | counter output |
| `rst_n` | in | 1 | asynchronous reset, active low, released on each clock; registers take writes from the third rising edge of refclk after its release, and an earlier write is lost |
| `inphase` | in | 1 | the detector's lock sampler |
| `cmp` | in | 1 | duty comparator, 1 when `clk_out` is above 50% |
| `reg_addr`, `reg_wdata`, `reg_write` | in | 3, 16, 1 | register port, written on refclk's rising edge, from the third after `rst_n` is released |
| `reg_rdata` | out | 16 | the addressed register, combinational |
| `band` | out | 4 | oscillator band, 0 fastest |
| `nsel` | out | 3 | counter code, N = 4·(nsel + 4) |
| `icp` | out | 4 | pump code, Icp = (icp + 1)·Iunit, 20 µA at code 12 |
| `duty` | out | 5 | trim code, a higher code raises the duty cycle |
| `preset`, `pump_en`, `resetb` | out | 1 each | control-voltage preset, pump enable, divider reset (low holds) |
| `locked`, `ready`, `cal_fail` | out | 1 each | copies of the status bits |

| address | register | fields | after reset |
|---|---|---|---|
| 0 | ctrl | [0] enable, [1] restart (written with enable, reads 0), [4:2] nsel (5 to 7 are stored as 4) | 0 |
| 1 | band | [0] override, [4:1] band, used in place of the search | 0 |
| 2 | pump | [0] override, [4:1] code; reads the code applied | code 12 |
| 3 | duty | [0] override, [5:1] code; reads the code applied | code 16 |
| 4 | status | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [3] band_done, [4] duty_done, [8:5] band, [13:9] duty, [14] ready | duty code 16 (0x2000) |

`make flow` takes the logic through the stock OpenROAD-flow-scripts flow on sky130_fd_sc_hd
(`flow/run.sh` and `flow/config.mk`). It times the slow corner against the kit's ss view at 1.60 V
and 100 °C, since there is none at 1.71 V, and the fast corner against ff at 1.95 V and −40 °C, each
with a 5% derate set in the constraints, and then reports each corner with its Liberty loaded alone.
The crossings between refclk and fb are bounded by set_max_delay, since the count crosses in Gray
code and the flags through synchronisers. The flow extracts one set of parasitics, with the
platform's nominal rules, for both corners. The global router's pin-access pass is skipped in a hook
to keep the run near 7 CPU-minutes (`doc/notes/flow-pin-access.md`).

The pump table gives codes 12, 13, 13, 13 and 14 for N = 16, 20, 24, 28 and 32. The ring's Kvco/f
falls from 0.33 to 0.32 per volt between the two ends at tt (runs/fit-tt.log, extracted), and the
table holds the loop's bandwidth at 0.87 and 0.95 MHz there. Every transistor deck drives the table's code.

## Using it

On a fresh machine, `.ci/run` installs the Python packages (`pip install numpy scipy pytest cocotb`,
and `klayout` when `$PYTHON_EXE` has no `klayout.db`) and Icarus Verilog if it is missing, prints the
pending list and runs `make test`. The main commands
are these:

| command | what it does |
|---|---|
| `make test` | draws and checks the ring (`make ring-gds`), runs pytest on the measurement and model code, then `signoff run` on every configuration in `signoff/` |
| `make loop CORNER=tt N=32` | the whole PLL on transistors in ngspice from a preset band and control voltage with a 1 ns phase error; prints lock, static phase error and duty cycle |

Other targets:

| command | what it does |
|---|---|
| `make fit CORNER=ff` | oscillator, pump, filter, detector and divider benches at a corner, the model fitted from them, bandwidth, margin, reachable grades, the reference spur, and at tt the jitter estimate |
| `make ring-gds` | draws the ring, then runs DRC in Magic, LVS in netgen and the extraction (`signoff run signoff/ring.toml --only drc,lvs,pex`), prints each verdict and fails unless all three pass. On a fresh drawing it takes about 11 s |
| `make ring-draw` | only draws the ring with `layout/vco.py` into `build/gds/vco.gds`, as the circuit faults' builds need |
| `make extract` | draws the ring and extracts it with `signoff extract`, into `build/extracted/vco.spice`, which every bench outside signoff then simulates |
| `make drift CORNER=ss` | the bands that the search can return at the preset's own control voltage at one end of the temperature range, held at the other at 1.71 and 1.89 V, and across supply and temperature together, with the ring's supply term |
| `make startup CORNER=ss` | vdda ramped from 0 in 100 µs and in 1 µs with `preset` high, at the corner's process and its crossing's temperature and supply, with the floor current's settling time and the start-up device's final current |
| `make jitter` | the phase noise and jitter estimate at tt from the tt fit's parameters, each source's share, the bias path's devices, and the period and cycle-to-cycle jitter |
| `make model N=16` | the model closed around the logic in Icarus Verilog through a cold start, the band search, lock, an N change and the relock, with each phase's time. `CORNER=ss` takes that corner's loop figures and bands from `tests/cases/`, and `PARAMS=FILE` another parameter file (`python3 -m alsring.model --n 16 --python` runs the Python sequencer instead) |
| `make rtl` | the logic's self-checking cases around the model, printing `cases`, `failures` and `x_outputs` |
| `make model-sweep` | the model over the corners of the gain spread |
| `make settle CORNER=ss` | detector, pump and filter on transistors with the oscillator and dividers fitted at the corner; `CROSSING=ss-cold` (or ff-hot-low, ss-passives-low, ff-passives-high) runs it at a crossing |
| `make cycles CORNER=ss` | ten reference cycles of the whole PLL on transistors from lock |
| `make trim CORNER=tt`, `make dividers CORNER=tt` | the duty trim's step and reach, and every divider code |
| `make converter CORNER=ss` | both converters on the extracted ring's own taps at the band the search picks for each grade, with their duty error, the taps' edges and the runs whose clk_out or div4 does not follow the taps; `SEEDS=10` adds mismatch seeds and `CROSSING=ss-cold` runs at a crossing |
| `make crossings` | each block's shortest bench at the four crossings of the corners, one log a block in `runs/` |
| `make flow` | the logic through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`), printing DRC violations after routing and the worst setup and hold slack at the slow and fast corners |
| `make signoff-record` | copies the last `signoff run` results of both configurations into `runs/signoff-alsring.log` and `runs/signoff-ring.log` |
| `make datasheet` | writes `doc/datasheet.md` from those two logs and the other logs in `runs/` |
| `make pump CORNER=ss` | one block's testbench at a corner, and likewise for refin, pfd, vco, d2s, div4, count, clkout and dutycmp |

The
`fit`, `loop`, `settle`, `cycles`, `drift`, `startup`, `trim`, `converter`, `crossings`, `flow`, `rtl` and `model` commands and the deck runner take
`--log runs/NAME.log`, which writes a log headed by the commit, command and corner. Everything the
run prints goes into it, and the last line is `exit status N`. A log that ends in a failure or a stop
(SIGINT or SIGTERM, status 130 or 143) is replaced by the next run under its name, and the new header
says so. Any other log is never rewritten, and that includes the older logs that end without a status
line. `python3 -m alsring.spice DECK --seed N` runs a deck with mismatch sample N.

The long runs (`loop`, `fit`, `corrector` and `flow`) print their plan first, for example
`plan: bench loop, corner tt, n 32, stop 4.0 us, last recorded run 8.3 CPU-min (runs/loop-tt-n32.log)`,
and then a line at the end of each stage with the wall and CPU time so far.

The model also runs from a parameter file, so another loop can be tried without simulation:
`make model N=32 PARAMS=tests/cases/loop_nominal.toml`. A `fit` run writes such a
file for each grade into its run folder (`params-n16.toml` and so on). Every key but the band table
must be given, because a default would quietly stand in for a measured figure. A missing key, a value
that is not a number or a TOML syntax error stops the run with one line that names the file, and
nothing is written:

```
$ python3 -m alsring.cosim --n 32 --params short.toml
short.toml: missing keys fref, icp, mismatch, leak, r2, c1, c2, r3, c3, kvco, f0, vtune0, overlap, delay, trim_lsb, duty0, cmp_offset, vdd
```

The project needs these tools on the machine. `.ci/run` installs the Python packages and Icarus Verilog, and expects the rest:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| the SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3.11 with numpy, scipy, pytest and cocotb | measurements, model, the logic's bench and tests |
| Icarus Verilog | the logic's simulation under cocotb (Debian's package when `iverilog` is missing) |
| Python with `klayout.db` (`$PYTHON_EXE`, or `pip install klayout`) | drawing the ring |
| Magic and netgen | the ring's DRC, extraction and LVS, run by `signoff` |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD, Yosys and KLayout | the logic's flow |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and `alsring.spice`, which wires them |
| `layout/` | `vco.py`, the script that draws the ring |
| `flow/` | the logic's flow configuration, constraints and script for OpenROAD-flow-scripts |
| `benches/` | ngspice testbenches, one or more a block, run through `python3 -m alsring.spice` |
| `rtl/` | the calibration logic in SystemVerilog, one module a file |
| `alsring/` | the deck runner, the measurements, the loop model, the model's bridge to the logic under cocotb, the jitter estimate, and the `fit`, `loop`, `settle`, `cycles`, `drift`, `startup`, `trim` and `rtl` benches |
| `signoff/` | the sign-off configurations (`alsring.toml` for the whole IP, `ring.toml` for the drawn ring), the specification's locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
| `runs/` | logs of recorded runs that the results above quote |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
