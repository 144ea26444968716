import math
import re

import numpy as np
import pytest

from biquad import inverted_band_pass, two_tone_record, write_wrdata
from tolquad import F0_TARGET_HZ, Q_CODE_BITS, Q_CODE_DEFAULT, Q_CODE_MAX
from tolquad.tester.offset import fit_band_pass, ideal_phase_deg, q_tone_offsets
from tolquad.tester.phase import MeasurementError
from tolquad.tester.qphase import Q_TONE_RATIO, q_tones, record_q, solve_pole
from tolquad.tester.record import Record, RecordError, read_tran
from tolquad.tester.search import q_search
from tolquad.tester.trim import q_design, two_tone_deck

CASES = "tests/cases"
CENTRE = F0_TARGET_HZ * 1.009
TONES = q_tones(CENTRE)
# a lag that differs between the tones: the buffer's grows with frequency, the mirrors' with the code
LAGS = (-2.1, -4.6)


def read(f0, q, lags=LAGS, offsets=LAGS, starts=(0.0, 0.0), tones=TONES, **kwargs):
    record = Record(*two_tone_record(f0, tones, q, starts, lags, **kwargs))
    return record_q(record, tones, offsets)


def test_tones_and_their_ratio():
    low, high = TONES
    assert math.sqrt(low * high) == pytest.approx(CENTRE, rel=1e-12)
    assert high / low == pytest.approx(2.5, rel=1e-12)
    assert (high / low) % 1 != 0, "f2/f1 must not be an integer"
    # the band-pass phase per unit Q, (x - 1/x)/(1 + (x - 1/x)^2) at Q = 1, is within 0.15% of its peak 1/2
    u = Q_TONE_RATIO - 1 / Q_TONE_RATIO
    assert u / (1 + u * u) == pytest.approx(0.5, rel=1.5e-3)
    # each tone reads about 43.5 degrees at Q = 1, under 66 degrees
    assert float(ideal_phase_deg(low, CENTRE, 1.0)) == pytest.approx(43.49, abs=0.01)
    assert float(ideal_phase_deg(high, CENTRE, 1.0)) == pytest.approx(-43.49, abs=0.01)


@pytest.mark.parametrize("q", [0.9, 1.1])
@pytest.mark.parametrize("pole", [1.0, 1.17, 1 / 1.17])
@pytest.mark.parametrize("starts", [(0.0, 0.0), (90.0, 215.0)])
def test_reads_q_within_half_percent(q, pole, starts):
    reading = read(pole * CENTRE, q, starts=starts)
    assert reading.q == pytest.approx(q, rel=0.005)
    assert reading.f0_hz == pytest.approx(pole * CENTRE, rel=0.005)


def test_known_pair_solves_by_hand():
    # Q = 1.1, pole 17% over the centre: tan(phi) = -1.1 (f/f0 - f0/f) at each tone
    f0 = 1.17 * CENTRE
    errors = [math.degrees(math.atan(-1.1 * (f / f0 - f0 / f))) for f in TONES]
    assert errors[0] == pytest.approx(55.228, abs=1e-3)
    assert errors[1] == pytest.approx(-33.924, abs=1e-3)
    pole, q = solve_pole(TONES, errors)
    assert pole == pytest.approx(f0, rel=1e-9)
    assert q == pytest.approx(1.1, rel=1e-9)


def test_offsets_are_taken_per_tone():
    # reading the tone-dependent lag with no offsets, or with a common one, or with the two
    # offsets swapped, is off by more than 1% of Q
    exact = read(CENTRE, 1.0).q
    assert exact == pytest.approx(1.0, rel=1e-6)
    for offsets in [(0.0, 0.0), (np.mean(LAGS),) * 2, LAGS[::-1]]:
        assert abs(read(CENTRE, 1.0, offsets=offsets).q - 1.0) > 0.01
    # one degree that differs between the tones moves Q by about 2%
    skewed = read(CENTRE, 1.0, offsets=(LAGS[0] + 0.5, LAGS[1] - 0.5)).q
    assert skewed == pytest.approx(0.98, abs=0.005)


