import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402

PS = 1e-12


def test_unwrap_codes_carries_the_instants_past_one_period():
    instants = (150e-12 + 3.125e-12 * np.arange(64)) % 200e-12
    unwrapped = characterise.unwrap_codes(instants)
    np.testing.assert_allclose(np.diff(unwrapped), 3.125e-12)
    assert unwrapped[0] == pytest.approx(150e-12)
    assert unwrapped[-1] == pytest.approx(150e-12 + 63 * 3.125e-12)


def test_the_code_schedule_ends_on_code_0_and_holds_the_slow_codes_longer():
    codes, changes, stop = characterise.code_schedule()
    assert codes == list(range(64)) + [0]
    holds = np.diff([0.0] + changes + [stop])
    assert len(holds) == len(codes)
    assert holds[codes.index(16)] > holds[codes.index(15)]
    assert holds[-1] == pytest.approx(characterise.LONG_HOLDS[0])


def responses(tau_ps=300.0, amplitude=-0.05, dt=-0.16):
    """An IIR response that rises over 1 UI from 20 ps and decays with tau_ps, and a DT step at 50 ps."""
    t = np.arange(1201) * PS
    rise = np.clip((t - 20e-12) / 100e-12, 0, 1)
    iir = amplitude * rise * np.exp(-np.clip(t - 120e-12, 0, None) / (tau_ps * PS))
    step = dt * (t >= 50e-12)
    return t, iir, step


def test_decay_constant_of_an_exponential():
    _, iir, _ = responses(tau_ps=300.0)
    assert characterise.decay_constant(iir, "iir") == pytest.approx(300e-12, rel=0.01)


def test_a_response_that_does_not_decay_is_refused():
    with pytest.raises(characterise.CharacterisationError, match="no decay"):
        characterise.decay_constant(-np.linspace(0, 1, 500), "iir")


def falling_pulse(main=0.2, tau_ps=100.0, start_ps=50.0, peak_ps=300.0):
    """A pulse on a 1 ps grid from start_ps, peaking at peak_ps and falling with tau_ps."""
    t = (start_ps + np.arange(2000)) * PS
    wave = main * np.exp(-np.abs(t - peak_ps * PS) / (tau_ps * PS))
    return {"wave": wave, "start": start_ps * PS, "peak_delay": peak_ps * PS}


def test_correction_factor_solves_the_edge_rules_and_the_data_sample():
    _, iir, step = responses(tau_ps=300.0)
    pulse = falling_pulse(main=0.2, tau_ps=100.0)
    factors = characterise.correction_factor(pulse, {31: step}, {(tau, 31): iir for tau in range(8)})

    # by hand: the pulse 1, 1.5 and 2.5 UI after its peak, the IIR response at code 31 at the
    # same delays (0.8 of its peak at 1 UI, then exp(-t/300 ps) from 120 ps), DT -0.16 V
    p1, p15, p25 = 0.2 * np.exp(-1.0), 0.2 * np.exp(-1.5), 0.2 * np.exp(-2.5)
    r1, r15, r25 = -0.05 * 0.8, -0.05 * np.exp(-30 / 300), -0.05 * np.exp(-130 / 300)
    iir_code = -31 * p25 / r25
    dt_edge = -31 * (p15 + iir_code * r15 / 31) / -0.16
    dt_data = -31 * (p1 + iir_code * r1 / 31) / -0.16
    expected = (dt_data - dt_edge) / iir_code
    assert expected > 0.1
    np.testing.assert_allclose(factors, expected, rtol=1e-6)


def test_correction_factor_refuses_an_iir_tap_that_adds_to_the_tail():
    _, iir, step = responses()
    with pytest.raises(characterise.CharacterisationError, match="does not oppose"):
        characterise.correction_factor(falling_pulse(), {31: step}, {(tau, 31): -iir for tau in range(8)})


def test_tap_tables_interpolate_the_dt_step_and_scale_the_iir():
    _, iir, step = responses()
    dt = {31: step[:401], 16: step[:401] * 16 / 31, 1: step[:401] / 31}
    iir_table = {(tau, 31): iir for tau in range(8)}
    iir_table[(characterise.IIR_GAIN_TAU, 8)] = iir * 0.25
    iir_table[(characterise.IIR_GAIN_TAU, 16)] = iir * 0.5
    tables = characterise.tap_tables(dt, iir_table)
    assert tables["dt_codes"] == [0, 1, 16, 31]
    assert tables["dt_mv"][31] == pytest.approx(-160.0)
    assert tables["dt_mv"][8] == pytest.approx(-160.0 * (1 + 7 / 15 * 15) / 31, rel=1e-6)
    assert tables["iir_codes"] == [0, 8, 16, 31]
    np.testing.assert_allclose(tables["iir_gain"], [0, 0.25, 0.5, 1])
    assert len(tables["iir_pulse_mv"]) == 8 * tables["iir_length"]


def test_a_dt_tap_of_the_wrong_sign_is_carried_into_the_tables():
    _, iir, step = responses()
    dt = {31: -step[:401], 1: -step[:401] / 31}
    tables = characterise.tap_tables(dt, {(tau, 31): iir for tau in range(8)} | {(3, 8): iir, (3, 16): iir})
    assert tables["dt_mv"][31] == pytest.approx(160.0)
