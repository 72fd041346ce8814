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
corner, and "logic" from the SystemVerilog in Icarus Verilog with that model closed around it.
Nothing is drawn or extracted yet. Every figure was printed by a run whose log is in `runs/`, headed
by the commit and command it read. The `pfd` and `trim` logs and the model sweep are from commit
f1af0e1, and every other log is from commit 8c13c5c, after the pump table reached the transistor
decks.

| figure | tt | ss | ff | limit | view, run |
|---|---|---|---|---|---|
| whole loop from a 1 ns step, N = 32 | locked, 5.2 ps deviation, clk_out 799.994 MHz | not run | not run | locked, clk_out within 0.1% | schematic, `loop` (runs/loop-tt-n32.log) |
| static phase error, whole loop | −23.0 ps (vtune settled to 0.0025 mV/µs) | not run | not run | ±80 ps | schematic, `loop` |
| model against the whole loop's step response | 6.1% | not run | not run | 20% | model and schematic, `loop` |
| clk_out duty cycle before trim (code 16) | 53.8% | not run | not run | 48 to 52% after trim | schematic, `loop` |
| settling run from a 1 ns step | locked, −15.2 ps | locked, −18.6 ps | locked, −5.2 ps | locked, ±80 ps | schematic with oscillator and dividers fitted, `settle` (runs/settle-CORNER.log) |
| settling run near a window edge | | 22.0 ps (N = 20, band 2 at 0.483 V) | | ±80 ps | same, `settle` |
| model against the settling run | 1.9% | 1.6% | 1.1% | 20% | model and schematic, `settle` |
| slowest band at 0.45 V | 227 MHz | 158 MHz | 334 MHz | 400 MHz or less | schematic, `fit` (runs/fit-CORNER.log) |
| fastest band at 1.20 V | 1146 MHz | 870 MHz | 1485 MHz | 800 MHz or more | schematic, `fit` |
| least overlap of adjacent bands | 45.5% | 39.6% | 47.5% | 10% or more | schematic, `fit` |
| Kvco/f over the bands | 0.33 to 0.39 /V | 0.32 to 0.39 /V | 0.31 to 0.36 /V | 0.30 to 0.45 /V | schematic, `fit` |
| grades reached by the search and the dividers | 5 | 5 | 5 | 5 | model and schematic, `fit` |
| loop bandwidth, N = 16 / 32 | 1.00 / 1.00 MHz | 0.86 / 0.85 MHz | 1.01 / 1.10 MHz | 0.6 to 1.8 MHz | model, `fit` |
| phase margin, N = 16 / 32 | 61.5° / 61.6° | 60.3° / 60.5° | 63.1° / 62.7° | 55° or more | model, `fit` |
| cold start to lock, worst of N = 16 and 32 | 23.8 µs | 23.1 µs | 23.5 µs | 40 µs | logic and model on the corner's bands, `fit` |
| reference spur at 800 MHz | −90.2 dBc | −91.6 dBc | −98.1 dBc | −35 dBc at ss | schematic detector and pump, `fit` |
| pump up/down mismatch, 0.45 to 1.20 V | 1.5% | 1.5% | 2.1% | 5% | schematic, `fit` |
| pump control window (match within 5%) | 0.22 to 1.59 V | 0.24 to 1.50 V | 0.23 to 1.67 V | 0.45 to 1.20 V | schematic, `fit` |
| detector up/down overlap | 274 ps | 376 ps (missed) | 208 ps (missed) | 250 to 350 ps | schematic, `pfd` (runs/pfd-CORNER.log) |
| end of down current minus end of up current | −3.2 ps | 1.3 ps | −3.3 ps | ±5 ps | schematic, `pfd` |
| fb edges in ten cycles from lock / clk_out edges in each fb period | 10 / 32 | 10 / 32 | 10 / 32 | 10 / 32 | schematic, `cycles` (runs/cycles-CORNER.log) |
| correction of a 300 ps lead / lag over ten cycles | 222 / 237 ps | 189 / 240 ps | 225 / 229 ps | 1 ps or more | schematic, `cycles` |
| power at 800 MHz, corrector included | 5.25 mW | 4.05 mW | 6.35 mW | 28 mW at tt | schematic, `cycles` |
| duty trim step / reach either side of code 16 | 5.9 / +88, −93 ps | 6.6 / +99, −106 ps | 5.3 / +81, −85 ps | 7.5 to 9 ps / ±115 to ±140 ps (missed) | schematic, `trim` (runs/trim-CORNER.log) |
| logic cases failed / run, unknown output bits after reset | 0 / 22, 0 | | | 0, at least 6, 0 | logic and model, `rtl` (runs/rtl.log) |

Rows of the specification that are missed or not built yet stand in `signoff/pending` with their
reasons, and CI prints that list. Still to come are the corrector bench and a trim resized for it,
the drift and jitter benches, the drawn ring, the logic's flow and the datasheet.

