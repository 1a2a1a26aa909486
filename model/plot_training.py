#!/usr/bin/env python3
"""Plots a training trace of the logic on the model: codes against time from reset.

    .venv/bin/python model/plot_training.py TRACE --output PNG --run "TEXT"

TRACE is the file that `build/logic/vistap_bench +case=train +trace=TRACE` writes, one line every
CK312 cycle from the release of presetn: time_us state tcode dt dt_adapted iir tau pi_data settled
frozen, where dt is the DT code applied and dt_adapted the adapter's own.
"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time_us", "state", "tcode", "dt", "dt_adapted", "iir", "tau", "pi_data", "settled", "frozen")
RANGES = {"tcode": 31, "dt": 31, "dt_adapted": 31, "iir": 31, "tau": 7, "pi_data": 63, "settled": 1, "frozen": 1}
STATES = {0: "idle", 1: "clock check", 2: "calibrate", 3: "lock", 4: "adapt", 5: "track", 15: "error"}


class TraceError(Exception):
    """A trace that cannot be plotted: missing, garbled or out of range."""


def read_trace(path):
    """Columns of a trace file as arrays, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, a trace line has {len(COLUMNS)}")
        try:
            time = float(fields[0])
            codes = [int(field) for field in fields[1:]]
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not np.isfinite(time):
            raise TraceError(f"{path}:{number}: time is {fields[0]}")
        row = dict(zip(COLUMNS, [time] + codes))
        if row["state"] not in STATES:
            raise TraceError(f"{path}:{number}: unknown state {row['state']}")
        for name, top in RANGES.items():
            if not 0 <= row[name] <= top:
                raise TraceError(f"{path}:{number}: {name} {row[name]} outside 0 to {top}")
        if rows and time < rows[-1]["time_us"]:
            raise TraceError(f"{path}:{number}: time goes back from {rows[-1]['time_us']} to {time} us")
        rows.append(row)
    if len(rows) < 2:
        raise TraceError(f"{path}: {len(rows)} trace lines, at least 2 are needed")
    return {name: np.array([row[name] for row in rows]) for name in COLUMNS}


def state_changes(trace):
    """(time_us, state) of the first line and of every line whose state differs from the last."""
    state = trace["state"]
    indices = np.concatenate([[0], np.flatnonzero(np.diff(state)) + 1])
    return [(float(trace["time_us"][i]), int(state[i])) for i in indices]


def first_rise(time, flag):
    rises = np.flatnonzero(flag)
    return float(time[rises[0]]) if rises.size else None


def plot(trace, output, run):
    time = trace["time_us"]
    figure, (pi_axis, tap_axis, tau_axis) = plt.subplots(
        3, 1, figsize=(7, 5.2), dpi=90, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})

    pi_axis.plot(time, trace["pi_data"], ".", markersize=2, color="tab:purple")
    pi_axis.set(ylabel="PI data code", ylim=(-2, 65), yticks=[0, 16, 32, 48, 63])
    tap_axis.step(time, trace["dt"], where="post", label="DT applied")
    tap_axis.step(time, trace["dt_adapted"], where="post", linestyle="--", label="DT adapted")
    tap_axis.step(time, trace["iir"], where="post", label="IIR")
    tap_axis.set(ylabel="tap code", ylim=(-1, 32))
    tap_axis.legend(fontsize=7, loc="upper left")
    tau_axis.step(time, trace["tau"], where="post", color="tab:green")
    tau_axis.set(ylabel="TAU code", ylim=(-0.5, 7.5), yticks=[0, 7], xlabel="time from the release of reset (us)")

    # sequencer states, frozen spans
    frozen = trace["frozen"].astype(bool)
    for axis in (pi_axis, tap_axis, tau_axis):
        axis.grid(alpha=0.3)
        for at, _ in state_changes(trace)[1:]:
            axis.axvline(at, color="grey", linestyle=":", linewidth=0.9)
        axis.fill_between(time, 0, 1, where=frozen, step="post", color="tab:blue", alpha=0.12,
                          transform=axis.get_xaxis_transform(), linewidth=0)
    # Short states sit close together at the start, so their names are staggered in three rows.
    for index, (at, state) in enumerate(state_changes(trace)):
        pi_axis.annotate(STATES[state], (at, 1.0), xycoords=("data", "axes fraction"),
                         xytext=(2, 2 + 9 * (index % 3)), textcoords="offset points", fontsize=7)

    settled = first_rise(time, trace["settled"])
    if settled is not None:
        tap_axis.axvline(settled, color="tab:red", linewidth=0.9)
        tap_axis.annotate(f"settled {settled:.2f} us", (settled, 0.92), xycoords=("data", "axes fraction"),
                          xytext=(3, 0), textcoords="offset points", fontsize=7, color="tab:red")

    figure.suptitle("Training of the logic on the real-number model (model, not transistors)", fontsize=9)
    footnote = textwrap.wrap(f"run: {run}. Shaded where adaptation is frozen.", 140)
    figure.text(0.01, 0.005, "\n".join(footnote), fontsize=7)
    figure.tight_layout(rect=(0, 0.01 + 0.022 * len(footnote), 1, 0.96))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("trace", help="trace file of the bench's train case")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the trace, for the footnote")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    plot(trace, arguments.output, arguments.run)
    print(f"plot_training: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
