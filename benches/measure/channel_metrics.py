"""Channel measurements: insertion loss from S21, and a pulse through S21 against the transient."""

from pathlib import Path

import numpy as np

from . import MeasureError

RECORD_TAIL = 0.1        # last share of the inverse FFT record that must be quiet
QUIET = 1e-3             # of the peak, in that tail and at the top of the frequency grid


def read_wrdata(path, header, rows=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    header is the first line as ngspice writes it: the scale, then each vector, a complex vector
    twice (real and imaginary part). Returns a float array with one column per header name.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in header]
    found = lines[0].lower().split()
    if found != names:
        raise MeasureError(f"{path}: header {found} is not {names}")

    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}: {line.strip()!r}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not data:
        raise MeasureError(f"{path}: no data below the header")
    if rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} rows, expected {rows}")
    data = np.array(data)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: holds NaN or infinity")
    return data


def _spectrum(freq, transfer, name="S21"):
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or transfer.shape != freq.shape or freq.size < 2:
        raise MeasureError(f"{name}: frequency and values must be 1-D of equal length, at least 2 points")
    if not (np.isfinite(freq).all() and np.isfinite(transfer).all()):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if not (np.diff(freq) > 0).all():
        raise MeasureError(f"{name}: frequency is not increasing")
    return freq, transfer


def loss_db(freq, s21, at):
    """Insertion loss in dB at frequency `at`, positive for a loss, linear in dB between points."""
    freq, s21 = _spectrum(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"S21: {at:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.abs(s21)
    if (magnitude == 0).any():
        raise MeasureError("S21: holds a zero, so its loss in dB is infinite")
    return float(-np.interp(at, freq, 20 * np.log10(magnitude)))


def pwl_spectrum(points, freq):
    """Fourier transform of a PWL waveform that is 0 before its first knot and after its last.

    points are (time, value) knots with increasing times, and the first and last values are 0.
    The waveform's second derivative is a row of impulses at the knots, which gives the
    transform exactly. Near zero frequency that sum cancels, so the area and centroid are used
    where 2 pi f times the length is below 1e-3.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3:
        raise MeasureError("PWL: needs at least three (time, value) knots")
    times, values = points[:, 0], points[:, 1]
    if not np.isfinite(points).all() or not (np.diff(times) > 0).all():
        raise MeasureError("PWL: knot times must be finite and increasing")
    if values[0] != 0 or values[-1] != 0:
        raise MeasureError("PWL: the waveform must start and end at 0")

    origin = times[0]
    times = times - origin
    slopes = np.concatenate([[0.0], np.diff(values) / np.diff(times), [0.0]])
    kicks = np.diff(slopes)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    centroid = np.sum(np.diff(times) * (times[1:] * (2 * values[1:] + values[:-1])
                                        + times[:-1] * (values[1:] + 2 * values[:-1])) / 6) / area \
        if area != 0 else 0.0

    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    small = np.abs(omega) * times[-1] < 1e-3
    safe = np.where(small, 1.0, omega)
    exact = (kicks[None, :] * np.exp(-1j * safe[:, None] * times[None, :])).sum(axis=1) / (1j * safe) ** 2
    near_zero = area * np.exp(-1j * omega * centroid)
    return np.where(small, near_zero, exact) * np.exp(-1j * omega * origin)


def pulse_through(freq, s21, spectrum, step):
    """Time response of a waveform of the given spectrum through S21, by inverse FFT.

    freq must be the grid 0, df, 2 df and so on. The record is 1 / df long and periodic, so the
    response must have died away in its last tenth, and the product must have fallen off at the
    top of the grid. Returns (t, y) with a time step of `step`.
    """
    freq, s21 = _spectrum(freq, s21)
    spectrum = np.asarray(spectrum, dtype=complex)
    if spectrum.shape != freq.shape or not np.isfinite(spectrum).all():
        raise MeasureError("pulse spectrum: must be finite and on the S21 grid")
    df = freq[1]
    if freq[0] != 0 or not np.allclose(np.diff(freq), df, rtol=1e-9, atol=0):
        raise MeasureError("S21: the inverse FFT needs the uniform grid 0, df, 2 df and so on")
    points = int(round(1 / (df * step)))
    if points < 2 * (freq.size - 1):
        raise MeasureError(f"time step {step:g} s is too coarse for the top frequency {freq[-1]:g} Hz")

    product = s21 * spectrum
    product[0] = product[0].real
    top = int(np.ceil(0.9 * freq.size))
    if np.abs(product[top:]).max() > QUIET * np.abs(product).max():
        raise MeasureError("S21 times the pulse has not fallen off at the top of the frequency grid")
    response = np.fft.irfft(product, points) * points * df
    peak = np.abs(response).max()
    tail = response[int((1 - RECORD_TAIL) * points):]
    if peak == 0 or np.abs(tail).max() > QUIET * peak:
        raise MeasureError("the response has not died away within the record: refine the frequency step")
    return np.arange(points) * step, response


def pulse_error_pct(t, expected, t_simulated, simulated):
    """Largest |simulated - expected| over the simulated span, as a percentage of the expected peak.

    The simulated waveform is interpolated linearly onto the expected one's time grid.
    """
    t, expected = _waveform(t, expected, "expected pulse")
    t_simulated, simulated = _waveform(t_simulated, simulated, "simulated pulse")
    inside = (t >= t_simulated[0]) & (t <= t_simulated[-1])
    if inside.sum() < 2:
        raise MeasureError("pulse error: the two waveforms do not overlap")
    peak = np.abs(expected[inside]).max()
    if peak == 0:
        raise MeasureError("pulse error: the expected pulse is zero over the simulated span")
    difference = np.interp(t[inside], t_simulated, simulated) - expected[inside]
    return float(100 * np.abs(difference).max() / peak)


def echo(t, reference, loaded, ui, start_ui, stop_ui):
    """Largest difference of `loaded` from `reference` from start_ui to stop_ui after the loaded peak.

    Returns its position in UI after that peak and its signed size.
    """
    t, reference = _waveform(t, reference, "reference pulse")
    t, loaded = _waveform(t, loaded, "loaded pulse")
    if not 0 <= start_ui < stop_ui:
        raise MeasureError(f"echo: window {start_ui} to {stop_ui} UI is empty")
    main = t[np.argmax(loaded)]
    window = (t >= main + start_ui * ui) & (t <= main + stop_ui * ui)
    if t[-1] < main + stop_ui * ui or window.sum() < 2:
        raise MeasureError("echo: the record ends before the echo window")
    difference = np.where(window, loaded - reference, 0.0)
    index = int(np.argmax(np.abs(difference)))
    return float((t[index] - main) / ui), float(difference[index])


def _waveform(t, values, name):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or values.shape != t.shape or t.size < 2:
        raise MeasureError(f"{name}: time and values must be 1-D of equal length, at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(values).all()):
        raise MeasureError(f"{name}: holds NaN or infinity")
    if not (np.diff(t) > 0).all():
        raise MeasureError(f"{name}: time is not increasing")
    return t, values
