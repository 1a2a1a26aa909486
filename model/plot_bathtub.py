#!/usr/bin/env python3
"""Plots the bathtub of the data latches, an estimated BER against sampling phase, from model dumps.

    .venv/bin/python model/plot_bathtub.py DUMP [DUMP ...] --params FILE --offsets-mv EVEN ODD
        [--trained-pi CODE] --output PNG --run "TEXT"

Each DUMP holds the model's +dump lines (ui, transmitted bit, data latch input mV, data decision,
edge latch input mV, edge decision, data PI code), for example one run of the bench's fixed case at
each PI code. The runs must be made without random jitter and noise, because both are added here
as Gaussian tails with the figures of the parameter file. The data latch inputs in a dump leave out
the latch offsets, so the offsets that the run printed (data even, data odd) are given here, and
every decision in the dumps must agree with them.
"""

import argparse
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))

import params  # noqa: E402

TARGET_BER = 1e-12
FLOOR = 1e-300
GRID_PS = 0.25
KERNEL_SIGMAS = 10
SKIP_UI = 128
# dump values are written to 0.1 uV and printed offsets to 1 uV
AGREEMENT_MV = 0.01
LATCHES = ("rising CKD (even)", "falling CKD (odd)")


class DumpError(Exception):
    """A dump or parameter file that cannot be used: missing, garbled or out of range."""


def read_parameters(path):
    try:
        values = params.read(path)
    except params.ParamsError as error:
        raise DumpError(str(error)) from None
    if "pulse_mv" not in values:
        raise DumpError(f"{path}: holds the termination only, the bathtub needs the whole model")
    return values


def read_dumps(paths, skip=SKIP_UI):
    """Dump lines after the first SKIP of each file, as arrays: ui, bit, data_mv, decision, code.

    The first lines are left out because the DFE's history then still holds decisions taken before
    the bench's codes reached the model.
    """
    rows = []
    for path in map(Path, paths):
        if not path.is_file():
            raise DumpError(f"{path}: missing")
        count = 0
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 7:
                raise DumpError(f"{path}:{number}: {len(fields)} fields, a dump line has 7")
            try:
                ui, bit, data, decision, edge, edge_decision, code = (
                    int(fields[0]), int(fields[1]), float(fields[2]), int(fields[3]), float(fields[4]),
                    int(fields[5]), int(fields[6]))
            except ValueError:
                raise DumpError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not (np.isfinite(data) and np.isfinite(edge)):
                raise DumpError(f"{path}:{number}: latch input is not finite")
            if {bit, decision, edge_decision} - {0, 1} or ui < 0:
                raise DumpError(f"{path}:{number}: bits and decisions must be 0 or 1, ui not negative")
            if not 0 <= code < params.PI_CODES:
                raise DumpError(f"{path}:{number}: pi code {code} outside 0 to {params.PI_CODES - 1}")
            count += 1
            if count > skip:
                rows.append((ui, bit, data, decision, code))
        if count <= skip:
            raise DumpError(f"{path}: {count} dump lines, more than the {skip} left out are needed")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(("ui", "bit", "data_mv", "decision", "code"))}


def latch_phases(values):
    """Per PI code and data latch: the sampling phase from the sampled bit's pulse peak in ps, and
    the parity of the bits that the latch samples.

    The model takes the bit nearest each nominal instant, and the two instants of a CKD period
    are a whole number of periods apart from the table's, so the table alone gives both.
    """
    ui = params.scalar(values, "ui_ps")
    peak = params.scalar(values, "tx_delay_ps") + params.scalar(values, "pulse_peak_ps")
    phases, parities = np.zeros((2, params.PI_CODES)), np.zeros((2, params.PI_CODES), dtype=int)
    for latch, table in enumerate(("ckd_rise_ps", "ckd_fall_ps")):
        after_peak = values[table] - peak
        bit = np.floor(after_peak / ui + 0.5)
        phases[latch] = after_peak - bit * ui
        parities[latch] = bit.astype(int) % 2
    clash = np.flatnonzero(parities[0] == parities[1])
    if clash.size:
        raise DumpError(f"both data latches sample bits of one parity at PI code {clash[0]}, so their"
                        f" samples cannot be told apart")
    return phases, parities