def test_swapped_tones_fail():
    # each tone carries the response the other one should have: the pole reads outside the tones
    time, vin3, _ = two_tone_record(CENTRE, TONES, 1.0)
    with pytest.raises(MeasurementError, match="outside the tones"):
        record_q(Record(time, vin3, _swap_responses(time, vin3)), TONES, LAGS)


def _swap_responses(time, vin3):
    """vout with the band-pass response of each tone applied to the other."""
    low, high = TONES
    vout = np.full_like(time, 0.9)
    for tone, other, lag in ((low, high, LAGS[0]), (high, low, LAGS[1])):
        response = inverted_band_pass(other, CENTRE) * np.exp(1j * np.radians(lag))
        vout += 7.5e-3 * abs(response) * np.sin(2 * np.pi * tone * time + np.angle(response))
    return vout


def test_tones_given_high_first_fail():
    record = Record(*two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS))
    with pytest.raises(MeasurementError, match="rising"):
        record_q(record, TONES[::-1], LAGS[::-1])


def test_output_sign_flipped_fails():
    time, vin3, vout = two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS)
    with pytest.raises(MeasurementError, match="over 90 deg"):
        record_q(Record(time, vin3, 1.8 - vout), TONES, LAGS)


def test_flipped_readings_fail_to_solve():
    # readings of the wrong sign at both tones put the pole outside them
    with pytest.raises(MeasurementError, match="outside the tones"):
        solve_pole(TONES, (-43.5, 43.5))
    with pytest.raises(MeasurementError, match="outside the tones"):
        solve_pole(TONES, (43.5, 20.0))


@pytest.mark.parametrize(
    "errors, message",
    [
        ((89.0, -1.0), "far off"),  # pole far above the centre
        ((1.0, -89.0), "far off"),
        ((80.0, -80.0), "Q = 5"),  # a Q no live part has
        ((5.0, -5.0), "Q = 0.0"),
    ],
)
def test_non_physical_solutions_fail(errors, message):
    with pytest.raises(MeasurementError, match=message):
        solve_pole(TONES, errors)


def test_one_tone_record_fails():
    # only the low tone on vin3 and vout
    low, high = TONES
    time, vin3, vout = two_tone_record(CENTRE, (low,), 1.0, starts_deg=(0.0,), lags_deg=(LAGS[0],))
    with pytest.raises(MeasurementError, match="a tone is missing"):
        record_q(Record(time, vin3, vout), TONES, LAGS)


def test_f0_trim_record_fails():
    # one tone at the centre, as the f0 trim applies, is no Q record
    time, vin3, vout = two_tone_record(CENTRE, (CENTRE,), 1.0, starts_deg=(0.0,), lags_deg=(0.0,))
    with pytest.raises(MeasurementError, match="failed measurement"):
        record_q(Record(time, vin3, vout), TONES, LAGS)


def test_tone_missing_at_vout_fails():
    low, high = TONES
    time, vin3, _ = two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS)
    _, _, vout = two_tone_record(CENTRE, (low,), 1.0, starts_deg=(0.0,), lags_deg=(LAGS[0],))
    with pytest.raises(MeasurementError, match="vout at 9"):
        record_q(Record(time, vin3, vout), TONES, LAGS)


@pytest.mark.parametrize("scale, message", [(1e-3, "band-pass peak of 0.001"), (1e3, "band-pass peak of 1e\\+03")])
def test_output_60_db_off_fails(scale, message):
    time, vin3, vout = two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS)
    with pytest.raises(MeasurementError, match=message):
        record_q(Record(time, vin3, 0.9 + scale * (vout - 0.9)), TONES, LAGS)


