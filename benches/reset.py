#!/usr/bin/env python3
"""Reset bench: vistap_logic in Icarus through presetn and CONTROL.lane_reset, unknown output bits counted."""

import os
import re
import sys
from pathlib import Path

# bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True

import icarus  # noqa: E402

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
    try:
        image = icarus.build(TESTBENCH, "reset_tb", work / "reset_tb.vvp")
        stdout = icarus.simulate(image, work, work / "reset.log")
    except icarus.IcarusError as error:
        raise ResetError(str(error)) from None
    return parse(stdout)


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
