"""Runs of the logic bench with the model, and the figures that the model and lane benches take from them."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, eye  # noqa: E402

BENCH = ROOT / "build" / "logic" / "vistap_bench"
TARGET_BER = 1e-12


class RunError(Exception):
    """A run of the logic bench that failed, or an output that cannot be read."""


def figures_of(text):
    """The `name = number` lines of a run's output."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or len(name.split()) != 1:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def run_case(case, params_path, folder, plusargs=(), name=None, bench=None):
    """Runs one case; returns its figures. Its output goes to FOLDER/NAME.log.

    A run that exits non-zero or prints a failure of its case raises RunError.
    """
    figures, failure = run_case_verdict(case, params_path, folder, plusargs, name, bench)
    if failure is not None:
        raise RunError(failure)
    return figures


def run_case_verdict(case, params_path, folder, plusargs=(), name=None, bench=None):
    """Runs one case; returns its figures and None, or, where the case ran to a failed check, the
    figures it printed and the failure. A run that could not run at all raises RunError.
    """
    bench = Path(bench or BENCH)
    if not bench.is_file():
        raise RunError(f"{bench}: missing; build the logic bench first")
    folder = Path(folder)
    log = folder / f"{name or case}.log"
    command = [str(bench), f"+case={case}", f"+params={params_path}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.startswith(f"case {case}: fail")]
    if done.returncode == 1 and failed:
        return figures_of(done.stdout), f"case {case} ({log.name}): {failed[0]}"
    if done.returncode != 0 or failed:
        detail = failed[0] if failed else (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise RunError(f"case {case} ({log.name}): {detail}")
    return figures_of(done.stdout), None


# Dumps of the model

DUMP_FIELDS = 7


def read_dump(path):
    """A +dump file as arrays: ui, bit, data_mv, data, edge_mv, edge, code."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != DUMP_FIELDS:
            raise RunError(f"{path}:{number}: {len(fields)} fields, a dump line has {DUMP_FIELDS}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number") from None
    if not rows:
        raise RunError(f"{path}: no dump lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: a latch input is not finite")
    names = ("ui", "bit", "data_mv", "data", "edge_mv", "edge", "code")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_detail(path):
    """A +detail file as arrays: ui, parity, instant_ps, slope_mv_per_ps, offset_mv, data_mv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    try:
        table = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise RunError(f"{path}: garbled ({error})") from None
    if table.size == 0 or table.shape[1] != 6 or not np.all(np.isfinite(table)):
        raise RunError(f"{path}: not six finite numbers a line")
    names = ("ui", "parity", "instant_ps", "slope", "offset_mv", "data_mv")
    return {name: table[:, k] for k, name in enumerate(names)}


# Eyes

def eye_height(ui, bits, values):
    """Worst over the two parities of ui of the lowest 1 less the highest 0 (negative when closed)."""
    ui, bits, values = (np.asarray(array, dtype=float) for array in (ui, bits, values))
    eyes = {}
    for parity in (0, 1):
        chosen = (ui % 2) == parity
        try:
            eyes[parity] = eye.eye_height(values[chosen], bits[chosen])
        except MeasureError as error:
            raise RunError(f"eye of parity {parity}: {error}") from None
    return eye.worst(eyes)[0]


def penalty_pct(adapted, best):
    """Eye lost at the adapted codes against the best eye, in percent of the best."""
    if not best > 0:
        raise RunError(f"the best eye of the sweep is {best:g} mV, so no penalty can be stated")
    return 100.0 * (best - adapted) / best


def agreement_pct(model, lane):
    """The model's eye against the lane's, in percent of the lane's, as a magnitude."""
    if not lane > 0:
        raise RunError(f"the lane's eye is {lane:g} mV, so the model cannot be compared with it")
    return 100.0 * abs(model - lane) / lane


# Bit error rate from the worst margin

def q_function(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def worst_margin(bits, values, offsets, slopes, noise_mv, rj_ps):
    """Smallest margin of the data samples in units of its own sigma, and the BER it gives.

    Each sample's margin is its latch input, with its latch offset, on the side of its bit. Its
    sigma adds the latch noise and the random jitter through the input's slope at the instant.
    """
    bits, values, offsets, slopes = (np.asarray(array, dtype=float) for array in (bits, values, offsets, slopes))
    if not bits.size or not (bits.shape == values.shape == offsets.shape == slopes.shape):
        raise RunError("margins need equal, non-empty arrays")
    if noise_mv < 0 or rj_ps < 0 or noise_mv == rj_ps == 0:
        raise RunError("the Gaussian tail needs a positive noise or random jitter")
    margins = np.where(bits == 1, 1.0, -1.0) * (values + offsets)
    sigma = np.sqrt(noise_mv ** 2 + (slopes * rj_ps) ** 2)
    z = float(np.min(margins / sigma))
    return z, q_function(z) if z > 0 else 1.0


# Training

TRAINED_CODES = ("tcode", "dt", "dt_adapted", "iir", "tau", "pi_data")
# TIMEOUT_ADAPT while training, in CK312 cycles: 20 us, twice the specification's settling limit.
# The sequencer would give up adapting 10 us after adapt begins; the longer time-out lets a slow
# settling be measured instead of cut off.
TRAIN_TIMEOUT_ADAPT_CYCLES = 6250


def train(params_path, folder, k, plusargs=(), name="train"):
    """The logic trained on the model from reset: its figures, with the codes as whole numbers."""
    figures, failure = train_verdict(params_path, folder, k, plusargs, name)
    if failure is not None:
        raise RunError(failure)
    return figures


def train_verdict(params_path, folder, k, plusargs=(), name="train", bench=None):
    """As train, but a bring-up that ends in an error returns its figures and the failure."""
    figures, failure = run_case_verdict("train", params_path, folder,
                                        [f"+k={int(k)}", f"+timeout_adapt={TRAIN_TIMEOUT_ADAPT_CYCLES}", *plusargs],
                                        name=name, bench=bench)
    missing = [code for code in TRAINED_CODES if code not in figures]
    if missing:
        raise RunError(f"case train printed no {', '.join(missing)}")
    for code in TRAINED_CODES:
        figures[code] = int(figures[code])
    return figures, failure


# Start states

# The dividers can come up in any of 16 states, each putting the word boundary on another stream
# sample (the model's +rotation), and every die has its own latch offsets (the model's +seed).
START_ROTATIONS = tuple(range(16))
START_SEEDS = (1, 2, 3)
ADAPT_TIMEOUT_ERROR = 5
# PRBS run after track in the start-state runs, which need only the bring-up
START_RUN_US = 0.2


def cut_off_us(trained):
    """The instant at which the adapt time-out cut a training off, or None where it ended otherwise."""
    if int(trained.get("error", -1)) == ADAPT_TIMEOUT_ERROR and "bringup_end_us" in trained:
        return trained["bringup_end_us"]
    return None


def start_states(params_path, folder, k, seeds=START_SEEDS, rotations=START_ROTATIONS, bench=None):
    """Two bring-ups from reset at every start state and offset sample: training as train runs it,
    for the settling, and the shipped bring-up (the registers' reset values, K left at its reset
    value), for how it ends. A training cut off by the adapt time-out gives that instant as its
    settling, a lower bound. Returns one dict per start.
    """
    starts = []
    for seed in seeds:
        for rotation in rotations:
            where = [f"+seed={seed}", f"+rotation={rotation}", f"+run_us={START_RUN_US:g}"]
            name = f"start_s{seed}_r{rotation}"
            trained, failure = train_verdict(params_path, folder, k, where, name=name, bench=bench)
            if failure is None and "settle_us" in trained:
                settle_us, settled = trained["settle_us"], True
            elif (ended := cut_off_us(trained)) is not None:
                settle_us, settled = ended, False
            else:
                raise RunError(failure or f"{name}: the bring-up reached track but printed no settle_us")
            shipped, shipped_failure = run_case_verdict("train", params_path, folder, where,
                                                        name=f"shipped_s{seed}_r{rotation}", bench=bench)
            if "error" not in shipped:
                raise RunError(f"shipped_s{seed}_r{rotation}: the case printed no error")
            starts.append({"seed": seed, "rotation": rotation, "settle_us": settle_us, "settled": settled,
                           "codes": tuple(trained[code] for code in ("dt_adapted", "iir", "tau")),
                           "shipped_track": shipped_failure is None, "shipped_error": int(shipped["error"])})
    return starts