def margins(values, dumped, offsets_mv):
    """Latch of every sample, and its margin in mV: the input with its latch offset, on its bit's side.

    Every decision must agree with the sign of input and offset, which catches offsets that are
    not the run's and runs with noise or jitter.
    """
    _, parities = latch_phases(values)
    codes = dumped["code"].astype(int)
    latch = np.where(dumped["ui"].astype(int) % 2 == parities[0][codes], 0, 1)
    with_offset = dumped["data_mv"] + np.asarray(offsets_mv, dtype=float)[latch]
    wrong = (np.abs(with_offset) > AGREEMENT_MV) & ((with_offset > 0) != (dumped["decision"] == 1))
    if wrong.any():
        first = int(np.flatnonzero(wrong)[0])
        raise DumpError(f"{int(wrong.sum())} decisions disagree with their latch input and the offsets"
                        f" {offsets_mv[0]:g}, {offsets_mv[1]:g} mV (first at ui {int(dumped['ui'][first])}, code"
                        f" {codes[first]}): the run had noise or jitter, or other offsets")
    return latch, np.where(dumped["bit"] == 1, with_offset, -with_offset)


def gaussian_tail(x):
    return 0.5 * np.array([math.erfc(value / math.sqrt(2)) for value in np.ravel(x)]).reshape(np.shape(x))


def ber_by_code(values, dumped, offsets_mv, noise_mv):
    """For each latch: the phases (ps) of the PI codes present, and the mean BER there from the noise alone."""
    phases, _ = latch_phases(values)
    latch, margin = margins(values, dumped, offsets_mv)
    codes = dumped["code"].astype(int)
    result = []
    for which in (0, 1):
        present = np.unique(codes[latch == which])
        ber = []
        for code in present:
            here = margin[(latch == which) & (codes == code)]
            ber.append(gaussian_tail(here / noise_mv).mean() if noise_mv > 0 else np.mean(here <= 0))
        order = np.argsort(phases[which][present])
        result.append((present[order], phases[which][present][order], np.array(ber)[order]))
    return result


def with_random_jitter(phases, ber, rj_ps, ui_ps, full):
    """BER on a fine phase grid with Gaussian jitter of the sampling instant.

    The rate at phase p is the noise-only rate averaged over p + t, t ~ N(0, rj_ps), interpolated in
    log10 between scanned phases: around the UI when every code was scanned, else flat beyond the
    ends of the scan.
    """
    log_ber = np.log10(np.clip(ber, FLOOR, None))
    period = ui_ps if full else None
    if full:
        grid = np.arange(-ui_ps / 2, ui_ps / 2, GRID_PS)
    else:
        grid = np.arange(phases[0], phases[-1] + GRID_PS / 2, GRID_PS)
    if rj_ps <= 0:
        return grid, 10 ** np.interp(grid, phases, log_ber, period=period)
    offsets = np.arange(-KERNEL_SIGMAS * rj_ps, KERNEL_SIGMAS * rj_ps + GRID_PS / 2, GRID_PS / 4)
    weights = np.exp(-0.5 * (offsets / rj_ps) ** 2)
    weights /= weights.sum()
    samples = 10 ** np.interp(grid[:, None] + offsets[None, :], phases, log_ber, period=period)
    return grid, samples @ weights


def opening(grid, ber, full, target=TARGET_BER):
    """Width in ps of the span around the lowest rate where the rate is at or below target, and its
    centre; around the UI when the grid covers it."""
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0, float(grid[best])
    size = len(ber)

    def good(index):
        if full:
            return ber[index % size] <= target
        return 0 <= index < size and ber[index] <= target

    left = right = 0
    while left < size - 1 and good(best - left - 1):
        left += 1
    while left + right < size - 1 and good(best + right + 1):
        right += 1
    return (left + right + 1) * GRID_PS, float(grid[best] + (right - left) * GRID_PS / 2)


