#!/usr/bin/env python3
"""Highest voltage across two terminals of any sg13_lv device in the power_up deck's ramps and in
its operating point with both supplies on and IREF absent (post)."""

import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, netlist  # noqa: E402
from measure.devices import max_device_voltage  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from opcheck import deck_netlist  # noqa: E402

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RAMPS = (("power_up_vcc.raw", "vcc ramp"), ("power_up_vdd.raw", "vdd ramp"))
IREF_OFF = "power_up_iref_off.raw"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set; run through signoff")
        deck = folder / "run.sp"
        text, top = deck_netlist(deck)
        devices = netlist.devices(text, top, LV_MODELS, str(deck))
        worst = None
        for name, ramp in RAMPS:
            volts, device, pair = max_device_voltage(read_raw(folder / name), devices)
            print(f"power_up: {ramp}, {len(devices)} lv devices, highest {volts:.3f} V on {device} {pair}")
            if worst is None or volts > worst[0]:
                worst = (volts, device, pair, ramp)
        off = max_device_voltage(read_raw(folder / IREF_OFF), devices)
    except MeasureError as error:
        print(f"power_up: {error}".replace("=", " "), file=sys.stderr)
        return 1
    print(f"power_up: highest on {worst[1]} {worst[2]} during the {worst[3]}")
    print(f"power_up: with IREF absent, highest on {off[1]} {off[2]}")
    print(f"lv_max_v = {worst[0]:.4f}")
    print(f"lv_max_v_iref_off = {off[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
