"""Run a command and print the CPU time it and its children took, and its longest bench run."""

import json
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_times(report, figure="runtime_min"):
    """(where, figure, minutes) for every figure of that name in a signoff report."""
    found = []

    def walk(node, trail):
        if isinstance(node, dict):
            names = [v for v in node.values() if isinstance(v, str) and figure in v]
            value = node.get("value")
            if names and isinstance(value, (int, float)):
                where = node.get("where") or node.get("corner") or ""
                found.append((f"{names[0]} {where}".strip(), names[0], float(value)))
            for key, value in node.items():
                walk(value, trail + [str(key)])
        elif isinstance(node, list):
            for index, value in enumerate(node):
                walk(value, trail + [str(index)])
        elif trail and figure in trail[-1] and isinstance(node, (int, float)):
            found.append(("/".join(trail[:-1]), trail[-1], float(node)))

    walk(report, [])
    return found


def main(argv):
    if not argv:
        print("usage: python3 -m alsring.ci COMMAND...", file=sys.stderr)
        return 2
    began = time.monotonic()
    code = subprocess.call(argv)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    print(f"{' '.join(argv)}: exit {code}, {cpu:.1f} CPU-minutes, {(time.monotonic() - began) / 60:.1f} minutes")
    for path in sorted((ROOT / "build" / "signoff").glob("*/report.json")):
        report = json.loads(path.read_text())
        for figure in ("cpu_min", "runtime_min"):
            times = bench_times(report, figure)
            if not times:
                print(f"{path.relative_to(ROOT)}: no {figure} figure found")
                continue
            longest = max(times, key=lambda item: item[2])
            print(f"{path.relative_to(ROOT)}: longest {figure} {longest[2]:.1f} ({longest[0]})")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
