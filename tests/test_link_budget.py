import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "channel"))

import link_budget  # noqa: E402
import make_channel  # noqa: E402
import params  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.params"

# Pulse knots after the pulse's start at 1000 ps: time in ps, mV. The peak is at 1400 ps after the
# launch, then one post-cursor every UI.
KNOTS = [(0, 0.0), (300, 20.0), (400, 195.4), (500, 36.7), (600, 20.0), (700, 12.0), (800, 7.0), (900, 4.0),
         (1000, 2.0), (2000, 0.0)]
# DT step at code 31 against ps after the decision: 1, 3 and 4 UI
DT_KNOTS = [(0, 0.0), (100, -50.0), (300, -60.0), (400, -62.0)]
# IIR response at code 31, exponential with its own time constant at every TAUCODE
IIR_MV = -20.0
TAU_PS = 100.0 + 50.0 * np.arange(8)
TAU_FIT = 4
# CKD rising edges rise 3.125 ps a code, odd codes 0.5 ps late
RISING = 1000 + 3.125 * np.arange(64) + 0.5 * (np.arange(64) % 2)
TRAINED_PI = 53
LATCH_OFFSET_MV = 2.0
LATCH_NOISE_MV = 1.5


def known_records(**changes):
    """A whole parameter set, built here, with a pulse, taps and clocks whose cursors are known by hand."""
    time = np.arange(2001)
    dt_row = np.interp(np.arange(401), *zip(*DT_KNOTS))
    iir_rows = [IIR_MV * np.exp(-np.arange(1201) / tau) for tau in TAU_PS]
    termination = np.linspace(61.0, 43.0, 32)
    values = {
        "format": 1, "corner": "typical", "vdd": 1.2, "vcc": 2.5, "ui_ps": 100,
        "term_ohm": termination, "term_p_ohm": termination - 0.25, "term_n_ohm": termination + 0.25, "tcode": 16,
        "pulse_start_ps": 1000, "pulse_peak_ps": 1400, "pulse_tail_ps": 10,
        "pulse_mv": np.interp(time, *zip(*KNOTS)),
        "dt_codes": [0, 31], "dt_length": 401, "dt_step_mv": np.concatenate([np.zeros(401), dt_row]),
        "dt_mv": -2.0 * np.arange(32),
        "iir_codes": [0, 31], "iir_gain": [0, 1], "iir_length": 1201, "iir_pulse_mv": np.concatenate(iir_rows),
        "iir_tail_ps": TAU_PS, "iir_mv": -4.0 * np.arange(32), "tau_ui": TAU_PS / 100,
        "ckd_rise_ps": RISING, "pi_instant_ps": RISING, "ckd_fall_ps": RISING + 101,
        "cke_rise_ps": RISING + 2, "cke_fall_ps": RISING + 102,
        # the rising instant of the trained PI code falls 12 UI after the peak's bit's launch, at the peak
        "tx_delay_ps": RISING[TRAINED_PI] - 200,
        "latch_offset_mv": LATCH_OFFSET_MV, "latch_noise_mv": LATCH_NOISE_MV, "rj_ps": 1.0,
        "k": 0, "k_per_tau": np.zeros(8), "tau_fit": TAU_FIT,
    }
    values.update(changes)
    return values


def write_records(path, values):
    return params.write(path, values, "tests/test_link_budget.py")


def trained_records(**changes):
    return known_records(dt_code=4, iir_code=17, tau_code=6, pi_data_code=TRAINED_PI, **changes)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def touchstone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    return link_budget.channel_table(folder)


def test_channel_round_trip_matches_make_channel(touchstone):
    path, rows = touchstone
    assert path.name == "channel.s2p"
    read_back = link_budget.read_loss(path, [2.5e9, 5e9, 10e9])
    computed = -make_channel.db(make_channel.s21(make_channel.channel_abcd(np.array([2.5e9, 5e9, 10e9]),
                                                                            make_channel.build())))
    assert read_back == pytest.approx(computed, abs=0.01)
    assert read_back[1] == pytest.approx(16.46, abs=0.01)
    assert [row[0] for row in rows] == ["2.5", "5", "10"]


