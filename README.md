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
                        |     +---- count (/4../8) <- div4 (TSPC /4) <- d2s <----+          dutycmp
                        v                                                                       | cmp
                      logic (25 MHz): registers, sequencer, band search, duty trim, lock <------+
```

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire
loads), simulated in ngspice 45 on the PDK's models. The run that made each one is named beside it, and
its log is in `runs/`. Nothing is drawn or extracted yet.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lock from a 1 ns step, N = 32 | locked, 5.4 ps deviation | not run | not run | locked | `loop` (runs/loop-tt-n32.log) |
| static phase error at the pfd | −102.7 ps (missed) | not run | not run | ±80 ps | `loop` |
| clk_out duty cycle before trim (code 16) | 53.6% | not run | not run | 48 to 52% after trim | `loop` |
| loop bench run time, one thread | 38.0 min (missed) | not run | not run | 25 min budget | `loop` |
| slowest band at 0.45 V | 228 MHz | 159 MHz | 336 MHz | 400 MHz or less | `fit` (runs/fit-CORNER.log) |
| fastest band at 1.20 V | 1168 MHz | 884 MHz | 1520 MHz | 800 MHz or more | `fit` |
| least overlap of adjacent bands | 43.7% | 37.5% | 46.3% | 10% or more | `fit` |
| Kvco/f over the bands | 0.33 to 0.39 /V | 0.32 to 0.39 /V | 0.31 to 0.36 /V | 0.30 to 0.45 /V | `fit` |
| pump up/down mismatch, 0.45 to 1.20 V | 1.5% | 1.5% | 2.1% | 5% | `fit` |
| pump leakage at vctrl | 0.002 nA | 0.037 nA | 0.002 nA | 5 nA | `fit` |
| fb edges in ten reference cycles | 10 | 10 | 10 | 10 | `cycles` (runs/cycles-CORNER.log) |
| correction of a 300 ps lead / lag over ten cycles | 267 / 268 ps | 274 / 273 ps | 258 / 262 ps | 1 ps or more | `cycles` |
| power at 800 MHz, corrector included | 5.13 mW | 3.93 mW | 6.21 mW | 28 mW at tt | `cycles` |

Rows of the specification that are not met or not built yet stand in `signoff/pending` with their
reasons, and CI prints that list. The loop model, the logic, the corrector, settle, spur and jitter
benches, the drawn ring and the flow are not built yet.

The reference is placed 1 ns ahead of fb, and the error at the first compared edge is 725 ps because the
pump, enabled at the start, moves vctrl before it. The loop locks from there in about 0.5 µs and then
creeps on the filter's zero for the rest of the run. It settles with fb 103 ps early, which misses the
static phase limit. The detector and pump alone, with vctrl free, balance at about −36 ps
(`benches/pfd_offset.sp`, runs/pfd-offset-tt.log), and the rest of the offset is not traced yet. The run
took 38.0 minutes beside six other simulations, against the 25 minute budget. Only N = 32 has been run
on the whole deck so far.

![phase error and vtune in the loop run](doc/img/lock.png)

![oscillator bands at tt, ss and ff](doc/img/tuning.png)

Both plots are written by `python3 -m alsring.plots` (`make plots`, which needs matplotlib). The bands
come from the `fit` runs above. The lock plot comes from a `make loop CORNER=tt N=32` run made just
before the logged `loop` run, on the same netlist but for the counter's final transistor sizes, and it
printed the same lock, static phase error, duty cycle and power.

## Using it

Two commands set up and check a fresh machine:

| command | what it does |
|---|---|
| `make test` | pytest on the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make loop CORNER=tt N=32` | the whole PLL on transistors in ngspice from a preset band and control voltage with a 1 ns phase error; prints lock, static phase error and duty cycle |

Other targets run one block's testbench at a corner (`make pump CORNER=ss`, and likewise for refin,
pfd, vco, d2s, div4, count, clkout and dutycmp), the block measurements behind the loop model
(`make fit CORNER=ff`) and the ten-cycle transistor run (`make cycles CORNER=ss`). `make model`,
`make ring-gds`, `make flow` and `make datasheet` are not built yet and fail with that message.

The project needs these tools on the machine, none of which it installs itself:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| the SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3.11 with numpy and pytest | measurements and tests (`.ci/run` installs the Python packages) |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and `alsring.spice`, which wires them |
| `benches/` | ngspice testbenches, one or more a block, run through `python3 -m alsring.spice` |
| `alsring/` | the deck runner, the measurements, and the `fit`, `loop` and `cycles` benches |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
| `runs/` | logs of recorded runs that the results above quote |
| `tests/` | pytest cases for the measurement code |
