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
Icarus Verilog with that model closed around it. The sign-off figures below are those of the whole
`signoff run` at commit 3863d7e, recorded in `runs/signoff-alsring.log` at commit c0658da, which
changed no design file, and every other figure
names its log in `runs/`. The [datasheet](doc/datasheet.md) lists every row at every corner.

| figure | tt | ss | ff | limit | view, run |
|---|---|---|---|---|---|
| slowest band at 0.45 V | 273 MHz | 206 MHz | 376 MHz | 400 MHz or less | extracted, sign-off `fit` |
| fastest band at 1.20 V | 1092 MHz | 889 MHz | 1363 MHz | 800 MHz or more | extracted, sign-off `fit` |
| drift: least distance of a held band's vtune from the window's edge | 0.117 V | 0.030 V | 0.065 V | 0 V or more | extracted, sign-off `drift` |
| loop bandwidth, N = 16 / 32 | 0.879 / 0.955 MHz | 0.843 / 0.901 MHz | 0.883 / 0.975 MHz | 0.6 to 1.8 MHz | model, sign-off `fit` |
| phase margin, N = 16 / 32 | 62.7 / 62.0° | 60.5 / 59.7° | 63.5 / 63.2° | 55° or more | model, sign-off `fit` |
| cold start to lock | 24.1 µs | 24.8 µs | 23.8 µs | 40 µs | logic and model, sign-off `fit` |
| reference spur at 800 MHz | | −91.6 dBc | | −35 dBc | schematic detector and pump with the extracted ring's gain, sign-off `fit` |
| integrated jitter, 10 kHz to 12.5 MHz | 24.8 ps (missed) | | | 15 ps | model estimate, sign-off `fit` |
| settling run from a 1 ns step: static phase error | −0.34 ps | −8.45 ps | −5.24 ps | ±80 ps | schematic with oscillator and dividers fitted on the extracted ring, sign-off `settle` |
| whole loop on transistors, N = 32: static phase error | −14.1 ps | −24.2 ps | −15.0 ps | ±80 ps | extracted, sign-off `loop` at tt, runs/loop-ss-n32.log and runs/loop-ff-n32.log at commit fe00a26 |
| whole loop at N = 16 | locked, −4.5 ps | | | locked | extracted, runs/loop-tt-n16.log at commit fe00a26 |
| power at 800 MHz, corrector included | 9.81 mW | | | 28 mW | extracted, sign-off `cycles` |
| duty cycle after trim, 800 MHz, ten mismatch samples (mean ± 3σ) | 48.9 to 50.1 % | 48.8 to 50.4 % | 49.1 to 50.0 % | 48 to 52% | extracted ring's tap into schematic blocks, sign-off `corrector` |
| duty cycle after trim, 400 MHz, ten mismatch samples (mean ± 3σ) | 49.2 to 50.1 % | 49.3 to 50.3 % | 48.8 to 50.0 % | 48 to 52% at 800 MHz | extracted ring's tap into schematic blocks, runs/corrector400-CORNER.log |
| duty trim step | 8.71 ps | 8.16 ps | 7.86 ps | 7.5 to 9 ps | schematic, sign-off `trim` |
| logic flow: DRC violations, worst setup / hold slack slow, fast | 0, 4.85 / 0.362 ns, 6.77 / 0.123 ns | | | 0, no negative slack | routed logic, sign-off `flow` |
| logic cases failed, unknown outputs after reset | 0, 0 | | | 0, 0 | logic and model, sign-off `rtl` |

Rows of the specification that are missed stand in `signoff/pending` with their reasons, and CI
prints that list. The jitter estimate is the one row of the specification still missed (see
Oscillator below); the detector's overlap budget and some crossings of the corners are also listed.

The whole-transistor `loop` starts in lock from a preset band and control voltage, found by a short
open-loop run that measures the ring and corrects vtune by the frequency error, then moves the
reference by 1 ns at the first compared edge (997 ps there). The loop pulls in within about 0.5 µs
and then settles on the filter's zero. The static error is judged only once vtune moves less than
0.05 mV/µs over the last 1.5 µs of the 4 µs run, and the lock flag also requires clk_out at
N × 25 MHz within 0.1%. The detector and pump alone, fed by the real refin and counter, balance with
fb 1.9 ps late (runs/pfd-offset-tt.log, schematic). The whole deck was also run at ss and ff with
N = 32 and at tt with N = 16, at commit fe00a26, before d2s was re-centred and the reference retuned.
Each locked, with static errors of −24.2, −15.0 and −4.5 ps, model agreement of 13.1, 9.1 and 6.8%,
and 45.4, 79.6 and 45.6 CPU-minutes (runs/loop-ss-n32.log, runs/loop-ff-n32.log,
runs/loop-tt-n16.log, extracted). Their duty cycles before trim (52.3, 53.2 and 55.6%) are those of
the earlier converter.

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
run folders of the recorded runs at commit 84302cb, before the reference was retuned: the lock plot
from the `loop` run, the bands from the `fit` runs, and the loop gain from the parameter files that the `fit` runs wrote (`params-n32.toml`), each
at the pump table's code. `make plots` also draws the phase noise plot from the tt fit's parameters
(`python3 -m alsring.jitter --plot`) and the layout plot (`layout/vco.py --png`).

