"""Duty trim benches: every code of clkout's trim, dutycmp's trip point and its averagers' settling."""

import sys
import time

from alsring import record, spice
from alsring.model import DUTY_WINDOWS

CODES = (0, 16, 31)
ALL_CODES = tuple(range(32))
FIN = 800e6

# cycles a code is held; the duty is read in the last one
HOLD = 3
# cycles before code 0 is read, for the ramps and loads to settle
LEAD = 4
# code edges fall in the middle of the input's high phase, while both ramps are cleared
CODE_EDGE = 100e-12



def high_time(duty_pct, fin=FIN):
    """High time in ps of a clock at fin with the given duty cycle."""
    if not 0 < duty_pct < 100:
        raise ValueError(f"duty cycle {duty_pct} % is not a clock")
    return duty_pct / 100 / fin * 1e12


def trim_figures(high):
    """high[code] in ps for codes 0, 16 and 31: mean step and the reach either side of 16."""
    missing = [code for code in CODES if code not in high]
    if missing:
        raise ValueError(f"trim needs codes {CODES}, missing {missing}")
    up = high[31] - high[16]
    down = high[16] - high[0]
    if up <= 0 or down <= 0:
        raise ValueError("a higher duty code must raise the duty cycle")
    return {"lsb_ps": (high[31] - high[0]) / 31, "range_up_ps": up, "range_down_ps": down}


def step_figures(high):
    """high[code] in ps for all 32 codes: the largest and smallest step between adjacent codes.

    Steps are in LSB, the mean step from code 0 to 31, and each is named by its upper code
    (the carry into bit 4 is the step at code 16).
    """
    missing = [code for code in ALL_CODES if code not in high]
    if missing:
        raise ValueError(f"trim steps need all 32 codes, missing {missing}")
    lsb = (high[31] - high[0]) / 31
    if lsb <= 0:
        raise ValueError("a higher duty code must raise the duty cycle")
    steps = {code: (high[code] - high[code - 1]) / lsb for code in ALL_CODES[1:]}
    falling = [code for code, step in steps.items() if step <= 0]
    if falling:
        raise ValueError(f"the duty does not rise at codes {falling}")
    largest = max(steps, key=steps.get)
    smallest = min(steps, key=steps.get)
    return {"step_max_lsb": steps[largest], "step_max_code": largest,
            "step_min_lsb": steps[smallest], "step_min_code": smallest}


def code_sources(period):
    """PWL sources for the five code inputs (inverted, as the kit inverters restore them)."""
    lines = []
    for bit in range(4, -1, -1):
        points = []
        for code in ALL_CODES:
            level = "0" if (code >> bit) & 1 else "{vdd}"
            start = (LEAD - HOLD + code * HOLD + 0.5) * period
            if code == 0:
                points.append(f"0 {level}")
            else:
                points.append(f"{start:.6g} {previous}")
                points.append(f"{start + CODE_EDGE:.6g} {level}")
            previous = level
        lines.append(f"vb{bit} b{bit} 0 pwl({' '.join(points)})")
    return lines


def measures(period):
    """Control lines: the clk_out crossings after the input's rise in the last held cycle of each code.

    A failed meas keeps its old value, so each is cleared first and a duty is printed only
    when all three crossings were found.
    """
    lines = [".control", "run", "let half = v(vdda)[0]/2"]
    for code in ALL_CODES:
        start = (LEAD + code * HOLD - 0.75) * period
        lines += [
            "let up = -1", "let down = -1", "let next = -1",
            f"meas tran up when v(clk_out)=$&half rise=1 td={start:.6g}",
            "meas tran down when v(clk_out)=$&half fall=1 td=$&up",
            "meas tran next when v(clk_out)=$&half rise=1 td=$&down",
            "if (up > 0) & (down > up) & (next > down)",
            "  let duty = 100*(down - up)/(next - up)",
            f'  echo "duty_code{code}_pct = $&duty"',
            "end",
        ]
    return lines + [".endc"]


def deck(fin=FIN, max_step=3e-12):
    """The trim bench with its code sources, run and measures."""
    period = 1 / fin
    body = (spice.ROOT / "benches" / "trim.sp").read_text().rstrip("\n")
    if not body.endswith(".end"):
        raise ValueError("benches/trim.sp must end with .end")
    stop = (LEAD + len(ALL_CODES) * HOLD + 1.2) * period
    # a 3 ps step limit keeps every step within 0.2 ps of a 1.5 ps run at a third of the cost
    extra = (code_sources(period)
             + [f".tran 0.5p {stop:.6g} 0 {max_step:.3g}"]
             + measures(period))
    return body[:-len(".end")] + "\n".join(extra) + "\n.end\n"


