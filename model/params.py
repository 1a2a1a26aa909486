"""Parameter files of the real-number model: written by the characterisation, read by the model and the benches.

A file is text. Its first line is a comment that names the command which wrote it. Every other
line is a comment (#) or one record: a name and its values, separated by blanks. The model reads
the same records in SystemVerilog at time 0.
"""

import math
from pathlib import Path

import numpy as np

FORMAT = 1
PI_CODES = 64
TAU_CODES = 8
CODES = 32


class ParamsError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


# Records: name -> (count, meaning). A count is a number, a record whose value gives it, or
# None for any length of at least one. Words are the only records that hold no number.
RECORDS = {
    "format": (1, "format version"),
    "corner": ("word", "corner name"),
    "vdd": (1, "V"),
    "vcc": (1, "V"),
    "ui_ps": (1, "unit interval"),
    "tx_delay_ps": (1, "launch of bit 0 at the transmitter, in the time base of the sampling instants"),
    "term_ohm": (CODES, "termination per side against TCODE, mean of both sides"),
    "term_p_ohm": (CODES, "RXP side"),
    "term_n_ohm": (CODES, "RXN side"),
    "tcode": (1, "TCODE at which the pulse was taken"),
    "pulse_start_ps": (1, "time of the first pulse sample after the bit's launch"),
    "pulse_peak_ps": (1, "time of the pulse's peak after the bit's launch"),
    "pulse_mv": (None, "pulse of one bit at the latch D input, 1 ps grid, taps at code 0"),
    "pulse_tail_ps": (1, "time constant of the exponential tail after the last pulse sample"),
    "dt_codes": (None, "DT codes characterised"),
    "dt_length": (1, "samples of each DT step response"),
    "dt_step_mv": ("dt_codes*dt_length", "DT step responses after a decision, 1 ps grid, one a code"),
    "dt_mv": (CODES, "settled DT step at every code"),
    "iir_codes": (None, "IIR codes of the amplitude sweep"),
    "iir_gain": ("iir_codes", "IIR amplitude against code 31's"),
    "iir_length": (1, "samples of each IIR pulse response"),
    "iir_pulse_mv": (f"{TAU_CODES}*iir_length", "IIR response to one decision at code 31, 1 ps grid, one a TAUCODE"),
    "iir_tail_ps": (TAU_CODES, "time constant of the exponential tail after the last IIR sample"),
    "iir_mv": (CODES, "settled IIR step at every code, at the TAUCODE of the fit"),
    "tau_ui": (TAU_CODES, "IIR tail time constant against TAUCODE"),
    "ckd_rise_ps": (PI_CODES, "rising CKD instant at the data latches against the data PI code"),
    "ckd_fall_ps": (PI_CODES, "falling CKD instant"),
    "cke_rise_ps": (PI_CODES, "rising CKE instant at the edge latches against the edge PI code"),
    "cke_fall_ps": (PI_CODES, "falling CKE instant"),
    "pi_instant_ps": (PI_CODES, "the same as ckd_rise_ps"),
    "latch_offset_mv": (1, "latch offset, one sigma"),
    "latch_noise_mv": (1, "latch input noise, one sigma, assumed"),
    "rj_ps": (1, "random jitter of the sampling instants, one sigma, assumed"),
    "k": (1, "data-tap correction factor in 1/32 DT code per IIR code"),
    "k_per_tau": (TAU_CODES, "the same at every TAUCODE, unrounded"),
    "tau_fit": (1, "TAUCODE whose IIR tail best fits the pulse's"),
}
# A file for the calibration alone holds only these, and the model then answers the comparator only
TERMINATION = ("format", "corner", "vdd", "vcc", "ui_ps", "term_ohm", "term_p_ohm", "term_n_ohm")
# Written by the model bench beside the characterisation's records
TRAINED = ("dt_code", "iir_code", "tau_code", "pi_data_code")
OPTIONAL = set(TRAINED)
INTEGERS = {"format", "tcode", "dt_codes", "dt_length", "iir_codes", "iir_length", "k", "tau_fit"} | set(TRAINED)


def _count(spec, values):
    if spec is None or spec == "word" or isinstance(spec, int):
        return spec
    total = 1
    for factor in spec.split("*"):
        if factor.isdigit():
            total *= int(factor)
        else:
            source = values.get(factor)
            if source is None:
                return None
            total *= int(source[0]) if source.size == 1 and factor.endswith("length") else source.size
    return total


