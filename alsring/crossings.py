"""Each block's shortest bench at the crossings of the process, supply, temperature and passive ranges."""

import argparse
import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from alsring import pll, record, spice, trim


@dataclass(frozen=True)
class Case:
    corner: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str
    blocks: tuple = ()


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    about: str = ""

    def judge(self, figures):
        """(passed, text) for one figure; a missing or non-finite figure fails."""
        value = figures.get(self.figure)
        if value is None or not math.isfinite(value):
            return False, f"{self.figure} missing"
        passed = self.low <= value <= self.high
        return passed, f"{self.figure} = {value:.4g} against {self.limits()}"

    def limits(self):
        if self.low == self.high:
            return f"exactly {self.low:g}"
        if math.isinf(self.low):
            return f"at most {self.high:g}"
        if math.isinf(self.high):
            return f"at least {self.low:g}"
        return f"{self.low:g} to {self.high:g}"


@dataclass(frozen=True)
class Run:
    """One deck of a block at a case, and the checks on its figures."""
    block: str
    name: str
    deck: str
    params: dict = field(default_factory=dict)
    checks: tuple = ()
    code: int = None


# slow and fast transistors against the far ends of temperature, supply and passives
CASES = {
    "ss-cold": Case("ss", 1.71, -20, "high", "high",
                    "ss transistors, -20 C, 1.71 V, res and cap high"),
    "ff-hot-low": Case("ff", 1.71, 105, "low", "low",
                       "ff transistors, 105 C, 1.71 V, res and cap low"),
    "ss-passives-low": Case("ss", 1.71, 105, "low", "low",
                            "ss transistors, 105 C, 1.71 V, res and cap low"),
    "ff-passives-high": Case("ff", 1.89, -20, "high", "high",
                             "ff transistors, -20 C, 1.89 V, res and cap high"),
    "ss-hot-slow-clock": Case("ss", 1.71, 105, "high", "high",
                              "ss transistors, 105 C, 1.71 V, res and cap high, counter at its slowest clock",
                              ("count",)),
}

# the four crossings of process against supply, temperature and passives, at which every block runs
CORNER_CASES = tuple(name for name, case in CASES.items() if not case.blocks)


def conditions(name):
    """The transistor corner of a crossing and the supply, temperature and passives spice.run takes."""
    case = CASES[name]
    return case.corner, {"vdd": case.vdd, "temp": case.temp, "res": case.res, "cap": case.cap}


# crossings at which the duty trim and the corrector are recorded as well
DUTY_CASES = ("ss-cold", "ff-hot-low")

# The counter holds state on nodes that leak when hot and slowly clocked. Its slowest clock is the
# slowest band's lowest frequency at ss (209.5 MHz at 0.45 V in the ss fit) after div4, and no grade
# locks below that, so every code runs at 50 MHz.
SLOW_CLOCK = 50e6
NSEL_CODES = (0, 1, 2, 3, 4)

BLOCKS = ("refin", "pfd", "pump", "filter", "vco", "div4", "count", "d2s", "clkout", "dutycmp")
DECKS = {"vco": "ring"}

# div4 and the counter are run at the fastest band's top plus 20%, taken from the ring at the same case
MARGIN = 1.2
RING_TOP_MIN = 800.0

# div4 is also run from taps like the slowest band's at ss and -20 C (band 7 at 400 MHz), which swing
# 0.72 to 1.45 V at 1.71 V with slow edges. The divider's converter must still switch there, or a part
# could not lock.
SLOW_TAPS = {"fclk": "400e6", "droop": "0.26", "swing": "0.73", "tedge": "1n"}

# ngspice's own memory report matches the figure pattern
NOT_FIGURES = ("stack",)

# blocks judged on figures formed from their runs' figures
DERIVED = ("filter", "clkout", "dutycmp")

THIRD_POLE_MIN_MHZ = 20.0
DUTY_SKEW_MAX_PCT = 0.4


