#!/usr/bin/env python3
"""model bench: the characterisation at one corner, then the logic training the real-number model."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

# Bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "model"))

import bench_runs  # noqa: E402
import characterise  # noqa: E402
import params  # noqa: E402
from lane_deck import corner_from_environment, netlist_kind  # noqa: E402
from measure import MeasureError  # noqa: E402

# Sinusoidal jitter at 10 MHz, rising until the estimate at 1e-12 fails
JTOL_MHZ = 10.0
JTOL_AMPLITUDES = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)
CK312_US = 3.2e-3
# Eyes of the fixed case, past the first lines of its dump, while the IIR tap settles on the codes
FIXED_RUN_UI = 2048
FIXED_SKIP_UI = 128


class BenchError(Exception):
    pass


def fixed_eye(params_path, folder, codes, dt, name):
    dump = folder / f"{name}.dump"
    bench_runs.run_case("fixed", params_path, folder, [
        f"+tcode={codes['tcode']}", f"+dt={dt}", f"+iir={codes['iir']}", f"+tau={codes['tau']}",
        f"+pi_data={codes['pi_data']}", f"+run_ui={FIXED_RUN_UI}", f"+dump={dump}"], name=name)
    dumped = bench_runs.read_dump(dump)
    if dumped["ui"].size < FIXED_RUN_UI:
        raise BenchError(f"{dump.name}: {dumped['ui'].size} UI where the run asked {FIXED_RUN_UI}")
    kept = slice(FIXED_SKIP_UI, None)
    return bench_runs.eye_height(dumped["ui"][kept], dumped["bit"][kept], dumped["data_mv"][kept])


def adaptation_penalty(params_path, folder, codes):
    """The eye at the adapted codes against the best eye over every DT code at the same phase."""
    adapted = fixed_eye(params_path, folder, codes, codes["dt"], "fixed_adapted")
    sweep = [fixed_eye(params_path, folder, codes, dt, f"fixed_dt{dt}") for dt in range(32)]
    best = int(np.argmax(sweep))
    figures = {"eye_adapted_mv": adapted, "eye_best_mv": sweep[best], "dt_best": best,
               "adaptation_penalty_pct": bench_runs.penalty_pct(adapted, sweep[best])}
    # the correction factor that would have reached the best DT code from the adapted one
    if codes["iir"] > 0:
        figures["k_best_eye_32nds"] = 32.0 * (best - codes["dt_adapted"]) / codes["iir"]
    return figures


def training(k):
    """Plusargs of every case that trains, as the train case runs it."""
    return [f"+k={k}", f"+timeout_adapt={bench_runs.TRAIN_TIMEOUT_ADAPT_CYCLES}"]


def jitter_tolerance(params_path, folder, k, noise_mv, rj_ps, log):
    """Largest 10 MHz amplitude whose worst margin gives a BER of 1e-12 or better; None if even none fails."""
    passed = None
    for amplitude in JTOL_AMPLITUDES:
        name = f"jtol_{amplitude:g}"
        dump, detail = folder / f"{name}.dump", folder / f"{name}.detail"
        figures = bench_runs.run_case("jtol", params_path, folder, [
            *training(k), f"+sj_uipp={amplitude:g}", f"+sj_mhz={JTOL_MHZ:g}", f"+dump={dump}", f"+detail={detail}"],
            name=name)
        if "prbs_errors" not in figures:
            raise BenchError(f"case jtol at {amplitude:g} UIpp printed no prbs_errors")
        dumped = bench_runs.read_dump(dump)
        details = bench_runs.read_detail(detail)
        if details["ui"].size != dumped["ui"].size or np.any(details["ui"] != dumped["ui"]):
            raise BenchError(f"{detail.name} and {dump.name} hold different UIs")
        # ten whole periods, rounded up to whole CK312 cycles of 32 UI
        needed = math.ceil(10 / JTOL_MHZ / CK312_US) * 32
        if dumped["ui"].size < needed:
            raise BenchError(f"{dump.name} holds {dumped['ui'].size} UI, less than ten jitter periods ({needed})")
        z, ber = bench_runs.worst_margin(dumped["bit"], dumped["data_mv"], details["offset_mv"], details["slope"],
                                         noise_mv, rj_ps)
        log(f"model: jitter {amplitude:g} UIpp at {JTOL_MHZ:g} MHz: {int(figures['prbs_errors'])} errors, "
            f"worst margin {z:.2f} sigma, BER estimate {ber:.2g}")
        if figures["prbs_errors"] > 0 or ber > bench_runs.TARGET_BER:
            return passed, amplitude
        passed = amplitude
    return passed, None


def start_states(params_path, folder, k, log):
    """Figures of training from every start state and offset sample."""
    starts = bench_runs.start_states(params_path, folder, k)
    worst = max(starts, key=lambda start: start["settle_us"])
    settles = sorted(start["settle_us"] for start in starts)
    unsettled = [start for start in starts if not start["settled"]]
    failed = [start for start in starts if not start["shipped_track"]]
    timeouts = [start for start in failed if start["shipped_error"] == bench_runs.ADAPT_TIMEOUT_ERROR]
    seeds = sorted({start["seed"] for start in starts})
    rotations = sorted({start["rotation"] for start in starts})
    log(f"model: start states: {len(starts)} trainings from reset over rotations {rotations[0]} to {rotations[-1]} "
        f"and seeds {', '.join(str(seed) for seed in seeds)}; settling median {settles[len(settles) // 2]:.4g} us, worst "
        f"{worst['settle_us']:.4g} us at rotation {worst['rotation']}, seed {worst['seed']}"
        + (f", {len(unsettled)} cut off by the adapt time-out (lower bounds)" if unsettled else ""))
    codes = sorted({start["codes"] for start in starts})
    log(f"model: start states: codes DT adapted, IIR, TAU settled at: {'; '.join(' '.join(map(str, c)) for c in codes)}")
    for start in failed:
        log(f"model: start states: shipped bring-up at rotation {start['rotation']}, seed {start['seed']} ended "
            f"without track, error {start['shipped_error']}")
    return {"start_settle_worst_us": worst["settle_us"], "start_bringup_failures": len(failed),
            "start_adapt_timeouts": len(timeouts)}


def print_codes(codes):
    print(f"tcode = {codes['tcode']}")
    for name in ("dt", "dt_adapted", "iir", "tau", "pi_data"):
        print(f"code_{name} = {codes[name]}")


def print_cpu(characterised, start):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)
    print(f"characterise_cpu_minutes = {characterised['cpu_minutes']:.4g}")
    print(f"cpu_minutes = {cpu / 60:.4g}")


def unsettled(corner, trained, codes, failure, characterised, start):
    """A training that ends in the adapt time-out is a measured result: adaptation had not settled
    when the sequencer gave up, so that instant is printed as settle_us, a lower bound. Every
    figure that needs settled codes is left unmeasured, and its row fails for want of it.
    """
    ended = bench_runs.cut_off_us(trained)
    if ended is None:
        print(f"model: {failure}".replace("=", " "), file=sys.stderr)
        return 1
    print(f"model: corner {corner.name}; figures of the real-number model on blocks characterised from the "
          f"{netlist_kind(corner)}")
    print(f"model: adaptation did not settle: the sequencer gave up at {ended:.4g} us with the adapt time-out, "
          f"so settle_us is printed as that instant, a lower bound ({failure})".replace("=", " "))
    print("model: not measured, as no settled codes exist: clock_pattern_moves, jtol_10mhz_uipp, "
          "adaptation_penalty_pct, and the start states (start_settle_worst_us, start_bringup_failures)")
    print_codes(codes)
    print(f"settle_us = {ended:.6g}")
    print_cpu(characterised, start)
    return 0


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed = {}
    unmeasured = []
    try:
        corner = corner_from_environment()
        folder = corner.folder
        folder.mkdir(parents=True, exist_ok=True)
        records, characterised = characterise.characterise(corner, log=lambda text: print(f"model: {text}"))
        params_path = params.write(folder / characterise.PARAMS_NAME, records,
                                   f"`.venv/bin/python benches/model.py` under signoff at {corner.name} "
                                   f"({netlist_kind(corner)})")
        k = int(records["k"])
        noise_mv, rj_ps = float(records["latch_noise_mv"]), float(records["rj_ps"])

        trained, failure = bench_runs.train_verdict(params_path, folder, k)
        codes = {name: trained[name] for name in bench_runs.TRAINED_CODES}
        if failure is not None:
            return unsettled(corner, trained, codes, failure, characterised, start)
        if "settle_us" in trained:
            printed["settle_us"] = trained["settle_us"]
        else:
            unmeasured.append("settle_us: adaptation never settled")
        for name in ("lock_us", "prbs_bits", "prbs_errors"):
            if name in trained:
                printed[f"train_{name}"] = trained[name]
        params.write(folder / "trained.params", {**records, "dt_code": codes["dt"], "iir_code": codes["iir"],
                                                 "tau_code": codes["tau"], "pi_data_code": codes["pi_data"]},
                     f"benches/model.py at {corner.name} ({netlist_kind(corner)}), with the codes that the logic found")

        pattern = bench_runs.run_case("clock_pattern", params_path, folder, training(k))
        if "clock_pattern_moves" in pattern:
            printed["clock_pattern_moves"] = pattern["clock_pattern_moves"]
        else:
            unmeasured.append("clock_pattern_moves: the case printed none")

        passed, failed = jitter_tolerance(params_path, folder, k, noise_mv, rj_ps, print)
        if passed is None:
            unmeasured.append("jtol_10mhz_uipp: the estimate fails without jitter")
        else:
            printed["jtol_10mhz_uipp"] = passed
            if failed is None:
                print(f"model: jitter tolerance at least {passed:g} UIpp, the largest amplitude run")

        printed.update(adaptation_penalty(params_path, folder, codes))
        printed.update(start_states(params_path, folder, k, print))
    except (MeasureError, params.ParamsError, bench_runs.RunError, BenchError) as error:
        print(f"model: {error}".replace("=", " "), file=sys.stderr)
        return 1

    print(f"model: corner {corner.name}; figures of the real-number model on blocks characterised from the "
          f"{netlist_kind(corner)}")
    print(f"model: BER estimated from the worst margin with {rj_ps:g} ps random jitter and {noise_mv:g} mV latch "
          f"noise, both assumed, as Gaussian tails")
    print_codes(codes)
    print(f"k_32nds = {k}")
    print(f"assumed_rj_ps = {rj_ps:g}")
    print(f"assumed_noise_mv = {noise_mv:g}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print_cpu(characterised, start)
    for reason in unmeasured:
        print(f"model: not measured: {reason}", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
