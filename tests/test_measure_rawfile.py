import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.rawfile import read_raw

CASES = Path(__file__).parent / "cases" / "measure"
RAW_FILES = ["rc.raw", "rc_ascii.raw"]


def rc_step(t):
    """Output of the RC case for the rising edge of its input (1 V in 100 ps from 1 ns)."""
    tau, ramp, start = 0.5e-9, 100e-12, 1e-9
    x = np.clip(t - start, 0, None)
    during = (x - tau * (1 - np.exp(-x / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-x / tau)
    return 0.5 * np.where(x < ramp, during, after)


def copy_with(folder, tmp_path, name, old, new):
    data = (folder / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


# known answers

@pytest.mark.parametrize("name", RAW_FILES)
def test_transient_is_last_plot(name, measure_raws):
    raw = read_raw(measure_raws / name)
    assert raw.plotname == "Transient Analysis"
    assert raw.title == "rc low-pass with a resistive load for the raw file reader"
    assert raw.names == ["time", "v(in)", "v(out)", "i(vin)"]
    t = raw.time
    assert t[0] == 0 and t[-1] == pytest.approx(8e-9)
    high = t < 5.1e-9
    assert np.abs(raw.vector("v(out)")[high] - rc_step(t[high])).max() < 5e-3
    assert raw.vector("V(OUT)").shape == t.shape


@pytest.mark.parametrize("name", RAW_FILES)
def test_operating_point_by_name(name, measure_raws):
    raw = read_raw(measure_raws / name, "operating point")
    assert raw.points == 1
    assert raw.vector("v(out)")[0] == pytest.approx(0.25)

    # ngspice's source current flows into its + terminal: negative while delivering
    assert raw.vector("i(vin)")[0] == pytest.approx(-0.25e-3)


@pytest.mark.parametrize("name", RAW_FILES)
def test_ac_plot(name, measure_raws):
    raw = read_raw(measure_raws / name, "AC Analysis")
    f = raw.frequency
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(1e10)
    expected = 0.5 / (1 + 2j * np.pi * f * 0.5e-9)
    assert np.abs(raw.vector("v(out)") - expected).max() < 1e-9
    with pytest.raises(MeasureError, match="no time"):
        raw.time


def test_binary_and_ascii_agree(measure_raws):
    binary = read_raw(measure_raws / "rc.raw")
    text = read_raw(measure_raws / "rc_ascii.raw")
    for name in binary.names:
        assert np.allclose(binary.vector(name), text.vector(name), rtol=1e-12, atol=0)


def test_fresh_ngspice_run(tmp_path, measure_raws):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / "rc.sp", tmp_path)
    for name, ascii in (("fresh.raw", False), ("fresh_ascii.raw", True)):
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
        environment.pop("SPICE_ASCIIRAWFILE", None)
        if ascii:
            environment["SPICE_ASCIIRAWFILE"] = "1"
        subprocess.run([ngspice, "-b", "-r", name, "rc.sp"], cwd=tmp_path, env=environment,
                       check=True, capture_output=True)
        fresh = read_raw(tmp_path / name)
        reference = read_raw(measure_raws / "rc.raw")
        assert fresh.names == reference.names
        assert np.allclose(fresh.vector("v(out)"), reference.vector("v(out)"), rtol=1e-9, atol=1e-12)


# missing or garbled input

def test_missing_vector_names_near_ones(measure_raws):
    raw = read_raw(measure_raws / "rc.raw")
    with pytest.raises(MeasureError, match=r"no vector 'v\(ou\)'.*v\(out\)"):
        raw.vector("v(ou)")


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", RAW_FILES)
def test_truncated_data(tmp_path, name, measure_raws):
    path = tmp_path / name
    path.write_bytes((measure_raws / name).read_bytes()[:-100])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", RAW_FILES)
def test_point_count_mismatch(tmp_path, name, measure_raws):
    path = copy_with(measure_raws, tmp_path, name, b"No. Points: 180 ", b"No. Points: 179 ")
    with pytest.raises(MeasureError, match="179 points"):
        read_raw(path)


@pytest.mark.parametrize("name", RAW_FILES)
def test_killed_run_announces_no_points(tmp_path, name, measure_raws):
    path = copy_with(measure_raws, tmp_path, name, b"No. Points: 180 ", b"No. Points: 0   ")
    with pytest.raises(MeasureError, match="no points"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 180", b"No. Points: abc", "not a number"),
        (b"No. Variables: 4", b"No. Variables: 5", "does not parse"),
        (b"Flags: real", b"Flags: reel", "unknown flags"),
        (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "variable 2 of 4"),
        (b"Plotname: Transient", b"Plotnam Transient", "does not parse"),
    ],
)
def test_garbled_header(tmp_path, old, new, message, measure_raws):
    path = copy_with(measure_raws, tmp_path, "rc.raw", old, new)
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_garbled_ascii_value(tmp_path, measure_raws):
    path = copy_with(measure_raws, tmp_path, "rc_ascii.raw", b"\t5.000000000000000e-01\n", b"\t5.0000x0e-01\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(path, "operating point")


def test_nan_in_vector(tmp_path, measure_raws):
    data = bytearray((measure_raws / "rc.raw").read_bytes())
    start = data.rindex(b"Binary:\n") + len(b"Binary:\n")
    value = start + (10 * 4 + 2) * 8
    data[value:value + 8] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    raw = read_raw(path)
    assert np.isfinite(raw.vector("v(in)")).all()
    with pytest.raises(MeasureError, match=r"'v\(out\)' holds NaN.*point 10"):
        raw.vector("v(out)")


def test_unknown_plot_and_frequency_of_transient(measure_raws):
    with pytest.raises(MeasureError, match="no plot named 'noise'"):
        read_raw(measure_raws / "rc.raw", "noise")
    with pytest.raises(MeasureError, match="no frequency"):
        read_raw(measure_raws / "rc.raw").frequency
