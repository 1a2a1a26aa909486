import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench_runs  # noqa: E402


def two_level_signal(low_even, low_odd, count=64):
    """Latch inputs of +-100 mV with one weak 1 and one weak 0 on each parity."""
    ui = np.arange(count)
    bits = (ui // 3) % 2
    values = np.where(bits == 1, 100.0, -100.0)
    values[10] = 100.0 - low_even if bits[10] else -100.0 + low_even
    values[11] = 100.0 - low_odd if bits[11] else -100.0 + low_odd
    return ui, bits, values


def test_eye_is_the_worst_parity():
    ui, bits, values = two_level_signal(30.0, 55.0)
    # the parity of UI 11 loses 55 mV on one side: 200 - 55
    assert bench_runs.eye_height(ui, bits, values) == pytest.approx(145.0)
    ui, bits, values = two_level_signal(0.0, 0.0)
    assert bench_runs.eye_height(ui, bits, values) == pytest.approx(200.0)


def test_a_closed_eye_is_negative():
    ui, bits, values = two_level_signal(0.0, 250.0)
    assert bench_runs.eye_height(ui, bits, values) == pytest.approx(-50.0)


def test_an_eye_needs_both_bit_values_on_each_parity():
    with pytest.raises(bench_runs.RunError, match="both bit values"):
        bench_runs.eye_height(np.arange(8), np.ones(8), np.full(8, 50.0))


def test_penalty_and_agreement_arithmetic():
    assert bench_runs.penalty_pct(135.0, 150.0) == pytest.approx(10.0)
    assert bench_runs.penalty_pct(150.0, 150.0) == 0.0
    assert bench_runs.agreement_pct(180.0, 150.0) == pytest.approx(20.0)
    assert bench_runs.agreement_pct(120.0, 150.0) == pytest.approx(20.0)
    with pytest.raises(bench_runs.RunError):
        bench_runs.penalty_pct(10.0, -5.0)
    with pytest.raises(bench_runs.RunError):
        bench_runs.agreement_pct(10.0, 0.0)


def test_q_function_at_known_points():
    assert bench_runs.q_function(0.0) == pytest.approx(0.5)
    # 1e-12 lies at 7.034 sigma; a factor of 2 in sigma would give 3.2e-4
    assert bench_runs.q_function(7.034) == pytest.approx(1.0e-12, rel=0.01)
    assert bench_runs.q_function(7.034 / 2) == pytest.approx(2.18e-4, rel=0.02)


def test_worst_margin_with_noise_alone():
    bits = np.array([1, 0, 1, 0])
    values = np.array([40.0, -30.0, 21.0, -50.0])
    z, ber = bench_runs.worst_margin(bits, values, np.zeros(4), np.zeros(4), noise_mv=3.0, rj_ps=1.0)
    assert z == pytest.approx(7.0)
    assert ber == pytest.approx(0.5 * math.erfc(7.0 / math.sqrt(2)), rel=1e-9)
    assert 1e-12 < ber < 2e-12


def test_worst_margin_adds_jitter_through_the_slope_and_the_offset():
    # 28 mV, less a 4 mV offset against the bit, over sqrt(3^2 + (4 mV/ps * 1 ps)^2) = 5 mV
    z, ber = bench_runs.worst_margin([1], [28.0], [-4.0], [4.0], noise_mv=3.0, rj_ps=1.0)
    assert z == pytest.approx(24.0 / 5.0)
    assert ber == pytest.approx(7.93e-7, rel=0.01)
    # the same margin on a zero
    z, _ = bench_runs.worst_margin([0], [-28.0], [4.0], [-4.0], noise_mv=3.0, rj_ps=1.0)
    assert z == pytest.approx(24.0 / 5.0)


def test_a_wrong_decision_gives_no_estimate_below_one():
    z, ber = bench_runs.worst_margin([1, 0], [20.0, 5.0], [0.0, 0.0], [0.0, 0.0], noise_mv=1.0, rj_ps=0.0)
    assert z == pytest.approx(-5.0)
    assert ber == 1.0


def test_worst_margin_needs_a_tail():
    with pytest.raises(bench_runs.RunError, match="Gaussian tail"):
        bench_runs.worst_margin([1], [10.0], [0.0], [0.0], noise_mv=0.0, rj_ps=0.0)


def test_figures_are_read_from_name_value_lines():
    text = "case train: pass\nlock_us = 1.25\nsettle_us = 4.5e0\nstate = 5\nnote: a = b\nlane_model: x\n"
    assert bench_runs.figures_of(text) == {"lock_us": 1.25, "settle_us": 4.5, "state": 5.0}


def test_a_dump_with_a_wrong_line_fails(tmp_path):
    path = tmp_path / "d.dump"
    path.write_text("10 1 95.3 1 87.0 1 59\n11 0 -90.1 0 -96.3 0\n")
    with pytest.raises(bench_runs.RunError, match="6 fields"):
        bench_runs.read_dump(path)
    path.write_text("10 1 95.3 1 nan 1 59\n")
    with pytest.raises(bench_runs.RunError, match="not finite"):
        bench_runs.read_dump(path)
    with pytest.raises(bench_runs.RunError, match="missing"):
        bench_runs.read_dump(tmp_path / "none.dump")


def test_a_missing_bench_fails_the_run(tmp_path):
    with pytest.raises(bench_runs.RunError, match="missing"):
        bench_runs.run_case("train", tmp_path / "p.params", tmp_path, bench=tmp_path / "no_bench")


def test_a_failing_case_fails_the_run(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text("#!/bin/sh\necho 'tcode = 16'\necho 'case calibrate: fail: search ended at code 31'\n")
    bench.chmod(0o755)
    with pytest.raises(bench_runs.RunError, match="search ended at code 31"):
        bench_runs.run_case("calibrate", tmp_path / "p.params", tmp_path, bench=bench)
    bench.write_text("#!/bin/sh\necho 'tcode = 16'\nexit 3\n")
    with pytest.raises(bench_runs.RunError):
        bench_runs.run_case("calibrate", tmp_path / "p.params", tmp_path, bench=bench)


def test_a_failed_check_keeps_its_figures_and_a_broken_run_raises(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text("#!/bin/sh\necho 'bringup_end_us = 21.23'\necho 'error = 5'\n"
                     "echo 'case train: fail: bring-up returned 5 (adapt time-out)'\nexit 1\n")
    bench.chmod(0o755)
    figures, failure = bench_runs.run_case_verdict("train", tmp_path / "p.params", tmp_path, bench=bench)
    assert figures == {"bringup_end_us": 21.23, "error": 5.0}
    assert "adapt time-out" in failure

    # a run that could not run at all (exit 2), or that failed without saying so, still raises
    bench.write_text("#!/bin/sh\necho 'case train: fail: +k must be an integer'\nexit 2\n")
    with pytest.raises(bench_runs.RunError, match="must be an integer"):
        bench_runs.run_case_verdict("train", tmp_path / "p.params", tmp_path, bench=bench)
    bench.write_text("#!/bin/sh\necho 'error = 5'\nexit 1\n")
    with pytest.raises(bench_runs.RunError):
        bench_runs.run_case_verdict("train", tmp_path / "p.params", tmp_path, bench=bench)


def test_training_adds_the_long_adapt_time_out(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text('#!/bin/sh\necho "args $*"\nfor code in tcode dt dt_adapted iir tau pi_data; do '
                     'echo "$code = 3"; done\necho "case train: pass"\n')
    bench.chmod(0o755)
    figures, failure = bench_runs.train_verdict(tmp_path / "p.params", tmp_path, 6, bench=bench)
    assert failure is None and figures["iir"] == 3
    log = (tmp_path / "train.log").read_text()
    assert "+timeout_adapt=6250" in log and "+k=6" in log


START_BENCH = r"""#!/bin/sh
# trains when +k is given; the training at rotation 3 and the shipped bring-up at rotation 1 time out
case "$*" in
  *+k=*) trained=1 ;;
  *) trained=0 ;;
esac
case "$*" in
  *+rotation=3\ *) late=1 ;;
  *) late=0 ;;
esac
case "$*" in
  *+rotation=1\ *) stuck=1 ;;
  *) stuck=0 ;;
esac
for code in tcode dt dt_adapted iir tau pi_data; do echo "$code = 4"; done
if [ $trained = 1 ] && [ $late = 1 ]; then
  echo "bringup_end_us = 21.2"; echo "error = 5"; echo "case train: fail: bring-up returned 5 (adapt time-out)"; exit 1
fi
if [ $trained = 0 ] && [ $stuck = 1 ]; then
  echo "bringup_end_us = 9.3"; echo "error = 5"; echo "case train: fail: bring-up returned 5 (adapt time-out)"; exit 1
fi
echo "settle_us = 5.5"; echo "error = 0"; echo "case train: pass"
"""


def test_start_states_keep_a_cut_off_training_as_a_lower_bound(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text(START_BENCH)
    bench.chmod(0o755)
    starts = bench_runs.start_states(tmp_path / "p.params", tmp_path, 6, seeds=(1, 2), rotations=range(4),
                                     bench=bench)
    assert len(starts) == 8
    late = [start for start in starts if not start["settled"]]
    assert [(start["seed"], start["rotation"], start["settle_us"]) for start in late] == [(1, 3, 21.2), (2, 3, 21.2)]
    stuck = [start for start in starts if not start["shipped_track"]]
    assert [(start["rotation"], start["shipped_error"]) for start in stuck] == [(1, 5), (1, 5)]
    # the shipped bring-up writes neither K nor the long time-out
    shipped = (tmp_path / "shipped_s2_r1.log").read_text().splitlines()[0]
    assert "+seed=2" in shipped and "+rotation=1" in shipped and "+k=" not in shipped and "timeout_adapt" not in shipped
    assert "+k=6" in (tmp_path / "start_s2_r1.log").read_text()


def test_start_states_fail_on_a_training_that_ends_otherwise(tmp_path):
    bench = tmp_path / "bench"
    bench.write_text("#!/bin/sh\nfor code in tcode dt dt_adapted iir tau pi_data; do echo \"$code = 4\"; done\n"
                     "echo 'error = 4'\necho 'case train: fail: bring-up returned 4 (lock time-out)'\nexit 1\n")
    bench.chmod(0o755)
    with pytest.raises(bench_runs.RunError, match="lock time-out"):
        bench_runs.start_states(tmp_path / "p.params", tmp_path, 6, seeds=(1,), rotations=(0,), bench=bench)
