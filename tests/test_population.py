import math
from dataclasses import asdict

import numpy as np
import pytest

from biquad import inverted_band_pass
from tolquad import CODE_DEFAULT, CODE_MAX, F0_TARGET_HZ, Q_CODE_DEFAULT, Q_CODE_MAX
from tolquad.model.fit import BOLTZMANN, CHARGE, Parameters
from tolquad.tester.phase import MeasurementError
from tolquad.tester.qphase import q_tones
from tolquad.model.population import (
    CONDITIONS,
    DRAWN,
    SAMPLES,
    Outcome,
    PopulationError,
    Simulator,
    apply_deviation,
    draw,
    error_pct,
    read_samples,
    run_parts,
    centre_angle_deg,
    summary,
    tone_q,
    tone_sweep_deck,
    trim_parts,
)
from tolquad.model.raw import read_raw
from tolquad.tester.record import RecordError
from tolquad.tester.response import band_pass_centre
from tolquad.tester.search import binary_search
from tolquad.spice import SimulationError

SLOPE = 1.3
CAPACITANCE = 20e-12
SOURCE = 1e3
# gX = gm1 = gm2 = 2 pi C f0 would put the ideal part's w0 = sqrt(gX gm2 / (C1 C2)) at the target at
# code 39.92, rising 1 % a code; the 1 kOhm sources with the damping gm1 lower it by about gm1 R / 2,
# 0.38 %, so the centre crosses the target near code 40.3
CROSSING = 39.92
STEP = 0.01
# the Q dac: Q goes as (Q_FIXED + code) with f0 held, about 1.5% of Q at code 8 a step
Q_FIXED = 58.67


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def ideal_f0(code):
    return F0_TARGET_HZ * (1.0 + STEP * (code - CROSSING))


def nodal_centre(code, scale=1.0, temp=27.0):
    """Band-pass centre of the ideal filter with its 1 kOhm sources, by nodal analysis on the sweep's points."""
    conductance = 2.0 * math.pi * CAPACITANCE * ideal_f0(code) * scale * thermal_voltage(27.0) / thermal_voltage(temp)
    frequency = np.logspace(4.0, math.log10(4e5), 640)
    response = []
    for s in 2j * math.pi * frequency:
        c = s * CAPACITANCE
        # unknowns vin3, z, lp, vin1; vin2 carries no current, so it sits at ac ground
        matrix = np.array([
            [1 / SOURCE + c, -c, 0, 0],
            [-c, c + conductance, -conductance, 0],
            [0, conductance, c, -c],
            [0, 0, -c, 1 / SOURCE + c],
        ])
        response.append(np.linalg.solve(matrix, [1 / SOURCE, 0, 0, 0])[2])
    return band_pass_centre(frequency, np.array(response))[0]


def ideal_nominal():
    """A core with gX = gm1 = gm2 = 2 pi C f0 at 27 C, no parasitics and a buffer without lag.

    Q is then 1 and w0 = sqrt(gX gm2 / (C1 C2)) is f0 at every code. The bias currents are the
    same at every temperature, so gX and gm2 fall as 1/VT and f0 with them.
    """
    vt = thermal_voltage(27.0)
    conductance = [2.0 * math.pi * CAPACITANCE * ideal_f0(code) for code in range(CODE_MAX + 1)]
    parameters = asdict(
        Parameters(nx=SLOPE, n1=SLOPE, n2=SLOPE, taux=0.0, zerox=0.0, tau1=0.0, zero1=0.0, tau2=0.0, zero2=0.0,
                   cy1=0.0, cy2=0.0, cz=0.0, co2=0.0, go2=0.0, vosx=0.0, vos2=0.0, rb1=1e6, rbd=1e6, rb2=1e6)
    )
    block = {"parameters": parameters, "c1": CAPACITANCE, "c2": CAPACITANCE}
    bias = {
        "ib1": [g * SLOPE * vt / 2.0 for g in conductance],
        "ibd": [0.5e-6] * (CODE_MAX + 1),
        "ib2": [2.0 * SLOPE * vt * g for g in conductance],
        "vref": [1.12] * (CODE_MAX + 1),
        "vref2": [0.9] * (CODE_MAX + 1),
        "q_ib1": [(Q_FIXED + code) / (Q_FIXED + Q_CODE_DEFAULT) for code in range(Q_CODE_MAX + 1)],
        "q_ib2": [(Q_FIXED + Q_CODE_DEFAULT) / (Q_FIXED + code) for code in range(Q_CODE_MAX + 1)],
    }
    conditions = [
        {"temp": temp, "vdd": vdd, "blocks": {"0": block, "31": block, "63": block}, "bias": bias,
         "buffer": {"gain": 1.0, "pole_hz": 1e9, "cin": 0.0}}
        for temp, vdd in CONDITIONS
    ]
    return {"netlist": "ideal", "conditions": conditions}