CPU time of each bench on one thread, as the benches printed it in the whole `signoff run` at
commit 3863d7e on eight cores (the bench logs under `build/signoff/alsring/spec/` of that run,
which are not kept; `runs/signoff-alsring.log` records its figures):

| bench | tt | ss | ff | runs in CI | budget a run |
|---|---|---|---|---|---|
| `fit` | 15.7 min (with the jitter estimate) | 10.6 min | 12.7 min | 3, and 3 more for its fault | 6 min |
| `drift` | 15.4 min | 11.9 min | 14.6 min | 3 | none given |
| `loop` | 54.1 min | | | 1 | 25 min |
| `settle` | 7.4 min | 8.3 min | 8.4 min | 3 | 4 min |
| `cycles` | 18.0 min | 15.7 min | 20.3 min | 3 | 4 min |
| `corrector` | 6.9 to 8.8 min a sample | 8.0 to 9.1 min | 9.6 to 11.0 min | 30 | 2 min a sample |
| `flow` | 9.5 min | | | 1 | 10 min |
| `rtl` | 3.3 min | | | 1, and 1 more for its fault | 3 min |

The whole run comes to well over the 180 CPU-minutes that a two-core CI allows, and the corrector's
thirty samples are the largest part. Every sample repeats the band preset, about 3 of its minutes.
The runs over their budget stand in `signoff/pending` (`bench_runtime`).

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
start phases, holds it, and finds the vtune that the grade needs at the other. The ring itself speeds
up with temperature at ss and slows down at ff, so the reference's current is set to fall by about
6% from −20 to 105 °C, which moves every corner the same way and trades ff's margin for ss's. The
reference's lvt device is 28 µm wide over an 11.75 µm res_high_po
(`doc/notes/vco-drift-reference.md`). The worst case is N = 28 at ss, where a cold search keeps
band 0 and the hot ring needs 0.480 V at 1.71 V, 30 mV inside the window (sign-off, extracted).

The jitter estimate (`alsring/jitter.py`) takes the ring's impulse sensitivity from small charge kicks
on a tap and on a tail in one transient of the extracted ring, the device noise from `.noise` at 16 bias points across
the cycle, the bias path from `.noise` at tailbias, and R2, R3, the pump and refin, each shaped by the
model's loop. It is an estimate from sensitivities and device noise, not a transient's jitter. At tt
it gave 24.3 ps at commit 84302cb, of which the bias path gave 23.5 ps and the ring itself 6.0 ps
(runs/fit-tt.log), and 24.8 ps after the reference was retuned for drift (sign-off, model
estimate on the extracted ring). The bias path still has about 16 nV/√Hz on tailbias at 1 MHz,
mostly flicker from the reference and the replica tail, where the budget needs about 3
(`doc/notes/vco-bias-noise.md`).

![phase noise at 800 MHz by source, tt, model estimate](doc/img/phase_noise.png)

## Output and duty corrector

Two converters sit on taps 3 and 1 of the ring, with dummy input stages on taps 0 and 2. The ring's
tap is far from symmetric (at 800 MHz and tt it rises in 412 ps and falls in 142 ps, 20 to 80%), so
d2s was centred on the extracted ring's own taps rather than on a pulse source. Its pull-down gates
now trip near the middle of the drain swing, and `make converter` gives its duty error at the bands
the search picks for 800 and 400 MHz.

| converter duty error on the ring's taps | tt | ss | ff | budget |
|---|---|---|---|---|
| clock converter, 800 MHz | −2.3 ps | −3.4 ps | −0.4 ps | ±30 ps |
| clock converter, 400 MHz | 2.2 ps | 2.2 ps | −7.8 ps | ±45 ps |
| divider converter, 800 / 400 MHz | 15.1 / 19.0 ps | 13.5 / 20.9 ps | 16.4 / 12.9 ps | |

These come from runs/converter-CORNER.log (schematic converters on the extracted ring).

clkout moves the falling edge only. A PMOS ramp charges a bank of lvt PMOS loads behind 0.75 µm
switches, and the rising edge runs through a copy of the bank fixed at code 16. The long switches
hide part of each load when the ramp is slow, so the step tracks the corners: 8.71, 8.16 and 7.86 ps
at tt, ss and ff, with 120 to 137 ps of reach either side of code 16 (runs/trim-CORNER.log,
schematic). dutycmp averages clk_out and its complement, made by an inverter at the load, in two RC
sections each, and a StrongARM latch compares them on refclk.

The `corrector` bench runs the logic's trim search inside one mismatch sample. It runs the
extracted ring at the grade's band with every tap loaded, records tap 3 and its output resistance,
and replays the tap as a Fourier series through that resistance into d2s, clkout with 100 fF and
dutycmp, with the averagers started at VDD/2. The five decisions, one every 16 reference cycles with
the synchroniser's two-cycle latency, run in one transient that stops before each decision to set
the next trial code. The search keeps the largest code that still reads below 50%, so the result
lands up to one step low. Sign-off runs ten samples at each corner at 800 MHz. The 400 MHz grade
runs as `make corrector MHZ=400 SAMPLES=10` (runs/corrector400-CORNER.log), where mean ± 3σ of
ten samples spans 49.2 to 50.1% at tt, 49.3 to 50.3% at ss and 48.8 to 50.0% at ff.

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
