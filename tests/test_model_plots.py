import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
import plot_bathtub  # noqa: E402
import plot_training  # noqa: E402

UI_PS = 100.0
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.params"


def training_lines():
    """Lines as the bench's train case writes them: idle until the bring-up code starts at 0.05 us, track
    at 1.6 us, DT and IIR climbing in adapt, settled from 1.2 us, frozen 0.8 to 0.9 us."""
    lines = []
    for cycle in range(600):
        time = cycle * 0.0032
        state = 0 if time < 0.05 else 1 if time < 0.1 else 2 if time < 0.2 else 3 if time < 0.6 else 4 if time < 1.6 else 5
        adapting = time >= 0.6
        dt = min(int((time - 0.6) * 20), 12) if adapting else 0
        iir = min(int((time - 0.6) * 30), 17) if adapting else 0
        settled = int(time >= 1.2)
        applied = min(dt + (11 * iir) // 32 * settled, 31)
        frozen = int(0.8 <= time < 0.9)
        lines.append(f"{time:.4f} {state} 16 {applied} {dt} {iir} {6 if adapting else 0} {(cycle // 4) % 64}"
                     f" {settled} {frozen}")
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_reads_its_known_shape(tmp_path):
    trace = plot_training.read_trace(write(tmp_path / "trace.txt", ["# header"] + training_lines()))
    assert len(trace["time_us"]) == 600
    changes = {plot_training.STATES[state]: at for at, state in plot_training.state_changes(trace)}
    assert list(changes) == ["idle", "clock check", "calibrate", "lock", "adapt", "track"]
    assert changes["clock check"] == pytest.approx(0.05, abs=0.0033)
    assert changes["lock"] == pytest.approx(0.2, abs=0.0033)
    assert changes["track"] == pytest.approx(1.6, abs=0.0033)
    assert plot_training.first_rise(trace["time_us"], trace["settled"]) == pytest.approx(1.2, abs=0.0033)
    assert trace["dt"].max() == 12 + 5 and trace["dt_adapted"].max() == 12 and trace["iir"].max() == 17


def test_trace_plots(tmp_path):
    trace = write(tmp_path / "trace.txt", training_lines())
    output = tmp_path / "plots" / "training.png"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "plot_training.py"), str(trace),
                           "--output", str(output), "--run", "test trace"], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("index, value, message", [
    (9, None, "9 fields"),
    (2, "1x", "not a number"),
    (1, "7", "unknown state 7"),
    (7, "64", "pi_data 64"),
    (6, "8", "tau 8"),
    (3, "-1", "dt -1"),
])
def test_garbled_trace_fails(tmp_path, index, value, message):
    lines = training_lines()
    fields = lines[100].split()
    fields[index:index + 1] = [] if value is None else [value]
    lines[100] = " ".join(fields)
    with pytest.raises(plot_training.TraceError, match=message):
        plot_training.read_trace(write(tmp_path / "trace.txt", lines))


def test_trace_that_goes_back_in_time_fails(tmp_path):
    lines = training_lines()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(plot_training.TraceError, match="goes back"):
        plot_training.read_trace(write(tmp_path / "trace.txt", lines))


def test_bad_trace_exits_non_zero_and_writes_nothing(tmp_path):
    output = tmp_path / "training.png"
    for trace in (tmp_path / "missing.txt", write(tmp_path / "empty.txt", ["# nothing"])):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "plot_training.py"), str(trace),
                               "--output", str(output), "--run", "test"], capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 1
        assert "plot_training:" in done.stderr
        assert not output.exists()


# Bathtub
def parameters(path, noise_mv=5.0, rj_ps=1.0):
    """typical.params with the noise and jitter of a test."""
    values = params.read(TYPICAL)
    values.update(latch_noise_mv=noise_mv, rj_ps=rj_ps)
    return params.write(path, values, "tests/test_model_plots.py")