# the trim on simulated model parts

def test_ideal_parts_trim_to_their_known_code(tmp_path):
    simulator = Simulator(tmp_path)
    deviations = {
        0: {},
        # 2.01 % more of both bias currents raises f0 by that much: the crossing moves to code 38.33
        1: {"ib1_na": 0.0201, "ib2_na": 0.0201},
        # gm2 a thousandth of its value: vout some 60 dB down, so the reading must be refused
        2: {"n2": 999.0},
        # gm1 3.03% low: Q 3.03% high at every code
        3: {"n1": 0.0303},
    }
    try:
        outcomes = run_parts(simulator, ideal_nominal(), deviations, 0.0, (q_tones(F0_TARGET_HZ), (0.0, 0.0)))
    finally:
        simulator.close()

    plain, raised, dead, damped = outcomes[0], outcomes[1], outcomes[2], outcomes[3]
    assert plain.failures == [] and raised.failures == []
    assert plain.code == 40
    assert raised.code == 38
    assert plain.untrimmed_hz == pytest.approx(nodal_centre(CODE_DEFAULT), rel=1e-4)
    assert plain.trimmed_hz == pytest.approx(nodal_centre(40), rel=1e-4)
    assert error_pct(plain.trimmed_hz) == pytest.approx(-0.30, abs=0.03)
    assert raised.trimmed_hz == pytest.approx(nodal_centre(38, 1.0201), rel=1e-4)
    assert error_pct(raised.trimmed_hz) == pytest.approx(-0.33, abs=0.03)
    # .temp follows the condition, so f0 falls as 1/T at the hot crossings
    for name, temp in (("85 C 1.98 V", 85.0), ("-20 C 1.62 V", -20.0)):
        assert plain.held_hz[name] == pytest.approx(nodal_centre(40, temp=temp), rel=1e-4)

    # the 1 kOhm source into C1 leaves the ideal part's Q 1.14% under 1, so the Q trim takes it one
    # step up; the damped part sits 1.8% over 1 and goes one step down
    assert plain.q_untrimmed == pytest.approx(0.9886, abs=0.001)
    # the sources' share of the damping falls with f0, so Q at code 31 sits a little higher
    assert plain.untrimmed_q == pytest.approx(0.9896, abs=0.001)
    assert damped.untrimmed_q == pytest.approx(1.0303 * plain.untrimmed_q, rel=2e-3)
    assert plain.q_code == raised.q_code == Q_CODE_DEFAULT + 1
    assert damped.failures == []
    assert damped.q_untrimmed == pytest.approx(1.0303 * plain.q_untrimmed, rel=2e-3)
    assert damped.q_code == Q_CODE_DEFAULT - 1
    for part in (plain, raised, damped):
        assert part.q_trimmed == pytest.approx(1.0, abs=0.005)
    # the Q code moves f0 by no more than the sources' share
    assert damped.trimmed_hz == pytest.approx(damped.f0_trimmed_hz, rel=3e-4)

    assert dead.code is None
    assert [failure["stage"] for failure in dead.failures][:2] == ["untrimmed sweep", "trim"]
    assert "failed measurement" in dead.failures[1]["reason"]
    figures = summary({"corner": "ideal", "outcomes": [asdict(outcome) for outcome in outcomes.values()]})
    assert (figures["parts"], figures["failed"], figures["complete"]) == (4, 1, 3)
    assert sorted(figures["q_codes"]) == [7, 9, 9]
    assert figures["untrimmed_q"].size == 3 and figures["q_shift"].size == 3


