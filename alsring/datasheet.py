"""Datasheet from the recorded sign-off results and the runs in runs/."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from alsring import model, record, spice
from alsring.crossings import CORNER_CASES

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("alsring", "ring")

HEADER = re.compile(r"^# (commit|command|corner|view|started) (.*)$")
VERDICT = re.compile(r"^verdict (PASS|OPEN|PARTIAL|FAIL|ERROR)$")
CHECK = re.compile(r"^check ([a-z_]+) ([a-z/]+) ([0-9.]+) s$")
STATUS = re.compile(r"^exit status (-?[0-9]+)$")
REPLACES = re.compile(r"^# replaces a (stopped|failed) run ")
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
    ("tuning.png", "Oscillator bands at tt, ss and ff, extracted ring (fit bench)"),
    ("lock.png", "Phase error and vtune in the whole-transistor loop at tt, N = 32, extracted ring "
                 "and schematic blocks (loop bench)"),
    ("loop_gain.png", "Sampled open loop at N = 16 and 32, model fitted at each corner on the "
                      "extracted ring and schematic blocks"),
    ("phase_noise.png", "Phase noise by source at 800 MHz and tt, model estimate from the extracted "
                        "ring's sensitivity and .noise"),
    ("layout.png", "Drawn layout of the ring, as layout/vco.py writes it"),
)

PINS = (
    ("ref", "input", "0 to VDD", "25 MHz reference, through 50 ohm"),
    ("clk_out", "output", "0 to VDD", "400 to 800 MHz clock into 100 fF"),
    ("rst_n", "input", "0 to VDD", "asynchronous reset of the logic, low active; registers take writes "
     "from the third rising edge of refclk after its release"),
    ("reg_addr[2:0]", "input", "0 to VDD", "register address, sampled on refclk"),
    ("reg_wdata[15:0]", "input", "0 to VDD", "register write data"),
    ("reg_write", "input", "0 to VDD", "register write strobe, one refclk cycle"),
    ("reg_rdata[15:0]", "output", "0 to VDD", "register read data, combinational"),
    ("locked", "output", "0 to VDD", "lock flag"),
    ("ready", "output", "0 to VDD", "high when the loop is locked and the duty trim is done"),
    ("cal_fail", "output", "0 to VDD", "calibration could not find a band"),
    ("vctrl", "analog", "0 to VDD", "the loop filter's control node, brought out for measurement"),
    ("vdda", "supply", "1.71 to 1.89 V", "analog blocks"),
    ("vssa", "supply", "0 V", "analog ground"),
    ("VDD", "supply", "1.71 to 1.89 V", "routed logic, the flow's power net"),
    ("VSS", "supply", "0 V", "routed logic, the flow's ground net"),
)

# Reset values are the words read back with rst_n low, and the tests read them
# back from the RTL in Icarus.
REGISTERS = (
    ("0", "ctrl", "enable [0], restart [1] (written with enable, reads 0), nsel [4:2] "
                  "(N = 4 (nsel + 4); codes 5 to 7 are stored as 4)", 0x0000),
    ("1", "band", "override [0], band [4:1] (used in place of the search's band)", 0x0000),
    ("2", "pump", "override [0], icp [4:1] (reads the code applied, from the pump table unless "
                  "overridden)", 0x0018),
    ("3", "duty", "override [0], duty [5:1] (reads the code applied)", 0x0020),
    ("4", "status", "locked [0], lost [1] (sticky, write 1 to clear), cal_fail [2], band_done [3], "
                    "duty_done [4], band [8:5], duty [13:9], ready [14]", 0x2000),
)

# rows whose configuration gives no description
DESCRIPTIONS = {
    "lock_typical": "whole loop on transistors at N = 32 reaches and holds lock from a preset band "
                    "and vtune with a 1 ns phase error",
    "static_phase_typical": "static phase error of that whole-transistor run, before any trim",
    "agreement_typical": "peak difference of the model's and the whole-transistor run's phase-error "
                         "responses to the 1 ns step, as a share of the step",
    "bandwidth_n16": "unity-gain frequency of the sampled open loop at N = 16",
    "bandwidth_n32": "unity-gain frequency of the sampled open loop at N = 32",
    "phase_margin_n16": "phase margin of the sampled open loop at N = 16",
    "phase_margin_n32": "phase margin of the sampled open loop at N = 32",
    "reference_spur": "reference spur on clk_out at 800 MHz",
    "jitter": "rms jitter integrated from 10 kHz to 12.5 MHz at 800 MHz",
    "jitter_stretch": "the same integrated jitter against the stretch goal",
    "duty_cycle": "clk_out duty cycle after trim at 800 MHz into 100 fF, mean and 3 sigma of ten "
                  "mismatch samples",
    "lock_corners": "settling run locks, oscillator and dividers fitted at the corner",
    "logic_failures": "failed cases of the logic's self-checking bench around the model",
    "logic_cases": "cases of that bench, a calibration that cannot succeed among them",
    "logic_unknown_outputs": "outputs still unknown after reset in Icarus",
    "flow_violations": "routing and design-rule violations after the stock OpenROAD flow",
    "slack_setup_slow": "worst setup slack at the slow corner with a 5% derate",
    "slack_hold_slow": "worst hold slack at the slow corner with a 5% derate",
    "slack_setup_fast": "worst setup slack at the fast corner with a 5% derate",
    "slack_hold_fast": "worst hold slack at the fast corner with a 5% derate",
}



class DatasheetError(RuntimeError):
    pass


def read_run(path):
    """Header fields and printed figures of a run log; a repeated name keeps every value.

    head["status"] is the exit status that closes the log, or None for a log written before
    runs recorded it, which is taken as a completed run.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such run log")
    head, figures = {"status": None}, {}
    lines = path.read_text().splitlines()
    for line in lines:
        match = HEADER.match(line)
        if match:
            head[match.group(1)] = match.group(2)
            continue
        match = spice.FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if "commit" not in head or "command" not in head:
        raise DatasheetError(f"{path}: not headed by its commit and command")
    last = next((line for line in reversed(lines) if line.strip()), "")
    match = STATUS.match(last)
    if match:
        head["status"] = int(match.group(1))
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
        if REPLACES.match(line):
            continue
        match = STATUS.match(line)
        if match:
            if int(match.group(1)) != 0:
                raise DatasheetError(f"{path}: the recording ended with exit status {match.group(1)}")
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