def test_output_stuck_or_noise_fails():
    time, vin3, vout = two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS)
    with pytest.raises(MeasurementError, match="fit leaves"):
        record_q(Record(time, vin3, np.full_like(vout, 0.9)), TONES, LAGS)
    noise = 0.9 + 0.3e-3 * np.random.default_rng(7).standard_normal(vout.size)
    with pytest.raises(MeasurementError, match="fit leaves"):
        record_q(Record(time, vin3, noise), TONES, LAGS)


def test_missing_record_fails():
    with pytest.raises(RecordError, match="no such record"):
        read_tran(f"{CASES}/no_such_two_tone.txt")


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="cannot read"):
        read_tran(f"{CASES}/garbled_two_tone.txt")


def test_short_record_fails():
    time, vin3, vout = two_tone_record(CENTRE, TONES, 1.0, lags_deg=LAGS, periods=3)
    with pytest.raises(RecordError, match="shorter than 4 periods"):
        record_q(Record(time, vin3, vout), TONES, LAGS)


def test_through_wrdata(tmp_path):
    write_wrdata(tmp_path / "tone.txt", *two_tone_record(0.9 * CENTRE, TONES, 0.93, (30.0, 300.0), LAGS))
    reading = record_q(read_tran(tmp_path / "tone.txt"), TONES, LAGS)
    assert reading.q == pytest.approx(0.93, rel=0.005)


# the Q code scales IB1 by (A + q)/(A + 8) and IB2 by the inverse, so Q goes as (A + q)/(A + 8),
# about 1.5% of Q(8) a step
A = 1 / 0.015 - Q_CODE_DEFAULT


def q_part(q8):
    return lambda code: q8 * (A + code) / (A + Q_CODE_DEFAULT)


@pytest.mark.parametrize("q8", [0.9, 0.93, 0.97, 1.0, 1.004, 1.03, 1.07, 1.1])
def test_q_search_lands_within_half_a_step(q8):
    part = q_part(q8)
    code, readings = q_search(part)
    assert readings[0][0] == 8, "the MSB trial is code 8"
    assert len(readings) <= Q_CODE_BITS + 1
    if 0 < code < Q_CODE_MAX:
        assert abs(part(code) - 1.0) <= 0.501 * (part(code + 1) - part(code))
        assert abs(part(code) - 1.0) <= min(abs(part(code - 1) - 1.0), abs(part(code + 1) - 1.0))
    else:
        assert abs(part(code) - 1.0) <= abs(part(1 if code == 0 else Q_CODE_MAX - 1) - 1.0)


def test_q_search_direction():
    # Q over the target clears every bit, under it sets every bit
    assert q_search(lambda code: 1.2)[0] == 0
    assert q_search(lambda code: 0.8)[0] == Q_CODE_MAX
    # a high Q at code 8 must give a lower code, a low one a higher code
    assert q_search(q_part(1.05))[0] < 8 < q_search(q_part(0.95))[0]


def test_q_search_reads_each_code_once():
    seen = []
    part = q_part(0.97)

    def counted(code):
        seen.append(code)
        return part(code)

    q_search(counted)
    assert len(seen) == len(set(seen))


@pytest.mark.parametrize(
    "below, above, chosen",
    [
        (0.996, 1.008, 6),  # the lower code is nearer
        (0.990, 1.004, 7),  # the upper code is nearer
    ],
)
def test_q_search_bracketing_choice(below, above, chosen):
    # codes 6 and 7 bracket Q = 1; every other code reads far from it
    def part(code):
        if code <= 6:
            return below - 0.015 * (6 - code)
        return above + 0.015 * (code - 7)

    code, readings = q_search(part)
    assert code == chosen
    assert {6, 7} <= {trial for trial, _ in readings}


def test_q_search_choice_in_both_orders():
    # the same pair of errors, once with the nearer reading below and once above
    for errors, chosen in [((-0.004, 0.008), 6), ((-0.008, 0.004), 7)]:

        def part(code):
            return 1.0 + (errors[0] - 0.015 * (6 - code) if code <= 6 else errors[1] + 0.015 * (code - 7))

        assert q_search(part)[0] == chosen


