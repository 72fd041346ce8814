"""Run logs for runs/: headed by the commit and command that the run read itself."""

import datetime
import io
import resource
import shlex
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RecordError(RuntimeError):
    pass


def describe():
    """git describe of the tree the run reads; a run outside a checkout says so."""
    try:
        proc = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "no-git"
    return proc.stdout.strip() if proc.returncode == 0 and proc.stdout.strip() else "no-git"


def header(argv, corner, view):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(shlex.quote(a) for a in argv)
    return (f"# commit {describe()}\n"
            f"# command {command}\n"
            f"# corner {corner}\n"
            f"# view {view}\n"
            f"# started {now}\n")


class _Tee(io.TextIOBase):
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)
            stream.flush()
        return len(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


@contextmanager
def log(path, corner, view, argv=None):
    """Copy everything the run prints into a new log at path.

    A log is written once, by its run: an existing file is never overwritten.
    With path None, nothing is recorded.
    """
    if path is None:
        yield
        return
    path = Path(path)
    if path.exists():
        raise RecordError(f"{path} exists; a run log is never rewritten")
    path.parent.mkdir(parents=True, exist_ok=True)
    if argv is None:
        main = sys.modules.get("__main__")
        spec = getattr(main, "__spec__", None)
        argv = (["python3", "-m", spec.name] if spec else ["python3", sys.argv[0]]) + sys.argv[1:]
    with open(path, "x") as handle:
        handle.write(header(argv, corner, view))
        handle.flush()
        saved = sys.stdout
        sys.stdout = _Tee(saved, handle)
        try:
            yield
        finally:
            sys.stdout = saved


def print_times(began):
    """A bench's wall time since began (time.monotonic()) and its CPU time, children included."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"runtime_min = {(time.monotonic() - began) / 60:.2f}")
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")
