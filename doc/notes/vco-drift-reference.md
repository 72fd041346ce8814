# vco: the reference's temperature term after the ring's current was doubled

Once the ring's current was doubled for the fastest band, the drift bench at ss missed by 17 mV. A
cold search at N = 28 can keep band 0, and at 105 °C and 1.71 V the ring then needs 0.433 V. At fixed
vtune the ring gained 11.1% from −20 to 105 °C at ss and lost 4.7% at ff, both at 1.71 V. The
reference itself was almost flat over that range, falling 3.0% at ss and 2.1% at ff, so the spread
between the corners is the ring's own and no reference setting removes it. What the reference can do
is move all three corners together, and ff had 70 mV to give.

Before touching the circuit we replayed the recorded band tables of the three drift runs with the
hot tables scaled down and the cold ones up. A 2% shift in the ring's frequency from −20 to 105 °C
put ss at +0.059 V and ff at +0.034 V. A 1% shift left ss short, because the cold search still keeps
band 0 at N = 28. From the fastest and slowest control levels the ring's frequency goes with the
copy current to a power of about 0.56, so the current needed to fall about 3.5% more over the range.

## First attempt, a smaller lvt ratio (kept)

We narrowed the lvt device from 31.5 to 28 um, which takes the ratio from 1.31 to 1.17 and shrinks
the PTAT term, so the threshold difference sets more of the current. The resistor went from 13.5 to
11.75 um to bring the current back to where it was at 42.5 °C, the middle of the range. The
reference now falls 6.5% from −20 to 105 °C at ss and 6.2% at ff.

| reference at 1.71 V, schematic bias | ss | tt | ff |
|---|---|---|---|
| current at 42.5 °C before (uA) | 64.6 | 77.3 | 95.8 |
| current at 42.5 °C after (uA) | 64.4 | 76.7 | 94.3 |
| change from −20 to 105 °C before | −3.0% | −2.6% | −2.1% |
| change from −20 to 105 °C after | −6.5% | −6.4% | −6.2% |

On the oscillator bench, band 0 at ss, 1.71 V and vtune 0.5 V now gains 9.2% from −20 to 105 °C,
against 11.6% before. Band 4 at ff, 1.89 V and vtune 0.6 V loses 5.4%, against 3.5% before.

| drift bench | ss | tt | ff |
|---|---|---|---|
| margin before (V) | −0.017 | +0.130 | +0.070 |
| margin after (V) | +0.031 | +0.118 | +0.067 |
| worst case after | N 28, band 0, cold to hot, 1.71 V, needs 0.481 V | N 20, band 7, hot to cold, 1.89 V, needs 0.568 V | N 32, band 4, hot to cold, 1.89 V, needs 0.517 V |
| ring at fixed vtune before, 1.71 / 1.89 V | +11.1% / +7.8% | −1.9% / −3.3% | −4.7% / −5.4% |
| ring at fixed vtune after, 1.71 / 1.89 V | +8.6% / +5.6% | −3.3% / −5.0% | −6.2% / −7.1% |

Each figure at fixed vtune is still outside the budget that the drift bench prints next to it, as
it was before, but the drift row is judged on the margin. At ss the cold search still keeps band 0 at N = 28,
and it is still the worst case, with 31 mV in hand. Replaying the new tables the same way, a further
shift of 0.5% to 1% would give ss +0.042 to +0.051 V and ff +0.058 to +0.049 V. We have not
simulated that step.

| fit | ss before | ss after | tt after | ff after | limit |
|---|---|---|---|---|---|
| fmin_mhz, slowest band at 0.45 V | 209.5 | 206.1 | 273.1 | 375.6 | 400 or less |
| fmax_mhz, fastest band at 1.20 V | 895.8 | 889.5 | 1091.7 | 1362.7 | 800 or more |
| overlap_pct | 57.5 | 58.7 | 60.7 | 58.4 | 10 or more |
| tail_margin_v | 0.077 | 0.082 | 0.150 | 0.229 | 0.05 or more |
| Kvco/f (per volt) | 0.298 to 0.339 | 0.309 to 0.348 | 0.318 to 0.346 | 0.296 to 0.321 | 0.30 to 0.45 |
| n_reachable | 5 | 5 | 5 | 5 | 5 |

At tt and ff the fit hardly moved, and ff's least Kvco/f was 0.297 per volt before.

The ring bench, band 0 at 1.20 V, gives 878.7 MHz at ss against 885.6 MHz before, 1081.8 MHz at tt
and 1357.1 MHz at ff.

The hot current is lower, so the tail has a little more room at ss and the fastest band gives up
about 6 MHz. The reference's noise reaches tailbias through the floor, and with the new reference it
is a little higher. At tt the jitter estimate puts 16.3 nV/√Hz on tailbias at 1 MHz, against 15.9
nV/√Hz before, and the integrated jitter rises from 24.3 to 24.8 ps, of which the bias path gives
23.9 ps. That row was already missed, mostly through the bias path.

Figures come from `python3 -m alsring.drift --corner C` and `python3 -m alsring.fit --corner C` on
the extraction that `make extract` leaves, from `python3 -m alsring.spice benches/vco.sp --corner C
--vdd V --temp T --param vt=V` for the oscillator bench, and from a DC sweep of the bias devices over
temperature for the reference.
