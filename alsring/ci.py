"""Run a command and print the CPU time it and its children took, and its longest bench run."""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(cpu_min|runtime_min)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bench_times(folder, figure="cpu_min"):
    """(run, minutes) for every command log under a signoff folder that printed the figure.

    Deck benches print no run time of their own, so only the project's commands are seen.
    """
    found = []
    for path in sorted(Path(folder).rglob("command.log")):
        values = [float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))
                  if name == figure]
        if values:
            found.append((str(path.parent.relative_to(folder)), values[-1]))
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
    for folder in sorted(path for path in (ROOT / "build" / "signoff").glob("*") if path.is_dir()):
        for figure in ("cpu_min", "runtime_min"):
            times = bench_times(folder, figure)
            if not times:
                print(f"{folder.relative_to(ROOT)}: no command log printed {figure}")
                continue
            where, longest = max(times, key=lambda item: item[1])
            print(f"{folder.relative_to(ROOT)}: {figure} over {len(times)} command runs "
                  f"{sum(m for _, m in times):.1f}, longest {longest:.1f} ({where})")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
