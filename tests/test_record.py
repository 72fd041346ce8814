import os
import signal
import subprocess
import sys
import textwrap

import pytest

from alsring import record

ROOT = record.ROOT

# a run that waits on stdin inside its log, so that the test can stop it there
WAITING_RUN = textwrap.dedent("""
    import signal, sys
    from alsring import record

    def main():
        signal.signal(signal.SIGINT, signal.default_int_handler)
        with record.log(sys.argv[1], "tt", "schematic"):
            print("locked = 1")
            print("ready", flush=True)
            sys.stdin.readline()
        return 0

    sys.exit(main())
""")


def run_returning(path, status, message=None):
    with record.log(path, "tt", "schematic", argv=["python3", "-m", "alsring.loop"]):
        print("locked = 1")
        if message:
            print(message, file=sys.stderr)
        return status


def lines(path):
    return path.read_text().splitlines()


# how a run ends

def test_success_ends_with_status_zero(tmp_path):
    path = tmp_path / "loop-tt.log"
    assert run_returning(path, 0) == 0
    assert lines(path)[0].startswith("# commit ")
    assert lines(path)[-2:] == ["locked = 1", "exit status 0"]
    assert record.ending(path) == 0


def test_failure_keeps_its_message_and_status(tmp_path):
    path = tmp_path / "loop-tt.log"
    assert run_returning(path, 1, "loop failed: no fb edge") == 1
    assert lines(path)[-2:] == ["loop failed: no fb edge", "exit status 1"]


def test_exception_ends_the_log_with_its_error(tmp_path):
    path = tmp_path / "fit-tt.log"
    with pytest.raises(ValueError, match="bad deck"):
        with record.log(path, "tt", "schematic", argv=["python3", "-m", "alsring.fit"]):
            print("fmax_mhz = 1043.3")
            raise ValueError("bad deck")
    assert lines(path)[-2:] == ["ValueError: bad deck", "exit status 1"]
    assert "Traceback (most recent call last):" in lines(path)


@pytest.mark.parametrize("number, status", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_stopped_run_records_the_signal(tmp_path, number, status):
    path = tmp_path / "loop-tt.log"
    script = tmp_path / "waiting.py"
    script.write_text(WAITING_RUN)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with subprocess.Popen([sys.executable, str(script), str(path)], stdin=subprocess.PIPE,
                          stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True,
                          env=environment) as process:
        assert process.stdout.readline().strip() == "locked = 1"
        assert process.stdout.readline().strip() == "ready"
        process.send_signal(number)
        process.stdin.close()
        process.wait()
    assert process.returncode in (status, -number)
    assert lines(path)[-2:] == [f"stopped by {signal.Signals(number).name}", f"exit status {status}"]


def test_status_starts_its_own_line_after_a_partial_one(tmp_path):
    path = tmp_path / "loop-tt.log"
    with pytest.raises(record.Stopped):
        with record.log(path, "tt", "schematic", argv=["python3", "-m", "alsring.loop"]):
            sys.stdout.write("ready")
            raise record.Stopped(signal.SIGTERM)
    assert lines(path)[-3:] == ["ready", "stopped by SIGTERM", "exit status 143"]


# reruns under the same name

def test_rerun_replaces_a_failed_log(tmp_path):
    path = tmp_path / "loop-tt.log"
    run_returning(path, 1, "loop failed")
    started = next(line for line in lines(path) if line.startswith("# started "))
    run_returning(path, 0)
    text = lines(path)
    assert f"# replaces a failed run {started[2:]} (exit status 1)" in text
    assert "loop failed" not in text
    assert text[-1] == "exit status 0"


def test_rerun_replaces_a_stopped_log(tmp_path):
    path = tmp_path / "loop-tt.log"
    path.write_text("# commit abc\n# started 2026-12-21 20:00 UTC\nstopped by SIGTERM\nexit status 143\n")
    run_returning(path, 0)
    assert "# replaces a stopped run started 2026-12-21 20:00 UTC (exit status 143)" in lines(path)


@pytest.mark.parametrize("text", [
    "# commit abc\nlocked = 1\nexit status 0\n",
    "# commit abc\nlocked = 1\ncpu_min = 8.29\n",
])
def test_completed_log_is_never_rewritten(tmp_path, text):
    path = tmp_path / "loop-tt.log"
    path.write_text(text)
    with pytest.raises(record.RecordError, match="never rewritten"):
        run_returning(path, 0)
    assert path.read_text() == text


def test_no_path_records_nothing(tmp_path):
    assert run_returning(None, 1) == 1
    assert list(tmp_path.iterdir()) == []


# plan and stage lines

def test_plan_reads_the_last_recorded_cpu(tmp_path, monkeypatch, capsys):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "loop-tt-n32.log").write_text("cpu_min = 31.0\nrtl.cpu_min = 2\ncpu_min = 29.52\n")
    monkeypatch.setattr(record, "ROOT", tmp_path)
    record.plan("loop", log_name="loop-tt-n32", corner="tt", n=32, stop=60e-6)
    assert capsys.readouterr().out == ("plan: bench loop, corner tt, n 32, stop 60.0 us, "
                                       "last recorded run 29.5 CPU-min (runs/loop-tt-n32.log)\n")


def test_plan_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    record.plan("fit", corner="ss")
    assert capsys.readouterr().out == "plan: bench fit, corner ss, no recorded run\n"


def test_stage_line_is_not_a_figure(capsys):
    record.plan("loop", corner="tt")
    record.stage("closed loop")
    out = capsys.readouterr().out.splitlines()[-1]
    assert out.startswith("stage closed loop: ") and out.endswith(" CPU-min so far")
    assert " = " not in out


# a make target recorded through the module's own command line

def test_command_output_and_status_are_recorded(tmp_path):
    path = tmp_path / "ring-gds.log"
    status = record.main(["--log", str(path), "--", sys.executable, "-c",
                          "import sys; print('drc pass'); sys.exit(3)"])
    assert status == 3
    text = lines(path)
    assert text[0].startswith("# commit ")
    assert "drc pass" in text
    assert text[-1] == "exit status 3"
