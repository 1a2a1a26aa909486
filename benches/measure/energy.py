"""Supply energy per bit."""

import numpy as np

from . import MeasureError
from .timing import waveform


def energy_pj_per_bit(t, supplies, t_start, t_stop, bit_rate):
    """Average supply power over [t_start, t_stop] divided by the bit rate, in pJ.

    Each supply is (name, voltage, current) with the current in amperes flowing
    from the supply into the circuit, so positive while the supply delivers
    power. ngspice gives a voltage source's current into its + terminal: for
    `vvcc vcc 0 {vcc}` pass -i(vvcc).
    """
    if not supplies:
        raise MeasureError("no supplies given")
    if not (bit_rate > 0):
        raise MeasureError(f"bit rate {bit_rate!r} is not positive")
    t = np.asarray(t, dtype=float)
    if not (t.ndim == 1 and t.size >= 2 and t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(
            f"energy window {t_start!r} s to {t_stop!r} s is not inside the waveform"
        )

    inside = (t > t_start) & (t < t_stop)
    window = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.zeros(window.size)
    for name, voltage, current in supplies:
        _, current = waveform(t, current, f"current of supply {name}")
        voltage = np.asarray(voltage, dtype=float)
        if voltage.shape not in ((), t.shape) or not np.isfinite(voltage).all():
            raise MeasureError(f"voltage of supply {name} is not a finite scalar or waveform")
        power += np.interp(window, t, voltage * current)

    average = np.trapezoid(power, window) / (t_stop - t_start)
    if average <= 0:
        raise MeasureError(
            f"supplies deliver {average:.3g} W: currents must flow into the circuit (-i(vsource))"
        )
    return float(average / bit_rate * 1e12)