def describe(row):
    """The row's own description, else ours; a row with neither is refused."""
    text = row.get("about") or DESCRIPTIONS.get(row["name"])
    if not text:
        raise DatasheetError(f"row {row['name']} has no description (about in its configuration)")
    return text


def results_table(rows, signoff, pending):
    lines = ["| row | description | limit | tt | ss | ff | status | view, bench |",
             "|---|---|---|---|---|---|---|---|"]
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
        lines.append(f"| {row['name']} | {describe(row)} | {limit_text(row)} | {cells[0]} | {cells[1]} | "
                     f"{cells[2]} | {status} | {view_of(row)}, `{row['figure'].split('.')[0]}` |")
    return "\n".join(lines)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return f"runs/{path.name}"


def source(path, head):
    """How a figure names its run: the log, its commit and its view."""
    view = head.get("view", "view not given")
    return f"{shown(path)} (commit {head['commit']}, {view})"


def lookup(path, command, absent, reader=None):
    """What reader (read_run by default) gives for a completed run, else None.

    A run that is missing, or that ended with a non-zero exit status, is added to absent with
    the command that makes it.
    """
    path = Path(path)
    if not path.is_file():
        absent.append(f"{shown(path)} is missing (made by `{command}`)")
        return None
    result = (reader or read_run)(path)
    status = result[0]["status"]
    if status:
        absent.append(f"{shown(path)} ended with exit status {status} (rerun by `{command}`)")
        return None
    return result


def with_runs(text, found, absent):
    """A section's text, then the runs it read and a line for the runs that are missing."""
    if found:
        text += f"\n\nRuns: {'; '.join(found)}."
    gap = absent_line(absent)
    return text + (f"\n\n{gap}" if gap else "")


def absent_line(absent, lead="Cells that read no run"):
    return f"{lead}: {'; '.join(absent)}." if absent else ""


# start-up from the model closed around the logic

