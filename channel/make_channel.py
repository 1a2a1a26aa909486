#!/usr/bin/env python3
"""Writes channel/channel.sp, the board channel that every lane bench uses."""

import argparse
import sys
from pathlib import Path

import numpy as np

# FR-4 stripline, odd mode of a 100 ohm pair
IMPEDANCE = 50.0           # ohm per side
DK = 4.2                   # relative permittivity at DK_FREQUENCY
DF = 0.02                  # loss tangent at DK_FREQUENCY
DK_FREQUENCY = 1e9
DEBYE_SPAN = (4.0, 12.0)   # log10 of the wideband Debye corners, rad/s
R_DC = 7.7                 # ohm/m: 5 mil trace of 17.5 um copper
R_SKIN_1GHZ = 71.0         # ohm/m at 1 GHz with foil roughness, rises as sqrt(f)

# Board, transmitter to receiver
TX_LINE_INCHES = 16.5
CONNECTOR_IMPEDANCE = 42.5  # 85 ohm differential
CONNECTOR_DELAY = 50e-12
RX_LINE_INCHES = 3.5

# Ladder
TX_SECTIONS = 6
RX_SECTIONS = 2
SKIN_CORNERS = (0.05e9, 0.2e9, 0.8e9, 3.2e9, 12.8e9)
DIELECTRIC_CORNERS = (1e9, 4e9, 16e9)
BRANCH_BAND = (20e6, 25e9)
FIT_BAND = (20e6, 15e9)
MATCH_BAND = (0.5e9, 10e9)
INDUCTANCES = np.arange(0, 40e-9, 1e-9)   # series L per metre tried for the match
FIT_PASSES = 6
MATCH_PASSES = 2
T_LINE_REL = 10
SYMBOL = 0.4   # V, one symbol of the bench transmitter into 100 ohm

INCH = 0.0254
LIGHT = 299792458.0
ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"


# Reference line
def permittivity(freq):
    """Wideband Debye permittivity through DK and DF at DK_FREQUENCY."""
    low, high = DEBYE_SPAN

    def shape(f):
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        return np.log10((10**high + 1j * omega) / (10**low + 1j * omega))

    at_reference = shape(DK_FREQUENCY)
    scale = -DK * DF / at_reference.imag
    return DK - scale * at_reference.real + scale * shape(freq)


def skin_impedance(freq):
    """Conductor impedance per metre, R_DC at DC and (1 + j) sqrt(f) above the skin onset."""
    onset = 0.5e9 * (R_DC / R_SKIN_1GHZ) ** 2
    return R_DC * np.sqrt(1 + 1j * np.asarray(freq) / onset)


