"""Run logs for runs/: headed by the commit and command that the run read itself."""

import datetime
import io
import os
import re
import resource
import shlex
import signal
import subprocess
import sys
import threading
import time
import traceback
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

    def isatty(self):
        return False

    # A child process handed this stream writes to the terminal only, not to the log.
    def fileno(self):
        return self.streams[0].fileno()


STATUS = re.compile(r"^exit status (-?[0-9]+)$")
STOP_STATUS = {signal.SIGINT: 130, signal.SIGTERM: 143}


class Stopped(SystemExit):
    """SIGTERM turned into an exception, so that the log can be closed with its status."""

    def __init__(self, number):
        super().__init__(STOP_STATUS[number])
        self.number = number


def ending(path):
    """The exit status that closes a log, or None when it has none.

    Logs written before runs recorded their status end without the line. Such a log is taken
    as a completed run.
    """
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    match = STATUS.match(lines[-1]) if lines else None
    return int(match.group(1)) if match else None


def _header_field(path, name):
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith(f"# {name} "):
            return line[len(name) + 3:]
    return "at an unknown time"


class log:
    """Copy everything the run prints into a log at path, closed by its exit status.

    A log is written once, by its run. A log that ends in a failure or a stop is replaced by
    the next run under its name, and any other existing log is never rewritten. With path None,
    nothing is recorded.
    """

    def __init__(self, path, corner, view, argv=None):
        self.path = None if path is None else Path(path)
        self.corner = corner
        self.view = view
        self.argv = argv
        self.handle = None

    def __enter__(self):
        if self.path is None:
            return self
        replaced = ""
        if self.path.exists():
            status = ending(self.path)
            if status is None or status == 0:
                raise RecordError(f"{self.path} exists and records a completed run; "
                                  "a run log is never rewritten")
            kind = "stopped" if status in STOP_STATUS.values() else "failed"
            replaced = (f"# replaces a {kind} run started {_header_field(self.path, 'started')} "
                        f"(exit status {status})\n")
        self.path.parent.mkdir(parents=True, exist_ok=True)
        argv = self.argv
        if argv is None:
            main = sys.modules.get("__main__")
            spec = getattr(main, "__spec__", None)
            argv = (["python3", "-m", spec.name] if spec else ["python3", sys.argv[0]]) + sys.argv[1:]
        self.handle = open(self.path, "w" if replaced else "x")
        self.handle.write(header(argv, self.corner, self.view) + replaced)
        self.handle.flush()
        self.saved = sys.stdout, sys.stderr
        sys.stdout = _Tee(self.saved[0], self.handle)
        sys.stderr = _Tee(self.saved[1], self.handle)
        self.previous_handler = None
        if threading.current_thread() is threading.main_thread():
            self.previous_handler = signal.signal(signal.SIGTERM, self._stop)
        return self

    def _stop(self, number, frame):
        raise Stopped(number)

    def __exit__(self, kind, error, trace):
        if self.path is None:
            return False
        sys.stdout, sys.stderr = self.saved
        if self.previous_handler is not None:
            signal.signal(signal.SIGTERM, self.previous_handler)
        if kind is None:
            self._close_on_return(sys._getframe(1))
        elif isinstance(error, Stopped):
            self.close(error.code, f"stopped by {signal.Signals(error.number).name}")
        elif isinstance(error, KeyboardInterrupt):
            self.close(STOP_STATUS[signal.SIGINT], "stopped by SIGINT")
        elif isinstance(error, SystemExit):
            code = error.code
            if code is None or isinstance(code, int):
                self.close(code or 0)
            else:
                self.close(1, str(code))
        else:
            self.close(1, "".join(traceback.format_exception(kind, error, trace)).rstrip())
        return False

    def _close_on_return(self, frame):
        # The with block cannot see the value that its function returns, which is the
        # process's exit status under sys.exit(main()), so we catch it with a profile hook.
        previous = sys.getprofile()

        def watch(watched, event, value):
            if watched is frame and event == "return":
                sys.setprofile(previous)
                self.close(value if isinstance(value, int) else 0)

        sys.setprofile(watch)

    def close(self, status, message=None):
        if self.handle is None or self.handle.closed:
            return
        # a stop can land between a printed line and its newline
        self.handle.flush()
        with open(self.path, "rb") as written:
            written.seek(-1, os.SEEK_END)
            if written.read(1) != b"\n":
                self.handle.write("\n")
        if message:
            self.handle.write(message + "\n")
        self.handle.write(f"exit status {status}\n")
        self.handle.close()


# clocks for plan and stage, restarted by plan()
_started = time.monotonic()
_cpu_started = 0.0


def cpu_seconds():
    """CPU time of this process and its waited-for children."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


def recorded_cpu(name):
    """The last cpu_min figure of runs/NAME.log, with the log's path, or None."""
    path = ROOT / "runs" / f"{name}.log"
    if not path.is_file():
        return None
    figure = None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("cpu_min = "):
            try:
                figure = float(line.split("=", 1)[1])
            except ValueError:
                continue
    return None if figure is None else (figure, path.relative_to(ROOT))


def _fact(key, value):
    if key == "stop" and isinstance(value, (int, float)):
        return f"stop {value * 1e6:.1f} us"
    return f"{key} {value}"


def plan(bench, log_name=None, **facts):
    """Print the run's plan on one line and restart the stage clock.

    The facts are printed in the order given, so stop=60e-6 reads as "stop 60.0 us" and a
    string goes in as it is. The line holds no " = ", so it is never read as a figure.
    """
    global _started, _cpu_started
    _started = time.monotonic()
    _cpu_started = cpu_seconds()
    words = [f"bench {bench}"] + [_fact(key, value) for key, value in facts.items()]
    found = recorded_cpu(log_name or bench)
    if found is None:
        words.append("no recorded run")
    else:
        words.append(f"last recorded run {found[0]:.1f} CPU-min ({found[1]})")
    print("plan: " + ", ".join(words), flush=True)


def stage(name):
    """One line a stage with the wall and CPU time since plan() or the import."""
    wall = (time.monotonic() - _started) / 60
    cpu = (cpu_seconds() - _cpu_started) / 60
    print(f"stage {name}: {wall:.1f} min wall, {cpu:.1f} CPU-min so far", flush=True)


def print_times(began):
    """A bench's wall time since began (time.monotonic()) and its CPU time, children included."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"runtime_min = {(time.monotonic() - began) / 60:.2f}")
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")


def run_command(command):
    """Run a command with its output through this process's stdout, and return its status."""
    began = time.monotonic()
    proc = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            cwd=ROOT)
    for line in proc.stdout:
        print(line, end="", flush=True)
    status = proc.wait()
    print_times(began)
    return status


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="record a command's output in a run log, "
                                                 "for make targets that have no --log of their own")
    parser.add_argument("--log", required=True, help="the new log, e.g. runs/ring-gds.log")
    parser.add_argument("--view", default="as the command prints it")
    parser.add_argument("command", nargs="+", help="the command, after --")
    args = parser.parse_args(argv)
    with log(args.log, "none", args.view):
        return run_command(args.command)


if __name__ == "__main__":
    sys.exit(main())