def sweep(f0, q, lag_of):
    frequency = np.logspace(np.log10(5e3), np.log10(1e6), 1200)
    vin3 = np.exp(-1j * frequency / 2e7)  # the 1 kohm source into C1 turns vin3 a little
    vout = inverted_band_pass(frequency, f0, q) * np.exp(1j * np.radians(lag_of(frequency))) * vin3
    return frequency, vout, vin3


@pytest.mark.parametrize("f0, q", [(60.5e3, 1.0), (62.9e3, 1.06)])
def test_design_offsets_from_a_known_sweep(f0, q):
    def lag(frequency):
        return -1.2 * frequency / CENTRE - 2.4

    frequency, vout, vin3 = sweep(f0, q, lag)
    fitted_f0, fitted_q, gain = fit_band_pass(frequency, -vout / vin3)
    assert fitted_f0 == pytest.approx(f0, rel=1e-4)
    assert fitted_q == pytest.approx(q, rel=1e-4)
    found = q_tone_offsets(frequency, vout, vin3, TONES)
    assert found["offsets_deg"] == pytest.approx([lag(tone) for tone in TONES], abs=0.01)
    # a synthetic part with those lags then reads its own Q through the offsets
    reading = read(f0, q, lags=tuple(lag(tone) for tone in TONES), offsets=tuple(found["offsets_deg"]))
    assert reading.q == pytest.approx(q, rel=1e-3)


def test_design_offsets_fail_outside_the_sweep():
    # a sweep that holds the pole's -3 dB points (Q = 2) but not the tones
    frequency, vout, vin3 = sweep(61e3, 2.0, lambda frequency: 0.0 * frequency)
    keep = (frequency > 42e3) & (frequency < 90e3)
    with pytest.raises(RecordError, match="outside the sweep"):
        q_tone_offsets(frequency[keep], vout[keep], vin3[keep], TONES)


def test_q_design_reads_its_tones():
    tones, offsets = q_design(f"{CASES}/design_phase_q.json")
    assert tones == pytest.approx(TONES, rel=1e-9)
    assert offsets == (-2.1, -4.6)


@pytest.mark.parametrize(
    "name, message",
    [
        ("design_phase_no_q.json", "no Q tone offsets"),
        ("design_phase_q_moved.json", "offsets were taken at tones"),
        ("no_such_design_phase.json", "no Q tone offsets"),
    ],
)
def test_q_design_refuses(name, message):
    with pytest.raises(MeasurementError, match=message):
        q_design(f"{CASES}/{name}")


def test_two_tone_deck():
    deck = two_tone_deck(27.0, 1.8, 33, 5, TONES)
    assert ".param code=33\n" in deck and ".param qcode=5\n" in deck
    sources = re.findall(r"^vs3h? \S+ \S+ sin\((\S+) (\S+) (\S+)\)$", deck, re.MULTILINE)
    assert [float(amplitude) for _, amplitude, _ in sources] == pytest.approx([3.75e-3, 3.75e-3], rel=1e-6)
    assert [float(frequency) for _, _, frequency in sources] == pytest.approx(list(TONES), rel=1e-6)
    assert sources[0][0] == "{vcm}" and sources[1][0] == "0"
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0 ", deck, re.MULTILINE).groups())
    # two periods of the low tone settle, four are fitted, 200 points a period of the high tone
    assert stop == pytest.approx(6 / TONES[0], rel=1e-5)
    assert step == pytest.approx(1 / (200 * TONES[1]), rel=1e-5)
    assert "save v(vin3) v(vout)\n" in deck and "method=gear" in deck


@pytest.mark.parametrize("q", [0.5, 1.5])
def test_q_search_reads_only_codes_that_exist(q):
    # a part outside the trim's reach ends at code 0 or 15, and no code beyond them is read
    seen = []

    def counted(code):
        seen.append(code)
        return q

    code, _ = q_search(counted)
    assert code == (Q_CODE_MAX if q < 1 else 0)
    assert 0 <= min(seen) and max(seen) <= Q_CODE_MAX
