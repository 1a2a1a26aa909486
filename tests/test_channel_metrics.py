import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.channel_metrics import echo, loss_db, pulse_error_pct, pulse_through, pwl_spectrum, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "channel"
AC_HEADER = ["frequency", "s21", "s21"]
sys.path.insert(0, str(ROOT / "channel"))

import transmitter  # noqa: E402

RC_CORNER = 1 / (2 * np.pi * 1e3 * 1e-12)


def trapezoid(amplitude=1.0, ui=100e-12, edge=30e-12, delay=1e-9):
    return transmitter.pwl_points([amplitude, 0.0], ui, edge, delay)


def ramp_response(x, tau):
    x = np.clip(x, 0, None)
    return x - tau * (1 - np.exp(-x / tau))


def rc_trapezoid(t, tau, amplitude=1.0, ui=100e-12, edge=30e-12, delay=1e-9):
    """RC low-pass response to the trapezoid above, as a sum of four ramps."""
    start, stop = delay - edge / 2, delay + ui - edge / 2
    ramps = (ramp_response(t - start, tau) - ramp_response(t - start - edge, tau)
             - ramp_response(t - stop, tau) + ramp_response(t - stop - edge, tau))
    return amplitude / edge * ramps


def grid(step, top):
    return np.arange(int(round(top / step)) + 1) * step


# Reading ngspice output
def test_reads_the_rc_case():
    data = read_wrdata(CASES / "rc_lowpass_ac.txt", AC_HEADER, rows=101)
    assert data.shape == (101, 3)
    assert data[50, 0] == pytest.approx(1e9)


@pytest.mark.parametrize("name", ["empty.txt", "truncated_ac.txt", "garbled_ac.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, AC_HEADER)


def test_unparsed_number_fails(tmp_path):
    text = (CASES / "rc_lowpass_ac.txt").read_text().replace("2.0000000000e+07", "2.0000000000f+07", 1)
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(tmp_path / "bad.txt", AC_HEADER)


def test_wrong_header_or_count_fails():
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(CASES / "rc_lowpass_ac.txt", ["frequency", "s21"])
    with pytest.raises(MeasureError, match="rows"):
        read_wrdata(CASES / "rc_lowpass_ac.txt", AC_HEADER, rows=5001)


# Loss
def test_rc_loss_from_ngspice():
    data = read_wrdata(CASES / "rc_lowpass_ac.txt", AC_HEADER)
    s21 = data[:, 1] + 1j * data[:, 2]
    for at in (RC_CORNER, 1e9, 2e9):
        expected = 10 * np.log10(1 + (at / RC_CORNER) ** 2)
        assert loss_db(data[:, 0], s21, at) == pytest.approx(expected, abs=0.02)


def test_loss_of_a_gain_is_negative():
    freq = np.array([0.0, 1e9, 2e9])
    assert loss_db(freq, np.array([2.0, 2.0, 0.5]), 1e9) == pytest.approx(-6.0206, abs=1e-3)
    assert loss_db(freq, np.array([2.0, 2.0, 0.5]), 1.5e9) == pytest.approx(0.0, abs=1e-9)


def test_loss_fails_outside_or_on_bad_data():
    freq = np.array([0.0, 1e9, 2e9])
    with pytest.raises(MeasureError):
        loss_db(freq, np.ones(3), 5e9)
    with pytest.raises(MeasureError):
        loss_db(freq, np.array([1.0, 0.0, 1.0]), 1e9)
    with pytest.raises(MeasureError):
        loss_db(freq, np.array([1.0, np.nan, 1.0]), 1e9)
    with pytest.raises(MeasureError):
        loss_db(freq[::-1], np.ones(3), 1e9)
    with pytest.raises(MeasureError):
        loss_db(freq, np.ones(2), 1e9)


# Pulse spectrum
def test_trapezoid_spectrum():
    freq = grid(10e6, 50e9)
    ui, edge, delay = 100e-12, 30e-12, 1e-9
    expected = ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * (delay + ui / 2))
    assert np.abs(pwl_spectrum(trapezoid(), freq) - expected).max() < 1e-6 * ui


def test_uneven_triangle_spectrum():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 1.0), (1.06e-9, 0.0)]
    fine = np.linspace(0, 1.06e-9, 200001)
    wave = np.interp(fine, *zip(*points))
    for f in (0.0, 1e3, 3e9, 17e9):
        direct = np.trapezoid(wave * np.exp(-2j * np.pi * f * fine), fine)
        assert pwl_spectrum(points, np.array([f]))[0] == pytest.approx(direct, rel=1e-6, abs=1e-20)
    swapped = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.0), (1.06e-9, 0.0)]
    assert abs(pwl_spectrum(swapped, np.array([17e9]))[0] - pwl_spectrum(points, np.array([17e9]))[0]) > 1e-12


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (1e-9, 1.0)],
    [(0.0, 0.0), (1e-9, 1.0), (2e-9, 1.0)],
    [(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)],
    [(0.0, 0.0), (1e-9, np.nan), (2e-9, 0.0)],
])
def test_bad_pwl_fails(points):
    with pytest.raises(MeasureError):
        pwl_spectrum(points, np.array([1e9]))


