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
