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

Figures marked "schematic" come from hand-written SPICE with junction areas and estimated wire loads,
simulated in ngspice 45 on the PDK's models. Figures marked "model" come from the sampled z-domain
loop model (`alsring/model.py`), whose parameters `fit` measures on the schematic blocks at the same
corner. Nothing is drawn or extracted yet. Every figure was printed by a run whose log is in `runs/`,
headed by the commit and command it read. The logs quoted here are from commit f1af0e1.

| figure | tt | ss | ff | limit | view, run |
|---|---|---|---|---|---|
| whole loop from a 1 ns step, N = 32 | locked, 1.4 ps deviation, clk_out 799.999 MHz | not run | not run | locked, clk_out within 0.1% | schematic, `loop` (runs/loop-tt-n32.log) |
| static phase error, whole loop | −16.8 ps (vtune settled to 0.0001 mV/µs) | not run | not run | ±80 ps | schematic, `loop` |
| model against the whole loop's step response | 5.9% | not run | not run | 20% | model and schematic, `loop` |
| clk_out duty cycle before trim (code 16) | 53.8% | not run | not run | 48 to 52% after trim | schematic, `loop` |
| settling run from a 1 ns step | locked, −13.1 ps | locked, −15.8 ps | locked, 0.7 ps | locked, ±80 ps | schematic with oscillator and dividers fitted, `settle` (runs/settle-CORNER.log) |
| settling run near a window edge | | 28.2 ps (N = 20, band 2 at 0.483 V) | | ±80 ps | same, `settle` |
| model against the settling run | 1.8% | 1.8% | 1.2% | 20% | model and schematic, `settle` |
| slowest band at 0.45 V | 227 MHz | 158 MHz | 334 MHz | 400 MHz or less | schematic, `fit` (runs/fit-CORNER.log) |
| fastest band at 1.20 V | 1146 MHz | 870 MHz | 1485 MHz | 800 MHz or more | schematic, `fit` |
| least overlap of adjacent bands | 45.5% | 39.6% | 47.5% | 10% or more | schematic, `fit` |
| Kvco/f over the bands | 0.33 to 0.39 /V | 0.32 to 0.39 /V | 0.31 to 0.36 /V | 0.30 to 0.45 /V | schematic, `fit` |
| grades reached by the search and the dividers | 5 | 5 | 5 | 5 | model and schematic, `fit` |
| loop bandwidth, N = 16 / 32 | 1.00 / 0.88 MHz | 0.86 / 0.75 MHz | 1.01 / 0.97 MHz | 0.6 to 1.8 MHz | model, `fit` |
| phase margin, N = 16 / 32 | 61.5° / 62.7° | 60.3° / 61.9° | 63.1° / 63.3° | 55° or more | model, `fit` |
| reference spur at 800 MHz | −89.9 dBc | −90.8 dBc | −98.1 dBc | −35 dBc at ss | schematic detector and pump, `fit` |
| pump up/down mismatch, 0.45 to 1.20 V | 1.5% | 1.5% | 2.1% | 5% | schematic, `fit` |
| pump control window (match within 5%) | 0.22 to 1.59 V | 0.24 to 1.50 V | 0.23 to 1.67 V | 0.45 to 1.20 V | schematic, `fit` |
| detector up/down overlap | 274 ps | 376 ps (missed) | 208 ps (missed) | 250 to 350 ps | schematic, `pfd` (runs/pfd-CORNER.log) |
| end of down current minus end of up current | −3.2 ps | 1.3 ps | −3.3 ps | ±5 ps | schematic, `pfd` |
| fb edges in ten cycles from lock / clk_out edges in each fb period | 10 / 32 | 10 / 32 | 10 / 32 | 10 / 32 | schematic, `cycles` (runs/cycles-CORNER.log) |
| correction of a 300 ps lead / lag over ten cycles | 236 / 267 ps | 197 / 284 ps | 232 / 245 ps | 1 ps or more | schematic, `cycles` |
| power at 800 MHz, corrector included | 5.23 mW | 4.03 mW | 6.32 mW | 28 mW at tt | schematic, `cycles` |
| duty trim step / reach either side of code 16 | 5.9 / +88, −93 ps | 6.6 / +99, −106 ps | 5.3 / +81, −85 ps | 7.5 to 9 ps / ±115 to ±140 ps (missed) | schematic, `trim` (runs/trim-CORNER.log) |

Rows of the specification that are missed or not built yet stand in `signoff/pending` with their
reasons, and CI prints that list. Still to come are the calibration logic and the model closed
around it (and with it the cold start row), the corrector bench and a trim resized for it, the drift
and jitter benches, the drawn ring, the logic's flow and the datasheet.

