import numpy as np
import pytest

from biquad import inverted_band_pass
from tolquad import CODE_MAX, F0_TARGET_HZ
from tolquad.tester.search import binary_search, largest, nearer

SPREADS = [0.80, 0.85, 0.93, 0.97, 1.0, 1.004, 1.05, 1.11, 1.2]


def part(f0_code31_hz, offset_deg=0.0):
    """A synthetic part: f0 linear in the code, read through an inverted band-pass phase."""

    def f0(code):
        return f0_code31_hz * (91 + code) / 122

    def read(code):
        lag = np.angle(-inverted_band_pass(F0_TARGET_HZ, f0(code)) * np.exp(1j * np.radians(offset_deg)))
        return float(np.degrees(lag)) - offset_deg

    return f0, read


@pytest.mark.parametrize("spread", SPREADS)
def test_search_lands_within_half_a_step(spread):
    f0, read = part(spread * F0_TARGET_HZ, offset_deg=-2.5)
    code, readings = binary_search(read)

    error = abs(f0(code) / F0_TARGET_HZ - 1)
    if 0 < code < CODE_MAX:
        lower = code - 1 if f0(code) > F0_TARGET_HZ else code
        step = f0(lower + 1) / f0(lower) - 1
        assert error <= 0.501 * step
    else:
        neighbour = 1 if code == 0 else CODE_MAX - 1
        assert error <= abs(f0(neighbour) / F0_TARGET_HZ - 1)
    assert len(readings) <= 8


def test_search_reads_each_code_once():
    seen = []
    f0, read = part(0.97 * F0_TARGET_HZ)

    def counted(code):
        seen.append(code)
        return read(code)

    binary_search(counted)
    assert len(seen) == len(set(seen))


def test_search_at_the_ends():
    assert binary_search(lambda code: -1.0)[0] == CODE_MAX
    assert binary_search(lambda code: +1.0)[0] == 0


def test_nearer_in_both_orders():
    assert nearer((30, -0.4), (31, 0.7)) == (30, -0.4)
    assert nearer((31, 0.7), (30, -0.4)) == (30, -0.4)
    assert nearer((30, -0.9), (31, 0.2)) == (31, 0.2)
    assert nearer((31, 0.2), (30, -0.9)) == (31, 0.2)


def test_largest_keeps_sign_in_both_orders():
    assert largest([("cold", -4.2), ("hot", 3.1)]) == ("cold", -4.2)
    assert largest([("hot", 3.1), ("cold", -4.2)]) == ("cold", -4.2)
    assert largest([("a", 1.0), ("b", -0.5), ("c", 2.5)]) == ("c", 2.5)
    assert largest([("c", 2.5), ("b", -0.5), ("a", 1.0)]) == ("c", 2.5)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        largest([])


def test_search_over_four_bits():
    # the same search over the Q code's four bits: ends, and the crossing of a rising reading
    assert binary_search(lambda code: -1.0, bits=4)[0] == 15
    assert binary_search(lambda code: +1.0, bits=4)[0] == 0
    code, readings = binary_search(lambda code: code - 5.3, bits=4)
    assert code == 5
    assert [trial for trial, _ in readings] == [8, 4, 6, 5]
    code, _ = binary_search(lambda code: code - 5.7, bits=4)
    assert code == 6


def test_search_needs_a_bit():
    with pytest.raises(ValueError):
        binary_search(lambda code: 0.0, bits=0)


def test_search_reads_only_codes_that_exist():
    for bits in (4, 6):
        seen = []
        binary_search(lambda code: seen.append(code) or -1.0, bits=bits)
        assert max(seen) == (1 << bits) - 1
