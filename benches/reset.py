#!/usr/bin/env python3
"""Reset bench: vistap_logic in Icarus through presetn and CONTROL.lane_reset, unknown output bits counted."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "reset" / "reset_tb.sv"

CHECK = re.compile(r"^check (\d+) [^:]+: (\d+) unknown$")
FIGURE = re.compile(r"^(unknown_bits|checked_bits|check_points) = (\d+)$")
DONE = "reset bench: done"
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class ResetError(Exception):
    pass


def parse(stdout):
    """Figures of a finished run; ResetError on anything else."""
    figures = {}
    checks = []
    done = False
    for line in stdout.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        check = CHECK.match(line)
        figure = FIGURE.match(line)
        if done:
            raise ResetError(f"output after the end line: {line}")
        if check:
            checks.append(int(check.group(2)))
        elif figure:
            if figure.group(1) in figures:
                raise ResetError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif line == DONE:
            done = True
        else:
            raise ResetError(f"unexpected output line: {line}")
    if not done:
        raise ResetError("the run did not reach its end line")
    missing = [name for name in ("unknown_bits", "checked_bits", "check_points") if name not in figures]
    if missing:
        raise ResetError(f"missing figures: {', '.join(missing)}")
    if figures["check_points"] != len(checks) or not checks:
        raise ResetError(f"{len(checks)} check lines against check_points = {figures['check_points']}")
    if figures["unknown_bits"] > figures["checked_bits"]:
        raise ResetError("more unknown bits than checked bits")
    if (figures["unknown_bits"] == 0) != (not any(checks)):
        raise ResetError("the check lines and unknown_bits disagree")
    return figures


def run(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"missing tool: {tool}")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetError("no RTL in rtl/")
    if not TESTBENCH.is_file():
        raise ResetError(f"missing testbench: {TESTBENCH}")
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               *map(str, sources), str(TESTBENCH)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        last = (simulated.stdout + simulated.stderr).strip().splitlines()[-1:]
        raise ResetError(f"vvp exited with {simulated.returncode}: {' '.join(last) or 'no output'}")
    return parse(simulated.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(work)
    except ResetError as error:
        print(f"reset bench: {error}", file=sys.stderr)
        return 1
    print(f"check_points = {figures['check_points']}")
    print(f"unknown_bits = {figures['unknown_bits']}")
    print(f"checked_bits = {figures['checked_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
