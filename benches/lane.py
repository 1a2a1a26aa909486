#!/usr/bin/env python3
"""lane bench: the model's characterisation and training, then the whole transistor lane with the codes found."""

import resource
import sys
from pathlib import Path

import numpy as np

# Bytecode caches would land in the project, outside SIGNOFF_DIR
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "model"))

import bench_runs  # noqa: E402
import characterise  # noqa: E402
import join  # noqa: E402
import params  # noqa: E402
import transmitter  # noqa: E402
from lane_deck import (BIT_RATE, IREF, LANE_SUPPLIES, PERIOD, TX_DELAY, UI, clock_holds, clock_sources,  # noqa: E402
                       code_sources, corner_from_environment, lane_devices, lane_subcircuit, netlist_kind,
                       pi_sources, run_deck, start_current, supplies)
from measure import MeasureError, compare, demux_map, energy, eye, margins, timing  # noqa: E402
from measure.devices import max_device_voltage  # noqa: E402

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
OUTPUT_LOAD = 10e-15        # logic input and wire, per output

# Lane run: PRBS7 bits sent, simulated time and the words compared
LANE_BITS = 420
# The first whole word of data reaches the outputs about 12.6 ns in, and at most one CK312
# period later at another phase; eight more words give the 254 compared bits that the rows ask,
# and one more CK312 period keeps them when a slower corner adds latency.
LANE_STOP = 40.237e-9
LANE_STEP = 5e-12           # also the largest step: above 5 ps the transient stops on a too small step
SETTLE = 6e-9               # words and eyes are read after this: bias, clock coupling, demultiplexer start-up
MAX_LATENCY = 126           # below the PRBS7 period, so one alignment fits
MIN_CAPTURES = 40           # captures of a stream that its margins need
# An edge latch decides the sign of its input wherever that input stands this far from zero at
# its clock edge, so such samples place the edge outputs; a group needs this many of them.
EDGE_CLEAR = 0.05
MIN_CLEAR_EDGES = 20
EDGE_SHIFTS = range(-4, 5)


# The whole lane

STREAMS = (("rep", "ren"), ("rop", "ron"), ("eap", "ean"), ("ebp", "ebn"))
STREAM_NAMES = ("even_data", "odd_data", "even_edge", "odd_edge")
# inputs of the second demultiplexer stage, two a stream
SECOND_STAGE = tuple((f"s{stream}a{half}p", f"s{stream}a{half}n") for stream in range(4) for half in range(2))


def lane_line():
    ports, _ = lane_subcircuit()
    return "xlane " + " ".join(LANE_SUPPLIES.get(port, port) for port in ports) + " lane"


def lv_devices(corner):
    return lane_devices(corner, [lane_line()], LV_MODELS)


# A current across the CTLE's outputs decides every latch in the start and at the run's first
# point, and is gone 10 ps into the run. Without it the summers sit balanced while the bias rises,
# the latches stay metastable until it tips them at random, and at typical and slow_cold one such
# start ended on a NaN temperature in an HBT's self-heating. At the CTLE's outputs no coupling
# capacitor keeps the offset, as the transmitter's would at the pads.
START_OFFSET = 0.2e-3
# The lane's start holds both interpolators at codes with no sign set. With a sign set, the sign
# pairs of an interpolator stopped several starts on a NaN temperature while VBL rose (the sign
# pair of the edge interpolator at typical and slow_cold). The run begins from that state and its
# interpolators reach their own codes within a nanosecond, long before the first data bits arrive.
START_PI_CODES = {"pi_data": 0, "pi_edge": 16}


