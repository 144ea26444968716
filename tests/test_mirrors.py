import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from tolquad.mirrors import LoopError, Margin, open_loops, phase_margin, read_injection, tian_gain, worst
from tolquad.spice import SimulationError
from tolquad.tester.record import RecordError

CASES = Path(__file__).parent / "cases" / "mirrors"


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.strip()]


def test_extracted_core_opened_at_the_gate_side():
    text, probes = open_loops((CASES / "extracted.spice").read_text())
    lines = lines_of(text)
    followers = [words for words in lines if words[0] in ("X7", "X12")]
    assert [words[2] for words in followers] == ["xdvcc_zsink_open"] * 2
    assert ["X102", "xdvcc_zsink_open", "xdvcc_ng"] == next(words for words in lines if words[0] == "X102")[:3]
    assert ["Cw259", "xdvcc_ng", "xdvcc_zsink_open"] == next(words for words in lines if words[0] == "Cw259")[:3]

    # the mirror's own drains, other capacitances and other cells stay where they were
    assert next(words for words in lines if words[0] == "X35")[3] == "xdvcc_zsink"
    assert next(words for words in lines if words[0] == "X154")[3] == "xdvcc_zsink"
    assert next(words for words in lines if words[0] == "Cw129")[2] == "xdvcc_zsink"
    assert next(words for words in lines if words[0] == "xfollow")[2] == "xdvcc_zsink"
    assert next(words for words in lines if words[0] == "X40")[2] == "xdvcc_zdrain_open"
    assert next(words for words in lines if words[0] == "X18")[3] == "xdvcc_zdrain"

    assert ["vprobe_zsink", "xdvcc_zsink_open", "xdvcc_zsink"] == next(words for words in lines if words[0] == "vprobe_zsink")[:3]
    assert ["iprobe_zsink", "0", "xdvcc_zsink_open"] == next(words for words in lines if words[0] == "iprobe_zsink")[:3]
    assert text.index("iprobe_zdrain") < text.index(".ends dvcccta")
    assert probes["zsink"] == ("xdut.xcore.xdvcc_zsink_open", "v.xdut.xcore.vprobe_zsink", "i.xdut.xcore.iprobe_zsink")


def test_schematic_opened_inside_the_dvcc():
    text, probes = open_loops((CASES / "schematic.spice").read_text())
    lines = lines_of(text)
    assert next(words for words in lines if words[0] == "xmf")[2] == "zsink_open"
    assert next(words for words in lines if words[0] == "xcz")[1:3] == ["zsink_open", "ng"]
    assert next(words for words in lines if words[0] == "xnz4")[1] == "zsink"
    assert next(words for words in lines if words[0] == "xmz3")[2] == "zdrain_open"
    assert probes["zdrain"] == ("xdut.xcore.xdvcc.zdrain_open", "v.xdut.xcore.xdvcc.vprobe_zdrain", "i.xdut.xcore.xdvcc.iprobe_zdrain")


def test_netlist_without_a_follower_refused():
    with pytest.raises(SimulationError, match="zsink"):
        open_loops((CASES / "no_follower.spice").read_text())


def test_tian_gain_is_the_return_ratio():
    # an amplifier -A v_load behind Z_driver into a load Z_load, broken between the two
    gain = np.array([1000.0 * np.exp(-2.0j), 3.0 - 4.0j])
    load = np.array([1e6 / (1.0 + 2.0j), 50.0 + 10.0j])
    driver = np.array([2e3 + 5e2j, 20.0 - 5.0j])
    denominator = driver + load * (1.0 + gain)
    loop = tian_gain(load / denominator, -1.0 / denominator, load * driver / denominator, (1.0 + gain) * load / denominator)
    assert loop == pytest.approx(gain * load / (load + driver))


def two_pole(frequency, dc_gain, first, second):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1.0 + s / first) * (1.0 + s / second))


def exact_margin(dc_gain, first, second):
    crossover = brentq(lambda f: abs(two_pole(f, dc_gain, first, second)) - 1.0, first, 1e4 * second)
    return crossover, 180.0 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


@pytest.mark.parametrize("second", [2e6, 5e6, 20e6])
def test_two_pole_margin(second):
    frequency = np.logspace(1, 8, 281)
    margin = phase_margin(frequency, two_pole(frequency, 3000.0, 5e3, second))
    crossover, expected = exact_margin(3000.0, 5e3, second)
    assert margin.phase_deg == pytest.approx(expected, abs=0.3)
    assert margin.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert margin.dc_gain_db == pytest.approx(20.0 * math.log10(3000.0), abs=0.01)


def test_positive_feedback_refused():
    frequency = np.logspace(1, 8, 281)
    with pytest.raises(LoopError, match="negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 3000.0, 5e3, 5e6))


def test_loop_without_gain_refused():
    frequency = np.logspace(1, 8, 281)
    with pytest.raises(LoopError, match="no loop"):
        phase_margin(frequency, two_pole(frequency, 0.5, 5e3, 5e6))


def test_gain_that_never_falls_refused():
    frequency = np.logspace(1, 5, 161)
    with pytest.raises(LoopError, match="stays above"):
        phase_margin(frequency, two_pole(frequency, 3000.0, 5e3, 5e6))


def test_non_finite_gain_refused():
    frequency = np.logspace(1, 8, 281)
    gain = two_pole(frequency, 3000.0, 5e3, 5e6)
    gain[100] = complex("nan")
    with pytest.raises(LoopError):
        phase_margin(frequency, gain)


@pytest.mark.parametrize("order", [("low", "high", "trimmed"), ("trimmed", "high", "low")])
def test_worst_of_unequal_margins_in_both_orders(order):
    values = {"low": 61.0, "high": 47.5, "trimmed": 52.0}
    margins = {role: Margin(values[role], 1e6, 70.0) for role in order}
    assert worst(margins)[0] == "high"
    assert worst(margins)[1].phase_deg == 47.5


def test_no_margins_refused():
    with pytest.raises(LoopError):
        worst({})


def test_injection_read(tmp_path):
    path = tmp_path / "zsink_v.txt"
    path.write_text("".join(f"{f:g} 1.0 {f:g} 0.5 {f:g} 0.0 {f:g} -1e-9\n" for f in (10, 20, 40, 80, 160, 320, 640, 1280)))
    frequency, load, probe = read_injection(path)
    assert frequency[-1] == 1280
    assert load[0] == 1.0 + 0.5j
    assert probe[0] == -1e-9j


@pytest.mark.parametrize("text", ["", "10 1.0 10 0.5\n", "10 1.0 10 0.5 10 x 10 0\n"])
def test_garbled_injection_refused(tmp_path, text):
    path = tmp_path / "zsink_i.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_injection(path)


def test_missing_injection_refused(tmp_path):
    with pytest.raises(RecordError):
        read_injection(tmp_path / "zsink_v.txt")
