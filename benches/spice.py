"""Running ngspice for the command benches."""

import re
import subprocess
from pathlib import Path

from measure import MeasureError

# Lines of an ngspice log that make a run worthless. KLU's gmin stepping may warn of a singular
# matrix and then complete: a warning is not a failure, a failed operating point is.
ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
    r"unable to open input file|could not find a valid modelname|unknown subckt|"
    r"^\s*too (few|many) parameters for subcircuit|no convergence|"
    r"transient solution failed|operating point failed",
    re.IGNORECASE,
)


def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def run(deck, raw=None):
    """Run one deck in its own folder; returns the log text. Any error raises MeasureError."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    command = ["ngspice", "-b"]
    if raw is not None:
        Path(raw).unlink(missing_ok=True)
        command += ["-r", str(raw)]
    command += ["-o", log.name, deck.name]
    try:
        done = subprocess.run(command, cwd=deck.parent, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = log_errors(text + "\n" + done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or found:
        detail = found[0] if found else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed on {deck}: {detail}")
    if raw is not None and not Path(raw).is_file():
        raise MeasureError(f"ngspice wrote no raw file for {deck}")
    return text
