import math

import pytest

from tolquad.tester.offset import target_shift_deg


def test_target_shift_known_answer():
    # f0 1% over the tone at Q = 1: atan(1.01 - 1/1.01) = 1.1401 degrees of lead
    assert target_shift_deg(1.0, 1.0) == pytest.approx(1.1401, abs=1e-4)


def test_target_shift_sign_and_scale():
    assert target_shift_deg(1.0, 0.0) == 0.0
    assert target_shift_deg(1.0, -1.0) == pytest.approx(-1.1515, abs=1e-4)
    assert target_shift_deg(2.0, 0.5) == pytest.approx(math.degrees(math.atan(2.0 * (1.005 - 1 / 1.005))), rel=1e-9)
    assert target_shift_deg(2.0, 0.5) > 1.9 * target_shift_deg(1.0, 0.5)