# trip bench: the nominal LSB at 800 MHz, the sweep rate of clk_out's duty and its reach
TRIP_LSB_PS = 8.25
SWEEP_PCT_PER_US = 2.0
SWEEP_REACH_PCT = 0.45
REFERENCE_PERIOD = 40e-9
REFERENCE_FIRST_RISE = 20e-9


def level_at(time_s, low, high, plateau, ramp):
    """The swept duty level of the trip bench at a time, as its PWL source gives it."""
    if time_s <= plateau:
        return low
    if time_s <= plateau + ramp:
        return low + (high - low) * (time_s - plateau) / ramp
    return high - (high - low) * min(1.0, (time_s - plateau - ramp) / ramp)


def decision_time(flip_s):
    """The comparator clock's rising edge that made the decision seen at flip_s."""
    cycles = (flip_s - REFERENCE_FIRST_RISE) // REFERENCE_PERIOD
    if cycles < 0:
        raise ValueError(f"cmp moved at {flip_s * 1e9:.1f} ns, before the first decision")
    return REFERENCE_FIRST_RISE + cycles * REFERENCE_PERIOD


def trip_figures(up_pct, down_pct, fin=FIN, lsb_ps=TRIP_LSB_PS):
    """Trip point from the flips on the rising and the falling sweep, whose lags cancel."""
    if not up_pct > down_pct:
        raise ValueError(f"rising flip at {up_pct:.3f} % is not above falling flip at {down_pct:.3f} %")
    trip = (up_pct + down_pct) / 2
    lsb_pct = 100 * lsb_ps * 1e-12 * fin
    return {"trip_pct": trip, "trip_offset_lsb": (trip - 50) / lsb_pct,
            "sweep_lag_pct": (up_pct - down_pct) / 2}


def trip_main(args):
    workdir = spice.bench_folder(args.dir, f"trip-{args.corner}")
    body = (spice.ROOT / "benches" / "dutycmp_trip.sp").read_text()
    began = time.monotonic()

    with record.log(args.log, args.corner, "schematic"):
        # short run at a steady 50 % for clkout's duty offset and the complement's skew
        steady = {"low": 0.5, "high": 0.5, "tplat": "25n", "tramp": 0}
        figures, _ = spice.run(body, args.corner, [], workdir / "steady", steady, name="steady")
        needed = ("plateau_duty_pct", "duty_offset_pct", "mean_clk_v", "mean_clkb_v")
        if any(name not in figures for name in needed):
            print("trip bench: the steady run gave no duty or averages", file=sys.stderr)
            return 1
        vdd = spice.CORNERS[args.corner][1]
        duty = figures["plateau_duty_pct"] / 100
        offset = figures["duty_offset_pct"] / 100
        skew = (2 * duty - 1) - (figures["mean_clk_v"] - figures["mean_clkb_v"]) / vdd
        balance = 0.5 + skew / 2
        print(f"steady_duty_pct = {100 * duty:.3f}")
        print(f"complement_skew_ps = {skew / FIN * 1e12:.2f}")
        print(f"balance_pct = {100 * balance:.3f}")

        # sweep clk_out's duty through the balance point and back
        reach = SWEEP_REACH_PCT / 100
        ramp = 2 * reach / (SWEEP_PCT_PER_US * 1e4)
        low, high = balance - reach - offset, balance + reach - offset
        plateau = 60e-9
        start = low + offset
        params = {"low": f"{low:.6f}", "high": f"{high:.6f}", "tplat": f"{plateau:.4g}",
                  "tramp": f"{ramp:.4g}",
                  "icp": f"{figures['mean_clk_v'] + (start - duty) * vdd:.5f}",
                  "icn": f"{figures['mean_clkb_v'] - (start - duty) * vdd:.5f}"}
        figures, _ = spice.run(body, args.corner, [], workdir / "sweep", params, name="sweep")
        flips = [figures.get("flip_up_s", -1), figures.get("flip_down_s", -1)]
        if min(flips) <= 0:
            print(f"trip bench: cmp did not flip both ways within {100 * (low + offset):.3f} "
                  f"to {100 * (high + offset):.3f} %", file=sys.stderr)
            return 1
        up, down = (100 * (level_at(decision_time(t), low, high, plateau, ramp) + offset)
                    for t in flips)
        print(f"flip_up_pct = {up:.3f}")
        print(f"flip_down_pct = {down:.3f}")
        for key, value in trip_figures(up, down).items():
            print(f"{key} = {value:.3f}")
        record.print_times(began)
    return 0