def v_eye_dump(path, values, peak_mv=120.0, centre_ps=0.0, offsets=(0.0, 0.0), codes=range(64), lines=40,
               invert=False):
    """Latch inputs of +-peak_mv at the centre falling linearly to 0 half a UI away, each decided with its
    latch's offset; each latch's bits alternate in pairs, so half are ones."""
    phases, parities = plot_bathtub.latch_phases(values)
    rows = []
    for code in codes:
        for ui in range(1000, 1000 + lines):
            latch = 0 if ui % 2 == parities[0][code] else 1
            distance = abs((phases[latch][code] - centre_ps + UI_PS / 2) % UI_PS - UI_PS / 2)
            margin = peak_mv * (1 - distance / (UI_PS / 2))
            bit = (ui // 2) % 2
            value = margin if bit != invert else -margin
            decision = int(value + offsets[latch] > 0)
            rows.append(f"{ui} {bit} {value:.4f} {decision} 0.0000 0 {code}")
    return write(path, rows)


def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def phases_by_hand(values, code):
    """Each latch's instant at a PI code against the peak of the nearest bit, and that bit's index,
    with bit 0 launched at tx_delay_ps and peaking pulse_peak_ps later."""
    peak = values["tx_delay_ps"][0] + values["pulse_peak_ps"][0]
    result = []
    for table in ("ckd_rise_ps", "ckd_fall_ps"):
        from_peak = values[table][code] - peak
        bit = round(from_peak / UI_PS)
        result.append((from_peak - bit * UI_PS, bit))
    return result


def test_latch_phases_of_typical():
    """Code 53 of the committed file: the falling CKD samples the bit after the rising one's, and the
    two phases differ by the falling edge's distance from 1 UI after the rising."""
    values = params.read(TYPICAL)
    (even, even_bit), (odd, odd_bit) = phases_by_hand(values, 53)
    assert odd_bit == even_bit + 1
    assert odd - even == pytest.approx(values["ckd_fall_ps"][53] - values["ckd_rise_ps"][53] - UI_PS)

    phases, parities = plot_bathtub.latch_phases(values)
    assert phases[:, 53] == pytest.approx([even, odd], abs=1e-6)
    assert list(parities[:, 53]) == [even_bit % 2, odd_bit % 2]
    assert np.all(parities[0] != parities[1])
    assert phases.min() >= -UI_PS / 2 and phases.max() < UI_PS / 2


def test_bathtub_noise_only_at_one_code(tmp_path):
    """20 mV either way at the even latch's phase, offsets +3 and -2 mV, 5 mV of noise: the two sides
    of each latch differ."""
    values = params.read(parameters(tmp_path / "test.params"))
    (even, _), (odd, _) = phases_by_hand(values, 53)
    dumped = plot_bathtub.read_dumps([v_eye_dump(tmp_path / "dump.txt", values, peak_mv=20.0, centre_ps=even,
                                                 offsets=(3.0, -2.0), codes=[53])], skip=0)
    # the odd latch lies off the V's centre by the falling edge's distance from 1 UI
    odd_mv = 20.0 * (1 - abs(odd - even) / (UI_PS / 2))
    (codes, phases, ber), (_, odd_phases, odd_ber) = plot_bathtub.ber_by_code(values, dumped, (3.0, -2.0), 5.0)
    assert list(codes) == [53] and phases == pytest.approx([even], abs=1e-6)
    assert odd_phases == pytest.approx([odd], abs=1e-6)
    assert ber[0] == pytest.approx((gaussian_tail(23 / 5) + gaussian_tail(17 / 5)) / 2, rel=1e-6)
    assert odd_ber[0] == pytest.approx((gaussian_tail((odd_mv - 2) / 5) + gaussian_tail((odd_mv + 2) / 5)) / 2,
                                       rel=1e-3)


def test_bathtub_opening_at_1e12(tmp_path):
    """Margin 2.4 mV/ps off the centre, 5 mV and 1 ps: Q = 7.034 at 39.0 mV, so 67.5 ps open."""
    values = params.read(parameters(tmp_path / "test.params"))
    dumped = plot_bathtub.read_dumps([v_eye_dump(tmp_path / "dump.txt", values)], skip=0)
    for tub in plot_bathtub.bathtubs(values, dumped, (0.0, 0.0)):
        assert tub["width_ps"] == pytest.approx(67.5, abs=1.0)
        assert tub["centre_ps"] == pytest.approx(0.0, abs=1.0)


def test_bathtub_follows_the_eye_centre(tmp_path):
    """An eye centred 20 ps after the peak, wrapping round the UI, with the wall's jitter in quadrature."""
    values = params.read(parameters(tmp_path / "test.params", rj_ps=2.0))
    dumped = plot_bathtub.read_dumps([v_eye_dump(tmp_path / "dump.txt", values, centre_ps=20.0)], skip=0)
    tub = plot_bathtub.bathtubs(values, dumped, (0.0, 0.0))[0]
    assert tub["centre_ps"] == pytest.approx(20.0, abs=1.0)
    at = np.flatnonzero(np.isclose(tub["grid"], -5.0))[0]
    expected = gaussian_tail(60.0 / math.hypot(5.0, 2.0 * 2.4))
    assert math.log10(tub["with_jitter"][at]) == pytest.approx(math.log10(expected), abs=0.15)


def test_bathtub_of_inverted_bits_is_closed(tmp_path):
    values = params.read(parameters(tmp_path / "test.params"))
    dumped = plot_bathtub.read_dumps([v_eye_dump(tmp_path / "dump.txt", values, invert=True)], skip=0)
    for tub in plot_bathtub.bathtubs(values, dumped, (0.0, 0.0)):
        assert tub["ber"].min() >= 0.5 and tub["width_ps"] == 0


@pytest.mark.parametrize("offsets", [(0.0, 0.0), (-2.0, 3.0)])
def test_offsets_that_are_not_the_runs_fail(tmp_path, offsets):
    values = params.read(parameters(tmp_path / "test.params"))
    dumped = plot_bathtub.read_dumps([v_eye_dump(tmp_path / "dump.txt", values, offsets=(3.0, -2.0))], skip=0)
    plot_bathtub.bathtubs(values, dumped, (3.0, -2.0))
    with pytest.raises(plot_bathtub.DumpError, match="disagree with their latch input"):
        plot_bathtub.bathtubs(values, dumped, offsets)


def run_bathtub(tmp_path, dumps, *extra):
    output = tmp_path / "bathtub.png"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "plot_bathtub.py"), *map(str, dumps),
                           "--params", str(parameters(tmp_path / "test.params")), "--offsets-mv", "0", "0",
                           "--output", str(output), "--run", "test dump", *extra],
                          capture_output=True, text=True, timeout=120)
    return done, output


