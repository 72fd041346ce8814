"""The logic through the OpenROAD flow on sky130hd: router violations and slack at each corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from alsring import record

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGES = Path("sky130hd") / "alsring_logic" / "base"
CORNERS = ("slow", "fast")
POLL = 5
SECTIONS = ("corner", "setup", "hold", "checks", "end")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text, source):
    """Lines of each '== NAME' section of a corner report, in the order written."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("=="):
            words = line[2:].split()
            if not words or words[0] not in SECTIONS:
                raise FlowError(f"{source}: unknown section line {line!r}")
            current = words[0]
            if current in found:
                raise FlowError(f"{source}: section {current} twice")
            found[current] = [" ".join(words[1:])]
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)} section")
    if list(found) != list(SECTIONS):
        raise FlowError(f"{source}: sections out of order ({', '.join(found)})")
    return found


def worst_slack(lines, side, source):
    """The one 'worst slack min|max X' line of a section, in ns."""
    values = []
    for line in lines:
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(rf"worst slack {side} ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"{source}: cannot read {line.strip()!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise FlowError(f"{source}: {len(values)} worst {side} slack lines, expected one")
    return values[0]


def corner_slacks(text, corner, source):
    """Setup and hold worst slack (ns) from one corner's report."""
    parts = sections(text, source)
    if parts["corner"][0] != corner:
        raise FlowError(f"{source}: report of corner {parts['corner'][0]!r}, expected {corner}")
    return (worst_slack(parts["setup"], "max", f"{source} setup"),
            worst_slack(parts["hold"], "min", f"{source} hold"))


def timing_warnings(text, source):
    """What check_setup printed in a corner report (nothing when every path is timed)."""
    return [line for line in sections(text, source)["checks"][1:] if line.strip()]


def route_violations(report, log, source):
    """Violations left by the detailed router.

    A clean route leaves an empty report, so the count in the report is checked against the
    router's own last count in its log.
    """
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (.*)$", log, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: the router's log has no violation count")
    match = re.fullmatch(r"(\d+)\.?", counts[-1].strip())
    if not match:
        raise FlowError(f"{source}: cannot read the violation count {counts[-1].strip()!r}")
    final = int(match.group(1))
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != final:
        raise FlowError(f"{source}: {listed} violations in the report, {final} in the router's log")
    return final


def stdcell_count(text, source):
    """Logic cells of the finished layout (fill and taps left out), from report_cell_usage."""
    blocks = re.findall(r"^Cell type report:.*\n((?:  .*\n?)+)", text, re.MULTILINE)
    if not blocks:
        raise FlowError(f"{source}: no cell usage report")
    counts = {}
    for line in blocks[-1].splitlines():
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+" + NUMBER, line)
        if not match:
            raise FlowError(f"{source}: cannot read {line.strip()!r}")
        counts[match.group(1)] = int(match.group(2))
    total = counts.pop("Total", None)
    if total is None or total != sum(counts.values()):
        raise FlowError(f"{source}: cell usage rows do not add up to its total")
    return total - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def figures(work):
    """Every figure of a finished run in the work folder."""
    reports = Path(work) / "reports" / STAGES
    logs = Path(work) / "logs" / STAGES
    results = Path(work) / "results" / STAGES
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing, the flow did not finish")

    drc = reports / "5_route_drc.rpt"
    found = {"violations": route_violations(read_text(drc), read_text(logs / "5_2_route.log"), str(drc))}
    for corner in CORNERS:
        path = reports / f"7_corner_{corner}.rpt"
        report = read_text(path)
        setup, hold = corner_slacks(report, corner, str(path))
        found[f"setup_{corner}_ns"] = setup
        found[f"hold_{corner}_ns"] = hold
        found[f"timing_warnings_{corner}"] = len(timing_warnings(report, str(path)))
    return found


def report_stages(logs, seen):
    """Print a stage line for every stage log not seen before, and return the names seen."""
    found = {path.stem for path in logs.glob("*.log")} if logs.is_dir() else set()
    for name in sorted(found - seen):
        record.stage(name)
    return seen | found


def run_flow(work):
    env = dict(os.environ, FLOW_WORK=str(work))
    env.setdefault("NUM_CORES", "2")
    log = Path(work) / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    # run.sh cleans the work folder too, but an old stage log must not be read as a new stage
    logs = Path(work) / "logs" / STAGES
    shutil.rmtree(logs, ignore_errors=True)
    seen = set()
    with open(log, "w") as handle:
        proc = subprocess.Popen(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)

        # a stage line as each of the flow's stage logs appears
        while proc.poll() is None:
            time.sleep(POLL)
            seen = report_stages(logs, seen)
        report_stages(logs, seen)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"flow/run.sh exited {proc.returncode} (log {log}):\n{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the OpenROAD flow, with its figures")
    parser.add_argument("--work", default=str(WORK), help="the flow's work folder (default build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a finished run in the work folder")
    parser.add_argument("--log", default=None, help="record the run in this new log")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    began = time.monotonic()
    with record.log(args.log, "none", "logic on sky130hd, slow and fast Liberty, 5% derate"):
        try:
            if not args.reports_only:
                record.plan("flow", corners="slow and fast", work=work)
                run_flow(work)
                record.stage("flow finished")
            found = figures(work)
            final = read_text(work / "logs" / STAGES / "6_report.log")
            cells = stdcell_count(final, "6_report.log")
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
        print(f"cells = {cells}")
        if not args.reports_only:
            record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