# averager settling
# The search takes its decision from the comparator 3 reference cycles before a window ends.
READ_BEFORE_END = 3
# Bit 4's trial is code 16, which the logic holds before every search, so it makes no step.
TRIAL_STEPS = {4: 0, 3: 8, 2: 4, 1: 2, 0: 1}
# The bench steps by 16 LSB, twice the largest trial step, and scales the error to each trial's
# step, since the averagers are linear. The large step keeps a quarter LSB well above the run's
# numerical error.
SETTLE_STEPS = 16


def settle_errors(response, steps):
    """Error in LSB n reference cycles after a step of `steps` LSB, for every n of the run.

    response[n] is the averaged difference's change n cycles after a step, and the last
    entry is taken as settled.
    """
    final = response[-1]
    if abs(final) <= 0:
        raise ValueError("the averaged difference did not move")
    return [abs(steps * (1 - value / final)) for value in response]


# the run's last cycles, whose drift must stay within a tenth of the quarter LSB
SETTLED_TAIL = 8


def settle_cycles(response, trial_steps=TRIAL_STEPS, within=0.25):
    """Cycles after each trial's code step until the averaged difference stays within a quarter LSB."""
    largest = max(trial_steps.values())
    if len(response) <= SETTLED_TAIL or settle_errors(response, largest)[-1 - SETTLED_TAIL] >= within / 10:
        raise ValueError(f"the run ends before the averagers settle: its last {SETTLED_TAIL} cycles "
                         f"still move by a tenth of a quarter LSB of the {largest}-LSB step")
    cycles = {}
    for bit, steps in trial_steps.items():
        if steps == 0:
            cycles[bit] = 0
            continue
        error = settle_errors(response, steps)
        late = [n for n, value in enumerate(error) if value >= within]
        # the last entry is settled by definition, so the one before it must be too
        if late and late[-1] >= len(error) - 2:
            raise ValueError(f"bit {bit} did not settle within the run")
        cycles[bit] = late[-1] + 1 if late else 0
    return cycles


def window_margins(cycles, windows=DUTY_WINDOWS, latency=READ_BEFORE_END):
    """Cycles to spare for each bit: its window, less the latency and the cycles it needs to settle."""
    if len(windows) != 5:
        raise ValueError(f"the search has five trials, not {len(windows)} windows")
    missing = [bit for bit in range(5) if bit not in cycles]
    if missing:
        raise ValueError(f"no settling figure for bits {missing}")
    return {bit: windows[4 - bit] - latency - cycles[bit] for bit in range(4, -1, -1)}


def decision_residuals(response, windows=DUTY_WINDOWS, trial_steps=TRIAL_STEPS,
                       latency=READ_BEFORE_END):
    """Error in LSB at each trial's decision, its own step's and every earlier one's added.

    The earlier steps' signs depend on the decisions, so their errors add in the worst case.
    A step older than the run is taken as settled.
    """
    if min(windows) <= latency:
        raise ValueError(f"every window must be longer than the {latency}-cycle latency")
    residuals = {}
    begins = {}
    elapsed = 0
    for bit in range(4, -1, -1):
        begins[bit] = elapsed
        decision = elapsed + windows[4 - bit] - latency
        total = 0.0
        for earlier in range(4, bit - 1, -1):
            age = decision - begins[earlier]
            if trial_steps[earlier] and age < len(response):
                total += settle_errors(response, trial_steps[earlier])[age]
        residuals[bit] = total
        elapsed += windows[4 - bit]
    return residuals