def lane_body(corner, codes, bits, start, iref=IREF):
    """The whole lane with its bench; the start has no transmitter and quiet clocks."""
    loads = "\n".join(f"cq{i} Q{i} 0 {OUTPUT_LOAD:g}" for i in range(64)) + f"\nccq CK312 0 {OUTPUT_LOAD:g}"
    offset = start_current(START_OFFSET, start)
    transmitter_lines = "" if start else f"""\
{transmitter.transmitter_lines('tx', bits, UI, transmitter.EDGE, TX_DELAY)}
xtx txp txn tx
xch txp txn RXP RXN channel"""
    return f"""{transmitter_lines}
istart xlane.ctn xlane.ctp {offset}
{supplies(corner, iref)}
{clock_sources(quiet=start)}
{clock_holds(start)}
{code_sources('TC', codes['term'], 5, corner.vdd)}
{code_sources('DTC', codes['dt'], 5, corner.vdd)}
{code_sources('IIRC', codes['iir'], 5, corner.vdd)}
{code_sources('TAUC', codes['tau'], 3, corner.vdd)}
{pi_sources('PD', START_PI_CODES['pi_data'] if start else codes['pi_data'], corner.vdd)}
{pi_sources('PE', START_PI_CODES['pi_edge'] if start else codes['pi_edge'], corner.vdd)}
{lane_line()}
{loads}"""


def lane_saves(devices):
    nodes = sorted({node for device in devices for node in device.terminals.values()} - {"0"})
    saves = ["v(xlane.sep)", "v(xlane.sen)", "v(xlane.sop)", "v(xlane.son)", "v(xlane.ckdp)", "v(xlane.ckdn)",
             "v(xlane.ckep)", "v(xlane.cken)", "v(xlane.ck2p)", "v(xlane.ck2n)", "v(xlane.ck4p)", "v(xlane.ck4n)",
             "v(ck312)", "i(vvcc)", "i(vvdd)", "v(iref)"]
    saves += [f"v(xlane.{p})" for pair in STREAMS + SECOND_STAGE for p in pair]
    saves += [f"v(q{i})" for i in range(64)]
    return saves + [f"v({node})" for node in nodes if f"v({node})" not in saves]


def run_lane(corner, codes, bits, devices):
    return run_deck(corner, "lane", "lane", lambda start: lane_body(corner, codes, bits, start), [lane_line()],
                    f".tran {LANE_STEP:g} {LANE_STOP:g}", lane_saves(devices), prefixes=("xlane.",))


def output_words(raw, vdd):
    """Bits of the 64 outputs at every CK312 rising edge after the settling time, and the change times."""
    t = raw.time
    ck = raw.vector("v(ck312)")
    rising = timing.crossings(t, ck, vdd / 2, +1)
    falling = timing.crossings(t, ck, vdd / 2, -1)
    rising = rising[rising > SETTLE]
    if rising.size < 9:
        raise MeasureError(f"only {rising.size} CK312 rising edges after {SETTLE:g} s")
    words = np.zeros((rising.size, 64), dtype=np.int8)
    changes = []
    for q in range(64):
        v = raw.vector(f"v(q{q})")
        words[:, q] = timing.sample(t, v, rising) > vdd / 2
        changes.append(timing.crossings(t, v, vdd / 2, 0))
    return rising, falling, words, changes


def output_latency(rising, starts, decided):
    """Mean time from the latch decision of each capture's last data bit to the CK312 edge that takes it.

    starts[c] is the first bit of the capture at rising[c], and decided[t] the latch's sampling
    instant of bit t.
    """
    latencies = [edge - decided[first + 31] for edge, first in zip(rising, starts) if first + 31 in decided]
    if not latencies:
        raise MeasureError("no capture's last bit has a latch sampling instant")
    return float(np.mean(latencies))


def output_timing(rising, falling, changes):
    """Output changes against CK312: after its falling edge, and setup and hold at its rising edge."""
    all_changes = np.sort(np.concatenate([c[c > rising[0]] for c in changes]))
    all_changes = all_changes[all_changes < rising[-1]]
    if not all_changes.size:
        raise MeasureError("no output changes between CK312 edges")
    previous_fall = falling[np.searchsorted(falling, all_changes, side="right") - 1]
    after_fall = all_changes - previous_fall
    setup, hold = margins.capture_margins(all_changes, rising[1:-1])
    return float(after_fall.min()), float(after_fall.max()), setup, hold


