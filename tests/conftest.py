import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))


@pytest.fixture(scope="session")
def measure_raws(tmp_path_factory):
    """Folder of the raw files that tests/cases/measure/make_raw.sh writes from its decks."""
    folder = tmp_path_factory.mktemp("measure_raws")
    done = subprocess.run(["sh", str(CASES / "measure" / "make_raw.sh"), str(folder)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"make_raw.sh failed: {done.stderr.strip() or done.stdout.strip()}")
    for name in ("rc.raw", "rc_ascii.raw", "hier.raw"):
        if not (folder / name).is_file():
            pytest.fail(f"make_raw.sh wrote no {name}")
    return folder


def post_folder(folder, deck, cells):
    """A run folder as signoff leaves it for a post script: the deck and the netlist."""
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder


def run_post_script(script, folder, **environment):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, str(BENCHES / script)], env=environment,
                          capture_output=True, text=True, timeout=60)
