"""Terminal voltages of kit devices over a transient run."""

from itertools import combinations

import numpy as np

from . import MeasureError

BLOCK_VALUES = 1 << 22


def max_device_voltage(raw, devices):
    """Highest |V| between two terminals of any device: (volts, device path, pair).

    The pair is named by the cell's ports in their order, such as `d-s`.
    """
    if not devices:
        raise MeasureError("no devices to check")
    if raw.complex:
        raise MeasureError(f"{raw.path}: plot '{raw.plotname}' is not a transient")

    nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0"})
    for device in devices:
        for node in device.terminals.values():
            if node != "0" and f"v({node})" not in raw:
                raise MeasureError(
                    f"{raw.path}: no vector 'v({node})' for device {device.path}"
                )

    # column 0 of every block is ground
    column = {node: i + 1 for i, node in enumerate(nodes)}
    column["0"] = 0
    pairs = [
        (device.path, f"{a}-{b}", column[device.terminals[a]], column[device.terminals[b]])
        for device in devices
        for a, b in combinations(device.terminals, 2)
    ]
    first = np.array([pair[2] for pair in pairs])
    second = np.array([pair[3] for pair in pairs])

    highest = np.zeros(len(pairs))
    points = max(1, BLOCK_VALUES // len(pairs))
    for block in raw.blocks([f"v({node})" for node in nodes], points):
        block = np.hstack([np.zeros((block.shape[0], 1)), block])
        highest = np.maximum(highest, np.abs(block[:, first] - block[:, second]).max(axis=0))

    worst = int(np.argmax(highest))
    return float(highest[worst]), pairs[worst][0], pairs[worst][1]