def data_orders():
    """Candidate serial positions of the 32 data columns (Q0 to Q31) within a 32-bit word."""
    orders = []
    for stream_order in demux_map.stream_orders():
        for odd_first in (False, True):
            order = [0] * 32
            for column in range(16):
                position = stream_order[column]
                order[column] = 2 * position + (1 if odd_first else 0)
                order[16 + column] = 2 * position + (0 if odd_first else 1)
            orders.append(order)
    unique = []
    for order in orders:
        if order not in unique:
            unique.append(order)
    return unique


def edge_inputs(raw, peak_delay):
    """Each edge latch's input at its clock edges, by the index of the bit sent before the sample.

    {"even": {index: volts}, "odd": {...}}: the even edge latch samples the even summer on the
    rising edge of CKE, the odd one the odd summer on the falling edge, half a UI after the data.
    """
    t = raw.time
    cke = raw.vector("v(xlane.ckep)") - raw.vector("v(xlane.cken)")
    inputs = {}
    for parity, direction, (p, n) in (("even", +1, ("sep", "sen")), ("odd", -1, ("sop", "son"))):
        instants = timing.crossings(t, cke, 0.0, direction)
        instants = instants[instants > SETTLE]
        if not instants.size:
            raise MeasureError(f"no {parity} edge clock edge after {SETTLE:g} s")
        values = timing.sample(t, raw.vector(f"v(xlane.{p})") - raw.vector(f"v(xlane.{n})"), instants)
        before = np.rint((instants - 0.5 * UI - TX_DELAY - peak_delay) / UI).astype(int)
        inputs[parity] = {int(index): float(value) for index, value in zip(before, values)}
    return inputs


def edge_shifts(words, order, offset, inputs):
    """Where the edge outputs stand against the data columns' map: {0: even shift, 16: odd shift}.

    Edge column 32 + j holds the sample after bit c * 32 + order[j] - offset + shift. Of the
    shifts tried, exactly one must make every edge output equal the sign of its latch input
    wherever that input lies EDGE_CLEAR or more from zero, with at least MIN_CLEAR_EDGES such
    samples. Samples between equal bits cannot tell a shift of one bit from the right one when
    every edge at a crossing votes the same way, so they are not used here.
    """
    shifts = {}
    for first, parity in ((0, "even"), (16, "odd")):
        if not inputs.get(parity):
            raise MeasureError(f"no {parity} edge latch inputs")
        agreeing = []
        for shift in EDGE_SHIFTS:
            clear = wrong = 0
            for c in range(words.shape[0]):
                for column in range(first, first + 16):
                    value = inputs[parity].get(c * 32 + int(order[column]) - offset + shift)
                    if value is not None and abs(value) >= EDGE_CLEAR:
                        clear += 1
                        wrong += int(words[c, 32 + column] != int(value > 0))
            if clear >= MIN_CLEAR_EDGES and not wrong:
                agreeing.append(shift)
        if len(agreeing) != 1:
            raise MeasureError(f"{parity} edge outputs: shifts {agreeing} agree with the latch inputs, "
                               f"exactly one must")
        shifts[first] = agreeing[0]
    return shifts