def test_touchstone_is_100_ohm_differential(touchstone):
    path, _ = touchstone
    header = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert [line.split() for line in header] == [["#", "Hz", "S", "RI", "R", "100.0"]]
    network = link_budget.skrf.Network(str(path))
    assert network.f[0] == pytest.approx(10e6) and network.f[-1] == pytest.approx(20e9)
    side = make_channel.channel_abcd(network.f, make_channel.build())
    assert np.abs(network.s[:, 1, 0] - make_channel.s21(side)).max() < 1e-9
    assert np.abs(network.s[:, 0, 0] - make_channel.s11(side)).max() < 1e-9


def test_known_attenuator_reads_back(tmp_path):
    """A matched 20 dB pad: S21 = 0.1 at every point, written by hand."""
    path = write(tmp_path / "pad.s2p", ["# GHz S MA R 100", "2.5 0 0 0.1 -30 0.1 -30 0 0",
                                        "5 0 0 0.1 -60 0.1 -60 0 0", "10 0 0 0.1 -120 0.1 -120 0 0"])
    assert link_budget.read_loss(path, [5e9]) == pytest.approx([20.0], abs=1e-9)
    with pytest.raises(link_budget.BudgetError, match="no point at 7"):
        link_budget.read_loss(path, [7e9])


def test_bad_touchstone_fails(tmp_path):
    with pytest.raises(link_budget.BudgetError, match="missing"):
        link_budget.read_loss(tmp_path / "none.s2p", [5e9])
    garbled = write(tmp_path / "garbled.s2p", ["# GHz S MA R 100", "5 0 0 0.1 x 0.1 -60 0 0"])
    with pytest.raises(link_budget.BudgetError, match="not a readable Touchstone"):
        link_budget.read_loss(garbled, [5e9])


def test_touchstone_is_never_written_into_the_repository():
    with pytest.raises(link_budget.BudgetError, match="outside the repository"):
        link_budget.write_touchstone(link_budget.channel_network([5e9]), ROOT / "model")


def test_cursors_at_the_pulse_peak_without_trained_codes(tmp_path):
    values = link_budget.read_parameters(write_records(tmp_path / "typical.params", known_records()))
    main, where = link_budget.sampling_point(values)
    assert main == 1400 and "pulse peak" in where
    rows, eye = link_budget.cursors(values)
    assert [row[0] for row in rows[:7]] == ["pre 1", "main", "post 1", "post 2", "post 3", "post 4", "post 5"]
    assert [row[1] for row in rows[:7]] == pytest.approx([20.0, 195.4, 36.7, 20.0, 12.0, 7.0, 4.0])
    assert all(row[2] == row[3] == 0 for row in rows)
    # post 6 to 15 fall from 2 mV by 0.2 mV a UI, then nothing
    assert rows[7][1] == pytest.approx(11.0)
    assert eye == pytest.approx(195.4 - 20.0 - (36.7 + 20.0 + 12.0 + 7.0 + 4.0) - 11.0)


def test_cursors_at_the_trained_codes(tmp_path):
    values = link_budget.read_parameters(write_records(tmp_path / "trained.params", trained_records()))
    main, where = link_budget.sampling_point(values)
    assert main == pytest.approx(1400) and "trained PI code 53" in where
    rows, eye = link_budget.cursors(values)
    named = {row[0]: row[1:] for row in rows}
    assert named["main"] == (pytest.approx(195.4), 0.0, 0.0, pytest.approx(195.4))

    # DT code 4 is 4/31 of code 31: its step at 1 UI on post 1, the rise to 3 UI on post 3, the rest on post 5
    scale = 4 / 31
    assert [named[f"post {n}"][1] for n in range(1, 6)] == pytest.approx(
        [-50 * scale, 0, -10 * scale, 0, -2 * scale])
    # IIR code 17 at TAUCODE 6, not the fit's
    iir = [17 / 31 * IIR_MV * math.exp(-100 * n / TAU_PS[6]) for n in range(1, 6)]
    assert [named[f"post {n}"][2] for n in range(1, 6)] == pytest.approx(iir)
    assert named["post 1"][3] == pytest.approx(36.7 - 50 * scale + iir[0])
    assert named["pre 1"] == (pytest.approx(20.0), 0.0, 0.0, pytest.approx(20.0))

    # the IIR keeps cancelling past post 5, past the pulse's own table
    later = rows[-1]
    tail = [17 / 31 * IIR_MV * math.exp(-100 * n / TAU_PS[6]) for n in range(6, link_budget.tail_cursors(values) + 1)]
    assert later[3] == pytest.approx(sum(abs(value) for value in tail))
    assert eye < named["main"][3] - abs(named["post 1"][3])


