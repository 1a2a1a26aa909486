"""Join bench: the lane's recorded outputs through the shipped logic in Icarus, beside the lane bench's own reading."""

import re
from pathlib import Path

import numpy as np

import icarus

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "join" / "join_tb.sv"
CAPTURES_NAME = "lane_outputs.hex"
OUTPUTS = 64
DATA_BITS = 32
MAX_CAPTURES = 1024

VOTES = re.compile(r"^votes (\d+) (\d+) (\d+) ([0-9a-f]{8})$")
FIGURE = re.compile(r"^(prbs_locked|bits_checked|bit_errors|captures) = (\d+)$")
DONE = "join bench: done"
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
ERROR = re.compile(r"^join bench: error: (.+)$")
# the phase detector's data bits are looked for this far either side of the capture's own bits
SEARCH = 32


class JoinError(Exception):
    """A join run that cannot be judged: bad captures, a missing tool, a failed or garbled run."""


def _captures(words):
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != OUTPUTS:
        raise JoinError(f"captures must be rows of {OUTPUTS} output bits, not of shape {words.shape}")
    if not 3 <= words.shape[0] <= MAX_CAPTURES:
        raise JoinError(f"{words.shape[0]} captures; the join bench takes 3 to {MAX_CAPTURES}")
    if not np.isin(words, (0, 1)).all():
        raise JoinError("captures hold values other than 0 and 1")
    return words.astype(np.int64)


def capture_lines(words):
    """One hex line a capture, Q63 first."""
    return [f"{sum(int(bit) << k for k, bit in enumerate(row)):016x}" for row in _captures(words)]


def capture_bits(line):
    """The 64 output bits of one line that capture_lines wrote; ValueError if it is not one."""
    if not re.fullmatch(r"[0-9a-fA-F]{16}", line):
        raise ValueError("not a 16-digit hex capture")
    value = int(line, 16)
    return [(value >> k) & 1 for k in range(OUTPUTS)]


def parse(stdout, count):
    """Figures and per-capture votes of a finished run: {figures}, {capture: (early, late, data bits)}."""
    figures = {}
    votes = {}
    done = False
    for line in stdout.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if done:
            raise JoinError(f"output after the end line: {line}")
        error = ERROR.match(line)
        vote = VOTES.match(line)
        figure = FIGURE.match(line)
        if error:
            raise JoinError(error.group(1))
        if vote:
            capture = int(vote.group(1))
            if capture in votes:
                raise JoinError(f"votes of capture {capture} printed twice")
            value = int(vote.group(4), 16)
            votes[capture] = (int(vote.group(2)), int(vote.group(3)), [(value >> k) & 1 for k in range(DATA_BITS)])
        elif figure:
            if figure.group(1) in figures:
                raise JoinError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif line == DONE:
            done = True
        else:
            raise JoinError(f"unexpected output line: {line}")
    if not done:
        raise JoinError("the run did not reach its end line")
    missing = [name for name in ("prbs_locked", "bits_checked", "bit_errors", "captures") if name not in figures]
    if missing:
        raise JoinError(f"missing figures: {', '.join(missing)}")
    if figures["captures"] != count:
        raise JoinError(f"the run read {figures['captures']} captures of {count}")
    if sorted(votes) != list(range(1, count)):
        raise JoinError(f"votes printed for captures {sorted(votes)}, expected 1 to {count - 1}")
    for capture, (early, late, _) in votes.items():
        if early + late > DATA_BITS:
            raise JoinError(f"capture {capture}: {early} early and {late} late votes in {DATA_BITS} bits")
    if figures["prbs_locked"] > 1 or figures["bit_errors"] > figures["bits_checked"]:
        raise JoinError(f"PRBS7 figures out of range: {figures}")
    return figures, votes


def build(work, rtl=ROOT / "rtl"):
    """The Icarus image of the join bench on the RTL in rtl, in work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        return icarus.build(TESTBENCH, "join_tb", work / "join_tb.vvp", rtl)
    except icarus.IcarusError as error:
        raise JoinError(str(error)) from None


def run(work, words, image=None):
    """The shipped logic in Icarus on the captures, Q[k] on q[k]; parse's result.

    image is a join bench that build made; by default the bench is built on rtl/ in work.
    """
    lines = capture_lines(words)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = build(work) if image is None else Path(image)
    if not image.is_file():
        raise JoinError(f"no join bench image {image}")
    captures = work / CAPTURES_NAME
    captures.write_text("".join(line + "\n" for line in lines))
    try:
        stdout = icarus.simulate(image, work, work / "join.log", [f"+captures={captures.name}", f"+count={len(lines)}"])
    except icarus.IcarusError as error:
        raise JoinError(str(error)) from None
    return parse(stdout, len(lines))


def lane_votes(serial, edges, start, data):
    """Votes that the lane's own reading gives for the phase detector's 32 data bits: (early, late) or None.

    serial[t] is data bit t and edges[t] the edge sample after it, as the lane bench read them.
    The data bits must stand as 32 consecutive bits of serial within SEARCH of start (the nearest
    place wins), with the bit before them and every edge sample between read; otherwise None.
    """
    if len(data) != DATA_BITS:
        raise JoinError(f"{len(data)} data bits, {DATA_BITS} expected")
    for shift in sorted(range(-SEARCH, SEARCH + 1), key=abs):
        first = start + shift
        span = range(first - 1, first + DATA_BITS)
        if any(t not in serial for t in span) or any(t not in edges for t in span[:-1]):
            continue
        if [serial[t] for t in span[1:]] != list(data):
            continue
        early = late = 0
        for t in range(first, first + DATA_BITS):
            if serial[t - 1] != serial[t]:
                early += edges[t - 1] == serial[t - 1]
                late += edges[t - 1] == serial[t]
        return early, late
    return None


def compare_votes(votes, serial, edges, starts):
    """Captures whose votes differ from the lane's own reading, and the vote totals of both.

    starts[c] is the first data bit of capture c in serial. A capture whose data bits at the
    phase detector are not 32 consecutive bits of the lane's reading counts as differing.
    """
    unlike = 0
    totals = {"logic_early_votes": 0, "logic_late_votes": 0, "lane_early_votes": 0, "lane_late_votes": 0}
    for capture, (early, late, data) in sorted(votes.items()):
        if capture >= len(starts):
            raise JoinError(f"votes of capture {capture}, but only {len(starts)} captures were read")
        expected = lane_votes(serial, edges, starts[capture], data)
        totals["logic_early_votes"] += early
        totals["logic_late_votes"] += late
        if expected is None:
            unlike += 1
            continue
        totals["lane_early_votes"] += expected[0]
        totals["lane_late_votes"] += expected[1]
        unlike += (early, late) != expected
    return unlike, totals