def block_checks(block):
    """Budget checks for the figures of a block's bench."""
    if block == "refin":
        return (Check("edge_ps", high=150, about="edge rate into the detector"),)
    if block == "pfd":
        flags = [Check(f"inphase_{name}", value, value, "lock sample")
                 for name, value in (("p1ns", 1), ("m1ns", 1), ("p3ns", 0), ("m3ns", 0),
                                     ("p10ns", 0), ("m10ns", 0))]
        return (Check("overlap_ps", 250, 350, "up and down overlap"),
                Check("skew_ps", -10, 10, "up against down rise"),
                Check("input_skew_ps", -10, 10, "refclk against fb at the detector"),
                Check("stop_skew_ps", -5, 5, "down current stop against up")) + tuple(flags)
    if block == "pump":
        return (Check("mismatch_pct", high=5, about="up and down mismatch over 0.45 to 1.20 V"),
                Check("window_low_v", high=0.45, about="window low edge"),
                Check("window_high_v", low=1.20, about="window high edge"),
                Check("leak_na", high=5, about="leakage at vctrl"),
                Check("preset_us", high=1, about="preset time"))
    if block == "filter":
        return (Check("third_pole_mhz", low=THIRD_POLE_MIN_MHZ, about="R3 and C3 pole"),)
    if block == "vco":
        return (Check("fmax_mhz", low=RING_TOP_MIN, about="band 0 at 1.20 V"),
                Check("swing_v", low=0.5, about="tap swing"))
    if block == "d2s":
        return (Check("duty_err_ps", -30, 30, "duty error at 800 MHz from the bench's own taps"),)
    if block == "clkout":
        return (Check("lsb_ps", 7.5, 9, "trim step at 800 MHz"),
                Check("range_up_ps", 115, 140, "code 16 to 31"),
                Check("range_down_ps", 115, 140, "code 16 to 0"))
    if block == "dutycmp":
        return (Check("ripple_mv", high=6, about="averager ripple"),
                Check("skew_pct", -DUTY_SKEW_MAX_PCT, DUTY_SKEW_MAX_PCT, "complement skew as duty"))
    raise ValueError(f"no checks for block {block!r}")


def divider_checks(ratio):
    return (Check("ratio", ratio - 0.01, ratio + 0.01, "division ratio"),)


def count_checks(ratio, vdd):
    return divider_checks(ratio) + (
        Check("edge_mismatch_ps", high=30, about="fb against refclk edges"),
        Check("fb_reset_max_v", high=vdd / 2, about="fb low in reset"))


def code_params(code):
    return {f"s{k}": bit for k, bit in zip((2, 1, 0), pll.bits(code, 3))}


def plan(block, case, top_mhz):
    """The runs of one block at one case; top_mhz is the ring's band 0 top at that case."""
    deck = f"benches/{DECKS.get(block, block)}.sp"
    if block == "count" and case.blocks == ("count",):
        return [Run(block, f"count-m{code + 4}", deck, dict(code_params(code), fclk=SLOW_CLOCK),
                    count_checks(code + 4, case.vdd)) for code in NSEL_CODES]
    if block == "count":
        fclk = MARGIN * top_mhz * 1e6 / 4
        return [Run(block, "count-m8", deck, dict(code_params(4), fclk=f"{fclk:.6g}"),
                    count_checks(8, case.vdd))]
    if block == "div4":
        fclk = MARGIN * top_mhz * 1e6
        return [Run(block, "div4", deck, {"fclk": f"{fclk:.6g}"}, divider_checks(4)),
                Run(block, "div4-slow-taps", deck, dict(SLOW_TAPS), divider_checks(4))]
    if block == "clkout":
        runs = []
        for code in trim.CODES:
            params = {f"d{k}": bit for k, bit in zip(range(4, -1, -1), pll.bits(code, 5))}
            params["fin"] = trim.FIN
            runs.append(Run(block, f"clkout-code{code}", deck, params, code=code))
        return runs
    if block in DERIVED:
        return [Run(block, block, deck)]
    return [Run(block, block, deck, {}, block_checks(block))]


def derived(block, runs, results, vdd):
    """Figures a block's budget needs that its bench leaves to arithmetic."""
    figures = {}
    if block == "filter":
        first = results.get(runs[0].name, {})
        if "r3_ohm" in first and "c3_f" in first:
            figures["third_pole_mhz"] = 1e-6 / (2 * math.pi * first["r3_ohm"] * first["c3_f"])
    if block == "dutycmp":
        first = results.get(runs[0].name, {})
        if "skew_mv" in first:
            figures["skew_pct"] = 100 * first["skew_mv"] / (1000 * 2 * vdd)
    if block == "clkout":
        high = {}
        for run in runs:
            duty = results.get(run.name, {}).get("duty_pct")
            if duty is not None:
                high[run.code] = trim.high_time(duty)
        try:
            figures.update(trim.trim_figures(high))
        except ValueError as exc:
            print(f"# clkout trim figures not formed: {exc}")
    return figures


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def failed_log_figures(workdir, name):
    """Figures a failed run still printed, for the record only."""
    log = Path(workdir) / f"{name}.log"
    if not log.exists():
        return {}
    return spice.parse_figures(log.read_text())


