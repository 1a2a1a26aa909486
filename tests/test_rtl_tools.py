"""The logic reads in Verilator, Icarus and Yosys, and synthesises without latches."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TOP = "vistap_logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_sources_present():
    assert len(SOURCES) >= 10
    assert str(ROOT / "rtl" / f"{TOP}.sv") in SOURCES


def test_verilator_lint(tmp_path):
    code, output = run([tool("verilator"), "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY",
                        "--top-module", TOP, *SOURCES], tmp_path)
    assert code == 0, output[-2000:]


def test_icarus_compiles(tmp_path):
    code, output = run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(tmp_path / "logic.vvp"), *SOURCES],
                       tmp_path)
    assert code == 0, output[-2000:]
    assert (tmp_path / "logic.vvp").is_file()


def test_yosys_synthesises_without_latches(tmp_path):
    # abc is left out: it only maps the gates, and takes 90 s of the 95
    script = (f"read_slang {' '.join(SOURCES)} --top {TOP}; synth -noabc -top {TOP}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* ; stat")
    code, output = run([tool("yosys"), "-p", script], tmp_path)
    assert code == 0, output[-2000:]
    assert "$_DFF" in output


def test_a_latch_is_refused(tmp_path):
    # the same script must fail on a module that infers a latch
    source = tmp_path / "latchy.sv"
    source.write_text("module latchy(input logic e, d, output logic q);\n"
                      "  always_latch if (e) q = d;\nendmodule\n")
    script = (f"read_slang {source} --top latchy; synth -noabc -top latchy; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* ; stat")
    code, _ = run([tool("yosys"), "-p", script], tmp_path)
    assert code != 0
