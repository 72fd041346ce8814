"""Datasheet from the recorded sign-off results and the runs in runs/."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from alsring import record, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("alsring", "ring")

HEADER = re.compile(r"^# (commit|command|corner|view|started) (.*)$")
VERDICT = re.compile(r"^verdict (PASS|OPEN|PARTIAL|FAIL|ERROR)$")
CHECK = re.compile(r"^check ([a-z_]+) ([a-z/]+) ([0-9.]+) s$")
VALUE = re.compile(r"^value ([A-Za-z0-9_]+) ([A-Za-z0-9_]+) ([-+0-9.eE]+|nan) (\S+) (\S+)$")

# what each bench simulates
BENCH_VIEW = {
    "fit": "extracted ring, schematic blocks",
    "drift": "extracted ring, schematic pump and filter",
    "startup": "extracted ring, schematic pump and filter",
    "pump_current": "schematic pump",
    "loop": "extracted ring, schematic blocks",
    "settle": "schematic, oscillator and dividers fitted on the extracted ring",
    "cycles": "extracted ring, schematic blocks",
    "corrector": "extracted ring's taps replayed into schematic blocks",
    "pfd": "schematic",
    "count": "schematic",
    "trim": "schematic",
    "ring": "extracted ring",
    "rtl": "logic with the model",
    "flow": "routed logic",
}

# figures of fit that come from the loop model rather than a transistor bench
MODEL_FIGURES = {"bw16_mhz", "bw32_mhz", "pm16_deg", "pm32_deg", "lock_us", "n_reachable"}
MODEL_VIEW = {
    "n_reachable": "model search on the extracted ring's bands",
    "lock_us": "model closed around the logic",
    "jitter_ps": "model estimate from the extracted ring's sensitivity and .noise",
    "jitter_bias_ps": "model estimate from the extracted ring's sensitivity and .noise",
    "period_jitter_ps": "model estimate from the extracted ring's sensitivity and .noise",
    "cc_jitter_ps": "model estimate from the extracted ring's sensitivity and .noise",
    "l_free_1m_dbc": "model estimate from the extracted ring's sensitivity and .noise",
    "pump_mismatch_pct": "schematic pump",
    "pump_leak_na": "schematic pump",
    "pump_window_low_v": "schematic pump",
    "pump_window_high_v": "schematic pump",
    "spur_dbc": "schematic detector and pump with the extracted ring's gain",
}

# committed plots; the README's Results section names the runs behind each
PLOTS = (
    ("tuning.png", "Oscillator bands at tt, ss and ff, extracted ring"),
    ("lock.png", "Phase error and vtune in the whole-transistor loop at tt, N = 32, extracted ring"),
    ("loop_gain.png", "Sampled open loop at N = 16 and 32, each corner's fitted model"),
    ("phase_noise.png", "Phase noise by source at 800 MHz, model estimate at tt"),
    ("layout.png", "Layout of the drawn ring (layout/vco.py)"),
)

PINS = (
    ("ref", "input", "0 to VDD", "25 MHz reference, through 50 ohm"),
    ("clk_out", "output", "0 to VDD", "400 to 800 MHz clock into 100 fF"),
    ("rst_n", "input", "0 to VDD", "asynchronous reset of the logic, low active"),
    ("reg_addr[2:0]", "input", "0 to VDD", "register address, sampled on refclk"),
    ("reg_wdata[15:0]", "input", "0 to VDD", "register write data"),
    ("reg_write", "input", "0 to VDD", "register write strobe, one refclk cycle"),
    ("reg_rdata[15:0]", "output", "0 to VDD", "register read data, combinational"),
    ("locked", "output", "0 to VDD", "lock flag"),
    ("cal_fail", "output", "0 to VDD", "calibration could not find a band"),
    ("vctrl", "analog", "0 to VDD", "the loop filter's control node, brought out for measurement"),
    ("vdda", "supply", "1.71 to 1.89 V", "analog blocks"),
    ("vssa", "supply", "0 V", "analog ground"),
    ("VDD", "supply", "1.71 to 1.89 V", "routed logic, the flow's power net"),
    ("VSS", "supply", "0 V", "routed logic, the flow's ground net"),
)

REGISTERS = (
    ("0", "ctrl", "enable [0], restart [1], nsel [4:2] (N = 4 (nsel + 4); codes 5 to 7 read as 4)"),
    ("1", "band", "override [0], band [4:1]"),
    ("2", "pump", "override [0], icp [4:1] (default from the table against nsel)"),
    ("3", "duty", "override [0], duty [5:1]"),
    ("4", "status", "locked [0], lost [1] (sticky, write 1 to clear), cal_fail [2], band_done [3], "
                    "duty_done [4], band [8:5], duty [13:9]"),
)


class DatasheetError(RuntimeError):
    pass


def read_run(path):
    """Header fields and printed figures of a run log; a repeated name keeps every value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such run log")
    head, figures = {}, {}
    for line in path.read_text().splitlines():
        match = HEADER.match(line)
        if match:
            head[match.group(1)] = match.group(2)
            continue
        match = spice.FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if "commit" not in head or "command" not in head:
        raise DatasheetError(f"{path}: not headed by its commit and command")
    return head, figures