def read_outputs(words, bits, inputs):
    """Errors against the bits sent, and the lane's data and edge decisions read from its captures.

    inputs are the edge latch inputs (edge_inputs), which place the edge outputs. The reading
    holds the captures and those inputs, the data bits and the edge sample after each, both by
    the index of the bit sent, and the first bit of every capture.
    """
    orders = data_orders()
    errors, compared, order_index, offset = compare.align(words[:, :32], bits, orders, MAX_LATENCY)
    order = np.array(orders[order_index])
    serial = {}
    for c in range(words.shape[0]):
        for column in range(32):
            serial[c * 32 + int(order[column]) - offset] = int(words[c, column])
    shifts = edge_shifts(words, order, offset, inputs)
    edge_violations, edge_checked, edges = edge_check(words, order, offset, serial, shifts, with_edges=True)
    figures = {"errors": errors, "bits": compared, "edge_errors": edge_violations, "edge_bits_checked": edge_checked}
    reading = {"words": words, "serial": serial, "edges": edges, "inputs": inputs,
               "starts": [c * 32 - offset for c in range(words.shape[0])]}
    note = (f"alignment: data order {order_index}, offset {offset} bits; edge columns shifted "
            f"{shifts[0]} (even) and {shifts[16]} (odd) bits from their data columns")
    return figures, reading, note


def measure_lane(raw, corner, bits, peak_delay, devices):
    """The lane's figures and notes, its data latch inputs by bit, and its reading of the outputs."""
    t = raw.time
    rising, falling, words, changes = output_words(raw, corner.vdd)
    figures, reading, alignment = read_outputs(words, bits, edge_inputs(raw, peak_delay))

    # eye at the latch D inputs at the sampling instants
    ckd = raw.vector("v(xlane.ckdp)") - raw.vector("v(xlane.ckdn)")
    first = rising[0] - 1e-9
    last = rising[-1]
    eyes = {}
    samples = {}
    decided = {}
    phases = []
    for parity, direction, nets in (("even", +1, ("sep", "sen")), ("odd", -1, ("sop", "son"))):
        instants = timing.crossings(t, ckd, 0.0, direction)
        instants = instants[(instants > SETTLE) & (instants < last)]
        index = np.rint((instants - TX_DELAY - peak_delay) / UI).astype(int)
        inside = (index >= 0) & (index < len(bits))
        values = timing.sample(t, raw.vector(f"v(xlane.{nets[0]})") - raw.vector(f"v(xlane.{nets[1]})"),
                               instants[inside])
        eyes[parity] = 1e3 * eye.eye_height(values, np.asarray(bits)[index[inside]])
        samples.update(zip(index[inside].tolist(), (1e3 * values).tolist()))
        decided.update(zip(index[inside].tolist(), instants[inside].tolist()))
        if direction > 0:
            phases = instants % PERIOD
    figures["eye_height_mv"], worst_parity = eye.worst(eyes)
    figures["output_latency_ps"] = 1e12 * output_latency(rising, reading["starts"], decided)
    figures["eye_height_even_mv"] = eyes["even"]
    figures["eye_height_odd_mv"] = eyes["odd"]

    # energy over the compared words
    supplies_list = [("vcc", corner.vcc, -raw.vector("i(vvcc)")), ("vdd", corner.vdd, -raw.vector("i(vvdd)")),
                     ("iref", raw.vector("v(iref)"), np.full(t.shape, IREF))]
    figures["energy_pj_per_bit"] = energy.energy_pj_per_bit(t, supplies_list, first, last, BIT_RATE)
    window = (t > first) & (t < last)
    figures["icc_ma"] = 1e3 * float(-raw.vector("i(vvcc)")[window].mean())
    figures["idd_ma"] = 1e3 * float(-raw.vector("i(vvdd)")[window].mean())

    # demultiplexer stages: each captures on both edges of its clock
    ck2 = raw.vector("v(xlane.ck2p)") - raw.vector("v(xlane.ck2n)")
    ck4 = raw.vector("v(xlane.ck4p)") - raw.vector("v(xlane.ck4n)")
    stages = [(name, pair, ck2, "") for name, pair in zip(STREAM_NAMES, STREAMS)]
    stages += [(f"{STREAM_NAMES[k // 2]}_{k % 2}", pair, ck4, "2") for k, pair in enumerate(SECOND_STAGE)]
    for name, (p, n), clock, stage in stages:
        captures = timing.crossings(t, clock, 0.0, 0)
        captures = captures[(captures > SETTLE) & (captures < last)]
        stream = raw.vector(f"v(xlane.{p})") - raw.vector(f"v(xlane.{n})")
        setup, hold = stream_margins(name, timing.crossings(t, stream, 0.0, 0), captures)
        figures[f"capture{stage}_setup_{name}_ps"] = 1e12 * setup
        figures[f"capture{stage}_hold_{name}_ps"] = 1e12 * hold
    for stage in ("", "2"):
        for side in ("setup", "hold"):
            figures[f"capture{stage}_{side}_min_ps"] = min(
                value for key, value in figures.items() if key.startswith(f"capture{stage}_{side}_"))

    # latch clock edges
    cke = raw.vector("v(xlane.ckep)") - raw.vector("v(xlane.cken)")
    for name, clock in (("ckd", ckd), ("cke", cke), ("ck2", ck2), ("ck4", ck4)):
        steady = clock[t > SETTLE]
        low, high = np.percentile(steady, 1), np.percentile(steady, 99)
        edges = timing.edge_times_20_80(t[t > SETTLE], steady, low, high, 0)
        if not edges.size:
            raise MeasureError(f"{name}: no full clock edge")
        figures[f"{name}_edge_max_ps"] = 1e12 * float(edges.max())
        figures[f"{name}_swing_mvppd"] = 1e3 * float(high - low)

    # output timing against CK312
    after_min, after_max, setup, hold = output_timing(rising, falling, changes)
    figures["out_change_after_ck312_fall_min_ps"] = 1e12 * after_min
    figures["out_change_after_ck312_fall_max_ps"] = 1e12 * after_max
    figures["out_setup_to_ck312_rise_ps"] = 1e12 * setup
    figures["out_hold_after_ck312_rise_ps"] = 1e12 * hold

    volts, device, pair = max_device_voltage(raw, devices)
    figures["lv_max_v"] = volts
    figures["lane_ckd_rise_ps"] = 1e12 * float(np.mean(phases))
    notes = [f"eye worst on the {worst_parity} summer", f"lv device with the highest voltage: {device} ({pair})",
             alignment]
    return figures, notes, samples, reading