The whole-transistor `loop` starts in lock from a preset band and control voltage, found by a short
open-loop run that measures the ring and corrects vtune by the frequency error, then moves the
reference by 1 ns at the first compared edge (993 ps there). The loop pulls in within about 0.5 µs
and then settles on the filter's zero. The static error is judged only once vtune moves less than
0.05 mV/µs over the last 1.5 µs of the 4 µs run, and the lock flag also requires clk_out at
N × 25 MHz within 0.1%. The detector and pump alone, fed by the real refin and counter, balance with
fb 1.9 ps late (runs/pfd-offset-tt.log, schematic). Only N = 32 at tt has been run on the whole deck.

Closed around the logic, the model starts cold at N = 16 on the typical bands and locks in 24.2 µs,
then relocks 21.0 µs after N is changed to 32 (runs/model-n16.log, logic and model). The phases of
the cold start are below, against the architecture's budget.

| phase of the cold start, N = 16 | logic and model | budget |
|---|---|---|
| bias wait and preset | 3.2 µs | 3 µs |
| band search | 5.8 µs | 6 µs |
| neighbour check | 8.2 µs | 8.3 µs |
| pull-in | 1.9 µs | 10 µs |
| lock declaration | 5.1 µs | 5.1 µs |
| lock (later of the flag and the phase error within 50 ps) | 24.2 µs | 32.4 µs, limit 40 µs |

Over the four corners of the gain spread (Kvco/f 0.30 and 0.45 per volt, pump current ±5% in four
terms), the model gives 0.65 to 1.35 MHz with 57.6° of margin or more (runs/model-sweep.log,
model).

![phase error and vtune in the loop run](doc/img/lock.png)

![oscillator bands at tt, ss and ff](doc/img/tuning.png)

