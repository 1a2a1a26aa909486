import math

import pytest

import lane_codes


def test_bits_lsb_first():
    assert lane_codes.bits(6, 5) == [0, 1, 1, 0, 0]
    assert lane_codes.bits(31, 5) == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("value", [-1, 32, 2.0, True, "3"])
def test_bits_refuses_out_of_range(value):
    with pytest.raises(lane_codes.CodeError):
        lane_codes.bits(value, 5)


def test_pi_one_line_group_per_step():
    # one cell moves a step; a sign may change only where its side has no weight
    for code in range(64):
        following = (code + 1) % 64
        i0, q0, cells0 = lane_codes.pi_lines(code)
        i1, q1, cells1 = lane_codes.pi_lines(following)
        assert sum(a != b for a, b in zip(cells0, cells1)) == 1
        wi0, wq0 = lane_codes.pi_weights(code)
        wi1, wq1 = lane_codes.pi_weights(following)
        if i0 != i1:
            assert wi0 == 0 or wi1 == 0
        if q0 != q1:
            assert wq0 == 0 or wq1 == 0


def test_pi_phase_rises_by_one_step_a_code():
    previous = None
    for code in range(64):
        i, q = lane_codes.pi_weights(code)
        # Q lags I by a quarter period, so the delay grows as the weight moves to Q
        angle = math.degrees(math.atan2(q, i)) % 360
        if previous is not None:
            assert 0 < (angle - previous) % 360 < 11.25
        previous = angle
    assert lane_codes.pi_weights(0) == (16, 0)
    assert lane_codes.pi_weights(16) == (0, 16)
    assert lane_codes.pi_weights(32) == (-16, 0)
    assert lane_codes.pi_weights(48) == (0, -16)


def test_pi_cells_are_a_thermometer():
    _, _, cells = lane_codes.pi_lines(5)
    assert cells == [1] * 5 + [0] * 11
    _, _, cells = lane_codes.pi_lines(20)
    assert cells == [1] * 12 + [0] * 4


@pytest.mark.parametrize("code", [-1, 64, 1.5])
def test_pi_refuses_bad_code(code):
    with pytest.raises(lane_codes.CodeError):
        lane_codes.pi_lines(code)
