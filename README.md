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

The oscillator is drawn (`layout/vco.py`), and every bench that runs it simulates the ring as Magic
extracts it, with its wiring capacitance. Figures marked "extracted" come from such benches, in which
the other blocks are hand-written SPICE with junction areas and estimated wire loads, simulated in
ngspice 45 on the PDK's models. Figures marked "schematic" come from benches without the ring.
Figures marked "model" come from the sampled z-domain loop model (`alsring/model.py`), whose
parameters `fit` measures on the blocks at the same corner, and "logic" from the SystemVerilog in
Icarus Verilog with that model closed around it. Every figure was printed by a run whose log is in
`runs/`, headed by the commit and command it read. The `pfd` and `trim` logs and the model sweep are
from commit f1af0e1, `rtl` and `model-n16` from commit 8c13c5c, and every other log from commit
84302cb, the first with the drawn ring.

| figure | tt | ss | ff | limit | view, run |
|---|---|---|---|---|---|
| whole loop from a 1 ns step, N = 32 | locked, 7.6 ps deviation, clk_out 799.994 MHz | not run | not run | locked, clk_out within 0.1% | extracted, `loop` (runs/loop-tt-n32.log) |
| static phase error, whole loop | −5.8 ps (vtune settled to 0.0275 mV/µs) | not run | not run | ±80 ps | extracted, `loop` |
| model against the whole loop's step response | 6.1% | not run | not run | 20% | model and extracted, `loop` |
| clk_out duty cycle before trim (code 16) | 53.1% | not run | not run | 48 to 52% after trim | extracted, `loop` |
| settling run from a 1 ns step | locked, 0.4 ps | locked, −3.4 ps | locked, −5.4 ps | locked, ±80 ps | schematic with oscillator and dividers fitted on the extracted ring, `settle` (runs/settle-CORNER.log) |
| settling run near a window edge | | 21.9 ps (N = 20, band 4 at 0.478 V) | | ±80 ps | same, `settle` |
| model against the settling run | 1.2% | 1.5% | 1.1% | 20% | model and schematic, `settle` |
| slowest band at 0.45 V | 275 MHz | 209 MHz | 375 MHz | 400 MHz or less | extracted, `fit` (runs/fit-CORNER.log) |
| fastest band at 1.20 V | 1096 MHz | 896 MHz | 1362 MHz | 800 MHz or more | extracted, `fit` |
| least overlap of adjacent bands | 60.2% | 57.5% | 58.5% | 10% or more | extracted, `fit` |
| Kvco/f over the bands | 0.32 to 0.34 /V | 0.30 to 0.34 /V | 0.30 to 0.32 /V | 0.30 to 0.45 /V | extracted, `fit` |
| grades reached by the search and the dividers | 5 | 5 | 5 | 5 | model and extracted, `fit` |
| loop bandwidth, N = 16 / 32 | 0.87 / 0.95 MHz | 0.83 / 0.89 MHz | 0.89 / 0.98 MHz | 0.6 to 1.8 MHz | model, `fit` |
| phase margin, N = 16 / 32 | 62.7° / 62.1° | 60.8° / 59.8° | 63.4° / 63.2° | 55° or more | model, `fit` |
| cold start to lock, worst of N = 16 and 32 | 23.8 µs | 24.2 µs | 22.7 µs | 40 µs | logic and model on the corner's bands, `fit` |
| reference spur at 800 MHz | −99.2 dBc | −92.0 dBc | −97.7 dBc | −35 dBc at ss | schematic detector and pump with the extracted ring's gain, `fit` |
| least tail voltage over Vdsat, band 0 at 1.20 V | 148 mV | 77 mV | 229 mV | 50 mV or more | extracted, `fit` |
| fastest band at 1.20 V with the converters' loads | 1085 MHz | 886 MHz | 1356 MHz | 800 MHz or more | extracted, `ring` (runs/ring-CORNER.log) |
| drift: least distance of a held band's vtune from the window's edge | +0.130 V | −0.017 V (missed) | +0.070 V | 0 V or more | extracted, `drift` (runs/drift-CORNER.log) |
| ring drift at fixed vtune, −20 to 105 °C, 1.71 / 1.89 V | −1.9% / −3.3% | +11.1% / +7.8% | −4.7% / −5.4% | within 0.375·Kvco/f − 6.6% | extracted, `drift` |
| band 0 at 1.20 V / band 15 at 0.45 V over temperature and supply | 1060 MHz or more / 279 MHz or less | 847 / 212 | 1283 / 375 | 800 or more / 400 or less | extracted, `drift` |
| integrated jitter, 10 kHz to 12.5 MHz at 800 MHz | 24.3 ps (missed), 23.5 ps of it from the bias path | | | 15 ps (stretch 12 ps) | model estimate from the extracted ring's impulse sensitivity and device noise, `fit` |
| pump up/down mismatch, 0.45 to 1.20 V | 1.5% | 1.5% | 2.1% | 5% | schematic, `fit` |
| pump control window (match within 5%) | 0.22 to 1.59 V | 0.24 to 1.50 V | 0.23 to 1.67 V | 0.45 to 1.20 V | schematic, `fit` |
| detector up/down overlap | 274 ps | 376 ps (missed) | 208 ps (missed) | 250 to 350 ps | schematic, `pfd` (runs/pfd-CORNER.log) |
| end of down current minus end of up current | −3.2 ps | 1.3 ps | −3.3 ps | ±5 ps | schematic, `pfd` |
| fb edges in ten cycles from lock / clk_out edges in each fb period | 10 / 32 | 10 / 32 | 10 / 32 | 10 / 32 | extracted, `cycles` (runs/cycles-CORNER.log) |
| correction of a 300 ps lead / lag over ten cycles | 248 / 237 ps | 179 / 236 ps | 234 / 240 ps | 1 ps or more | extracted, `cycles` |
| power at 800 MHz, corrector included | 9.61 mW | 8.23 mW | 12.42 mW | 28 mW at tt | extracted, `cycles` |
| duty trim step / reach either side of code 16 | 5.9 / +88, −93 ps | 6.6 / +99, −106 ps | 5.3 / +81, −85 ps | 7.5 to 9 ps / ±115 to ±140 ps (missed) | schematic, `trim` (runs/trim-CORNER.log) |
| logic cases failed / run, unknown output bits after reset | 0 / 22, 0 | | | 0, at least 6, 0 | logic and model, `rtl` (runs/rtl.log) |