def test_sampling_instant_follows_the_clock_table(tmp_path):
    """A later launch moves the sampling instant earlier on the pulse: 10 ps before the peak."""
    values = trained_records()
    values["tx_delay_ps"] = values["tx_delay_ps"] + 10
    values = link_budget.read_parameters(write_records(tmp_path / "early.params", values))
    main, where = link_budget.sampling_point(values)
    assert main == pytest.approx(1390) and "-10.0 ps" in where
    rows, _ = link_budget.cursors(values)
    assert rows[1][1] == pytest.approx(20.0 + 0.9 * 175.4)
    assert rows[2][1] == pytest.approx(195.4 - 0.9 * 158.7)


def test_taps_are_signed(tmp_path):
    """Both taps cancel with negative records; the same taps made positive add to the post-cursors."""
    values = trained_records()
    flipped = trained_records(**{name: -np.asarray(values[name]) for name in
                                 ("dt_step_mv", "dt_mv", "iir_pulse_mv", "iir_mv")})
    cancelling = link_budget.read_parameters(write_records(tmp_path / "cancelling.params", values))
    adding = link_budget.read_parameters(write_records(tmp_path / "adding.params", flipped))
    taps = 4 / 31 * 50 + 17 / 31 * 20 * math.exp(-100 / TAU_PS[6])
    (rows, eye), (flipped_rows, flipped_eye) = link_budget.cursors(cancelling), link_budget.cursors(adding)
    assert rows[2][0] == "post 1"
    assert rows[2][4] == pytest.approx(36.7 - taps)
    assert flipped_rows[2][4] == pytest.approx(36.7 + taps)
    assert flipped_eye < eye - 2 * taps

    reach = dict(link_budget.tap_reach(link_budget.read_parameters(
        write_records(tmp_path / "untrained.params", known_records(dt_mv=2.0 * np.arange(32))))))
    assert reach["DT, settled"] == pytest.approx(62.0)


def test_tap_reach_at_code_31(tmp_path):
    """TAUCODE 4 is the fit's, 300 ps or 3 UI."""
    values = link_budget.read_parameters(write_records(tmp_path / "typical.params", known_records()))
    assert not link_budget.trained(values)
    reach = dict(link_budget.tap_reach(values))
    assert list(reach) == ["DT, 1 UI after the decision", "DT, settled",
                           *(f"IIR at TAUCODE 4 (3.00 UI), {n} UI after the decision" for n in (1, 2, 3)),
                           "IIR at TAUCODE 4, settled step"]
    assert reach["DT, 1 UI after the decision"] == pytest.approx(-50.0)
    assert reach["DT, settled"] == pytest.approx(-62.0)
    for n in (1, 2, 3):
        assert reach[f"IIR at TAUCODE 4 (3.00 UI), {n} UI after the decision"] == pytest.approx(
            IIR_MV * math.exp(-n / 3))
    assert reach["IIR at TAUCODE 4, settled step"] == pytest.approx(-124.0)


def test_noise_jitter_and_energy(tmp_path):
    values = link_budget.read_parameters(write_records(tmp_path / "typical.params", known_records()))
    assert link_budget.norm_quantile(1e-12) == pytest.approx(-7.0345, abs=1e-4)

    # the file's offset is one sigma, 2 mV, and the budget takes three
    noise = dict(link_budget.noise_rows(values, 100.0))
    assert noise["latch offset, 3 sigma (1 sigma 2 mV)"] == pytest.approx(6.0)
    assert noise["latch input noise, 7.03 sigma for 1e-12 (assumed 1 sigma 1.5 mV)"] == pytest.approx(
        1.5 * 7.0345, abs=1e-3)
    assert noise["margin"] == pytest.approx(50.0 - 6.0 - 1.5 * 7.0345, abs=1e-3)

    jitter = {row[0]: row[1] for row in link_budget.jitter_rows(values)}
    assert jitter["PI step, smallest"] == pytest.approx(2.625)
    assert jitter["PI step, mean"] == pytest.approx(3.125)
    assert jitter["PI step, largest"] == pytest.approx(3.625)
    assert jitter["CKD falling less rising less 1 UI, most"] == pytest.approx(1.0)
    assert jitter["edge 16 codes on less data instant, least"] == pytest.approx(52.0)
    assert jitter["edge 16 codes on less data instant, most"] == pytest.approx(52.0)

    rows, total, source = link_budget.energy(values)
    assert "design currents" in source and "not measured" in source
    assert total == pytest.approx((44.5 * 2.5 + 2.1 * 1.2) / 10)