The whole-transistor `loop` starts in lock from a preset band and control voltage, found by a short
open-loop run that measures the ring and corrects vtune by the frequency error, then moves the
reference by 1 ns at the first compared edge (992 ps there). The loop pulls in within about 0.5 µs
and settles on the filter's zero. The static error is judged only once vtune moves less than
0.05 mV/µs over the last 1.5 µs, and the lock flag also requires clk_out at N × 25 MHz within 0.1%.
The detector and pump alone, fed by the real refin and counter, balance with fb 1.9 ps late
(runs/pfd-offset-tt.log, schematic). The run took 20.4 CPU minutes on one thread. Only N = 32 at tt
has been run on the whole deck.

The model's own cold start through the Python search, at N = 16, locks in 22.9 µs
(runs/model-n16.log, model); the specification's cold start row waits for the logic. Over the four
corners of the gain spread (Kvco/f 0.30 and 0.45 per volt, pump current ±5% in four terms), the
model gives 0.65 to 1.35 MHz with 57.6° of margin or more (runs/model-sweep.log, model).

![phase error and vtune in the loop run](doc/img/lock.png)

![oscillator bands at tt, ss and ff](doc/img/tuning.png)

![sampled open loop at N = 16 and 32, each corner's fitted loop](doc/img/loop_gain.png)

The plots are written by `python3 -m alsring.plots` (`make plots`, which needs matplotlib) from the
run folders of the recorded runs above: the lock plot from the `loop` run, the bands from the `fit`
runs, and the loop gain from the parameter files that the `fit` runs wrote (`params-n32.toml`).

CPU time of each bench on one thread, from the recorded runs (eight runs sharing eight cores):

| bench | tt | ss | ff | runs in CI |
|---|---|---|---|---|
| `fit` | 5.1 min | 5.1 min | 5.7 min | 3, and 3 more for its fault |
| `loop` | 20.4 min | | | 1 |
| `settle` | 2.8 min | 3.0 min | 2.5 min | 3 |
| `cycles` | 4.9 min | 4.6 min | 7.9 min | 3 |
| `pfd`, `count`, `trim` | about 1.1, 0.25 and 0.3 min a corner | | | 3 each |

CI prints the CPU time of the whole `signoff run` and its longest run.

## Using it

Two commands set up and check a fresh machine:

| command | what it does |
|---|---|
| `make test` | pytest on the measurement and model code, then `signoff run` on every configuration in `signoff/` |
| `make loop CORNER=tt N=32` | the whole PLL on transistors in ngspice from a preset band and control voltage with a 1 ns phase error; prints lock, static phase error and duty cycle |

Other targets:

| command | what it does |
|---|---|
| `make fit CORNER=ff` | oscillator, pump, filter, detector and divider benches at a corner, the model fitted from them, bandwidth, margin, reachable grades and the reference spur |
| `make model N=16` | the model through a cold start and a relock with the Python band search, with each phase's time |
| `make model-sweep` | the model over the corners of the gain spread |
| `make settle CORNER=ss` | detector, pump and filter on transistors with the oscillator and dividers fitted at the corner |
| `make cycles CORNER=ss` | ten reference cycles of the whole PLL on transistors from lock |
| `make trim CORNER=tt`, `make dividers CORNER=tt` | the duty trim's step and reach, and every divider code |
| `make pump CORNER=ss` | one block's testbench at a corner, and likewise for refin, pfd, vco, d2s, div4, count, clkout and dutycmp |

`make ring-gds`, `make flow` and `make datasheet` are not built yet and fail with that message. The
`fit`, `loop`, `settle`, `cycles`, `trim` and `model` commands and the deck runner take
`--log runs/NAME.log`, which writes a new log headed by the commit, command and corner, and refuses
to overwrite one. `python3 -m alsring.spice DECK --seed N` runs a deck with
mismatch sample N.

The model also runs from a parameter file, so another loop can be tried without simulation:
`python3 -m alsring.model --n 32 --params tests/cases/loop_nominal.toml`. A `fit` run writes such a
file for each grade into its run folder (`params-n16.toml` and so on).

The project needs these tools on the machine, none of which it installs itself:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| the SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3.11 with numpy, scipy and pytest | measurements, model and tests (`.ci/run` installs the Python packages) |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and `alsring.spice`, which wires them |
| `benches/` | ngspice testbenches, one or more a block, run through `python3 -m alsring.spice` |
| `alsring/` | the deck runner, the measurements, the loop model, and the `fit`, `loop`, `settle`, `cycles` and `trim` benches |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
| `runs/` | logs of recorded runs that the results above quote |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
