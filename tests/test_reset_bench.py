"""benches/reset.py: figures of the Icarus reset bench, and its refusals, on fake tools."""

import os
import stat
import subprocess
import sys

import pytest

from conftest import BENCHES

import reset

GOOD = """check 1 presetn asserted: 0 unknown
check 2 read of 0x00, access phase: 0 unknown
check_points = 2
unknown_bits = 0
checked_bits = 231
reset bench: done
benches/reset/reset_tb.sv:119: $finish called at 1390000 (1ps)
"""


def fake_tools(folder, vvp_body):
    """iverilog that writes its -o file, and vvp that runs the given shell body."""
    tools = folder / "bin"
    tools.mkdir()
    iverilog = tools / "iverilog"
    iverilog.write_text('#!/bin/sh\nwhile [ $# -gt 0 ]; do\n  if [ "$1" = -o ]; then : > "$2"; fi\n  shift\ndone\n')
    vvp = tools / "vvp"
    vvp.write_text("#!/bin/sh\n" + vvp_body)
    for tool in (iverilog, vvp):
        tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return tools


def run_reset(folder, tools):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PATH=str(tools))
    return subprocess.run([sys.executable, str(BENCHES / "reset.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_parse_good_run():
    assert reset.parse(GOOD) == {"check_points": 2, "unknown_bits": 0, "checked_bits": 231}


def test_parse_counts_unknown_bits():
    text = GOOD.replace("access phase: 0 unknown", "access phase: 3 unknown").replace(
        "unknown_bits = 0", "unknown_bits = 3")
    assert reset.parse(text)["unknown_bits"] == 3


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("reset bench: done\n", ""),                          # died before its end
    GOOD.replace("checked_bits = 231\n", ""),                         # figure missing
    GOOD.replace("check_points = 2", "check_points = 3"),             # check lines lost
    GOOD.replace("access phase: 0 unknown", "access phase: 5 unknown"),  # disagrees with unknown_bits
    GOOD.replace("unknown_bits = 0", "unknown_bits = x"),
    GOOD + "check 3 late: 0 unknown\n",
    "VCD warning\n" + GOOD,
])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(reset.ResetError):
        reset.parse(text)


def test_fake_tools_good_output(tmp_path):
    (tmp_path / "good.txt").write_text(GOOD)
    done = run_reset(tmp_path, fake_tools(tmp_path, f"/bin/cat {tmp_path / 'good.txt'}\n"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["check_points = 2", "unknown_bits = 0", "checked_bits = 231"]


def test_simulator_dies(tmp_path):
    (tmp_path / "good.txt").write_text(GOOD)
    done = run_reset(tmp_path, fake_tools(tmp_path, f"/bin/cat {tmp_path / 'good.txt'}\nexit 1\n"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_simulator_output(tmp_path):
    done = run_reset(tmp_path, fake_tools(tmp_path, "echo 'unknown_bits = 0'\necho 'checked_bits = 231'\n"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_icarus(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    done = run_reset(tmp_path, empty)
    assert done.returncode != 0
    assert "missing tool: iverilog" in done.stderr
    assert done.stdout == ""