def settle_main(args):
    workdir = spice.bench_folder(args.dir, f"settle-{args.corner}")
    body = (spice.ROOT / "benches" / "dutycmp_settle.sp").read_text()
    began = time.monotonic()

    with record.log(args.log, args.corner, "schematic"):
        print(f"# temperature {args.temp if args.temp is not None else spice.CORNERS[args.corner][2]} C")
        traces = {}
        for steps in (SETTLE_STEPS, 0):
            figures, _ = spice.run(body, args.corner, [], workdir / f"steps{steps}", {"steps": steps},
                                   name="settle", temp=args.temp)
            count = len([name for name in figures if name.startswith("vdiff_cycle")])
            if count < 2:
                print(f"averager bench: the run with a {steps}-LSB step gave no trace", file=sys.stderr)
                return 1
            traces[steps] = [figures[f"vdiff_cycle{n}"] for n in range(count)]

        # the run without a step carries the start-up of both averagers, which cancels
        response = [a - b for a, b in zip(traces[SETTLE_STEPS], traces[0])]
        print(f"step_mv_per_lsb = {1000 * response[-1] / SETTLE_STEPS:.2f}")
        for n, value in enumerate(response):
            print(f"# cycle {n}: {1000 * value:.2f} mV, "
                  f"{SETTLE_STEPS * (1 - value / response[-1]):.3f} LSB from settled")

        cycles = settle_cycles(response)
        margins = window_margins(cycles)
        residuals = decision_residuals(response)
        for bit in range(4, -1, -1):
            window = DUTY_WINDOWS[4 - bit]
            if TRIAL_STEPS[bit] == 0:
                print(f"# bit {bit}: code 16 is held before every search, so its trial makes no step "
                      f"and needs only the {READ_BEFORE_END}-cycle latency of its {window}-cycle window")
            else:
                print(f"# bit {bit}: {TRIAL_STEPS[bit]}-LSB step, settled after {cycles[bit]} cycles, "
                      f"read {window - READ_BEFORE_END} cycles into its {window}-cycle window")
            print(f"settle_bit{bit}_cycles = {cycles[bit]}")
            print(f"margin_bit{bit}_cycles = {margins[bit]}")
            print(f"residual_bit{bit}_lsb = {residuals[bit]:.3f}")
        print(f"window_margin_min_cycles = {min(margins.values())}")
        print(f"residual_max_lsb = {max(residuals.values()):.3f}")
        record.print_times(began)
    return 0


def main(argv=None):
    # imported here, since the crossings import this module
    from alsring import crossings

    parser = spice.bench_parser("duty trim at every code, or the comparator's trip point, at one corner")
    parser.add_argument("--trip", action="store_true", help="the trip point of dutycmp instead")
    parser.add_argument("--settle", action="store_true",
                        help="averager settling against the search windows instead (--temp sets the temperature)")
    parser.add_argument("--temp", type=float, default=None, help="temperature for --settle")
    parser.add_argument("--max-step", type=float, default=3e-12, help="largest time step in s")
    parser.add_argument("--crossing", choices=crossings.DUTY_CASES, default=None,
                        help="every code at this crossing of supply, temperature and passives; "
                             "its transistor corner replaces --corner")
    args = parser.parse_args(argv)
    if args.crossing and (args.trip or args.settle):
        parser.error("--crossing runs the all-code trim only")
    if args.trip:
        return trip_main(args)
    if args.settle:
        return settle_main(args)
    conditions, view = {}, "schematic"
    if args.crossing:
        case = crossings.CASES[args.crossing]
        args.corner = case.corner
        conditions = {"vdd": case.vdd, "temp": case.temp, "res": case.res, "cap": case.cap}
        view = f"schematic, {case.about}"
    workdir = spice.bench_folder(args.dir, f"trim-{args.crossing or args.corner}")
    began = time.monotonic()

    with record.log(args.log, args.corner, view):
        figures, _ = spice.run(deck(FIN, args.max_step), args.corner, [], workdir,
                               {"fin": FIN}, name="trim", **conditions)
        missing = [code for code in ALL_CODES if f"duty_code{code}_pct" not in figures]
        if missing:
            print(f"trim bench gave no duty at codes {missing}", file=sys.stderr)
            return 1
        high = {}
        for code in ALL_CODES:
            duty = figures[f"duty_code{code}_pct"]
            high[code] = high_time(duty)
            print(f"duty_code{code}_pct = {duty:.3f}")
        for code in ALL_CODES[1:]:
            print(f"# step into code {code}: {high[code] - high[code - 1]:.2f} ps")
        for key, value in trim_figures(high).items():
            print(f"{key} = {value:.2f}")
        for key, value in step_figures(high).items():
            print(f"{key} = {value:.3f}" if key.endswith("lsb") else f"{key} = {value}")
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