def test_bathtub_plots(tmp_path):
    dump = v_eye_dump(tmp_path / "dump.txt", params.read(TYPICAL))
    done, output = run_bathtub(tmp_path, [dump], "--skip-ui", "0", "--trained-pi", "53")
    assert done.returncode == 0, done.stderr
    assert "rising CKD (even) 0.68 UI" in done.stdout and "falling CKD (odd) 0.68 UI" in done.stdout
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("line, message", [
    ("1000 1 12.5 1 3.0 1", "6 fields"),
    ("1000 1 12.5 1 3.0 1 64", "pi code 64"),
    ("1000 2 12.5 1 3.0 1 5", "0 or 1"),
    ("1000 1 nan 1 3.0 1 5", "not finite"),
    ("1000 1 12.5mV 1 3.0 1 5", "not a number"),
])
def test_garbled_dump_fails(tmp_path, line, message):
    path = v_eye_dump(tmp_path / "dump.txt", params.read(TYPICAL))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(plot_bathtub.DumpError, match=message):
        plot_bathtub.read_dumps([path], skip=0)


def test_bad_input_exits_non_zero_and_writes_nothing(tmp_path):
    values = params.read(TYPICAL)
    three_codes = v_eye_dump(tmp_path / "two.txt", values, codes=[10, 11])
    for dumps, extra, message in (
            ([tmp_path / "missing.txt"], (), "missing"),
            ([three_codes], ("--skip-ui", "0"), "at 2 PI codes, a bathtub needs at least 3"),
            ([v_eye_dump(tmp_path / "short.txt", values, codes=[5])], (), "40 dump lines"),
            ([v_eye_dump(tmp_path / "dump.txt", values)], ("--trained-pi", "64"), "--trained-pi 64")):
        done, output = run_bathtub(tmp_path, dumps, *extra)
        assert done.returncode == 1
        assert done.stderr.startswith("plot_bathtub: ") and message in done.stderr
        assert not output.exists()


def test_garbled_parameters_fail(tmp_path):
    path = parameters(tmp_path / "test.params")
    path.write_text(path.read_text().replace("rj_ps 1\n", "rj_ps one\n"))
    with pytest.raises(plot_bathtub.DumpError, match="not a number in 'rj_ps'"):
        plot_bathtub.read_parameters(path)