def read_signoff(path):
    """The recorded sign-off results: verdict, checks and every row's value at each corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no recorded sign-off report (see the README's Using it section)")
    head, verdict, checks, values = {}, None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = HEADER.match(line)
        if match:
            head[match.group(1)] = match.group(2)
            continue
        match = VERDICT.match(line)
        if match:
            verdict = match.group(1)
            continue
        match = CHECK.match(line)
        if match:
            checks[match.group(1)] = (match.group(2), float(match.group(3)))
            continue
        match = VALUE.match(line)
        if match:
            row, where, value, unit, netlist = match.groups()
            values.setdefault(row, {}).setdefault(where, []).append((float(value), unit, netlist))
            continue
        raise DatasheetError(f"{path}:{number}: unread line {line!r}")
    if verdict is None or "commit" not in head:
        raise DatasheetError(f"{path}: no verdict or no commit")
    return {"head": head, "verdict": verdict, "checks": checks, "values": values}


def record_signoff(name, folder, out):
    """Copy the results of the last 'signoff run' of NAME into a run log."""
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for needed in (report_path, values_path):
        if not needed.is_file():
            raise DatasheetError(f"{needed}: missing; run signoff run signoff/{name}.toml first")
    report = json.loads(report_path.read_text())
    with open(values_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    with record.log(out, " ".join(CORNERS), f"sign-off report of {name}"):
        print(f"verdict {report['verdict']}")
        for check, body in report["checks"].items():
            print(f"check {check} {body['status']} {body.get('seconds', 0.0):.1f} s")
        for row in rows:
            where = re.sub(r"[^A-Za-z0-9]+", "_", row["where"]).strip("_")
            print(f"value {row['row']} {where} {row['value']} {row['unit'] or '-'} {row['netlist'] or '-'}")


def load_rows():
    """Every [[spec]] row of the configurations, in their order, with its bench."""
    rows = []
    for name in CONFIGS:
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        included = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
        for source in (included, config):
            for row in source.get("spec", []):
                rows.append(dict(row, config=name))
    return rows


def load_pending():
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']:g} {unit}"
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"{row['min']:g} {unit} or more"
    if "max" in row:
        return f"{row['max']:g} {unit} or less"
    return "none, printed only"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def view_of(row):
    bench, _, figure = row["figure"].partition(".")
    if bench == "fit" and figure in MODEL_FIGURES:
        return MODEL_VIEW.get(figure, "model fitted on the extracted ring and schematic blocks")
    if figure in MODEL_VIEW:
        return MODEL_VIEW[figure]
    return BENCH_VIEW.get(bench, "schematic")


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def results_table(rows, signoff, pending):
    lines = ["| row | limit | tt | ss | ff | status | view, bench |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        results = signoff[row["config"]]["values"].get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = [value for where, listed in results.items() if where.split("_")[0] == corner
                     for value, _, _ in listed]
            cells.append(" to ".join(number(value) for value in sorted(found)))
        values = [value for listed in results.values() for value, _, _ in listed]
        key = f"{row['config']}:spec:{row['name']}"
        if not values:
            status = "not run"
        elif "min" not in row and "max" not in row:
            status = "printed"
        elif row.get("stretch"):
            status = "stretch, met" if all(meets(row, v) for v in values) else "stretch, missed"
        elif all(meets(row, v) for v in values):
            status = "met"
        else:
            status = "missed"
        if key in pending:
            status += ", pending"
        label = row.get("about", row["name"])
        lines.append(f"| {row['name']}: {label} | {limit_text(row)} | {cells[0]} | {cells[1]} | "
                     f"{cells[2]} | {status} | {view_of(row)}, `{row['figure'].split('.')[0]}` |")
    return "\n".join(lines)


# figures shown for each kind of recorded run
RUN_FIGURES = {
    "loop": ("locked", "spe_ps", "agree_pct", "duty_pct", "clk_mhz", "power_mw", "cpu_min"),
    "converter": ("clkd_duty_err_ps_800", "clkd_duty_err_ps_400", "divin_duty_err_ps_800",
                  "divin_duty_err_ps_400", "clkd_sigma_ps_800", "clkd_sigma_ps_400", "cpu_min"),
    "corrector400": ("duty_mean_pct", "duty_sigma_pct", "duty_low_3sigma_pct", "duty_high_3sigma_pct",
                     "cpu_min"),
    "crossings": ("failures", "cpu_min"),
}
MISSED = re.compile(r"^# missed: (.*)$")


def runs_table(runs):
    """Recorded runs outside CI: whole loops, converters, the corrector at 400 MHz and the crossings."""
    lines = ["| run | commit | corner | figures |", "|---|---|---|---|"]
    for path in runs:
        head, figures = read_run(path)
        kind = path.stem.split("-")[0]
        if kind not in RUN_FIGURES:
            raise DatasheetError(f"{path}: no figures are chosen for runs named {kind}")
        shown = [f"{name} {number(figures[name][-1])}" for name in RUN_FIGURES[kind] if name in figures]
        missed = [m.group(1) for m in map(MISSED.match, path.read_text().splitlines()) if m]
        if missed:
            shown.append("missed: " + "; ".join(missed))
        corner = "crossings" if kind == "crossings" else head.get("corner", "")
        lines.append(f"| {path.relative_to(ROOT)} | {head['commit']} | {corner} | "
                     f"{', '.join(shown)} |")
    return "\n".join(lines)


def render(signoff, rows, pending, runs):
    verdicts = ", ".join(f"{name} {signoff[name]['verdict']} (recorded at commit {signoff[name]['head']['commit']})"
                         for name in CONFIGS)
    open_rows = "\n".join(f"| {key} | {reason} |" for key, reason in pending.items())
    plots = "\n\n".join(f"![{caption}](img/{image})\n\n{caption}." for image, caption in PLOTS
                        if (ROOT / "doc" / "img" / image).is_file())
    pins = "\n".join(f"| {pin} | {direction} | {level} | {use} |" for pin, direction, level, use in PINS)
    registers = "\n".join(f"| {address} | {name} | {fields} |" for address, name, fields in REGISTERS)
    return f"""# alsring datasheet