# Inverse FFT pulse
def test_rc_pulse_matches_the_analytic_response():
    tau = 20e-12
    freq = grid(10e6, 200e9)
    s21 = 1 / (1 + 2j * np.pi * freq * tau)
    t, y = pulse_through(freq, s21, pwl_spectrum(trapezoid(0.4), freq), 1e-12)
    exact = rc_trapezoid(t, tau, 0.4)
    assert np.abs(y - exact).max() < 1e-3 * exact.max()
    assert t[np.argmax(y)] == pytest.approx(t[np.argmax(exact)], abs=2e-12)


def test_pure_delay_moves_the_pulse():
    delay = 1.234e-9
    freq = grid(50e6, 500e9)
    points = trapezoid(0.4)
    t, y = pulse_through(freq, np.exp(-2j * np.pi * freq * delay), pwl_spectrum(points, freq), 1e-12)
    times, values = zip(*points)
    shifted = np.interp(t, np.array(times) + delay, values, left=0, right=0)
    assert np.abs(y - shifted).max() < 0.01 * 0.4
    assert t[np.argmax(y)] == pytest.approx(1e-9 + 50e-12 + delay, abs=36e-12)


def test_pulse_fails_on_a_short_record_or_narrow_grid():
    freq = grid(100e6, 200e9)
    spectrum = pwl_spectrum(trapezoid(), freq)
    with pytest.raises(MeasureError, match="died away"):
        pulse_through(freq, 1 / (1 + 2j * np.pi * freq * 5e-9), spectrum, 1e-12)
    narrow = grid(10e6, 20e9)
    with pytest.raises(MeasureError, match="fallen off"):
        pulse_through(narrow, np.ones(narrow.size), pwl_spectrum(trapezoid(), narrow), 1e-12)
    with pytest.raises(MeasureError, match="uniform grid"):
        pulse_through(freq[1:], np.ones(freq.size - 1), spectrum[1:], 1e-12)
    with pytest.raises(MeasureError, match="coarse"):
        pulse_through(freq, np.ones(freq.size), spectrum, 10e-12)


# Pulse error and echo
def test_pulse_error_is_the_largest_difference_over_the_peak():
    t = np.arange(0, 10e-9, 1e-12)
    expected = 0.2 * np.exp(-((t - 3e-9) / 50e-12) ** 2)
    coarse = np.arange(0, 10e-9, 0.5e-12)
    simulated = 0.2 * np.exp(-((coarse - 3e-9) / 50e-12) ** 2)
    for first, second in ((0.006, -0.002), (-0.002, 0.006)):
        bumped = simulated.copy()
        bumped[np.argmin(np.abs(coarse - 4e-9))] += first
        bumped[np.argmin(np.abs(coarse - 6e-9))] += second
        assert pulse_error_pct(t, expected, coarse, bumped) == pytest.approx(3.0, rel=1e-3)
    assert pulse_error_pct(t, expected, coarse, 2 * simulated) == pytest.approx(100.0, rel=1e-3)
    assert pulse_error_pct(t, expected, coarse, -simulated) == pytest.approx(200.0, rel=1e-3)