def write_outputs(path, reading, source):
    """The captures and edge latch inputs of a reading, as a text file that read_recorded reads."""
    lines = [f"# Outputs of the transistor lane, written by write_outputs in benches/lane.py: {source}",
             "# capture: the 64 outputs at a CK312 rising edge in hex, Q63 first",
             "# edge: the latch, the index of the bit sent before its sample, its input in V at the clock edge"]
    lines += [f"capture {line}" for line in join.capture_lines(reading["words"])]
    lines += [f"edge {parity} {index} {value:.6g}"
              for parity in ("even", "odd") for index, value in sorted(reading["inputs"][parity].items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_recorded(path):
    """(captures, edge latch inputs) from a file that write_outputs wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no recorded outputs {path}")
    rows = []
    inputs = {"even": {}, "odd": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        try:
            if fields and fields[0] == "capture" and len(fields) == 2:
                rows.append(join.capture_bits(fields[1]))
            elif fields and fields[0] == "edge" and len(fields) == 4 and fields[1] in inputs:
                index = int(fields[2])
                if index in inputs[fields[1]]:
                    raise ValueError("a second value for one sample")
                inputs[fields[1]][index] = float(fields[3])
            elif fields:
                raise ValueError("not a capture or edge line")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}: {line!r}") from None
    if len(rows) < 3 or not inputs["even"] or not inputs["odd"]:
        raise MeasureError(f"{path}: {len(rows)} captures and {len(inputs['even'])}, {len(inputs['odd'])} edge "
                           f"inputs; at least 3 captures and inputs of both latches are needed")
    return np.array(rows, dtype=np.int8), inputs


def logic_join(folder, reading):
    """The shipped logic on the recorded outputs, Q[k] on q[k], against the lane bench's own reading."""
    figures, votes = join.run(folder / "join", reading["words"])
    unlike, totals = join.compare_votes(votes, reading["serial"], reading["edges"], reading["starts"])
    return {"logic_prbs_locked": figures["prbs_locked"], "logic_bits_checked": figures["bits_checked"],
            "logic_bit_errors": figures["bit_errors"], "logic_captures": figures["captures"],
            "logic_votes_unlike": unlike, **totals}


def stream_margins(name, changes, captures):
    """Setup and hold of a stream's captures, counting only captures between two of its changes.

    A run of equal bits may outlast the simulation or start before the first capture.
    """
    changes = np.asarray(changes, dtype=float)
    captures = np.asarray(captures, dtype=float)
    inside = captures[(captures > changes[0]) & (captures < changes[-1])] if changes.size else captures[:0]
    if inside.size < MIN_CAPTURES:
        raise MeasureError(f"{name}: only {inside.size} captures lie between changes of the stream")
    return margins.capture_margins(changes, inside)


def edge_check(words, order, offset, serial, shifts, with_edges=False):
    """Edge samples between two equal data bits must equal them: (violations, checked).

    The even edge columns follow the even data columns' map and the odd ones the odd columns',
    each with its own shift (shifts[0] and shifts[16], as edge_shifts finds them). With
    with_edges, the edge decisions by bit position (the sample after that bit) come third.
    """
    violations = checked = 0
    mapped = {}
    for first in (0, 16):
        edges = {}
        for c in range(words.shape[0]):
            for column in range(first, first + 16):
                edges[c * 32 + int(order[column]) - offset + shifts[first]] = int(words[c, 32 + column])
        positions = sorted(p for p in edges if p in serial and p + 1 in serial)
        data = np.array([serial[p] for p in positions], dtype=int)
        after = np.array([serial[p + 1] for p in positions], dtype=int)
        steady = data == after
        if not steady.any():
            raise MeasureError("no edge sample between two equal bits could be checked")
        edge = np.array([edges[p] for p in positions], dtype=int)
        violations += int((edge[steady] != data[steady]).sum())
        checked += int(steady.sum())
        mapped.update(edges)
    return (violations, checked, mapped) if with_edges else (violations, checked)


# The model beside the lane

# The model's transmitter starts with its first UI dumped, and its bits reach the latches about
# 36 UI later, so the dump covers every bit that the lane decides.
MODEL_RUN_UI = 520


def model_comparison(corner, params_path, codes, bits, samples, lane_edges):
    """The model on the lane's own bits and codes: its eye against the lane's, and its edge decisions."""
    folder = corner.folder
    pattern = folder / "lane_bits.txt"
    pattern.write_text("".join(f"{bit}\n" for bit in bits))
    dump = folder / "model_fixed.dump"
    # the transistor lane has no mismatch and no noise, so the model's latches get no offset
    bench_runs.run_case("fixed", params_path, folder, [
        f"+tcode={codes['term']}", f"+dt={codes['dt']}", f"+iir={codes['iir']}", f"+tau={codes['tau']}",
        f"+pi_data={codes['pi_data']}", f"+pattern=file:{pattern}", "+pattern_at_dump", f"+run_ui={MODEL_RUN_UI}",
        "+latch_offsets=0", f"+dump={dump}"], name="model_fixed")
    model = bench_runs.read_dump(dump)
    by_ui = {int(ui): k for k, ui in enumerate(model["ui"])}
    shared = sorted(ui for ui in samples if ui in by_ui)
    if len(shared) < len(samples):
        raise MeasureError(f"the model's dump misses {len(samples) - len(shared)} of the lane's bits")
    rows = [by_ui[ui] for ui in shared]
    lane_eye = bench_runs.eye_height(shared, np.asarray(bits)[shared], [samples[ui] for ui in shared])
    model_eye = bench_runs.eye_height(shared, np.asarray(bits)[shared], model["data_mv"][rows])
    compared = [ui for ui in sorted(lane_edges) if ui in by_ui and ui + 1 < len(bits)]
    if not compared:
        raise MeasureError("no edge decision of the lane has one of the model's beside it")
    differ = {ui for ui in compared if lane_edges[ui] != int(model["edge"][by_ui[ui]])}
    # Between unequal bits a locked edge sample sits within a few mV of zero, where a sub-millivolt
    # difference decides it, so those are counted apart.
    crossing = [ui for ui in compared if bits[ui] != bits[ui + 1]]
    if not crossing or len(crossing) == len(compared):
        raise MeasureError("the compared edge samples need both crossings and equal bits")
    return {
        "model_eye_height_mv": model_eye,
        "model_eye_error_pct": bench_runs.agreement_pct(model_eye, lane_eye),
        "model_edge_disagreements": len(differ),
        "model_edges_compared": len(compared),
        "model_edge_disagreements_between_equal_bits": len(differ - set(crossing)),
        "model_edges_between_equal_bits": len(compared) - len(crossing),
        "model_edge_input_at_crossings_mv": float(np.median(np.abs(model["edge_mv"][[by_ui[ui] for ui in crossing]]))),
    }


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        devices = lv_devices(corner)
        records, characterised = characterise.characterise(corner, log=lambda text: print(f"lane: {text}"))
        params_path = params.write(corner.folder / characterise.PARAMS_NAME, records,
                                   f"`.venv/bin/python benches/lane.py` under signoff at {corner.name} "
                                   f"({netlist_kind(corner)})")
        trained = bench_runs.train(params_path, corner.folder, records["k"])
        codes = {"term": trained["tcode"], "dt": trained["dt"], "iir": trained["iir"], "tau": trained["tau"],
                 "pi_data": trained["pi_data"], "pi_edge": (trained["pi_data"] + 16) % 64}

        bits = transmitter.prbs7(LANE_BITS)
        raw = run_lane(corner, codes, bits, devices)
        figures, notes, samples, reading = measure_lane(raw, corner, bits, records["pulse_peak_ps"] * 1e-12, devices)
        write_outputs(corner.folder / "lane_outputs.txt", reading,
                      f"signoff's lane bench at {corner.name}, {netlist_kind(corner)}")
        figures.update(logic_join(corner.folder, reading))
        figures.update(model_comparison(corner, params_path, codes, bits, samples, reading["edges"]))
        figures["model_ckd_rise_ps"] = float(records["ckd_rise_ps"][codes["pi_data"]]) % (1e12 * PERIOD)
    except (MeasureError, params.ParamsError, bench_runs.RunError, join.JoinError) as error:
        print(f"lane: {error}".replace("=", " "), file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime)
    print(f"lane: corner {corner.name}, {LANE_BITS} PRBS7 bits sent, {LANE_STOP * 1e9:g} ns simulated, "
          f"{netlist_kind(corner)}")
    print(f"lane: codes found by the logic on the model: term {codes['term']} dt {codes['dt']} iir {codes['iir']} "
          f"tau {codes['tau']} pi data {codes['pi_data']} pi edge {codes['pi_edge']}")
    for note in notes:
        print(f"lane: {note}")
    for name in ("main_cursor_mv", "precursor_mv", "postcursor1_mv", "postcursor2_mv", "postcursor3_mv",
                 "postcursor4_mv"):
        print(f"{name} = {characterised[name]:.4g}")
    for code in (0, 16, 32, 48):
        print(f"ckd_rise_code{code}_ps = {records['ckd_rise_ps'][code] % (1e12 * PERIOD):.4g}")
    print(f"tcode = {codes['term']}")
    for name in ("dt", "iir", "tau", "pi_data"):
        print(f"code_{name} = {codes[name]}")
    print(f"k_32nds = {records['k']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"characterise_cpu_minutes = {characterised['cpu_minutes']:.4g}")
    print(f"cpu_minutes = {cpu / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
