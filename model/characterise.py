#!/usr/bin/env python3
"""Characterisation of the lane's blocks for the real-number model, at signoff's corner.

    .venv/bin/python model/characterise.py      (under signoff; writes model.params into $SIGNOFF_DIR)
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "model"))

import bench_runs  # noqa: E402
import params  # noqa: E402
import spice  # noqa: E402
import transmitter  # noqa: E402
from lane_deck import (BIAS_NETS, IREF, L1_SWING, LATCH_CLOCK_SWING, PERIOD, TX_DELAY, UI, bench_clock,  # noqa: E402
                       clock_holds, clock_sources, code_sources, corner_from_environment, deck, held_pulse,
                       netlist_kind, part, pwl_source, reference_bias, run_deck, stepped_code_lines, supplies, write)
from measure import MeasureError, opcheck, timing  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

PARAMS_NAME = "model.params"
CODES = 32
FULL_CODE = 31
TAU_CODES = 8
PS = 1e-12

# Latch figures, stated: the latch bench's offset over 16 mismatch samples at typical. ngspice's
# devices make no noise in a transient, so the input noise and the random jitter are assumptions:
# about 1 mV at the latch input from the CTLE, summer and latch, and 1 ps (0.01 UI) from the
# transmitter and the clock path.
LATCH_OFFSET_3SIGMA_MV = 6.53
LATCH_NOISE_MV = 1.0
RJ_PS = 1.0


class CharacterisationError(MeasureError):
    pass


# At slow_hot the first point of a deck whose thermal nodes start where its start left them
# falls back to gmin stepping, which took 73 CPU s of the tap deck's 104; with the thermal nodes
# of the HBTs and resistors left to the first solution it took 12 s. The lane's own deck keeps them.
HOLD_THERMAL = False


# Termination against TCODE

TERM_PROBE = 0.1            # V across each side, as a signal of 200 mVppd


def termination(corner):
    """Resistance per side at every TCODE, from one operating point of 32 copies of the term block."""
    top_lines = part(["xbias"]).splitlines()
    for code in range(CODES):
        top_lines += part(["xterm"], f"_{code}", BIAS_NETS + ("vterm",)).splitlines()

    def body(start):
        lines = [supplies(corner)] + top_lines
        for code in range(CODES):
            copy = f"_{code}"
            lines.append(code_sources("TC", code, 5, corner.vdd, copy))
            lines.append(f"vtp{copy} rxpc{copy} vterm {TERM_PROBE:g}")
            lines.append(f"vtn{copy} rxnc{copy} vterm {-TERM_PROBE:g}")
        return "\n".join(lines)

    # Resistors, switches and the bias block's mirrors converge from 0 V, and the deck holds no
    # HBT, so it needs no start; its bias lines are checked against the reference block.
    saves = [f"i(vt{side}_{code})" for code in range(CODES) for side in "pn"]
    saves += [f"v({line}{suffix})" for line in opcheck.LINES for suffix in ("", opcheck.REFERENCE_SUFFIX)]
    save_lines = "\n".join(".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8))
    path = write(corner, "term.sp", deck(corner, "termination against TCODE",
                                         f"{reference_bias(corner)}\n{body(False)}\n{save_lines}\n.op"))
    spice.run(path, corner.folder / "term.raw")
    raw = read_raw(corner.folder / "term.raw")
    values = opcheck.point(raw, 0)
    # opcheck.check wants HBT collectors, which this deck lacks, so its bias-line part runs here
    held = opcheck.held_lines(values)
    if not held:
        raise CharacterisationError(f"{path.name}: holds none of the bias lines {', '.join(opcheck.LINES)}")
    faults = opcheck.running_faults(values, held, opcheck.reference_lines(values))
    if faults:
        raise CharacterisationError(f"{path.name}: operating point fails its check: {'; '.join(faults)}")
    ohms = {}
    for side, sign in (("p", 1), ("n", -1)):
        current = np.array([float(raw.vector(f"i(vt{side}_{code})")[0]) for code in range(CODES)])
        resistance = -sign * TERM_PROBE / current
        if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
            raise CharacterisationError(f"termination: side {side} draws no current at some code")
        ohms[side] = resistance
    return ohms["p"], ohms["n"]


def calibrate(params_path, folder):
    """TCODE that the logic's search finds on the model's comparator."""
    try:
        figures = bench_runs.run_case("calibrate", params_path, folder, name="calibrate")
    except bench_runs.RunError as error:
        raise CharacterisationError(f"calibration on the model: {error}") from None
    if "tcode" not in figures or figures.get("cal_failed") != 0:
        raise CharacterisationError("calibration on the model printed no tcode, or failed")
    tcode = int(figures["tcode"])
    if not 0 <= tcode < CODES:
        raise CharacterisationError(f"calibration on the model gave tcode {tcode}")
    return tcode


# Pulse at the latch D input

PULSE_BIT = 10
PULSE_TAIL_BITS = 70
PULSE_STOP = 7.037e-9
PULSE_BEFORE = 3 * UI       # kept before the peak; the two copies agree until the flipped bit arrives
PULSE_END_GUARD = 20e-12    # the last points, which the end of the run can bend
PULSE_TAIL_FIT = 600e-12
MIN_PULSE = 5e-3
POSTCURSORS = 8


def pulse_response(corner, tcode, log=print):
    """Pulse of one bit at the latch D input at TCODE tcode, taps at code 0, on a 1 ps grid.

    Two copies of the front end see the same PRBS7 but for one bit, and the pulse is the
    difference of their summer outputs. That is the bit's own contribution at the operating
    point the lane sees, AC coupling and compression included. The tail past the run is the
    exponential fitted to its last 600 ps.
    """
    bits = transmitter.prbs7(PULSE_BIT + PULSE_TAIL_BITS)
    flipped = list(bits)
    flipped[PULSE_BIT] ^= 1
    ones, zeros = (bits, flipped) if bits[PULSE_BIT] else (flipped, bits)
    cm = corner.vcc - 1.0
    front = ['xpadp', 'xpadn', 'xterm', 'xbias', 'xctle', 'xdfe', 'xlde', 'xldo', 'xlee', 'xleo']
    held = []
    for copy in ("", "_b"):
        held += [f"vckdp{copy} ckdp{copy} 0 {cm + 0.15:.4f}", f"vckdn{copy} ckdn{copy} 0 {cm - 0.15:.4f}",
                 f"vckep{copy} ckep{copy} 0 {cm + 0.15:.4f}", f"vcken{copy} cken{copy} 0 {cm - 0.15:.4f}",
                 f"vrep{copy} rep{copy} 0 {corner.vcc - 0.24:.4f}", f"vren{copy} ren{copy} 0 {corner.vcc:.4f}",
                 f"vrop{copy} rop{copy} 0 {corner.vcc - 0.24:.4f}", f"vron{copy} ron{copy} 0 {corner.vcc:.4f}"]
    held = "\n".join(held)
    front_lines = part(front) + "\n" + part(front, "_b")
    codes = "\n".join(code_sources(prefix, value, width, corner.vdd, copy)
                      for copy in ("", "_b")
                      for prefix, value, width in (("TC", tcode, 5), ("DTC", 0, 5), ("IIRC", 0, 5), ("TAUC", 0, 3)))

    def body(start):
        transmitters = "" if start else f"""{transmitter.transmitter_lines('txone', ones, UI, transmitter.EDGE, TX_DELAY)}
{transmitter.transmitter_lines('txzero', zeros, UI, transmitter.EDGE, TX_DELAY)}
xtx txp txn txone
xch txp txn RXP RXN channel
xtx_b txp_b txn_b txzero
xch_b txp_b txn_b rxp_b rxn_b channel"""
        return f"""{transmitters}
{supplies(corner)}
iiref_b 0 iref_b {IREF:g}
riref_b iref_b 0 10meg
{front_lines}
{codes}
* latch clocks held, DT inputs held: the taps are at code 0
{held}"""

    raw = run_deck(corner, "pulse", "pulse response", body, front_lines.splitlines(), f".tran 2p {PULSE_STOP:g}",
                   ["v(sep)", "v(sen)", "v(sep_b)", "v(sen_b)", "v(ctp)", "v(ctn)"],
                   hold_thermal=HOLD_THERMAL)
    t = raw.time
    pulse = (raw.vector("v(sep)") - raw.vector("v(sen)")) - (raw.vector("v(sep_b)") - raw.vector("v(sen_b)"))
    launch = TX_DELAY + PULSE_BIT * UI
    after = t > launch
    peak = int(np.argmax(np.where(after, pulse, -np.inf)))
    if pulse[peak] < MIN_PULSE:
        raise CharacterisationError(f"pulse run shows no positive pulse above {MIN_PULSE * 1e3:g} mV "
                                    f"at the summer output")
    t_peak = float(t[peak])
    end = t[-1] - PULSE_END_GUARD
    if t_peak > end - (POSTCURSORS + 1) * UI:
        raise CharacterisationError("pulse peak too late to measure its post-cursors")
    cursors = timing.sample(t, pulse, t_peak + UI * np.arange(-1, POSTCURSORS + 1))
    first = round((t_peak - PULSE_BEFORE - launch) / PS)
    grid = launch + PS * np.arange(first, int((end - launch) / PS) + 1)
    wave = timing.sample(t, pulse, grid)
    try:
        tail = exponential_tail(grid, wave, PULSE_TAIL_FIT, "pulse")
    except CharacterisationError as error:
        # the model then ends the pulse with the run, as if the tail were 1 ps
        log(f"characterise: {error}; the pulse ends with the run")
        tail = PS
    settled = t > launch - 2e-9
    ctle = raw.vector("v(ctp)") - raw.vector("v(ctn)")
    return {
        "peak_delay": t_peak - launch,
        "precursor": float(cursors[0]),
        "main": float(cursors[1]),
        "post": [float(value) for value in cursors[2:]],
        "ctle_cm": float((0.5 * (raw.vector("v(ctp)") + raw.vector("v(ctn)")))[settled].mean()),
        "ctle_swing": float(np.abs(ctle[settled]).mean()),
        "start": first * PS,
        "wave": wave,
        "tail": tail,
    }


def exponential_tail(t, wave, span, name):
    """Time constant of the exponential that the last `span` of a decaying waveform follows."""
    window = t >= t[-1] - span
    values = wave[window]
    sign = np.sign(values[-1])
    if sign == 0 or np.any(np.sign(values) != sign):
        raise CharacterisationError(f"{name}: its tail changes sign in the last {span / PS:g} ps")
    slope, _ = np.polyfit(t[window] - t[-1], np.log(np.abs(values)), 1)
    if not slope < 0:
        raise CharacterisationError(f"{name}: its tail does not decay")
    return float(-1 / slope)


# Sampling instants against the interpolator code

# clkin, both interpolators and clock drivers with every latch that they clock; the clock pairs
# of fbmux and of the first divider are latches standing in, as in the pi bench
CLOCK_PART = ['xbias', 'xclkin', 'xpid', 'xpie', 'xckd', 'xcke', 'xlde', 'xldo', 'xlre', 'xlro',
              'xlee', 'xleo', 'xlee1', 'xlee2', 'xleo1', 'xleo2']
CLOCK_STAND_INS = """xlfb dep den ckdp ckdn fbp fbn vbn vccpin VSS latch
xldv1 rep ren ckdp ckdn dv1p dv1n vbn vccpin VSS latch
xldv2 rop ron ckdn ckdp dv2p dv2n vbn vccpin VSS latch"""
# Holds of each data code. A side that goes idle (0, 16, 32, 48) and a sign flip (17, 33) move the
# clock by about 1 ps over 2 ns, most of it in the first 0.6 ns, so their holds of 0.8 ns leave
# 0.2 to 0.3 ps; the first cell on an idle side (1, 49) settles within 0.6 ns and a plain step within
# a clock period. The pi bench holds them longer for its 0.1 ps check.
CODE_HOLD = 0.34e-9
FIRST_HOLD = 0.8e-9
LONG_HOLDS = {0: 0.8e-9, 16: 0.8e-9, 32: 0.8e-9, 48: 0.8e-9, 17: 0.8e-9, 33: 0.8e-9, 1: 0.6e-9, 49: 0.6e-9}
CHANGE_DELAY = 20e-12       # a code change reaches the latch clock no sooner than this
SETTLED_AFTER = 140e-12     # edges count from this long after a change


# The lane's own step limit: with 2 ps every instant came 0.8 ps earlier, and the lane's eye is
# sampled at the crossings of its own 5 ps run
CLOCK_STEP = 5e-12


def code_schedule():
    """Codes and the changes into them of one transient that steps the data code from 0 to 63 and to 0
    again, and its end. Code 0 is measured at the end, after the clock coupling has settled."""
    codes = list(range(64)) + [0]
    holds = [FIRST_HOLD] + [LONG_HOLDS.get(code, CODE_HOLD) for code in codes[1:]]
    ends = np.cumsum(holds)
    return codes, list(ends[:-1]), float(ends[-1])


def clock_instants(corner):
    """Latch clock instants of every PI code, from one transient that steps both interpolators.

    Returns {name: 64 instants in seconds}, each rising with the code (unwrapped past 200 ps):
    CKD rising and falling against the data code, CKE rising and falling against the edge code,
    which runs 16 ahead. Instants are absolute, in the lane bench's time base.
    """
    codes, changes, stop = code_schedule()
    edge_codes = [(code + 16) % 64 for code in codes]
    clock_lines = part(CLOCK_PART)
    top_lines = clock_lines.splitlines() + CLOCK_STAND_INS.splitlines()
    vcc = corner.vcc

    def body(start):
        return f"""{supplies(corner)}
{clock_sources(quiet=start)}
{clock_holds(start, (("pdn", "pdp"), ("pen", "pep")))}
{clock_lines}
{CLOCK_STAND_INS}
{stepped_code_lines('PD', codes, changes, corner.vdd, start)}
{stepped_code_lines('PE', edge_codes, changes, corner.vdd, start)}
* latch inputs at a fixed sign through the summers' load, so that each latch has one state
vsepd sepd 0 {vcc - 0.2:.4f}
vsend send 0 {vcc - 0.3:.4f}
vsopd sopd 0 {vcc - 0.3:.4f}
vsond sond 0 {vcc - 0.2:.4f}
rsep sepd sep 150
rsen send sen 150
rsop sopd sop 150
rson sond son 150"""

    raw = run_deck(corner, "clock", "clock path, every code stepped", body, top_lines,
                   f".tran {CLOCK_STEP:g} {stop:g}", ["v(ckdp)", "v(ckdn)", "v(ckep)", "v(cken)"],
                   hold_thermal=HOLD_THERMAL)
    t = raw.time
    windows = list(zip([0.0] + changes, changes + [stop]))
    found = {}
    for clock, nets in (("ckd", ("ckdp", "ckdn")), ("cke", ("ckep", "cken"))):
        wave = raw.vector(f"v({nets[0]})") - raw.vector(f"v({nets[1]})")
        for name, direction in (("rise", +1), ("fall", -1)):
            crossings = timing.crossings(t, wave, 0.0, direction)
            instants = np.zeros(64)
            for code, (begin, end) in list(zip(codes, windows))[1:]:
                inside = crossings[(crossings > begin + SETTLED_AFTER) & (crossings < end + CHANGE_DELAY)]
                if inside.size < 1:
                    raise CharacterisationError(f"clock path at data code {code}: {clock.upper()} does not toggle")
                instants[code] = inside[-1] % PERIOD
            if clock == "cke":
                instants = np.roll(instants, 16)      # indexed by the edge code
            found[f"{clock}_{name}"] = unwrap_codes(instants)
    for clock in ("ckd", "cke"):
        # each falling instant within the period after its rising one
        found[f"{clock}_fall"] = found[f"{clock}_rise"] + (found[f"{clock}_fall"] - found[f"{clock}_rise"]) % PERIOD
    return found


def unwrap_codes(instants):
    """Instants mod 200 ps against the code, made continuous: each step taken as the nearest."""
    steps = (np.diff(instants) + PERIOD / 2) % PERIOD - PERIOD / 2
    return instants[0] + np.concatenate([[0.0], np.cumsum(steps)])


# DT and IIR responses after a decision

# Each copy of the dfe block carries one IIR time constant and code and one DT code. Latch D even
# decides a 1 that the fbmux passes for one UI, and latch R even steps to 1 and stays there. The
# even summer then shows the IIR response alone, and the odd summer the IIR response plus the DT
# step, so the DT step is the odd summer's move less the even one's. A copy at IIR code 16 gives
# the IIR amplitude against code, linear through 0, 16 and 31 (a copy at code 8 lay within 1% of
# that line at typical), and the response's shape does not change with the code.
TAP_COPIES = [(f"t{tau}", tau, FULL_CODE, dt) for tau, dt in zip(range(TAU_CODES), (31, 28, 24, 20, 16, 12, 8, 4))]
TAP_COPIES += [("g16", 3, 16, 2)]
IIR_GAIN_TAU = 3
TAP_WINDOW = 12 * UI        # recorded after the decision; the IIR tail past it is an exponential
DT_WINDOW = 4 * UI          # the DT step is settled well before this
LATCH_D_DELAY = 20e-12      # latch D's output changes this long after its clock edge
LATCH_R_DELAY = 35e-12
TAP_FIRST_RISE = 0.4e-9
TAP_BEFORE = 3              # clock periods before the decision


def tap_responses(corner, ctle_cm):
    """DT step responses and IIR responses to one decision, on a 1 ps grid from the decision.

    Bench sources stand for the latches. The main inputs are held, so each summer's output moves
    only with its taps.
    """
    high, low = corner.vcc, corner.vcc - 2 * L1_SWING
    decision = TAP_FIRST_RISE + TAP_BEFORE * PERIOD
    stop = decision + TAP_WINDOW + 20e-12
    ck_positive, ck_negative = bench_clock(TAP_FIRST_RISE, stop, corner.vcc - 1.0, LATCH_CLOCK_SWING)
    top_lines = part(["xbias"]).splitlines()
    for name, *_ in TAP_COPIES:
        top_lines += part(["xdfe"], "_" + name, BIAS_NETS).splitlines()

    def pair(net, copy, points, start):
        inverse = [(time, high + low - level) for time, level in points]
        return (pwl_source(f"v{net}p{copy}", f"{net}p{copy}", points, start) + "\n"
                + pwl_source(f"v{net}n{copy}", f"{net}n{copy}", inverse, start))

    step_on = decision + LATCH_R_DELAY
    step = [(0.0, low), (step_on - 10e-12, low), (step_on + 10e-12, high)]

    def body(start):
        lines = [supplies(corner)] + top_lines
        for name, tau, iir_code, dt_code in TAP_COPIES:
            copy = "_" + name
            for prefix, value, width in (("DTC", dt_code, 5), ("IIRC", iir_code, 5), ("TAUC", tau, 3)):
                lines.append(code_sources(prefix, value, width, corner.vdd, copy))
            lines.append(pwl_source(f"vckdp{copy}", f"ckdp{copy}", ck_positive, start))
            lines.append(pwl_source(f"vckdn{copy}", f"ckdn{copy}", ck_negative, start))
            lines.append(f"vctp{copy} ctp{copy} 0 {ctle_cm:.4f}\nvctn{copy} ctn{copy} 0 {ctle_cm:.4f}")
            # latch D even decides a 1 and tracks the next 0 a UI later; latch D odd stays at 0
            on = decision + LATCH_D_DELAY
            lines.append(pair("de", copy, held_pulse(on, on + UI, high, low), start))
            lines.append(f"vdop{copy} dop{copy} 0 {low}\nvdon{copy} don{copy} 0 {high}")
            # latch R even steps to 1 and stays, into the odd summer's DT pair; latch R odd stays at 0
            lines.append(pair("re", copy, step, start))
            lines.append(f"vrop{copy} rop{copy} 0 {low}\nvron{copy} ron{copy} 0 {high}")
        return "\n".join(lines)

    saves = [f"v(s{parity}{p}_{name})" for name, *_ in TAP_COPIES for parity in "eo" for p in "pn"]
    raw = run_deck(corner, "taps", "tap responses", body, top_lines, f".tran 2p {stop:g}", saves,
                   hold_thermal=HOLD_THERMAL)
    t = raw.time
    grid = decision + PS * np.arange(int(round(TAP_WINDOW / PS)) + 1)
    before = decision - np.array([1.5, 1.0, 0.5]) * UI

    def moved(net, name):
        wave = raw.vector(f"v({net}p_{name})") - raw.vector(f"v({net}n_{name})")
        return timing.sample(t, wave, grid) - timing.sample(t, wave, before).mean()

    iir, dt = {}, {}
    for name, tau, iir_code, dt_code in TAP_COPIES:
        even, odd = moved("se", name), moved("so", name)
        iir[(tau, iir_code)] = even
        dt[dt_code] = (odd - even)[: int(round(DT_WINDOW / PS)) + 1]
    return dt, iir


def tap_tables(dt, iir):
    """The model's tap records from the copies' responses."""
    dt_codes = [0] + sorted(dt)
    if dt_codes[-1] != FULL_CODE:
        raise CharacterisationError("DT tap was not characterised at code 31")
    length = len(dt[FULL_CODE])
    dt_rows = [np.zeros(length)] + [dt[code] for code in dt_codes[1:]]
    # a tap that moves the wrong way is the circuit's, and the model takes it as it is
    settled = np.array([row[-20:].mean() for row in dt_rows])
    dt_all = np.array([float(np.interp(code, dt_codes, settled)) for code in range(CODES)])

    full = {tau: iir[(tau, FULL_CODE)] for tau in range(TAU_CODES)}
    reference = full[IIR_GAIN_TAU]
    iir_codes = [0] + sorted(code for (tau, code) in iir if tau == IIR_GAIN_TAU and code != FULL_CODE) + [FULL_CODE]
    gains = [0.0] + [float(iir[(IIR_GAIN_TAU, code)] @ reference / (reference @ reference))
                     for code in iir_codes[1:-1]] + [1.0]
    tails = np.array([decay_constant(full[tau], f"IIR response at TAUCODE {tau}") for tau in range(TAU_CODES)])
    # settled step of the IIR tap: the whole response, one UI of decision at a time
    steps = np.array([(full[tau].sum() * PS + full[tau][-1] * tails[tau]) / UI for tau in range(TAU_CODES)])
    return {
        "dt_codes": dt_codes, "dt_length": length, "dt_step_mv": 1e3 * np.concatenate(dt_rows),
        "dt_mv": 1e3 * dt_all,
        "iir_codes": iir_codes, "iir_gain": gains, "iir_length": len(reference),
        "iir_pulse_mv": 1e3 * np.concatenate([full[tau] for tau in range(TAU_CODES)]),
        "iir_tail_ps": tails / PS, "tau_ui": tails / UI, "iir_steps": steps,
    }


def tau_fit(pulse, iir):
    """TAUCODE whose IIR response best fits the pulse's post-cursors 2 on, least squares."""
    post = np.array(pulse["post"])
    best = None
    for tau in range(TAU_CODES):
        response = iir[(tau, FULL_CODE)]
        shape = -np.interp(UI * np.arange(2, POSTCURSORS + 1) / PS, np.arange(len(response)), response)
        weight = float(shape @ shape)
        if weight <= 0:
            continue
        scale = max(0.0, float(post[1:] @ shape) / weight)
        residual = float(np.sum((post[1:] - scale * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau)
    if best is None:
        raise CharacterisationError("no IIR response to fit the pulse's tail")
    return best[1]


def correction_factor(pulse, dt, iir):
    """k at every TAUCODE: DT codes per IIR code that the data sample needs beyond the edge rules.

    We solve the edge rules for the codes they settle at, with the data sample at the pulse's
    peak. The IIR rule cancels decision n-3 at the edge sample 2.5 UI after it, which sets the
    IIR code. The DT rule then cancels decision n-2 at the edge sample 1.5 UI after it, but the
    data sample 1 UI after it needs the DT code that cancels the pulse there. The pulse falls
    faster between 1 and 1.5 UI than the IIR tap does, so the data sample needs more DT than
    the edge rule finds, and k is that difference over the IIR code.
    """
    at = lambda wave, delay: float(np.interp(delay / PS, np.arange(len(wave)), wave))  # noqa: E731
    cursor = lambda delay: at(pulse["wave"], pulse["peak_delay"] - pulse["start"] + delay)  # noqa: E731
    dt_full = dt[FULL_CODE]
    factors = []
    for tau in range(TAU_CODES):
        response = iir[(tau, FULL_CODE)]
        iir_code = -FULL_CODE * cursor(2.5 * UI) / at(response, 2.5 * UI)
        if not iir_code > 0:
            raise CharacterisationError(f"the IIR tap at TAUCODE {tau} does not oppose the pulse's tail")
        dt_edge = -FULL_CODE * (cursor(1.5 * UI) + iir_code * at(response, 1.5 * UI) / FULL_CODE) / at(dt_full, 1.5 * UI)
        dt_data = -FULL_CODE * (cursor(UI) + iir_code * at(response, UI) / FULL_CODE) / at(dt_full, UI)
        factors.append((dt_data - dt_edge) / iir_code)
    return np.array(factors)


def decay_constant(wave, name, high=0.5, low=0.03):
    """Time constant of a response's decay after its peak, fitted where it falls from high to low of the peak."""
    peak = int(np.argmax(np.abs(wave)))
    size = wave[peak]
    after = wave[peak:] / size
    below = np.flatnonzero(after < low)
    end = below[0] if below.size else after.size
    window = np.flatnonzero(after[:end] <= high)
    if window.size < 50 or np.any(after[window] <= 0):
        raise CharacterisationError(f"{name}: no decay after its peak to fit")
    slope, _ = np.polyfit(PS * window, np.log(after[window]), 1)
    if not slope < 0:
        raise CharacterisationError(f"{name}: does not decay")
    return float(-1 / slope)


# The whole characterisation

def characterise(corner, log=print):
    """Runs every deck and the calibration; returns the parameter records and the printed figures."""
    start = cpu_seconds()
    folder = corner.folder
    term_p, term_n = termination(corner)
    term = 0.5 * (term_p + term_n)
    records = {
        "format": params.FORMAT, "corner": corner.name, "vdd": corner.vdd, "vcc": corner.vcc,
        "ui_ps": UI / PS, "tx_delay_ps": TX_DELAY / PS,
        "term_ohm": term, "term_p_ohm": term_p, "term_n_ohm": term_n,
        "latch_offset_mv": LATCH_OFFSET_3SIGMA_MV / 3, "latch_noise_mv": LATCH_NOISE_MV, "rj_ps": RJ_PS,
    }
    calibration = params.write(folder / "termination.params", records,
                               "model/characterise.py, termination only, for the calibration", termination_only=True)
    tcode = calibrate(calibration, folder)
    log(f"characterise: the logic's search on the model's comparator gives TCODE {tcode} ({term[tcode]:.2f} ohm)")

    pulse = pulse_response(corner, tcode, log)
    instants = clock_instants(corner)
    dt, iir = tap_responses(corner, pulse["ctle_cm"])
    taps = tap_tables(dt, iir)
    fit = tau_fit(pulse, iir)
    factors = correction_factor(pulse, dt, iir)
    k = int(np.clip(round(32 * factors[fit]), 0, 63))
    records.update({
        "tcode": tcode, "pulse_start_ps": pulse["start"] / PS, "pulse_peak_ps": pulse["peak_delay"] / PS,
        "pulse_mv": 1e3 * pulse["wave"], "pulse_tail_ps": pulse["tail"] / PS,
        "ckd_rise_ps": instants["ckd_rise"] / PS, "ckd_fall_ps": instants["ckd_fall"] / PS,
        "cke_rise_ps": instants["cke_rise"] / PS, "cke_fall_ps": instants["cke_fall"] / PS,
        "pi_instant_ps": instants["ckd_rise"] / PS,
        "k": k, "k_per_tau": factors, "tau_fit": fit,
    })
    records.update({name: value for name, value in taps.items() if name != "iir_steps"})
    records["iir_mv"] = 1e3 * taps["iir_steps"][fit] * np.interp(np.arange(CODES), taps["iir_codes"], taps["iir_gain"])
    figures = {
        "tcode": tcode, "term_at_tcode_ohm": term[tcode],
        "term_code0_ohm": term[0], "term_code31_ohm": term[FULL_CODE],
        "main_cursor_mv": 1e3 * pulse["main"], "precursor_mv": 1e3 * pulse["precursor"],
        **{f"postcursor{k}_mv": 1e3 * value for k, value in enumerate(pulse["post"][:4], 1)},
        "pulse_tail_ps": pulse["tail"] / PS,
        "dt_full_mv": -taps["dt_mv"][FULL_CODE], "iir_step_full_mv": -1e3 * taps["iir_steps"][fit],
        "tau_shortest_ui": taps["tau_ui"][0], "tau_longest_ui": taps["tau_ui"][-1],
        "tau_fit": fit, "k_32nds": k,
        "ckd_rise_code0_ps": instants["ckd_rise"][0] / PS,
        "pi_step_min_ps": float(np.diff(instants["ckd_rise"]).min() / PS),
        "pi_step_max_ps": float(np.diff(instants["ckd_rise"]).max() / PS),
    }
    figures["cpu_minutes"] = (cpu_seconds() - start) / 60
    return records, figures


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    start = cpu_seconds()
    try:
        corner = corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        records, figures = characterise(corner)
        kind = netlist_kind(corner)
        path = params.write(corner.folder / PARAMS_NAME, records,
                            f"`.venv/bin/python model/characterise.py` under signoff at {corner.name} ({kind})")
    except (MeasureError, params.ParamsError) as error:
        print(f"characterise: {error}".replace("=", " "), file=sys.stderr)
        return 1
    print(f"characterise: corner {corner.name}, {kind}; parameters in {path}")
    for name, value in figures.items():
        name = "characterise_cpu_minutes" if name == "cpu_minutes" else name
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"total_cpu_minutes = {(cpu_seconds() - start) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
