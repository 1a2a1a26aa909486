#!/usr/bin/env python3
"""Plots the eye at the data latch inputs from a lane bench run folder.

    .venv/bin/python benches/plot_eye.py RUN_FOLDER [--output doc/plots/eye_typical.png] [--run NAME]

It reads RUN_FOLDER/lane.raw, which the lane bench writes, folds both summer outputs on two UI
about their own sampling instants (the rising CKD edge for the even summer, the falling edge for
the odd one), and marks the sampling instant. Only the part after the lane bench's settling time
is drawn.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))

import lane  # noqa: E402
from measure import MeasureError, timing  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402


def folded(raw, nets, direction):
    t = raw.time
    ckd = raw.vector("v(xlane.ckdp)") - raw.vector("v(xlane.ckdn)")
    instants = timing.crossings(t, ckd, 0.0, direction)
    instants = instants[(instants > lane.SETTLE) & (instants < t[-1] - lane.UI)]
    if instants.size < 4:
        raise MeasureError(f"only {instants.size} sampling instants after the settling time")
    signal = raw.vector(f"v(xlane.{nets[0]})") - raw.vector(f"v(xlane.{nets[1]})")
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    traces = np.array([np.interp(instant + offsets, t, signal) for instant in instants])
    return offsets, traces


def netlist_of(folder):
    """What the lane run simulated, from its own report line (the schematic, or with the dfe extracted)."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("lane: corner ") and " ns simulated, " in line:
            return line.split(" ns simulated, ", 1)[1].strip()
    raise MeasureError(f"{log}: no line says what the lane simulated")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="run folder of the lane bench, holding lane.raw")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "eye_typical.png"))
    parser.add_argument("--run", default="lane bench", help="name of the run, for the title")
    arguments = parser.parse_args()
    raw_path = Path(arguments.folder) / "lane.raw"
    try:
        if not raw_path.is_file():
            raise MeasureError(f"{raw_path}: missing")
        raw = read_raw(raw_path)
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=72, sharey=True)
        for axis, (parity, direction, nets) in zip(axes, (("even", +1, ("sep", "sen")), ("odd", -1, ("sop", "son")))):
            offsets, traces = folded(raw, nets, direction)
            axis.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", alpha=0.25, linewidth=0.7)
            axis.axvline(0, color="tab:red", linewidth=0.8)
            axis.set_title(f"{parity} summer output, {traces.shape[0]} sampling instants", fontsize=9)
            axis.set_xlabel("time from the sampling instant (ps)")
            axis.grid(alpha=0.3)
        axes[0].set_ylabel("latch D input (mV differential)")
        netlist = netlist_of(arguments.folder)
        figure.suptitle(f"Eye at the data latch inputs, {netlist}: {arguments.run}", fontsize=10)
        figure.tight_layout()
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(arguments.output)
    except MeasureError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    print(f"plot_eye: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