Generated by `make datasheet` (alsring/datasheet.py) from the recorded sign-off reports
(runs/signoff-alsring.log, runs/signoff-ring.log) and the run logs in runs/. Edit the generator or
rerun the runs, not this file.

alsring is a 400 to 800 MHz clock generator with a duty-cycle corrector, hard IP on SKY130 for the
base die of a stacked-memory PHY. An integer-N charge-pump PLL locks a four-stage latched-load
differential ring with 16 switched-capacitor bands to a 25 MHz reference, in five speed grades
(N = 16, 20, 24, 28, 32). A converter and a 5-bit one-edge trim drive clk_out, and a clocked
comparator on the output lets the logic trim the duty cycle to 50%. The logic at 25 MHz picks the
band, trims the duty cycle and reports lock.

```
ref (50 ohm) -> refin --+--> pfd -> pump -> filter -> vco (4 stages, 16 bands) -+-> d2s -> clkout -> clk_out (100 fF)
                        |     ^  \\ inphase                                       |              |
                        |     +---- count (/4../8) <- div4 (TSPC /4) <- d2s <----+          dutycmp
                        v                                                                       | cmp
                      logic (25 MHz): registers, sequencer, band search, duty trim, lock <------+
```

## Pins

| pin | direction | level | use |
|---|---|---|---|
{pins}

## Registers

Registers are written on refclk through reg_addr, reg_wdata and reg_write, and read combinationally.

| address | register | fields |
|---|---|---|
{registers}

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.8 V ± 5% (1.71 to 1.89 V) |
| temperature | −20 to 105 °C |
| reference | 25 MHz through 50 ohm |
| output | 400, 500, 600, 700 or 800 MHz into 100 fF |

Sign-off corners: tt (tt, 1.80 V, 25 °C, typical resistors and capacitors), ss (ss, 1.71 V, 105 °C,
high resistors and capacitors) and ff (ff, 1.89 V, −20 °C, low resistors and capacitors).

## Results

Sign-off: {verdicts}. Each figure below is the value at each corner as the sign-off run printed it;
a row with mismatch samples lists its samples' statistic. The view says whether the figure comes
from the model, the schematic or the extracted ring.

{results_table(rows, signoff, pending)}

## Recorded runs outside CI

These runs are longer than CI allows, or are checks made once, and each names the commit it ran.
A run at an older commit than the sign-off predates the changes made since; the README's Results
section says which.

{runs_table(runs) if runs else "No run outside CI is recorded."}

## Plots

The plots are committed with the README, which names the run behind each.

{plots}

## Open items

Rows not met yet, and parts not built, as listed in signoff/pending.

| item | reason |
|---|---|
{open_rows}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from the recorded runs")
    parser.add_argument("--record", metavar="NAME", choices=CONFIGS,
                        help="record the last sign-off report of NAME into runs/signoff-NAME.log")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        if args.record:
            record_signoff(args.record, ROOT / "build" / "signoff" / args.record,
                           ROOT / "runs" / f"signoff-{args.record}.log")
            return 0
        signoff = {name: read_signoff(ROOT / "runs" / f"signoff-{name}.log") for name in CONFIGS}
        runs = sorted(path for pattern in ("loop-*.log", "converter-*.log", "corrector*.log", "crossings*.log")
                      for path in (ROOT / "runs").glob(pattern))
        text = render(signoff, load_rows(), load_pending(), runs)
    except (DatasheetError, record.RecordError, OSError, KeyError, ValueError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