def run_block(block, case_name, case, top_mhz, workdir):
    """Run one block at one case; return whether every check passed, its figures and CPU seconds."""
    runs = plan(block, case, top_mhz)
    results, ok, cpu = {}, True, 0.0
    for run in runs:
        body = (spice.ROOT / run.deck).read_text()
        folder = Path(workdir) / case_name / run.name
        began = children_cpu()
        try:
            figures, _ = spice.run(body, case.corner, [], folder, run.params, run.name,
                                   vdd=case.vdd, temp=case.temp, res=case.res, cap=case.cap)
            error = None
        except spice.SpiceError as exc:
            figures = failed_log_figures(folder, run.name)
            error = str(exc).splitlines()[0]
        used = children_cpu() - began
        cpu += used
        results[run.name] = figures
        print(f"# {run.name} at {case_name}: {run.deck}, {used / 60:.2f} CPU-min"
              + (f", params {run.params}" if run.params else ""))
        for key, value in figures.items():
            if key not in NOT_FIGURES:
                print(f"{run.name}.{key} = {value:.6g}")
        if error:
            print(f"{run.name}.run_failed = 1")
            print(f"# {error}")
            ok = False
        ok &= report_checks(run.name, run.checks, figures)

    extra = derived(block, runs, results, case.vdd)
    for key, value in extra.items():
        print(f"{block}.{key} = {value:.6g}")
    combined = {k: v for figures in results.values() for k, v in figures.items()}
    combined.update(extra)
    if block in DERIVED:
        ok &= report_checks(block, block_checks(block), combined)
    print(f"{block}.cpu_min = {cpu / 60:.2f}")
    return ok, combined, cpu


def report_checks(name, checks, figures):
    ok = True
    for check in checks:
        passed, text = check.judge(figures)
        ok &= passed
        print(f"{name}.{check.figure}_ok = {int(passed)}  # {text}, {check.about}")
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest block benches at the corner crossings")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="crossing to run (repeatable, default every one)")
    parser.add_argument("--block", action="append", choices=BLOCKS,
                        help="block to run (repeatable, default every one)")
    parser.add_argument("--dir", default=None, help="run folder (default build/runs/crossings)")
    parser.add_argument("--log", default=None, help="record the run in this new log")
    args = parser.parse_args(argv)
    workdir = Path(args.dir or spice.ROOT / "build" / "runs" / "crossings")
    chosen = args.block or list(BLOCKS)
    cases = [name for name in args.case or list(CASES)
             if not CASES[name].blocks or set(CASES[name].blocks) & set(chosen)]
    if not cases:
        parser.error("no chosen block runs at the chosen crossings")

    corners = ", ".join(f"{name} ({CASES[name].about})" for name in cases)
    view = spice.VIEW if {"vco", "div4", "count"} & set(chosen) else "schematic"
    failures = []
    began = time.monotonic()
    with record.log(args.log, corners, view):
        total_cpu = 0.0
        for name in cases:
            case = CASES[name]
            blocks = [b for b in BLOCKS if b in chosen and (not case.blocks or b in case.blocks)]
            print(f"# case {name}: {case.about}")

            # div4 and the counter need the ring's top at this case
            top_mhz = None
            if not case.blocks and {"div4", "count"} & set(blocks) and "vco" not in blocks:
                blocks.insert(blocks.index("div4" if "div4" in blocks else "count"), "vco")
            for block in blocks:
                ok, figures, cpu = run_block(block, name, case, top_mhz, workdir)
                total_cpu += cpu
                if block == "vco":
                    top_mhz = figures.get("fmax_mhz")
                    if top_mhz is None or not math.isfinite(top_mhz):
                        top_mhz = RING_TOP_MIN
                        print(f"# no ring top at {name}, so div4 and the counter run from {RING_TOP_MIN:g} MHz")
                print(f"{block}_{name.replace('-', '_')}_ok = {int(ok)}")
                if not ok:
                    failures.append(f"{block} at {name}")
        print(f"cpu_min = {total_cpu / 60:.2f}")
        print(f"runtime_min = {(time.monotonic() - began) / 60:.2f}")
        print(f"failures = {len(failures)}")
        for failure in failures:
            print(f"# missed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