![sampled open loop at N = 16 and 32, each corner's fitted loop](doc/img/loop_gain.png)

The plots are written by `python3 -m alsring.plots` (`make plots`, which needs matplotlib) from the
run folders of the recorded runs above: the lock plot from the `loop` run, the bands from the `fit`
runs, and the loop gain from the parameter files that the `fit` runs wrote (`params-n32.toml`), each
at the pump table's code.

CPU time of each bench on one thread, from the recorded runs at commit 8c13c5c (six runs sharing
eight cores):

| bench | tt | ss | ff | runs in CI | budget a run |
|---|---|---|---|---|---|
| `fit` | 10.7 min | 10.5 min | 12.0 min | 3, and 3 more for its fault | 6 min |
| `loop` | 34.5 min | | | 1 | 25 min |
| `settle` | 4.8 min | 6.0 min | 5.6 min | 3 | 4 min |
| `cycles` | 10.5 min | 8.5 min | 13.8 min | 3 | 4 min |
| `rtl` | 3.3 min | | | 1, and 1 more for its fault | 3 min |
| `pfd`, `count`, `trim` | about 1.1, 0.25 and 0.3 min a corner (commit f1af0e1) | | | 3 each | |

These runs took about twice the CPU time of the same benches at commit f1af0e1 (`settle`, whose
decks changed only in the pump code, took 2.5 to 3.0 minutes there, `fit` 5.1 to 5.7 and `loop`
20.4 for a 5 µs run), so the machine ran at about half its earlier speed. Both sets are quoted
because neither was timed on an idle machine. The runs over their budget stand in `signoff/pending`.
CI prints the CPU time of every command bench in `signoff run` and its longest run.

## Calibration logic

The logic in `rtl/` runs on refclk. Once `enable` is written, it releases the dividers, waits 2 µs
for the bias, presets the control voltage for 1 µs and searches the four band bits from the top,
counting fb edges over 32 reference cycles for each. A count above 32 keeps the slower half. Because
a count near 32 can misread at any bit, the result and both its neighbours are then counted over 64
cycles each, and the one nearest 64 is kept. The preset is released and the pump enabled, and lock
is declared after 128 cycles in a row with `inphase` high and every 32-cycle count within one of 32.
The duty trim then runs a 5-bit successive approximation with one comparator decision every 16
cycles.

Lock is lost on two low `inphase` samples within 16 cycles or a count off by two. That sets `lost`
and restarts the search from the preset. A search that has not locked 750 cycles (30 µs) after its
preset began is retried once, and then `cal_fail` is set and the logic stops with the preset
applied. Writing a new `nsel` restarts the search without setting `lost`. The edge counter and a
reference watchdog run on fb, which can be almost three times faster than refclk during the search.
The count crosses to refclk in Gray code. When refclk stops for four fb cycles, the watchdog drops
`locked` and `pump_en` and applies the preset at once, since every refclk flop is frozen, and the
logic searches again when refclk returns. `inphase` and `cmp` pass through two-flop synchronisers.

| pin | direction | width | function |
|---|---|---|---|
| `refclk` | in | 1 | 25 MHz reference from refin |
| `fb` | in | 1 | counter output |
| `rst_n` | in | 1 | asynchronous reset, active low, released on each clock |
| `inphase` | in | 1 | the detector's lock sampler |
| `cmp` | in | 1 | duty comparator, 1 when `clk_out` is above 50% |
| `reg_addr`, `reg_wdata`, `reg_write` | in | 3, 16, 1 | register port, written on refclk's rising edge |
| `reg_rdata` | out | 16 | the addressed register, combinational |
| `band` | out | 4 | oscillator band, 0 fastest |
| `nsel` | out | 3 | counter code, N = 4·(nsel + 4) |
| `icp` | out | 4 | pump code, Icp = (icp + 1)·Iunit, 20 µA at code 12 |
| `duty` | out | 5 | trim code, a higher code raises the duty cycle |
| `preset`, `pump_en`, `resetb` | out | 1 each | control-voltage preset, pump enable, divider reset (low holds) |
| `locked`, `cal_fail` | out | 1 each | copies of the status bits |

| address | register | fields | after reset |
|---|---|---|---|
| 0 | ctrl | [0] enable, [1] restart (written with enable, reads 0), [4:2] nsel (5 to 7 are stored as 4) | 0 |
| 1 | band | [0] override, [4:1] band, used in place of the search | 0 |
| 2 | pump | [0] override, [4:1] code; reads the code applied | code 12 |
| 3 | duty | [0] override, [5:1] code; reads the code applied | code 16 |
| 4 | status | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [3] band_done, [4] duty_done, [8:5] band, [13:9] duty | 0 |

The pump table gives codes 12, 13, 13, 13 and 14 for N = 16, 20, 24, 28 and 32. The ring's Kvco/f
falls from 0.39 to 0.34 per volt between the two ends at tt (runs/fit-tt.log, schematic), and the
table holds the loop's bandwidth near 1 MHz at both. Every transistor deck drives the table's code.

## Using it

On a fresh machine, `.ci/run` installs the Python packages (`pip install numpy scipy pytest cocotb`)
and Icarus Verilog if it is missing, prints the pending list and runs `make test`. The main commands
are these:

| command | what it does |
|---|---|
| `make test` | pytest on the measurement and model code, then `signoff run` on every configuration in `signoff/` |
| `make loop CORNER=tt N=32` | the whole PLL on transistors in ngspice from a preset band and control voltage with a 1 ns phase error; prints lock, static phase error and duty cycle |

Other targets:

| command | what it does |
|---|---|
| `make fit CORNER=ff` | oscillator, pump, filter, detector and divider benches at a corner, the model fitted from them, bandwidth, margin, reachable grades and the reference spur |
| `make model N=16` | the model closed around the logic in Icarus Verilog through a cold start, the band search, lock, an N change and the relock, with each phase's time (`python3 -m alsring.model --n 16 --python` runs the Python sequencer instead) |
| `make rtl` | the logic's self-checking cases around the model, printing `cases`, `failures` and `x_outputs` |
| `make model-sweep` | the model over the corners of the gain spread |
| `make settle CORNER=ss` | detector, pump and filter on transistors with the oscillator and dividers fitted at the corner |
| `make cycles CORNER=ss` | ten reference cycles of the whole PLL on transistors from lock |
| `make trim CORNER=tt`, `make dividers CORNER=tt` | the duty trim's step and reach, and every divider code |
| `make pump CORNER=ss` | one block's testbench at a corner, and likewise for refin, pfd, vco, d2s, div4, count, clkout and dutycmp |

`make ring-gds`, `make flow` and `make datasheet` are not built yet and fail with that message. The
`fit`, `loop`, `settle`, `cycles`, `trim`, `rtl` and `model` commands and the deck runner take
`--log runs/NAME.log`, which writes a new log headed by the commit, command and corner, and refuses
to overwrite one. `python3 -m alsring.spice DECK --seed N` runs a deck with
mismatch sample N.

The model also runs from a parameter file, so another loop can be tried without simulation:
`python3 -m alsring.model --n 32 --params tests/cases/loop_nominal.toml`. A `fit` run writes such a
file for each grade into its run folder (`params-n16.toml` and so on).

The project needs these tools on the machine. `.ci/run` installs the Python packages and Icarus Verilog, and expects the rest:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| the SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3.11 with numpy, scipy, pytest and cocotb | measurements, model, the logic's bench and tests |
| Icarus Verilog | the logic's simulation under cocotb (Debian's package when `iverilog` is missing) |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and `alsring.spice`, which wires them |
| `benches/` | ngspice testbenches, one or more a block, run through `python3 -m alsring.spice` |
| `rtl/` | the calibration logic in SystemVerilog, one module a file |
| `alsring/` | the deck runner, the measurements, the loop model, the model's bridge to the logic under cocotb, and the `fit`, `loop`, `settle`, `cycles`, `trim` and `rtl` benches |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
| `runs/` | logs of recorded runs that the results above quote |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
