#!/usr/bin/env python3
"""channel bench: loss and pulse response of channel/channel.sp between 50 ohm ports."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))

import transmitter  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.channel_metrics import echo, loss_db, pulse_error_pct, pulse_through, pwl_spectrum, read_wrdata  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
DECK = "channel_bench.sp"
AC_FILE = "channel_ac.txt"
TRAN_FILE = "channel_tran.txt"
LOG_FILE = "ngspice.log"

# AC grid 0 to 50 GHz; 10 MHz steps give a 100 ns inverse FFT record
FREQ_STEP = 10e6
FREQ_POINTS = 5001

# One symbol of the 800 mVppd transmitter is an incident wave of 400 mV
AMPLITUDE = transmitter.SWING / 2
UI = transmitter.UI
EDGE = transmitter.EDGE
DELAY = 1e-9
STOP = 12e-9
TIME_STEP = 1e-12
PAD_CAPACITANCE = 200e-15
ECHO_WINDOW_UI = (8, 30)


def pulse_points():
    return transmitter.pwl_points([AMPLITUDE, 0.0], UI, EDGE, DELAY)


def deck_text():
    positive = transmitter.pwl_text(pulse_points())
    negative = transmitter.pwl_text([(time, -value) for time, value in pulse_points()])
    return f"""\
* channel bench
.include "{NETLIST}"

* S21 between 50 ohm ports: 1 V incident differential, so S21 = v(outp) - v(outn)
vap ap 0 dc 0 ac 1
van an 0 dc 0 ac -1
rap ap acinp 50
ran an acinn 50
xac acinp acinn acoutp acoutn channel
rloadap acoutp 0 50
rloadan acoutn 0 50

* the same with {PAD_CAPACITANCE * 1e15:g} fF per pin at both ends, for the connector echo
vbp bp 0 dc 0 ac 1
vbn bn 0 dc 0 ac -1
rbp bp binp 50
rbn bn binn 50
cbinp binp 0 {PAD_CAPACITANCE:g}
cbinn binn 0 {PAD_CAPACITANCE:g}
xloaded binp binn boutp boutn channel
cboutp boutp 0 {PAD_CAPACITANCE:g}
cboutn boutn 0 {PAD_CAPACITANCE:g}
rloadbp boutp 0 50
rloadbn boutn 0 50

* one UI of {AMPLITUDE * 1e3:g} mV incident, {EDGE * 1e12:g} ps edges from 0 to 100 %
vtp tp 0 {positive}
vtn tn 0 {negative}
rtp tp tinp 50
rtn tn tinn 50
xtran tinp tinn toutp toutn channel
rloadtp toutp 0 50
rloadtn toutn 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin {FREQ_POINTS} 0 {(FREQ_POINTS - 1) * FREQ_STEP:g}
let s21 = v(acoutp) - v(acoutn)
let s21_loaded = v(boutp) - v(boutn)
wrdata {AC_FILE} s21 s21_loaded
tran {TIME_STEP:g} {STOP:g} 0 {TIME_STEP:g}
let pulse = v(toutp) - v(toutn)
wrdata {TRAN_FILE} pulse
.endc
.end
"""


def run_ngspice(folder):
    """Writes the deck into folder, runs ngspice there and returns its AC and transient data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST}: missing")
    for name in (AC_FILE, TRAN_FILE, LOG_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck_text())

    result = subprocess.run(["ngspice", "-b", "-o", LOG_FILE, DECK], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / LOG_FILE).read_text(errors="replace") if (folder / LOG_FILE).is_file() else ""
    errors = [line.strip() for line in (log + result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {detail}")

    ac = read_wrdata(folder / AC_FILE, ["frequency", "s21", "s21", "s21_loaded", "s21_loaded"], rows=FREQ_POINTS)
    tran = read_wrdata(folder / TRAN_FILE, ["time", "pulse"])
    if tran[-1, 0] < STOP * (1 - 1e-9):
        raise MeasureError(f"{folder / TRAN_FILE}: ends at {tran[-1, 0]:g} s, before {STOP:g} s")
    return {
        "freq": ac[:, 0],
        "s21": ac[:, 1] + 1j * ac[:, 2],
        "s21_loaded": ac[:, 3] + 1j * ac[:, 4],
        "time": tran[:, 0],
        "pulse": tran[:, 1],
    }


def measure(data):
    """Figures of one run, with the inverse FFT pulses that they come from."""
    freq = data["freq"]
    if not np.allclose(freq, np.arange(FREQ_POINTS) * FREQ_STEP, rtol=1e-9, atol=1e-3):
        raise MeasureError("AC frequencies are not the grid that the deck asked for")
    spectrum = pwl_spectrum(pulse_points(), freq)
    t, expected = pulse_through(freq, data["s21"], spectrum, TIME_STEP)
    _, loaded = pulse_through(freq, data["s21_loaded"], spectrum, TIME_STEP)
    echo_ui, echo_size = echo(t, expected, loaded, UI, *ECHO_WINDOW_UI)
    return {
        "loss_5ghz_db": loss_db(freq, data["s21"], 5e9),
        "pulse_error_pct": pulse_error_pct(t, expected, data["time"], data["pulse"]),
        "main_cursor_mv": 1e3 * float(data["pulse"].max()),
        "echo_ui": echo_ui,
        "echo_mv": 1e3 * abs(echo_size),
        "ifft": (t, expected, loaded),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(run_ngspice(folder))
    except MeasureError as error:
        print(f"channel: {error}".replace("=", " "), file=sys.stderr)
        return 1

    print(f"channel: ngspice .ac 0 to {(FREQ_POINTS - 1) * FREQ_STEP / 1e9:g} GHz in"
          f" {FREQ_STEP / 1e6:g} MHz steps, transient pulse to {STOP * 1e9:g} ns")
    print("channel: pulse of one symbol of the 800 mVppd transmitter into 50 ohm per side")
    for name in ("loss_5ghz_db", "pulse_error_pct", "main_cursor_mv", "echo_ui", "echo_mv"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
