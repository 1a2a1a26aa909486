"""benches/logic.py: verdicts, figures and failures of the logic bench, on fake bench binaries."""

import os
import stat
import subprocess
import sys

import pytest

from conftest import BENCHES

import logic


def fake_bench(folder, body):
    """An executable that plays the Verilator bench; body is shell, with $case set."""
    path = folder / "fake_bench"
    path.write_text("#!/bin/sh\ncase=''\nfor word in \"$@\"; do\n"
                    "  case \"$word\" in +case=*) case=\"${word#+case=}\" ;; esac\ndone\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def run_logic(folder, *arguments, path=None):
    params = folder / "model.params"
    params.write_text("# stand-in\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(BENCHES / "logic.py"), "--params", str(params), *arguments],
                          env=environment, capture_output=True, text=True, timeout=60)


def lines(text):
    return [line for line in text.splitlines() if line]


def test_judge_pass_with_figures():
    passed, reason, figures = logic.judge("bringup", 0, "lock_us = 1.25\ncase bringup: pass\n")
    assert passed and reason == ""
    assert figures == [("lock_us", 1.25, "1.25")]


def test_judge_fail_keeps_reason():
    passed, reason, _ = logic.judge("timeouts", 1, "case timeouts: fail: lock with a time-out of 5\n")
    assert passed is False
    assert reason == "lock with a time-out of 5"


@pytest.mark.parametrize("returncode, stdout", [
    (0, ""),                                                   # no verdict
    (0, "case bringup: pass\ncase bringup: pass\n"),           # two verdicts
    (0, "case registers: pass\n"),                             # another case's verdict
    (1, "case bringup: pass\n"),                               # exit status against the verdict
    (0, "case bringup: fail: x\n"),
    (139, "lock_us = 1\n"),                                    # crash
    (2, "case bringup: error: missing params\n"),              # the bench could not run it
    (0, "lock_us = fast\ncase bringup: pass\n"),              # garbled figure
    (0, "Segmentation fault\ncase bringup: pass\n"),           # stray line
])
def test_judge_refuses_what_it_cannot_read(returncode, stdout):
    with pytest.raises(logic.BenchError):
        logic.judge("bringup", returncode, stdout)


def test_every_case_passing(tmp_path):
    bench = fake_bench(tmp_path, 'echo "moves = 0"\necho "case $case: pass"\n')
    done = run_logic(tmp_path, "--bench", str(bench))
    assert done.returncode == 0, done.stderr
    out = lines(done.stdout)
    assert f"cases = {len(logic.CASES)}" in out
    assert "failures = 0" in out
    assert "bringup_moves = 0" in out
    assert len(logic.CASES) >= 8


def test_failed_case_is_counted(tmp_path):
    bench = fake_bench(tmp_path, 'if [ "$case" = cal_fail ]; then echo "case $case: fail: state 5"; exit 1; fi\n'
                                 'echo "case $case: pass"\n')
    done = run_logic(tmp_path, "--bench", str(bench))
    assert done.returncode == 0
    out = lines(done.stdout)
    assert "case cal_fail: fail: state 5" in out
    assert "failures = 1" in out


def test_crash_fails_the_run(tmp_path):
    bench = fake_bench(tmp_path, 'if [ "$case" = timeouts ]; then kill -SEGV $$; fi\necho "case $case: pass"\n')
    done = run_logic(tmp_path, "--bench", str(bench))
    assert done.returncode != 0
    out = lines(done.stdout)
    assert any(line.startswith("case timeouts: fail: did not run to a verdict") for line in out)
    assert "failures = 1" in out
    assert "case timeouts: pass" not in out


def test_garbled_output_fails_the_run(tmp_path):
    bench = fake_bench(tmp_path, 'echo "case $case: pas"\n')
    done = run_logic(tmp_path, "--bench", str(bench))
    assert done.returncode != 0
    assert not any(line.endswith(": pass") for line in lines(done.stdout))


def test_missing_bench_prints_no_figures(tmp_path):
    done = run_logic(tmp_path, "--bench", str(tmp_path / "nothing"))
    assert done.returncode != 0
    assert "missing bench" in done.stderr
    assert "failures" not in done.stdout and "cases" not in done.stdout


def test_missing_params(tmp_path):
    bench = fake_bench(tmp_path, 'echo "case $case: pass"\n')
    done = subprocess.run([sys.executable, str(BENCHES / "logic.py"), "--bench", str(bench),
                           "--params", str(tmp_path / "none.params")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing parameter file" in done.stderr
    assert done.stdout == ""


def test_missing_tool(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = run_logic(tmp_path, path=str(empty))
    assert done.returncode != 0
    assert "missing tool" in done.stderr
    assert done.stdout == ""