START_HEADING = re.compile(r"^(?:(cold start) at N = (\d+)|(relock) after N changes from (\d+) to (\d+))\b.*:$")
PHASE = re.compile(r"^\s+(\S.*?)\s+(-?[0-9.]+) to\s+(-?[0-9.]+) us$")
NOT_LOCKED = re.compile(r"^([A-Za-z_]+) = not locked")
START_FIGURES = (
    ("lock_us", "cold start, reset release to locked"),
    ("ready_us", "cold start, reset release to ready"),
    ("relock_us", "N change, write to locked again"),
    ("relock_ready_us", "N change, write to ready again"),
)


def model_command(corner):
    return f"python3 -m alsring.cosim --n 32 --corner {corner} --log runs/model-{corner}-n32.log"


def read_start_up(path):
    """Phases of the cold start and the relock in a model run, with its figures.

    A figure the run printed as not locked is kept as None.
    """
    head, figures = read_run(path)
    starts, current = {}, None
    for line in Path(path).read_text().splitlines():
        match = START_HEADING.match(line)
        if match:
            current = "cold" if match.group(1) else "relock"
            starts[current] = []
            if current == "cold":
                head["cold_n"] = match.group(2)
            else:
                head["relock_from"], head["relock_to"] = match.group(4), match.group(5)
            continue
        match = PHASE.match(line)
        if match and current:
            starts[current].append((match.group(1), float(match.group(2)), float(match.group(3))))
            continue
        match = NOT_LOCKED.match(line)
        if match:
            figures[match.group(1)] = [None]
    if not starts.get("cold") and not head["status"]:
        raise DatasheetError(f"{path}: no phases under a cold start heading")
    return head, figures, starts


def start_up_section(folder):
    found, absent = {}, []
    for corner in CORNERS:
        path = Path(folder) / f"model-{corner}-n32.log"
        result = lookup(path, model_command(corner), absent, read_start_up)
        if result:
            found[corner] = (path, *result)
    if not found:
        return absent_line(absent, "No start-up run is recorded")

    def cell(corner, start, name):
        if corner not in found:
            return "no run"
        listed = [(a, b) for phase, a, b in found[corner][3].get(start, []) if phase == name]
        return " and ".join(f"{a:.2f} to {b:.2f}" for a, b in listed) or "not in the run"

    def heading(key):
        given = {found[c][1][key] for c in found if key in found[c][1]}
        if len(given) > 1:
            raise DatasheetError(f"the start-up runs differ in {key}: {', '.join(sorted(given))}")
        return given.pop() if given else "?"

    tables = []
    titles = (("cold", f"Cold start at N = {heading('cold_n')}, from the release of rst_n"),
              ("relock", f"Relock after nsel is written from N = {heading('relock_from')} to "
                         f"N = {heading('relock_to')}, from the write"))
    for start, title in titles:
        names = []
        for corner in found:
            names += [phase for phase, _, _ in found[corner][3].get(start, []) if phase not in names]
        if not names:
            tables.append(f"{title}: no run printed its phases.")
            continue
        rows = "\n".join(f"| {name} | " + " | ".join(cell(c, start, name) for c in CORNERS) + " |"
                         for name in names)
        tables.append(f"{title}, in µs:\n\n| phase | tt | ss | ff |\n|---|---|---|---|\n{rows}")

    def figure(corner, name):
        if corner not in found:
            return "no run"
        values = found[corner][2].get(name)
        if not values:
            return "not in the run"
        return "not locked" if values[-1] is None else f"{values[-1]:.2f}"

    totals = "\n".join(f"| {about} | " + " | ".join(figure(c, name) for c in CORNERS) + " |"
                       for name, about in START_FIGURES)
    sources = "; ".join(source(path, head) for path, head, _, _ in found.values())
    gap = absent_line(absent)
    return "\n\n".join(tables + [
        "Totals in µs (the specification's limit on cold start to lock is 40 µs, and the "
        "architecture's budget is 32.4 µs):\n\n| time | tt | ss | ff |\n|---|---|---|---|\n" + totals,
        f"Runs: {sources}." + (f" {gap}" if gap else "")])


# power from the ten-cycle bench

POWER_RUNS = ((800, 32, "cycles"), (400, 16, "cycles400"))


def cycles_command(corner, mhz):
    name = "cycles" if mhz == 800 else f"cycles{mhz}"
    option = "" if mhz == 800 else f" --mhz {mhz}"
    return f"python3 -m alsring.cycles --corner {corner}{option} --log runs/{name}-{corner}.log"


