#!/usr/bin/env python3
"""Plots the channel's loss and pulse response from a run of the channel bench's deck."""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
COMMAND = ".venv/bin/python channel/plot_channel.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder for ngspice, made if missing")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "channel_loss.png"))
    arguments = parser.parse_args()

    bench = load_bench()
    data = bench.run_ngspice(arguments.folder)
    figures = bench.measure(data)
    freq = data["freq"]
    t, expected, loaded = figures["ifft"]
    main_time = data["time"][np.argmax(data["pulse"])]

    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    band = freq <= 20e9
    loss_axes.plot(freq[band] / 1e9, 20 * np.log10(np.abs(data["s21"][band])), label="50 ohm ports")
    loss_axes.plot(freq[band] / 1e9, 20 * np.log10(np.abs(data["s21_loaded"][band])), "--",
                   label="200 fF per pin at both ends")
    loss_axes.plot([5], [-figures["loss_5ghz_db"]], "ko")
    loss_axes.annotate(f"{figures['loss_5ghz_db']:.2f} dB at 5 GHz", (5, -figures["loss_5ghz_db"]),
                       xytext=(7, -8), arrowprops={"arrowstyle": "-"})
    loss_axes.set(xlabel="frequency (GHz)", ylabel="differential S21 (dB)", xlim=(0, 20), ylim=(-50, 2))
    loss_axes.grid(alpha=0.3)
    loss_axes.legend(fontsize=8)

    window = (t > main_time - 3 * bench.UI) & (t < main_time + 20 * bench.UI)
    pulse_axes.plot((t[window] - main_time) / bench.UI, 1e3 * expected[window], label="inverse FFT of S21")
    shown = (data["time"] > main_time - 3 * bench.UI) & (data["time"] < main_time + 20 * bench.UI)
    pulse_axes.plot((data["time"][shown] - main_time) / bench.UI, 1e3 * data["pulse"][shown], "--",
                    label="transient")
    tail = window & (t > t[np.argmax(loaded)] + 3 * bench.UI)
    pulse_axes.plot((t[tail] - main_time) / bench.UI, 50e3 * (loaded - expected)[tail] + 40, color="grey",
                    lw=0.8, label="200 fF pads less 50 ohm ports, x50")
    pulse_axes.annotate(f"connector echo {figures['echo_mv']:.2f} mV\nat {figures['echo_ui']:.1f} UI",
                        (figures["echo_ui"], 40), xytext=(figures["echo_ui"] - 8, 80), fontsize=8,
                        arrowprops={"arrowstyle": "-"})
    pulse_axes.set(xlabel="UI after the main cursor", ylabel="pulse response (mV)")
    pulse_axes.grid(alpha=0.3)
    pulse_axes.legend(fontsize=8)

    figure.suptitle(f"Channel, one 400 mV symbol, main cursor {figures['main_cursor_mv']:.1f} mV,"
                    f" pulse error {figures['pulse_error_pct']:.3f}% (ngspice run by {COMMAND})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