def test_pulse_error_uses_the_simulated_span_only():
    t = np.arange(0, 10e-9, 1e-12)
    expected = np.where(t < 5e-9, np.sin(t / 1e-9), 5.0)
    short = t[t < 4e-9]
    assert pulse_error_pct(t, expected, short, np.sin(short / 1e-9)) == pytest.approx(0.0, abs=1e-9)


def test_pulse_error_fails_on_bad_input():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        pulse_error_pct(t, np.zeros_like(t), t, np.zeros_like(t))
    with pytest.raises(MeasureError):
        pulse_error_pct(t, np.ones_like(t), t + 2e-9, np.ones_like(t))
    with pytest.raises(MeasureError):
        pulse_error_pct(t, np.ones_like(t), t[::-1], np.ones_like(t))
    with pytest.raises(MeasureError):
        pulse_error_pct(t, np.ones_like(t), t, np.ones(t.size - 1))


def test_echo_picks_the_larger_difference():
    ui = 100e-12
    t = np.arange(0, 10e-9, 1e-12)
    reference = np.exp(-((t - 2e-9) / 50e-12) ** 2)
    for near, far, position, size in ((-0.01, 0.004, 12.0, -0.01), (0.004, -0.01, 20.0, -0.01)):
        loaded = reference.copy()
        loaded[np.argmin(np.abs(t - 3.2e-9))] += near
        loaded[np.argmin(np.abs(t - 4.0e-9))] += far
        assert echo(t, reference, loaded, ui, 5, 30) == pytest.approx((position, size), abs=1e-9)


def test_echo_fails_past_the_record():
    t = np.arange(0, 3e-9, 1e-12)
    reference = np.exp(-((t - 2e-9) / 50e-12) ** 2)
    with pytest.raises(MeasureError):
        echo(t, reference, reference, 100e-12, 5, 30)


# Bench transmitter
def test_prbs7_sequence():
    bits = transmitter.prbs7(254)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 254))
    assert len({tuple(bits[k:k + 7]) for k in range(127)}) == 127
    assert transmitter.prbs7(10, seed=0x01) != transmitter.prbs7(10, seed=0x40)
    with pytest.raises(ValueError):
        transmitter.prbs7(10, seed=0)


def test_pattern_edges_are_centred_on_the_bit_boundaries():
    points = transmitter.pwl_points([0.4, 0.4, -0.4], ui=100e-12, edge=30e-12, delay=1e-9)
    expected = [(0.0, 0.0), (0.985e-9, 0.0), (1.015e-9, 0.4), (1.185e-9, 0.4), (1.215e-9, -0.4)]
    assert np.allclose(points, expected, rtol=0, atol=1e-16)
    with pytest.raises(ValueError):
        transmitter.pwl_points([0.4], ui=100e-12, edge=30e-12, delay=10e-12)


def test_transmitter_subcircuit():
    text = transmitter.transmitter_lines("tx", [1, 0], delay=1e-9)
    lines = text.splitlines()
    assert lines[0] == ".subckt tx OUTP OUTN" and lines[-1] == ".ends tx"
    assert "bp srcp 0 v = pwl(time," in lines
    assert "+ 0,0, 9.85e-10,0, 1.015e-09,0.4, 1.085e-09,0.4," in text
    assert "+ 0,0, 9.85e-10,0, 1.015e-09,-0.4, 1.085e-09,-0.4," in text
    # a B-source's pwl goes on along its last segment, so the last level is held by one more knot
    assert "1.115e-09,-0.4, 1.00000000112,-0.4\n+ )" in text
    for element in ("rp srcp padp 50", "cp padp 0 2e-13", "cacp padp OUTP 1e-07"):
        assert element in lines
    with pytest.raises(ValueError):
        transmitter.transmitter_lines("tx", [1, 2])