def power_section(folder):
    lines = ["| output | N | tt | ss | ff |", "|---|---|---|---|---|"]
    found, absent = [], []
    for mhz, n, name in POWER_RUNS:
        cells = []
        for corner in CORNERS:
            path = Path(folder) / f"{name}-{corner}.log"
            result = lookup(path, cycles_command(corner, mhz), absent)
            if result is None:
                cells.append("no run")
                continue
            head, figures = result
            if "power_mw" not in figures:
                raise DatasheetError(f"{path}: no power_mw line")
            found.append(source(path, head))
            cells.append(f"{figures['power_mw'][-1]:.2f}")
        lines.append(f"| {mhz} MHz | {n} | " + " | ".join(cells) + " |")
    text = ("Supply power in mW of every block as transistors in lock over ten reference cycles, "
            "corrector included with the trim at code 16, and clk_out into 100 fF. The specification's "
            "limit is 28 mW at 800 MHz and tt, and the architecture's budget there is 10 mW. The other "
            "cells carry no limit.\n\n" + "\n".join(lines))
    return with_runs(text, found, absent)


# jitter estimate and the ring's supply term

SOURCE_LINE = re.compile(r"^source (\w+)(?: \(([^)]*)\))?: ([0-9.]+) ps, (\d+)% of the variance$")
JITTER_FIGURES = (
    ("jitter_ps", "integrated 10 kHz to 12.5 MHz", "15 (stretch 12)"),
    ("jitter_bias_ps", "of which the ring's bias path", "7.4"),
    ("period_jitter_ps", "period jitter, rms", "none"),
    ("cc_jitter_ps", "cycle-to-cycle jitter, rms", "none"),
)


def jitter_section(folder):
    path = Path(folder) / "fit-tt.log"
    absent = []
    result = lookup(path, "python3 -m alsring.fit --corner tt --log runs/fit-tt.log", absent)
    if result is None:
        return absent_line(absent, "No jitter estimate is recorded")
    head, figures = result
    missing = [name for name, _, _ in JITTER_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} line")
    rows = "\n".join(f"| {about} | {figures[name][-1]:.2f} | {limit} |" for name, about, limit in JITTER_FIGURES)
    sources = [SOURCE_LINE.match(line) for line in path.read_text().splitlines()]
    shares = "\n".join(f"| {m.group(1)} | {m.group(2) or ''} | {float(m.group(3)):.2f} | {m.group(4)} |"
                       for m in sources if m)
    if not shares:
        raise DatasheetError(f"{path}: no jitter source lines")
    return ("Jitter of clk_out at 800 MHz and tt, N = 32. ngspice has no periodic noise analysis, so "
            "these are model estimates from the extracted ring's impulse sensitivity and the devices' "
            ".noise, carried through the sampled loop. The period and cycle-to-cycle figures leave out "
            "the converters, dividers and output stage.\n\n"
            f"| figure | ps | limit (ps) |\n|---|---|---|\n{rows}\n\n"
            "Integrated jitter by source:\n\n"
            f"| source | what it holds | ps | share of the variance (%) |\n|---|---|---|---|\n{shares}\n\n"
            f"Run: {source(path, head)}.")


SUPPLY_FIGURES = (
    ("supply_term_v", "extra vtune a held band needs at 1.71 V against 1.89 V (mV)", 1e3, ".1f"),
    ("supply_term_pct", "the same as a share of frequency (%)", 1, ".2f"),
    ("supply_ppm_per_mv", "frequency against vdda at fixed vtune (ppm/mV)", 1, ".0f"),
)


def supply_section(folder):
    found, absent = [], []
    cells = {name: [] for name, _, _, _ in SUPPLY_FIGURES}
    for corner in CORNERS:
        path = Path(folder) / f"drift-{corner}.log"
        result = lookup(path, f"python3 -m alsring.drift --corner {corner} --log runs/drift-{corner}.log",
                        absent)
        if result is None:
            for listed in cells.values():
                listed.append("no run")
            continue
        head, figures = result
        for name, _, scale, style in SUPPLY_FIGURES:
            if name not in figures:
                raise DatasheetError(f"{path}: no {name} line")
            cells[name].append(f"{figures[name][-1] * scale:{style}}")
        found.append(source(path, head))
    lines = ["| figure | tt | ss | ff |", "|---|---|---|---|"]
    lines += [f"| {about} | " + " | ".join(cells[name]) + " |" for name, about, _, _ in SUPPLY_FIGURES]
    text = ("The ring runs faster as vdda rises at a fixed vtune. Each figure is the worst grade and "
            "band at the corner, at either end of the temperature range, so a supply that sags inside "
            "its tolerance is taken up by vtune.\n\n" + "\n".join(lines))
    return with_runs(text, found, absent)