Rows of the specification that are missed or not built yet stand in `signoff/pending` with their
reasons, and CI prints that list. Drift at ss and the jitter estimate are missed (see Oscillator
below). Still to come are the corrector bench and a trim resized for it, the logic's flow and the
datasheet.

The whole-transistor `loop` starts in lock from a preset band and control voltage, found by a short
open-loop run that measures the ring and corrects vtune by the frequency error, then moves the
reference by 1 ns at the first compared edge (997 ps there). The loop pulls in within about 0.5 µs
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
at the pump table's code. `make plots` also draws the phase noise plot from the tt fit's parameters
(`python3 -m alsring.jitter --plot`) and the layout plot (`layout/vco.py --png`).

CPU time of each bench on one thread, from the recorded runs at commit 84302cb. They ran together
with a whole `signoff run` on the same eight cores, at a load of about 15, so every figure is
inflated, by about half judging from the earlier runs:

| bench | tt | ss | ff | runs in CI | budget a run |
|---|---|---|---|---|---|
| `fit` | 15.9 min (with the jitter estimate) | 10.3 min | 12.4 min | 3, and 3 more for its fault | 6 min |
| `drift` | 15.8 min | 13.5 min | 16.3 min | 3 | none given |
| `loop` | 43.2 min | | | 1 | 25 min |
| `settle` | 6.2 min | 6.8 min | 6.9 min | 3 | 4 min |
| `cycles` | 13.5 min | 12.7 min | 18.6 min | 3 | 4 min |
| `rtl` | 3.3 min (commit 8c13c5c) | | | 1, and 1 more for its fault | 3 min |
| `pfd`, `count`, `trim` | about 1.1, 0.25 and 0.3 min a corner (commit f1af0e1) | | | 3 each | |

The runs over their budget stand in `signoff/pending`. CI prints the CPU time of every command bench
in `signoff run` and its longest run.

## Oscillator

The ring has four differential stages, each an lvt input pair (16/0.3 µm) over a 224/1 µm tail, with
diode and cross-coupled lvt PMOS loads (25.2 and 10.08 µm) and a 4-bit bank of 29 fF MIM units on
every output. Its current comes from a reference that does not follow the supply. An lvt NMOS and a
standard one set their threshold difference, plus a PTAT term, across a res_high_po, and a start-up
device pulls the reference out of its zero state. A mirror sinks 4.5 times that current from a load
copy as the floor, and an lvt follower over a 2.3 kΩ res_high_po adds the tuning current from vtune.
An amplifier (a 60/1 µm PMOS pair over a 40/4 µm mirror) holds a replica half-stage at the copy's
level by driving the four tail gates, whose capacitance is the filter on tailbias and the bias loop's
dominant pole. Every bias device except the replica's input is 1 µm long or more.

The ring is drawn by `layout/vco.py`, one klayout.db script that places the four stages in columns
with their band banks above and below and the bias beside them, and labels the ports on metal. The
cell is 182 × 174 µm. `signoff run signoff/ring.toml` checks it in Magic (DRC and extraction), in
KLayout's DRC deck and in netgen (LVS), and runs the `ring` bench on the extraction. A planted fault
(`tests/faults/ring_tail_gate.patch`) leaves stage 2's tail gate off the tail-bias line, and LVS
catches it. Magic puts 25 to 31 fF of wiring capacitance on each tap (build/extracted/vco.spice at
commit 84302cb). A first drawing of the earlier ring made only 768 MHz at ss, so the ring's
current was doubled with narrower loads than a plain scaling would give
(`doc/notes/vco-band-reach.md`).

