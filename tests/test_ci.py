from alsring.ci import bench_times


def test_run_times_found_in_keys_and_rows():
    report = {"figures": {"loop.runtime_min@tt": 24.0, "fit.fmax_mhz@tt": 900.0},
              "items": [{"name": "settle.runtime_min", "where": "ss", "value": 3.5},
                        {"name": "settle.spe_ps", "where": "ss", "value": -20.0}]}
    minutes = sorted(item[2] for item in bench_times(report))
    assert minutes == [3.5, 24.0]


def test_report_without_run_times_gives_none():
    assert bench_times({"figures": {"fit.fmax_mhz@tt": 900.0}}) == []


def test_cpu_figures_kept_apart_from_wall_time():
    report = {"items": [{"name": "loop.cpu_min", "where": "tt", "value": 21.0},
                        {"name": "loop.runtime_min", "where": "tt", "value": 30.0}]}
    assert [item[2] for item in bench_times(report, "cpu_min")] == [21.0]
    assert [item[2] for item in bench_times(report, "runtime_min")] == [30.0]