def test_missing_model_fails(tmp_path, monkeypatch):
    import tolquad.model.population

    monkeypatch.setattr(tolquad.model.population, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(SimulationError, match="missing"):
        Simulator(tmp_path)


# the rounds that batch the searches

def analytic_reader(scales):
    def read(index, code):
        if scales[index] is None:
            raise MeasurementError("no tone at vin3 or vout")
        f0 = F0_TARGET_HZ * scales[index] * (91 + code) / 122
        return float(np.degrees(np.angle(-inverted_band_pass(F0_TARGET_HZ, f0))))

    return read


def test_rounds_give_each_part_its_own_search():
    scales = {index: 0.8 + 0.02 * index for index in range(20)}
    scales[7] = None
    read = analytic_reader(scales)
    asked_sizes = []

    def measure(asked):
        asked_sizes.append(len(asked))
        results = {}
        for index, code in asked.items():
            try:
                results[index] = read(index, code)
            except MeasurementError as error:
                results[index] = error
        return results

    outcomes = {index: Outcome(index) for index in scales}
    rounds = trim_parts(measure, outcomes)

    for index, outcome in outcomes.items():
        if index == 7:
            assert outcome.code is None and outcome.failures[0]["stage"] == "trim"
            continue
        alone = binary_search(lambda code: read(index, code))
        assert (outcome.code, outcome.readings) == alone
    assert rounds <= 7
    assert asked_sizes[0] == 20


def test_a_failed_simulation_stops_the_run():
    def measure(asked):
        raise SimulationError("ngspice exited 1")

    outcomes = {index: Outcome(index) for index in range(4)}
    with pytest.raises(SimulationError, match="exited"):
        trim_parts(measure, outcomes)
    assert all(outcome.code is None and not outcome.failures for outcome in outcomes.values())


# the Q read from a sweep's phases at the Q tones

def test_tone_q_reads_an_ideal_band_pass():
    frequency = np.logspace(4.0, math.log10(4e5), 1601)
    tones = q_tones(F0_TARGET_HZ)
    vin3 = np.full(frequency.size, 0.9 + 0.1j)
    vout = vin3 * inverted_band_pass(frequency, 0.98 * F0_TARGET_HZ, 1.04)
    assert tone_q(frequency, vin3, vout, tones, (0.0, 0.0)) == pytest.approx(1.04, rel=1e-4)
    # a phase error shared by both tones costs little with the pole near the centre
    assert tone_q(frequency, vin3, vout, tones, (-1.0, -1.0)) == pytest.approx(1.04, rel=0.01)
    # the angle at the centre is the lag alone
    lagged = vout * np.exp(-1j * np.radians(2.5 * frequency / F0_TARGET_HZ))
    centre = band_pass_centre(frequency, lagged)[0]
    assert centre_angle_deg(frequency, vin3, lagged, centre) == pytest.approx(-2.5 * centre / F0_TARGET_HZ, abs=0.01)
    with pytest.raises(PopulationError, match="misses"):
        tone_q(frequency[frequency < 9e4], vin3[frequency < 9e4], vout[frequency < 9e4], tones, (0.0, 0.0))
    with pytest.raises(MeasurementError):
        tone_q(frequency, vin3, -vout, tones, (0.0, 0.0))


def test_tone_sweep_deck_refuses_an_unknown_deck():
    deck = "save v(vout)\nac dec 400 10k 400k\nwrdata sweep.txt vr(vout) vi(vout)\n"
    assert tone_sweep_deck(deck).count("vin3") == 3
    with pytest.raises(PopulationError):
        tone_sweep_deck(deck.replace("save v(vout)", "save all"))


# the draw from the mismatch samples

def write_samples(folder, corner, figures, switch=1):
    for number, values in enumerate(figures, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* {corner}\n.param MC_MM_SWITCH={switch}\n.option seed={number} \n")
        (run / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))


def sample_figures(rng):
    figures = []
    for _ in range(SAMPLES):
        common = rng.standard_normal()
        values = {name: 1.0 for name in DRAWN}
        values.update(ib1_na=150.0 * (1 + 0.02 * common), ib2_na=580.0 * (1 + 0.02 * common),
                      vosx_mv=0.9 + 2.0 * rng.standard_normal(), zero2_ns=-39.0 + 0.1 * rng.standard_normal())
        figures.append(values)
    return figures


def test_draw_keeps_spread_and_correlation(tmp_path):
    write_samples(tmp_path, "tt", sample_figures(np.random.default_rng(3)))
    samples, seeds = read_samples(tmp_path, "tt")
    assert seeds == list(range(1, SAMPLES + 1))

    parts = draw(samples, 20000, 61240)
    ib1 = np.array([part["ib1_na"] for part in parts.values()])
    ib2 = np.array([part["ib2_na"] for part in parts.values()])
    vosx = np.array([part["vosx_mv"] for part in parts.values()])
    column = samples[:, DRAWN.index("ib1_na")]
    assert np.std(ib1) == pytest.approx(np.std(column / column.mean(), ddof=1), rel=0.03)
    assert np.corrcoef(ib1, ib2)[0, 1] > 0.999
    # offsets are drawn as differences in mV, not as ratios of a mean near zero
    assert np.std(vosx) == pytest.approx(np.std(samples[:, DRAWN.index("vosx_mv")], ddof=1), rel=0.03)
    assert draw(samples, 5, 61240) == draw(samples, 5, 61240)


def test_deviation_is_a_ratio_or_a_difference():
    values = {"ib1": 100e-9, "ib2": 400e-9, "ibd": 0.5e-6, "c1": 20e-12, "c2": 20e-12,
              "model": {"nx": 1.5, "tau1": 100e-9, "tau2": 100e-9, "vosx": 1e-3, "zero2": -40e-9, "zero1": -40e-9}}
    moved = apply_deviation(values, {"ib1_na": 0.02, "nx": -0.01, "tau2_ns": 0.1, "vosx_mv": -2.0, "zero2_ns": 1.5})
    assert moved["ib1"] == pytest.approx(102e-9)
    assert moved["model"]["nx"] == pytest.approx(1.485)
    assert moved["model"]["tau1"] == pytest.approx(110e-9) and moved["model"]["tau2"] == pytest.approx(110e-9)
    assert moved["model"]["vosx"] == pytest.approx(-1e-3)
    assert moved["model"]["zero1"] == pytest.approx(-38.5e-9) and moved["model"]["zero2"] == pytest.approx(-38.5e-9)
    assert values["model"]["nx"] == 1.5


def test_samples_missing_a_figure_fail(tmp_path):
    figures = sample_figures(np.random.default_rng(4))
    del figures[5]["n2"]
    write_samples(tmp_path, "tt", figures)
    with pytest.raises(PopulationError, match="n2"):
        read_samples(tmp_path, "tt")


def test_samples_without_mismatch_fail(tmp_path):
    write_samples(tmp_path, "tt", sample_figures(np.random.default_rng(5)), switch=0)
    with pytest.raises(PopulationError, match="switched off"):
        read_samples(tmp_path, "tt")


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, "tt", sample_figures(np.random.default_rng(6))[:SAMPLES - 1])
    with pytest.raises(PopulationError):
        read_samples(tmp_path, "tt")