![the drawn ring](doc/img/layout.png)

The drift bench sets the supply to 1.71 and 1.89 V and the temperature to −20 and 105 °C itself.
It takes every band that the search can return for every grade at one temperature, over the counts'
start phases, holds it, and finds the vtune that the grade needs at the other. At tt and ff every
held band stays inside the window, but at ss a cold search can keep band 0 for N = 28, and the ring
then needs 0.433 V hot. The reference's temperature term was set for the ring before its current was
doubled, and at ss the ring at fixed vtune now gains 11.1% from −20 to 105 °C.

The jitter estimate (`alsring/jitter.py`) takes the ring's impulse sensitivity from small charge kicks
on a tap and on a tail in one transient of the extracted ring, the device noise from `.noise` at 16 bias points across
the cycle, the bias path from `.noise` at tailbias, and R2, R3, the pump and refin, each shaped by the
model's loop. It is an estimate from sensitivities and device noise, not a transient's jitter. At tt
it gives 24.3 ps, of which the bias path gives 23.5 ps and the ring itself 6.0 ps (runs/fit-tt.log).
The bias path still has 15.9 nV/√Hz on tailbias at 1 MHz, mostly flicker from the reference and the
replica tail, where the budget needs about 3 (`doc/notes/vco-bias-noise.md`).

![phase noise at 800 MHz by source, tt, model estimate](doc/img/phase_noise.png)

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
falls from 0.33 to 0.32 per volt between the two ends at tt (runs/fit-tt.log, extracted), and the
table holds the loop's bandwidth at 0.87 and 0.95 MHz there. Every transistor deck drives the table's code.

## Using it

On a fresh machine, `.ci/run` installs the Python packages (`pip install numpy scipy pytest cocotb`,
and `klayout` when `$PYTHON_EXE` has no `klayout.db`) and Icarus Verilog if it is missing, prints the
pending list and runs `make test`. The main commands
are these:

| command | what it does |
|---|---|
| `make test` | draws the ring (`make ring-gds`), runs pytest on the measurement and model code, then `signoff run` on every configuration in `signoff/` |
| `make loop CORNER=tt N=32` | the whole PLL on transistors in ngspice from a preset band and control voltage with a 1 ns phase error; prints lock, static phase error and duty cycle |

Other targets:

| command | what it does |
|---|---|
| `make fit CORNER=ff` | oscillator, pump, filter, detector and divider benches at a corner, the model fitted from them, bandwidth, margin, reachable grades, the reference spur, and at tt the jitter estimate |
| `make ring-gds` | draws the ring with `layout/vco.py` into `build/gds/vco.gds` |
| `make extract` | draws the ring and extracts it with `signoff extract`, into `build/extracted/vco.spice`, which every bench outside signoff then simulates |
| `make drift CORNER=ss` | the bands that the search can return at one end of the temperature range, held at the other, at 1.71 and 1.89 V |
| `make jitter` | the phase noise and jitter estimate at tt from the tt fit's parameters |
| `make model N=16` | the model closed around the logic in Icarus Verilog through a cold start, the band search, lock, an N change and the relock, with each phase's time (`python3 -m alsring.model --n 16 --python` runs the Python sequencer instead) |
| `make rtl` | the logic's self-checking cases around the model, printing `cases`, `failures` and `x_outputs` |
| `make model-sweep` | the model over the corners of the gain spread |
| `make settle CORNER=ss` | detector, pump and filter on transistors with the oscillator and dividers fitted at the corner |
| `make cycles CORNER=ss` | ten reference cycles of the whole PLL on transistors from lock |
| `make trim CORNER=tt`, `make dividers CORNER=tt` | the duty trim's step and reach, and every divider code |
| `make converter CORNER=ss` | both converters on the extracted ring's own taps at the bands the search picks for 800 and 400 MHz, with their duty error and the taps' edges |
| `make crossings` | each block's shortest bench at the four crossings of the corners, one log a block in `runs/` |
| `make flow` | the logic through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/run.sh`), printing DRC violations after routing and the worst setup and hold slack at the slow and fast corners |
| `make signoff-record` | copies the last `signoff run` results of both configurations into `runs/signoff-alsring.log` and `runs/signoff-ring.log` |
| `make datasheet` | writes `doc/datasheet.md` from those two logs and the other logs in `runs/` |
| `make pump CORNER=ss` | one block's testbench at a corner, and likewise for refin, pfd, vco, d2s, div4, count, clkout and dutycmp |

The
`fit`, `loop`, `settle`, `cycles`, `trim`, `converter`, `crossings`, `flow`, `rtl` and `model` commands and the deck runner take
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
| `alsring/` | the deck runner, the measurements, the loop model, the model's bridge to the logic under cocotb, the jitter estimate, and the `fit`, `loop`, `settle`, `cycles`, `drift`, `trim` and `rtl` benches |
| `signoff/` | the sign-off configurations (`alsring.toml` for the whole IP, `ring.toml` for the drawn ring), the specification's locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
| `runs/` | logs of recorded runs that the results above quote |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