def test_typical_parameters_give_the_characterised_cursors():
    """The committed typical file has no trained codes, so its main cursor is the pulse's peak and the
    others lie whole UIs either side of it. The peak falls between two samples of the pulse, and each
    cursor lies between the two samples a whole number of UIs from them."""
    values = params.read(TYPICAL)
    assert not any(name in values for name in params.TRAINED)
    pulse = values["pulse_mv"]
    ui = int(values["ui_ps"][0])
    peak = values["pulse_peak_ps"][0] - values["pulse_start_ps"][0]
    before = int(np.floor(peak))
    assert pulse.argmax() in (before, before + 1)
    samples = {n: (pulse[before + n * ui], pulse[before + 1 + n * ui]) for n in range(-1, 6)}
    assert min(samples[0]) > 100 and min(samples[1]) > 0

    rows, eye = link_budget.cursors(link_budget.read_parameters(TYPICAL))
    named = {row[0]: row[1] for row in rows}
    for n, name in [(-1, "pre 1"), (0, "main")] + [(n, f"post {n}") for n in range(1, 6)]:
        assert min(samples[n]) - 1e-6 <= named[name] <= max(samples[n]) + 1e-6, name
    assert all(row[2] == row[3] == 0 for row in rows)
    # the last row sums the magnitudes past post 5
    assert eye == pytest.approx(named["main"] - sum(abs(named[name]) for name in named if name != "main"))
    assert named[rows[-1][0]] > 0


def test_budget_prints_every_table(tmp_path):
    for name, values in (("typical.params", known_records()), ("trained.params", trained_records())):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "link_budget.py"), str(tmp_path / "out"),
                               "--params", str(write_records(tmp_path / name, values))],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr
        for title in ("Channel loss", "Cursors", "Noise", "Jitter", "Energy"):
            assert title in done.stdout
        assert "model parameters of typical" in done.stdout
        assert ("trained PI code 53" in done.stdout) == (name == "trained.params")
        assert ("Tap responses at code 31" in done.stdout) == (name == "typical.params")
    assert (tmp_path / "out" / "channel.s2p").is_file()


def replace_line(path, name, line):
    lines = path.read_text().splitlines()
    found = [index for index, text in enumerate(lines) if text.split()[:1] == [name]]
    assert found, name
    if line is None:
        del lines[found[0]]
    else:
        lines[found[0]] = line
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, line, message", [
    ("corner", "corner nominal", "unknown corner 'nominal'"),
    ("rj_ps", "rj_ps 0.8ps", "not a number in 'rj_ps'"),
    ("rj_ps", "rj_ps", "'rj_ps' has no value"),
    ("dt_mv", "dt_mv 1 2 3", "'dt_mv' holds 3 values, not 32"),
    ("tau_code", "tau_code 8", "'tau_code' 8 is outside 0 to 7"),
    ("latch_noise_mv", None, "no latch_noise_mv"),
    ("pi_data_code", None, "trained codes come as a set"),
    ("rj_ps", "rj_ps_typo 1", "unknown record 'rj_ps_typo'"),
])
def test_bad_parameters_fail(tmp_path, name, line, message):
    path = replace_line(write_records(tmp_path / "bad.params", trained_records()), name, line)
    with pytest.raises(link_budget.BudgetError, match=message):
        link_budget.read_parameters(path)


def test_termination_only_file_fails(tmp_path):
    values = {name: value for name, value in known_records().items() if name in params.TERMINATION}
    path = params.write(tmp_path / "termination.params", values, "a test", termination_only=True)
    with pytest.raises(link_budget.BudgetError, match="termination only"):
        link_budget.read_parameters(path)


def test_bad_parameters_exit_non_zero_before_writing(tmp_path):
    bad = replace_line(write_records(tmp_path / "bad.params", known_records()), "corner", "corner tt")
    for path in (tmp_path / "missing.params", bad):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "link_budget.py"), str(tmp_path / "out"),
                               "--params", str(path)], capture_output=True, text=True, timeout=120)
        assert done.returncode == 1
        assert done.stderr.startswith("link_budget: ")
        assert not (tmp_path / "out").exists()