def line_constants(freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    delay = np.sqrt(DK) / LIGHT
    series = 1j * omega * IMPEDANCE * delay + skin_impedance(freq)
    shunt = 1j * omega * (delay / IMPEDANCE) * permittivity(freq) / DK
    return series, shunt


def reference_line(freq, length):
    series, shunt = line_constants(freq)
    gamma = np.sqrt(series * shunt) * length
    zc = np.sqrt(series / shunt)
    return np.array([[np.cosh(gamma), zc * np.sinh(gamma)],
                     [np.sinh(gamma) / zc, np.cosh(gamma)]])


# Two-port algebra
def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijn,jkn->ikn", result, matrix)
    return result


def series_abcd(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt_abcd(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def lossless_line(freq, impedance, delay):
    theta = 2 * np.pi * np.asarray(freq, dtype=float) * delay
    return np.array([[np.cos(theta) + 0j, 1j * impedance * np.sin(theta)],
                     [1j * np.sin(theta) / impedance, np.cos(theta) + 0j]])


def s21(matrix, port=IMPEDANCE):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2 / (a + b / port + c * port + d)


def s11(matrix, port=IMPEDANCE):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return (a + b / port - c * port - d) / (a + b / port + c * port + d)


def s22(matrix, port=IMPEDANCE):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return (-a + b / port - c * port + d) / (a + b / port + c * port + d)


def db(x):
    return 20 * np.log10(np.abs(x))


# Ladder
def corner_response(freq, corners):
    x = (np.asarray(freq)[:, None] / np.asarray(corners)[None, :]) ** 2
    return x / (1 + x)


def nonnegative_fit(matrix, target):
    keep = np.ones(matrix.shape[1], bool)
    while True:
        x = np.zeros(matrix.shape[1])
        x[keep] = np.linalg.lstsq(matrix[:, keep], target, rcond=None)[0]
        if (x >= 0).all():
            return x
        keep[np.argmin(x)] = False


def fit_branches(freq, resistance, conductance):
    """Branch values per metre whose real parts follow R(f) and G(f), to a relative error."""
    skin = corner_response(freq, SKIN_CORNERS) / resistance[:, None]
    skin_r = nonnegative_fit(skin, (resistance - R_DC) / resistance)
    dielectric = corner_response(freq, DIELECTRIC_CORNERS) / conductance[:, None]
    dielectric_g = nonnegative_fit(dielectric, np.ones_like(conductance))
    return skin_r, dielectric_g


def rounded(group):
    return [(kind, *(float(f"{value:.6g}") for value in values)) for kind, *values in group]


def section_elements(per_metre, length):
    """Series group (R, L, R||L branches) and shunt group (R-C branches) of one section."""
    skin_r, dielectric_g, inductance = per_metre
    series = [("r", R_DC * length)]
    if inductance > 0:
        series.append(("l", inductance * length))
    for r, corner in zip(skin_r * length, SKIN_CORNERS):
        if r > 0:
            series.append(("rl", r, r / (2 * np.pi * corner)))
    shunt = []
    for g, corner in zip(dielectric_g * length, DIELECTRIC_CORNERS):
        if g > 0:
            shunt.append(("rc", 1 / g, g / (2 * np.pi * corner)))
    return rounded(series), rounded(shunt)


def group_impedance(freq, group):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z = np.zeros_like(omega, dtype=complex)
    for kind, *values in group:
        if kind == "r":
            z = z + values[0]
        elif kind == "l":
            z = z + 1j * omega * values[0]
        else:
            r, inductance = values
            z = z + r * 1j * omega * inductance / (r + 1j * omega * inductance)
    return z


def group_admittance(freq, group):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.zeros_like(omega, dtype=complex)
    for _, r, capacitance in group:
        y = y + 1 / (r + 1 / (1j * omega * capacitance))
    return y


def ladder_groups(per_metre, length, sections):
    """Pi ladder: a half shunt group at each end and full groups between the series groups."""
    series, shunt = section_elements(per_metre, length / sections)
    _, half = section_elements(per_metre, length / sections / 2)
    groups = [("shunt", half)]
    for index in range(sections):
        groups.append(("series", series))
        groups.append(("shunt", shunt if index < sections - 1 else half))
    return groups


def ladder_abcd(freq, groups):
    matrices = []
    for kind, group in groups:
        if kind == "series":
            matrices.append(series_abcd(group_impedance(freq, group)))
        else:
            matrices.append(shunt_abcd(group_admittance(freq, group)))
    return cascade(*matrices)


def choose_inductance(freq, branches, length, sections):
    """Series L per metre that gives the ladder its lowest |S11| in MATCH_BAND.

    The dielectric branches carry a few percent of the line's capacitance, and with the bulk
    delay gone nothing balances it, so the ladder keeps a little series L of its own.
    """
    worst = [np.abs(s11(ladder_abcd(freq, ladder_groups((*branches, inductance), length, sections)))).max()
             for inductance in INDUCTANCES]
    return INDUCTANCES[int(np.argmin(worst))]


def design_ladder(length, sections):
    """Fits the ladder's loss to the reference line's, with the bulk delay left out.

    The branches start from the line's own R(f) and G(f). Without the bulk delay the series and
    shunt losses no longer simply add, so R and G are scaled until one pi section's propagation,
    acosh(1 + Z Y / 2), has the line's attenuation, and then until the whole ladder's |S21| has.
    """
    freq = np.linspace(*BRANCH_BAND, 500)
    match_freq = np.linspace(*MATCH_BAND, 60)
    inside = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    series, shunt = line_constants(freq)
    resistance, conductance = series.real, shunt.real
    step = length / sections

    def rescale(target, fitted):
        nonlocal resistance, conductance
        correction = np.where(inside, target / fitted, 1.0)
        resistance = R_DC + (resistance - R_DC) * correction
        conductance = conductance * correction

    for _ in range(MATCH_PASSES):
        inductance = choose_inductance(match_freq, fit_branches(freq, resistance, conductance), length, sections)
        for _ in range(FIT_PASSES):
            per_metre = (*fit_branches(freq, resistance, conductance), inductance)
            series_group, shunt_group = section_elements(per_metre, step)
            product = group_impedance(freq, series_group) * group_admittance(freq, shunt_group)
            rescale(np.sqrt(series * shunt).real, np.arccosh(1 + product / 2).real / step)

    reference = db(s21(reference_line(freq, length)))
    for _ in range(FIT_PASSES):
        per_metre = (*fit_branches(freq, resistance, conductance), inductance)
        rescale(reference, db(s21(ladder_abcd(freq, ladder_groups(per_metre, length, sections)))))
    return (*fit_branches(freq, resistance, conductance), inductance)


def group_delay(freq, transfer, at):
    phase = np.unwrap(np.angle(transfer))
    index = np.argmin(np.abs(freq - at))
    return -(phase[index + 1] - phase[index - 1]) / (2 * np.pi * (freq[index + 1] - freq[index - 1]))


# Channel
def build():
    """The two ladders and the delays of the T lines behind them.

    Each T line takes the rest of its segment's group delay at 5 GHz, so the channel keeps the
    reference line's delay.
    """
    freq = np.arange(1, 1001) * 10e6
    segments = []
    for inches, sections in ((TX_LINE_INCHES, TX_SECTIONS), (RX_LINE_INCHES, RX_SECTIONS)):
        length = inches * INCH
        per_metre = design_ladder(length, sections)
        groups = ladder_groups(per_metre, length, sections)
        delay = (group_delay(freq, s21(reference_line(freq, length)), 5e9)
                 - group_delay(freq, s21(ladder_abcd(freq, groups)), 5e9))
        segments.append((groups, float(f"{delay:.6g}"), per_metre))
    return segments


def channel_abcd(freq, segments):
    (tx_groups, tx_delay, _), (rx_groups, rx_delay, _) = segments
    return cascade(ladder_abcd(freq, tx_groups),
                   lossless_line(freq, IMPEDANCE, tx_delay),
                   lossless_line(freq, CONNECTOR_IMPEDANCE, CONNECTOR_DELAY),
                   ladder_abcd(freq, rx_groups),
                   lossless_line(freq, IMPEDANCE, rx_delay))


def reference_abcd(freq):
    return cascade(reference_line(freq, TX_LINE_INCHES * INCH),
                   lossless_line(freq, CONNECTOR_IMPEDANCE, CONNECTOR_DELAY),
                   reference_line(freq, RX_LINE_INCHES * INCH))


def pulse_response(freq, transfer, step, ui=100e-12, edge=30e-12):
    """Response to one UI of 1 V with linear edges, on a 1 ps grid over 1 / step."""
    pulse = ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)
    spectrum = transfer * pulse
    spectrum[0] = spectrum[0].real
    points = int(round(1 / (1e-12 * step)))
    return np.fft.irfft(spectrum, points) * points * step


def summary(segments):
    step = 10e6
    freq = np.arange(0, 5001) * step
    freq[0] = 1.0
    model = channel_abcd(freq, segments)
    reference = reference_abcd(freq)
    at_5ghz = np.argmin(np.abs(freq - 5e9))
    model_pulse = SYMBOL * pulse_response(freq, s21(model), step)
    reference_pulse = SYMBOL * pulse_response(freq, s21(reference), step)
    band = (freq >= MATCH_BAND[0]) & (freq <= MATCH_BAND[1])
    main = int(np.argmax(reference_pulse))
    difference = model_pulse - reference_pulse
    tail = np.abs(difference[main + 300:])
    window = np.abs(difference[main + 800:main + 3001])
    return {
        "peak_shift_ps": float(np.argmax(model_pulse) - main),
        "tail_difference_pct": 100 * tail.max() / reference_pulse.max(),
        "tail_difference_ui": (np.argmax(tail) + 300) / 100,
        "echo_window_difference_mv": 1e3 * window.max(),
        "loss_db": -db(s21(model))[at_5ghz],
        "reference_loss_db": -db(s21(reference))[at_5ghz],
        "worst_s11_db": db(s11(model))[band].max(),
        "worst_s22_db": db(s22(model))[band].max(),
        "pulse_difference_pct": 100 * np.abs(model_pulse - reference_pulse).max() / reference_pulse.max(),
        "echo_ps": 2 * RX_LINE_INCHES * INCH * np.sqrt(DK) / LIGHT * 1e12,
    }


def ladder_ratios(per_metre, frequencies=(1e9, 5e9, 15e9)):
    """Ladder R and G per metre over the reference line's, at a few frequencies."""
    freq = np.array(frequencies)
    series, shunt = section_elements(per_metre, 1.0)
    line_series, line_shunt = line_constants(freq)
    resistance = group_impedance(freq, series).real / line_series.real
    conductance = group_admittance(freq, shunt).real / line_shunt.real
    return list(zip(frequencies, zip(resistance, conductance)))


# Netlist
def series_lines(section, start, end, group):
    nodes = [start] + [f"s{section}_{k}" for k in range(1, len(group))] + [end]
    lines = []
    branch = 0
    for k, (kind, *values) in enumerate(group):
        a, b = nodes[k], nodes[k + 1]
        if kind == "r":
            lines.append(f"rdc{section} {a} {b} {values[0]:.6g}")
        elif kind == "l":
            lines.append(f"l{section} {a} {b} {values[0]:.6g}")
        else:
            lines.append(f"rs{section}_{branch} {a} {b} {values[0]:.6g}")
            lines.append(f"ls{section}_{branch} {a} {b} {values[1]:.6g}")
            branch += 1
    return lines


def shunt_lines(section, node, group):
    lines = []
    for k, (_, r, capacitance) in enumerate(group):
        lines.append(f"rd{section}_{k} {node} d{section}_{k} {r:.6g}")
        lines.append(f"cd{section}_{k} d{section}_{k} 0 {capacitance:.6g}")
    return lines


def ladder_lines(name, groups):
    sections = (len(groups) - 1) // 2
    lines = [f".subckt {name} A B"]
    node = "A"
    for index, (kind, group) in enumerate(groups):
        section = index // 2
        if kind == "series":
            end = "B" if section == sections - 1 else f"n{section + 1}"
            lines += series_lines(section + 1, node, end, group)
            node = end
        else:
            lines += shunt_lines(section, node, group)
    lines.append(f".ends {name}")
    return lines


def netlist(segments, figures):
    (tx_groups, tx_delay, _), (rx_groups, rx_delay, _) = segments
    ladders = (ladder_lines("channel_tx_ladder", tx_groups) + [""]
               + ladder_lines("channel_rx_ladder", rx_groups))
    elements = 2 * sum(1 for line in ladders if line[:1] in "rlc") + 6
    header = [
        "* channel.sp is generated by channel/make_channel.py. Do not edit it by hand: change the",
        "* generator's parameters and run `.venv/bin/python channel/make_channel.py` from the project root.",
        "*",
        f"* FR-4 stripline {TX_LINE_INCHES:g} in, {2 * CONNECTOR_IMPEDANCE:g} ohm connector section"
        f" of {CONNECTOR_DELAY * 1e12:g} ps, stripline {RX_LINE_INCHES:g} in to the receiver.",
        f"* Odd mode, two uncoupled {IMPEDANCE:g} ohm lines. Dk {DK:g} and Df {DF:g} at"
        f" {DK_FREQUENCY / 1e9:g} GHz, R {R_DC:g} ohm/m at DC and {R_SKIN_1GHZ:g} ohm/m at 1 GHz.",
        "* Each segment is a pi ladder of skin (series R||L) and dielectric (shunt R-C) branches that",
        "* carries the loss, followed by a lossless T line that carries the bulk delay.",
        f"* Generator's own AC analysis: {figures['loss_db']:.2f} dB at 5 GHz between 100 ohm"
        f" differential ports (reference line {figures['reference_loss_db']:.2f} dB),",
        f"* pulse within {figures['pulse_difference_pct']:.1f}% of the reference line's peak,"
        f" {elements} elements.",
        "",
        ".subckt channel INP INN OUTP OUTN",
        "xp INP OUTP channel_side",
        "xn INN OUTN channel_side",
        ".ends channel",
        "",
        ".subckt channel_side IN OUT",
        "xtx IN tx_end channel_tx_ladder",
        f"ttx tx_end 0 connector_in 0 z0={IMPEDANCE:g} td={tx_delay:.6g} rel={T_LINE_REL}",
        f"tconnector connector_in 0 connector_out 0 z0={CONNECTOR_IMPEDANCE:g}"
        f" td={CONNECTOR_DELAY:.6g} rel={T_LINE_REL}",
        "xrx connector_out rx_end channel_rx_ladder",
        f"trx rx_end 0 OUT 0 z0={IMPEDANCE:g} td={rx_delay:.6g} rel={T_LINE_REL}",
        ".ends channel_side",
        "",
    ]
    return "\n".join(header + ladders) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed netlist instead of writing it")
    arguments = parser.parse_args()

    segments = build()
    figures = summary(segments)
    text = netlist(segments, figures)
    if arguments.check:
        if not NETLIST.is_file() or NETLIST.read_text() != text:
            print(f"{NETLIST.relative_to(ROOT)} differs from what channel/make_channel.py writes", file=sys.stderr)
            return 1
        print(f"{NETLIST.relative_to(ROOT)} is up to date")
        return 0

    NETLIST.write_text(text)
    print(f"wrote {NETLIST.relative_to(ROOT)}")
    print(f"loss at 5 GHz {figures['loss_db']:.2f} dB, reference line {figures['reference_loss_db']:.2f} dB")
    print(f"worst S11 {figures['worst_s11_db']:.1f} dB and S22 {figures['worst_s22_db']:.1f} dB"
          f" from {MATCH_BAND[0] / 1e9:g} to {MATCH_BAND[1] / 1e9:g} GHz")
    print(f"pulse against the reference line {figures['pulse_difference_pct']:.2f}% of its peak,"
          f" its peak moved by {figures['peak_shift_ps']:.0f} ps")
    print(f"largest difference after 3 UI {figures['tail_difference_pct']:.2f}% of the peak"
          f" at {figures['tail_difference_ui']:.1f} UI, at most {figures['echo_window_difference_mv']:.2f} mV"
          f" from 8 to 30 UI (one {SYMBOL * 1e3:g} mV symbol)")
    for (_, delay, per_metre), name in zip(segments, ("transmitter", "receiver")):
        ratios = ", ".join(f"{r:.2f} and {g:.2f} at {at / 1e9:g} GHz" for at, (r, g) in ladder_ratios(per_metre))
        print(f"{name} side: series L {per_metre[2] * 1e9:.0f} nH/m, T line {delay * 1e12:.1f} ps,"
              f" ladder R and G over the line's {ratios}")
    print(f"connector {RX_LINE_INCHES:g} in from the receiver, echo {figures['echo_ps']:.0f} ps after the main cursor")
    return 0


if __name__ == "__main__":
    sys.exit(main())
