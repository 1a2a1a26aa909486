"""Code words of the lane's control inputs, as the lane bench drives them."""

PI_CODES = 64
PI_CELLS = 16
PI_STEP_S = 200e-12 / PI_CODES


class CodeError(ValueError):
    pass


def bits(value, width):
    """LSB first."""
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 2**width:
        raise CodeError(f"code {value!r} does not fit in {width} bits")
    return [(value >> i) & 1 for i in range(width)]


def pi_lines(code):
    """(ISGN, QSGN, T[0..15]) of the interpolator for code 0..63.

    The output delay grows by one step a code: the weight moves from I to Q in the
    first quadrant, from Q to -I in the second, and so on. t cells sit on the Q side,
    and a sign changes only at a code where its side carries no weight.
    """
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < PI_CODES:
        raise CodeError(f"interpolator code {code!r} is outside 0..{PI_CODES - 1}")
    if code <= 16:
        on_q = code
    elif code <= 32:
        on_q = 32 - code
    elif code <= 48:
        on_q = code - 32
    else:
        on_q = 64 - code
    i_negative = int(16 < code < 48)
    q_negative = int(32 < code < 64)
    return i_negative, q_negative, [int(cell < on_q) for cell in range(PI_CELLS)]


def pi_weights(code):
    """Signed weights (I, Q) that the lines of a code select."""
    i_negative, q_negative, cells = pi_lines(code)
    on_q = sum(cells)
    return (PI_CELLS - on_q) * (-1 if i_negative else 1), on_q * (-1 if q_negative else 1)
