import subprocess
import tomllib
from pathlib import Path

from alsring.ci import bench_times


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_run_times_read_from_every_command_log(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt" / "command.log", "locked = 1\ncpu_min = 21.5\nruntime_min = 24.0\n")
    write(tmp_path / "spec" / "settle" / "ss" / "command.log", "cpu_min = 3.5\n")
    write(tmp_path / "faults" / "x" / "run" / "spec" / "fit" / "tt" / "command.log", "cpu_min = 5.0\n")
    found = dict(bench_times(tmp_path))
    assert found == {"spec/loop/tt": 21.5, "spec/settle/ss": 3.5, "faults/x/run/spec/fit/tt": 5.0}
    assert bench_times(tmp_path, "runtime_min") == [("spec/loop/tt", 24.0)]


def test_log_without_run_times_gives_none(tmp_path):
    write(tmp_path / "spec" / "fit" / "tt" / "command.log", "fmax_mhz = 900\n")
    assert bench_times(tmp_path) == []


def test_similar_names_not_taken(tmp_path):
    write(tmp_path / "spec" / "fit" / "tt" / "command.log", "edge_cpu_min_share = 3\ncpu_min = 2.0\n")
    assert bench_times(tmp_path) == [("spec/fit/tt", 2.0)]


# make targets, read with make -n so that nothing runs

ROOT = Path(__file__).resolve().parent.parent
RING_CHECKS = "signoff run signoff/ring.toml --only drc,lvs,pex"


def dry_run(*targets):
    proc = subprocess.run(["make", "-n", *targets], cwd=ROOT, capture_output=True, text=True, check=True)
    return proc.stdout


def test_make_test_checks_the_drawn_ring():
    commands = dry_run("test")
    assert "layout/vco.py build/gds/vco.gds" in commands
    assert commands.index("layout/vco.py") < commands.index(RING_CHECKS) < commands.index("pytest")


def test_draw_only_target_runs_no_check():
    commands = dry_run("ring-draw")
    assert "layout/vco.py build/gds/vco.gds" in commands
    assert "signoff" not in commands


def test_ring_faults_build_the_drawing_only():
    # the tail gate fault is caught by LVS, so its build must not run the checks itself
    builds = {}
    for name in ("alsring", "ring"):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        builds.update({fault["patch"]: fault.get("build") for fault in config.get("fault", [])})
    assert builds["tests/faults/ring_tail_gate.patch"] == "make ring-draw"
    assert builds["tests/faults/floor_bypass_reversed.patch"] == "make ring-draw"
    assert "make ring-gds" not in builds.values()
