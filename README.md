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

RESULTS_TABLE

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
