import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

FIGURES = {"start_settle_worst_us": 6.42, "start_bringup_failures": 0, "start_adapt_timeouts": 0,
           "settle_us": 3.25, "adaptation_penalty_pct": 3.12, "clock_pattern_moves": 0, "k_32nds": 5}


def point(out, group, corner, temp, vdd, vcc, figures=FIGURES, header=None):
    folder = out / group / "spec" / "model" / f"{corner}_temp_{temp}_vcc_{vcc}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text((header or f"* {corner} temp={float(temp)} vcc={vcc} vdd={vdd}")
                                         + "\n.temp 105\n")
    lines = ["model: start states: codes DT adapted, IIR, TAU settled at: 1 18 4; 2 20 5"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def every_point(out):
    for name, corner, vdd, vcc in crossings.SUPPLIES:
        for temp in crossings.TEMPS:
            point(out, name, corner, temp, vdd, vcc)


def test_every_point_is_read(tmp_path):
    every_point(tmp_path)
    rows = crossings.collect(tmp_path)
    assert len(rows) == len(crossings.SUPPLIES) * len(crossings.TEMPS)
    assert all(figures == {name: float(value) for name, value in FIGURES.items()} for _, figures, _, _ in rows)
    record = crossings.table(rows, "Runs read from a test folder.")
    assert "| fast_cold | 105 | 1.14 | 2.375 | 6.42 | 0 | 0 | 3.25 | 3.1 | 0 | 5 | 1 18 4; 2 20 5 |" in record
    assert "| slow_hot (locked as slow_cold) | -40 | 1.14 | 2.375 |" in record


def test_a_missing_figure_or_folder_is_recorded_unmeasured(tmp_path):
    every_point(tmp_path)
    short = dict(FIGURES)
    del short["start_bringup_failures"]
    broken = tmp_path / "fast_low" / "spec" / "model" / "fast_cold_temp_105_vcc_2.375_vdd_1.14"
    (broken / "command.log").write_text("\n".join(f"{name} = {value}" for name, value in short.items()) + "\n")
    for folder in (tmp_path / "typical_high").rglob("header.spice"):
        folder.unlink()
    rows = {where: reason for where, _, _, reason in crossings.collect(tmp_path)}
    assert "printed no start_bringup_failures" in rows[("fast_cold", 105.0, 1.14, 2.375)]
    assert "no run folder" in rows[("typical", -40.0, 1.26, 2.625)]
    assert rows[("fast_cold", -40.0, 1.14, 2.375)] is None


def test_an_unreadable_header_is_an_error(tmp_path):
    point(tmp_path, "typical", "typical", 105, 1.2, 2.5, header="* typical at a hot corner")
    with pytest.raises(crossings.CrossingsError, match="names no corner"):
        crossings.collect(tmp_path)


def test_the_script_keeps_the_record_on_bad_input(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("earlier record\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), "--collect-only",
                           "--out", str(tmp_path / "absent"), "--record", str(record)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "no such folder" in done.stderr
    assert record.read_text() == "earlier record\n"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), "--jobs", "0",
                           "--record", str(record)], capture_output=True, text=True)
    assert done.returncode == 2
    assert record.read_text() == "earlier record\n"
