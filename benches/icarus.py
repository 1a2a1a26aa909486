"""Icarus builds and runs of the logic's own testbenches."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class IcarusError(Exception):
    """A testbench that did not build or whose run failed."""


def build(testbench, top, image, rtl=ROOT / "rtl"):
    """Compiles the RTL in rtl with the testbench into image; returns image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"missing tool: {tool}")
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise IcarusError(f"no RTL in {rtl}")
    if not Path(testbench).is_file():
        raise IcarusError(f"missing testbench: {testbench}")
    image = Path(image)
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources), str(testbench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    return image


def simulate(image, work, log, plusargs=()):
    """Runs image in work and keeps its output in log; returns its standard output."""
    simulated = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *plusargs], cwd=work,
                               capture_output=True, text=True)
    Path(log).write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        last = (simulated.stdout + simulated.stderr).strip().splitlines()[-1:]
        raise IcarusError(f"vvp exited with {simulated.returncode}: {' '.join(last) or 'no output'}")
    return simulated.stdout