# the drawn ring

def ring_size(python=None):
    """Width and height in um of the ring that layout/vco.py draws, read back with klayout."""
    # the interpreter that make ring-gds draws with
    python = python or os.environ.get("PYTHON_EXE") or "python3"
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\nprint(box.width(), box.height())\n")
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "vco.gds"
        try:
            subprocess.run([python, str(ROOT / "layout" / "vco.py"), str(gds)], check=True,
                           capture_output=True, text=True, timeout=300)
            done = subprocess.run([python, "-c", script, str(gds)], check=True, capture_output=True,
                                  text=True, timeout=60)
            width, height = (float(value) for value in done.stdout.split())
        except (OSError, subprocess.SubprocessError, ValueError) as exc:
            raise DatasheetError(f"the ring could not be drawn and measured with {python}: {exc}") from None
    if not (width > 0 and height > 0):
        raise DatasheetError(f"the drawn ring measures {width} x {height} um")
    return width, height


def layout_section(signoff_ring, python=None):
    try:
        width, height = ring_size(python)
        size = (f"The ring measures {width:.2f} x {height:.2f} µm ({width * height / 1e6:.4f} mm²), read "
                f"with klayout from the bounding box of the cell that layout/vco.py draws at this "
                f"checkout.")
    except DatasheetError as exc:
        size = f"The ring's area is not given, because {exc}."
    checks = signoff_ring["checks"]
    verdicts = ", ".join(f"{name.upper() if name != 'pex' else 'extraction'} {checks[name][0]}"
                         for name in ("drc", "lvs", "pex") if name in checks)
    return ("Only the ring (vco) is drawn. Every other block is simulated as its schematic, with "
            "junction areas and estimated wire loads, and every bench simulates the extracted ring. "
            f"{size} Sign-off of the ring gave {verdicts or 'no physical checks'} "
            f"(runs/signoff-ring.log, commit {signoff_ring['head']['commit']}).")


# register map