def check(values, where="parameters", termination_only=False):
    """Every record present with its count, finite, and within its range; raises ParamsError.

    A termination-only file must hold exactly the TERMINATION records.
    """
    required = TERMINATION if termination_only else RECORDS
    missing = [name for name in required if name not in values]
    if missing:
        raise ParamsError(f"{where}: no {', '.join(missing)}")
    if int(values["format"][0]) != FORMAT:
        raise ParamsError(f"{where}: format {values['format'][0]:g}, this reader takes {FORMAT}")
    if termination_only:
        extra = sorted(set(values) - set(TERMINATION))
        if extra:
            raise ParamsError(f"{where}: a termination-only file holds no {', '.join(extra)}")
        for name in TERMINATION[4:]:
            count = _count(RECORDS[name][0], values)
            if values[name].size != count or not np.all(values[name] > 0):
                raise ParamsError(f"{where}: '{name}' must hold {count} positive values")
        return values
    for name, (spec, _) in RECORDS.items():
        if spec == "word":
            continue
        value = values[name]
        count = _count(spec, values)
        if count is not None and value.size != count:
            raise ParamsError(f"{where}: '{name}' holds {value.size} values, not {count}")
    for name in INTEGERS:
        if name in values and not np.all(values[name] == np.round(values[name])):
            raise ParamsError(f"{where}: '{name}' must hold whole numbers")
    for name in ("dt_codes", "iir_codes"):
        codes = values[name]
        if codes.size < 2 or codes[0] != 0 or codes[-1] != CODES - 1 or not np.all(np.diff(codes) > 0):
            raise ParamsError(f"{where}: '{name}' must rise from 0 to {CODES - 1}")
    for name in ("ckd_rise_ps", "ckd_fall_ps", "cke_rise_ps", "cke_fall_ps"):
        if not np.all(np.diff(values[name]) > 0):
            raise ParamsError(f"{where}: '{name}' must rise with the code")
    positive = ("term_ohm", "term_p_ohm", "term_n_ohm", "iir_tail_ps", "tau_ui", "ui_ps")
    for name in positive:
        if not np.all(values[name] > 0):
            raise ParamsError(f"{where}: '{name}' must be positive")
    for name in ("latch_offset_mv", "latch_noise_mv", "rj_ps"):
        if values[name][0] < 0:
            raise ParamsError(f"{where}: '{name}' must not be negative")
    for name, top in (("tcode", CODES - 1), ("k", 63), ("tau_fit", TAU_CODES - 1), ("dt_code", CODES - 1),
                      ("iir_code", CODES - 1), ("tau_code", TAU_CODES - 1), ("pi_data_code", PI_CODES - 1)):
        if name in values and not 0 <= values[name][0] <= top:
            raise ParamsError(f"{where}: '{name}' {values[name][0]:g} is outside 0 to {top}")
    return values


def _text(value):
    if isinstance(value, str):
        return value
    if float(value) == round(float(value)) and abs(value) < 1e9:
        return str(int(round(float(value))))
    return f"{float(value):.7g}"


def write(path, values, generator, termination_only=False):
    """Writes a checked parameter file whose first line names the generator."""
    values = {name: (value if isinstance(value, str) else np.atleast_1d(np.asarray(value, dtype=float)))
              for name, value in values.items()}
    for name, value in values.items():
        if name not in RECORDS and name not in OPTIONAL:
            raise ParamsError(f"{path}: no record is named '{name}'")
        if not isinstance(value, str) and not np.all(np.isfinite(value)):
            raise ParamsError(f"{path}: '{name}' is not finite")
    if termination_only:
        values = {name: values[name] for name in TERMINATION}
    check(values, str(path), termination_only)
    if "\n" in generator:
        raise ParamsError("the generator line must be one line")
    lines = [f"# Generated by {generator}", f"# vistap model parameters, format {FORMAT}"]
    for name in [name for name in list(RECORDS) + list(TRAINED) if name in values]:
        value = values[name]
        if name == "format" or isinstance(value, str):
            lines.append(f"{name} {_text(value) if isinstance(value, str) else _text(value[0])}")
            continue
        lines.append(f"# {RECORDS[name][1]}" if name in RECORDS else f"# trained {name}")
        lines.append(" ".join([name] + [_text(number) for number in value]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    """A parameter file as {name: numpy array, or str for words}; raises ParamsError on any fault."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: unreadable ({error})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, items = fields[0], fields[1:]
        where = f"{path}:{number}"
        if name not in RECORDS and name not in OPTIONAL:
            raise ParamsError(f"{where}: unknown record '{name}'")
        if name in values:
            raise ParamsError(f"{where}: '{name}' given twice")
        if not items:
            raise ParamsError(f"{where}: '{name}' has no value")
        if RECORDS.get(name, (None,))[0] == "word":
            if len(items) != 1:
                raise ParamsError(f"{where}: '{name}' takes one word")
            values[name] = items[0]
            continue
        try:
            numbers = np.array([float(item) for item in items])
        except ValueError:
            raise ParamsError(f"{where}: not a number in '{name}'") from None
        if not np.all(np.isfinite(numbers)):
            raise ParamsError(f"{where}: '{name}' is not finite")
        values[name] = numbers
    if not values:
        raise ParamsError(f"{path}: no records")
    return check(values, str(path), termination_only="pulse_mv" not in values and set(values) <= set(TERMINATION))


def scalar(values, name):
    return float(values[name][0])


def interpolate_codes(codes, rows, code):
    """A row at any code, linear between the characterised codes."""
    codes = np.asarray(codes, dtype=float)
    index = int(np.clip(np.searchsorted(codes, code, side="right") - 1, 0, codes.size - 2))
    weight = (code - codes[index]) / (codes[index + 1] - codes[index])
    return (1 - weight) * np.asarray(rows[index]) + weight * np.asarray(rows[index + 1])


def gaussian_tail(z):
    """Probability that a unit Gaussian exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))