# ngspice binary rawfiles

def write_raw(path, names, rows, complex_plot=False, points=None):
    header = [
        "Title: test",
        "Plotname: test",
        f"Flags: {'complex' if complex_plot else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:", ""]
    values = np.array(rows, dtype=complex if complex_plot else float)
    body = values.view(float) if complex_plot else values
    path.write_bytes("\n".join(header).encode("ascii") + body.astype("<f8").tobytes())


def test_raw_real_and_complex(tmp_path):
    write_raw(tmp_path / "tran.raw", ["time", "v(p0vin3)", "V(p0vout)"], [[0.0, 0.9, 1.0], [1e-6, 0.91, 0.95]])
    scale, vectors = read_raw(tmp_path / "tran.raw")
    assert list(scale) == [0.0, 1e-6]
    assert list(vectors["v(p0vout)"]) == [1.0, 0.95]

    write_raw(tmp_path / "ac.raw", ["frequency", "v(p0vout)"], [[1e4, 0.5 - 0.2j], [2e4, -0.1 + 0.3j]], True)
    scale, vectors = read_raw(tmp_path / "ac.raw")
    assert list(scale) == [1e4, 2e4]
    assert vectors["v(p0vout)"][1] == -0.1 + 0.3j


def test_raw_truncated_or_garbled_fails(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], points=3)
    with pytest.raises(RecordError, match="expected"):
        read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "nan.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, float("nan")]])
    with pytest.raises(RecordError, match="finite"):
        read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0.0 1.0\n")
    with pytest.raises(RecordError, match="binary"):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(RecordError, match="no such"):
        read_raw(tmp_path / "none.raw")