def bathtubs(values, dumped, offsets_mv):
    """Per latch: codes, scanned phases and rates, the grid with random jitter, and the opening."""
    ui = params.scalar(values, "ui_ps")
    noise = params.scalar(values, "latch_noise_mv")
    rj = params.scalar(values, "rj_ps")
    result = []
    for latch, (codes, phases, ber) in enumerate(ber_by_code(values, dumped, offsets_mv, noise)):
        if codes.size < 3:
            raise DumpError(f"the {LATCHES[latch]} latch has samples at {codes.size} PI codes, a bathtub"
                            f" needs at least 3")
        full = codes.size == params.PI_CODES
        grid, with_jitter = with_random_jitter(phases, ber, rj, ui, full)
        width, centre = opening(grid, with_jitter, full)
        result.append({"codes": codes, "phases": phases, "ber": ber, "grid": grid, "with_jitter": with_jitter,
                       "width_ps": width, "centre_ps": centre})
    return result


def plot(values, tubs, offsets_mv, samples, trained_pi, output, run):
    ui = params.scalar(values, "ui_ps")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for latch, (tub, colour) in enumerate(zip(tubs, ("tab:blue", "tab:orange"))):
        axis.semilogy(tub["grid"] / ui, np.clip(tub["with_jitter"], 1e-18, None), color=colour,
                      label=f"{LATCHES[latch]} latch, {tub['width_ps'] / ui:.2f} UI open")
        axis.semilogy(tub["phases"] / ui, np.clip(tub["ber"], 1e-18, None), ".", color=colour, markersize=3)
    if trained_pi is not None:
        phases, _ = latch_phases(values)
        for latch in (0, 1):
            axis.axvline(phases[latch][trained_pi] / ui, color="grey", linestyle=":", linewidth=0.9)
        axis.annotate(f"trained PI code {trained_pi}", (phases[0][trained_pi] / ui, 1e-3), xytext=(3, 0),
                      textcoords="offset points", fontsize=7, color="grey")
    axis.axhline(TARGET_BER, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set(xlabel="sampling phase from the sampled bit's pulse peak (UI)", ylabel="BER, estimate",
             xlim=(-0.5, 0.5), ylim=(1e-18, 1))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower center")
    axis.set_title(f"Bathtub of the data latches at {values['corner']}, real-number model (estimate)", fontsize=9)
    noise, rj = params.scalar(values, "latch_noise_mv"), params.scalar(values, "rj_ps")
    caption = textwrap.wrap(f"Lines: Gaussian tails of {rj:g} ps rms random jitter and {noise:g} mV rms latch noise"
                            f" (both assumed) on {samples} samples, latch offsets {offsets_mv[0]:+.3f} and"
                            f" {offsets_mv[1]:+.3f} mV. Dots: noise only.", 125)
    caption += textwrap.wrap(f"run: {run}", 125)
    figure.text(0.01, 0.01, "\n".join(caption), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.03 + 0.025 * len(caption), 1, 1))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("dumps", nargs="+", help="dump files of the model")
    parser.add_argument("--params", required=True, help="the parameter file that the runs used")
    parser.add_argument("--offsets-mv", type=float, nargs=2, required=True, metavar=("EVEN", "ODD"),
                        help="data latch offsets that the runs printed")
    parser.add_argument("--trained-pi", type=int, help="PI data code to mark")
    parser.add_argument("--skip-ui", type=int, default=SKIP_UI, help="lines left out at the start of each dump")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the dumps, for the caption")
    arguments = parser.parse_args(argv)
    try:
        if arguments.trained_pi is not None and not 0 <= arguments.trained_pi < params.PI_CODES:
            raise DumpError(f"--trained-pi {arguments.trained_pi} is outside 0 to {params.PI_CODES - 1}")
        if arguments.skip_ui < 0:
            raise DumpError("--skip-ui must not be negative")
        values = read_parameters(arguments.params)
        dumped = read_dumps(arguments.dumps, arguments.skip_ui)
        tubs = bathtubs(values, dumped, arguments.offsets_mv)
    except DumpError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    plot(values, tubs, arguments.offsets_mv, dumped["ui"].size, arguments.trained_pi, arguments.output,
         arguments.run)
    ui = params.scalar(values, "ui_ps")
    widths = ", ".join(f"{LATCHES[latch]} {tub['width_ps'] / ui:.2f} UI" for latch, tub in enumerate(tubs))
    print(f"plot_bathtub: open at {TARGET_BER:g} (model estimate): {widths}; wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