def pump_rows(folder):
    """Pump code against N, and the up current it gives at each corner from the fit's code-12 current."""
    measured = {}
    for corner in CORNERS:
        path = Path(folder) / f"fit-{corner}.log"
        if path.is_file():
            head, figures = read_run(path)
            if not head["status"] and "pump_iup_ua" in figures:
                measured[corner] = figures["pump_iup_ua"][-1]
    lines = ["| N | output | nsel | icp | Icp tt (µA) | Icp ss (µA) | Icp ff (µA) |",
             "|---|---|---|---|---|---|---|"]
    for n, code in sorted(model.PUMP_TABLE.items()):
        cells = [f"{measured[c] * (code + 1) / (model.NOMINAL_CODE + 1):.1f}" if c in measured else "no run"
                 for c in CORNERS]
        lines.append(f"| {n} | {n * 25} MHz | {n // 4 - 4} | {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# figures shown for each kind of recorded run
RUN_FIGURES = {
    "loop": ("locked", "spe_ps", "agree_pct", "duty_pct", "clk_mhz", "power_mw", "cpu_min"),
    "converter": ("clkd_duty_err_ps_800", "clkd_duty_err_ps_400", "divin_duty_err_ps_800",
                  "divin_duty_err_ps_400", "clkd_sigma_ps_800", "clkd_sigma_ps_400", "stalled",
                  "div_stalled", "cpu_min"),
    "corrector400": ("duty_mean_pct", "duty_sigma_pct", "duty_low_3sigma_pct", "duty_high_3sigma_pct",
                     "cpu_min"),
    "crossings": ("failures", "cpu_min"),
    "corrector": ("duty_mean_pct", "duty_sigma_pct", "duty_low_3sigma_pct", "duty_high_3sigma_pct",
                  "grid_move_max_pct", "grid_latch_agreement", "cpu_min"),
    "trim": ("lsb_ps", "range_up_ps", "range_down_ps", "step_max_lsb", "step_max_code", "step_min_lsb",
             "cpu_min"),
    "ring-gds": ("cpu_min",),
    "settle": ("locked", "spe_ps", "agree_pct", "overlap_ps", "spur_dbc", "cpu_min"),
}
MISSED = re.compile(r"^# missed: (.*)$")


def runs_table(runs):
    """Recorded runs outside CI: whole loops, converters, the corrector at 400 MHz and at the
    crossings, the trim at the crossings, the crossings and the ring's checks from a clean clone."""
    lines = ["| run | commit | corner | figures |", "|---|---|---|---|"]
    for path in runs:
        head, figures = read_run(path)
        kind = path.stem if path.stem in RUN_FIGURES else path.stem.split("-")[0]
        if kind not in RUN_FIGURES:
            raise DatasheetError(f"{path}: no figures are chosen for runs named {kind}")
        listed = [f"{name} {number(figures[name][-1])}" for name in RUN_FIGURES[kind] if name in figures]
        missed = [m.group(1) for m in map(MISSED.match, path.read_text().splitlines()) if m]
        if missed:
            listed.append("missed: " + "; ".join(missed))
        if head["status"]:
            listed.append(f"ended with exit status {head['status']}")
        corner = "crossings" if kind == "crossings" else head.get("corner", "")
        lines.append(f"| {path.relative_to(ROOT)} | {head['commit']} | {corner} | "
                     f"{', '.join(listed)} |")
    return "\n".join(lines)


def commit_text(commit):
    if commit.endswith("-dirty"):
        return f"commit {commit[:-6]} with uncommitted changes"
    return f"commit {commit}"


def signoff_text(signoff):
    """Where and when each configuration's sign-off ran, from the recorded reports' headers."""
    ran = [f"{name} at {commit_text(signoff[name]['head']['commit'])} with the verdict {signoff[name]['verdict']}"
           for name in CONFIGS]
    logs = ", ".join(f"runs/signoff-{name}.log" for name in CONFIGS)
    return f"Sign-off ran for {' and for '.join(ran)} ({logs})."


STATUS_TEXT = """After lock the logic keeps checking the loop. Two low inphase samples within 16 reference
cycles, or a 32-cycle count off by 2, clear locked and ready, set lost and start the search again
from the preset step. When refclk stops toggling for four fb cycles, the fb-clocked watchdog clears
locked and ready, sets lost, drops the pump enable and applies the preset at once, because every
refclk flop is frozen then. The search starts again by itself once refclk returns. A search that has
not locked 875 reference cycles (35 µs) after its preset step is tried once more, and after the
second timeout cal_fail is asserted and the sequencer stops with the preset applied, whatever band it
reached. It stays stopped until it is restarted.

The PHY should start its lanes on ready rather than locked, since locked rises before the duty trim
has run. When lost or cal_fail is asserted, the PHY holds its lanes and restarts the IP, either by
writing ctrl with enable and restart both set or by pulsing rst_n, and then waits for ready again.
lost is sticky and is cleared by writing 1 to status bit 1. Writing a new nsel relocks at the new N
without setting lost, and ready stays low until that relock and its duty trim are done."""


def render(signoff, rows, pending, runs, folder=None, python=None):
    folder = Path(folder or ROOT / "runs")
    open_rows = "\n".join(f"| {key} | {reason} |" for key, reason in pending.items())
    plots = "\n\n".join(f"![{caption}](img/{image})\n\n{caption}." for image, caption in PLOTS
                        if (ROOT / "doc" / "img" / image).is_file())
    pins = "\n".join(f"| {pin} | {direction} | {level} | {use} |" for pin, direction, level, use in PINS)
    registers = "\n".join(f"| {address} | {name} | {fields} | 0x{reset:04x} |"
                          for address, name, fields, reset in REGISTERS)
    return f"""# alsring datasheet

Generated by `make datasheet` (alsring/datasheet.py) from the recorded sign-off reports
(runs/signoff-alsring.log, runs/signoff-ring.log) and the run logs in runs/. Edit the generator or
rerun the runs, not this file.

alsring is a 400 to 800 MHz clock generator with a duty-cycle corrector, hard IP on SKY130 for the
base die of a stacked-memory PHY. An integer-N charge-pump PLL locks a four-stage latched-load
differential ring with 16 switched-capacitor bands to a 25 MHz reference, in five speed grades
(N = 16, 20, 24, 28, 32). A converter and a 5-bit one-edge trim drive clk_out, and a clocked
comparator on the output lets the logic trim the duty cycle to 50%. The logic at 25 MHz picks the
band, trims the duty cycle and reports lock and ready.

```
ref (50 ohm) -> refin --+--> pfd -> pump -> filter -> vco (4 stages, 16 bands) -+-> d2s -> clkout -> clk_out (100 fF)
                        |     ^  \\ inphase                                       |              |
                        |     +---- count (/4../8) <- div4 (TSPC /4) <- d2sdiv <-+          dutycmp
                        v                                                                       | cmp
                      logic (25 MHz): registers, sequencer, band search, duty trim, lock <------+
```

Each figure below names the run that made it (a log in runs/, headed by its commit and command) and
says whether it comes from the model, the schematic or the extracted layout.

## Pins

| pin | direction | level | use |
|---|---|---|---|
{pins}

## Operating conditions

| condition | value |
|---|---|
| supply vdda and VDD | 1.8 V ± 5% (1.71 to 1.89 V) |
| temperature | −20 to 105 °C |
| reference | 25 MHz through 50 ohm |
| output | 400, 500, 600, 700 or 800 MHz into 100 fF |

Unless a figure says otherwise, it is taken at tt, 1.80 V and 25 °C, at 800 MHz (N = 32). The
sign-off corners are tt (tt, 1.80 V, 25 °C, typical resistors and capacitors), ss (ss, 1.71 V,
105 °C, high resistors and capacitors) and ff (ff, 1.89 V, −20 °C, low resistors and capacitors).

## Registers

Registers are written on refclk through reg_addr, reg_wdata and reg_write, and read combinationally.
They take writes from the third rising edge of refclk after rst_n is released. An earlier write is
lost, and if it was ctrl.enable the sequencer never starts. The reset value is the word read back
while rst_n is low.

| address | register | fields | reset value |
|---|---|---|---|
{registers}

Band 0 is the fastest band and band 15 the slowest. A higher duty code lengthens the high time of
clk_out, so it raises the duty cycle, and code 16 is the middle of the trim's range, where the
search starts. Unless the pump register is overridden, the pump code follows nsel through the table
below. Icp is (icp + 1) units, and the currents are scaled from the up current at code 12 that the
fit bench measured on the schematic pump (runs/fit-CORNER.log).

{pump_rows(folder)}

## Start-up and status

After rst_n is released and ctrl.enable is written, the sequencer releases the dividers, waits 2 µs
for the bias, presets the control voltage and searches the four band bits on 32-cycle counts of fb.
It then counts the result and both its neighbours over 64 cycles and keeps the one nearest the target,
releases the preset and enables the pump. Lock is declared after 128 reference cycles in a row in
phase, the duty trim then runs, and ready rises when both are done. The duty code is found once,
when lock is declared, and held. It is trimmed for the temperature and supply of that moment, so
after the die temperature has moved, write ctrl with enable and restart to trim again. The times
below come from the
loop model closed around the logic in Icarus, with the model fitted at each corner.

{start_up_section(folder)}

{STATUS_TEXT}

## Results

{signoff_text(signoff)} Each figure below is the value at each corner as the sign-off run printed it,
and a row with mismatch samples lists its samples' statistic. The view says whether the figure comes
from the model, the schematic or the extracted ring.

{results_table(rows, signoff, pending)}

## Power

{power_section(folder)}

## Jitter

{jitter_section(folder)}

## Supply sensitivity of the ring

{supply_section(folder)}

## Layout

{layout_section(signoff["ring"], python)}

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
        patterns = ("loop-*.log", "converter-*.log", "corrector*.log", "crossings*.log", "trim-ss-cold.log",
                    "trim-ff-hot-low.log", "ring-gds.log") + tuple(f"settle-{name}.log" for name in CORNER_CASES)
        runs = sorted(path for pattern in patterns for path in (ROOT / "runs").glob(pattern))
        text = render(signoff, load_rows(), load_pending(), runs)
    except (DatasheetError, record.RecordError, OSError, KeyError, ValueError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
