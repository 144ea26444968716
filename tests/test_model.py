import cmath
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from tolquad.model.fit import (
    FIT_HZ,
    FREQUENCIES,
    Block,
    FitError,
    Parameters,
    block_deck,
    fit,
    model_card,
    model_filter,
    model_session,
    excess_phase,
    o1_share,
    read_block,
)
from tolquad.tester.record import RecordError

OMEGA = 2.0 * math.pi * FIT_HZ
TEMP = 27.0
VT = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19

# a part near the tt fit, with every term large enough to be seen
KNOWN = Parameters(
    nx=1.6, n1=1.2, n2=1.35,
    taux=1.1e-6, zerox=0.65e-6, tau1=0.15e-6, zero1=-0.04e-6, tau2=0.15e-6, zero2=-0.04e-6,
    cy1=260e-15, cy2=270e-15, cz=300e-15, co2=40e-15, go2=8e-9,
    vosx=0.9e-3, vos2=-0.3e-3,
    rb1=3.3e6, rbd=1.2e6, rb2=1.0e6,
    delayx=0.13e-6, delay1=0.1e-6, delay2=0.1e-6,
)
IB1, IBD, IB2 = 155e-9, 500e-9, 584e-9
VREF, VREF2 = 1.12, 0.9


OMEGAS = 2 * math.pi * np.array(FREQUENCIES)


def section(a, b, omega=OMEGA, delay=0.0):
    return (1 + 1j * omega * a) / (1 + 1j * omega * b) * (1 - 1j * omega * delay) / (1 + 1j * omega * delay)


def test_excess_phase_known_answer():
    for taux, zerox, delay in ((1.1e-6, 0.65e-6, 0.0), (0.15e-6, -0.04e-6, 0.1e-6), (0.3e-6, 0.0, 0.0),
                               (2.5e-6, 2.2e-6, 0.13e-6)):
        gain, pole, zero, fitted_delay = excess_phase(3e-6 * section(zerox, taux, OMEGAS, delay))
        assert gain == pytest.approx(3e-6, rel=1e-6)
        assert pole == pytest.approx(taux, rel=1e-3, abs=1e-12)
        assert zero == pytest.approx(zerox, rel=1e-3, abs=1e-12)
        assert fitted_delay == pytest.approx(delay, rel=1e-3, abs=1e-12)


def test_excess_phase_refuses_a_dead_transfer():
    for broken in (np.zeros(len(FREQUENCIES), complex), np.full(len(FREQUENCIES), np.nan + 0j)):
        with pytest.raises(FitError):
            excess_phase(broken)


def test_excess_phase_lead_gives_no_unstable_pole_or_delay():
    lead = math.tan(math.radians(5.0)) / OMEGA
    transfer = np.array([cmath.rect(1.0, math.atan(omega * lead)) for omega in OMEGAS])
    gain, pole, zero, delay = excess_phase(transfer)
    assert pole == 0.0
    assert delay == 0.0
    assert zero > 0.0
    assert math.degrees(math.atan(OMEGA * zero)) == pytest.approx(5.0, rel=0.02)


def synthetic_block(parameters=KNOWN, gx_scale=1.0):
    """What ideal block simulations would read for a core that follows the model exactly."""
    p = parameters
    gx = gx_scale * 2 * IB1 / (p.nx * VT)
    gm1 = IB2 / (2 * p.n1 * VT)
    gm2 = IB2 / (2 * p.n2 * VT)
    vcm = 0.9
    admittance = {
        drive: {pin: np.zeros(len(FREQUENCIES), complex) for pin in ("y1", "y2", "z", "lp")}
        for drive in ("y1", "y2", "z", "lp")
    }
    for index, omega in enumerate(OMEGAS):
        x = gx * section(p.zerox, p.taux, omega, p.delayx)
        admittance["y1"]["z"][index] = x
        admittance["y2"]["z"][index] = -x
        admittance["y1"]["y1"][index] = -1j * omega * p.cy1
        admittance["y2"]["y2"][index] = -1j * omega * p.cy2
        admittance["z"]["z"][index] = -(gm1 * section(p.zero1, p.tau1, omega, p.delay1) + 1j * omega * p.cz)
        admittance["z"]["lp"][index] = -gm2 * section(p.zero2, p.tau2, omega, p.delay2)
        admittance["lp"]["lp"][index] = -(p.go2 + 1j * omega * p.co2)
    iz0 = -gx * p.vosx
    ilp0 = gm2 * p.vos2 - p.go2 * (vcm - VREF)
    return Block(
        TEMP, IB1, IBD, IB2, IB1 * p.rb1, IBD * p.rbd, IB2 * p.rb2, VREF, VREF2, vcm, iz0, ilp0, 20e-12, 20e-12, admittance
    )


def close(fitted, expected, rel):
    for key, value in asdict(expected).items():
        assert getattr(fitted, key) == pytest.approx(value, rel=rel, abs=1e-16), key


def test_fit_recovers_known_parameters():
    close(fit(synthetic_block()), KNOWN, 1e-6)


def test_fit_sees_a_doubled_gx():
    fitted = fit(synthetic_block(gx_scale=2.0))
    assert fitted.nx == pytest.approx(KNOWN.nx / 2, rel=1e-6)
    assert fitted.vosx == pytest.approx(KNOWN.vosx, rel=1e-6)


def test_fit_keeps_the_offset_signs():
    fitted = fit(synthetic_block(replace(KNOWN, vosx=-0.5e-3, vos2=0.2e-3)))
    assert fitted.vosx == pytest.approx(-0.5e-3, rel=1e-6)
    assert fitted.vos2 == pytest.approx(0.2e-3, rel=1e-6)


def test_fit_refuses_an_unbiased_core():
    block = synthetic_block()
    block.ib2 = 0.0
    with pytest.raises(FitError, match="ib2"):
        fit(block)
    block = synthetic_block(gx_scale=0.0)
    with pytest.raises(FitError, match="gx"):
        fit(block)


def test_missing_block_record(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_block(tmp_path, TEMP)


def test_model_filter_swaps_the_core():
    text = model_filter(KNOWN)
    assert ".subckt tolquad_model " in text
    assert " vdd vss dvcccta_model\n" in text
    assert " vdd vss dvcccta\n" not in text


def model_fixture(parameters):
    return (
        "ib1 0 bib1 dc {}\n".format(IB1)
        + "ibd 0 bibd dc {}\n".format(IBD)
        + "ib2 0 bib2 dc {}\n".format(IB2)
        + f"vvref vref 0 dc {VREF}\n"
        + f"vvref2 vref2 0 dc {VREF2}\n"
        + "ncore y1 y2 vref z z lp vref vref2 ib1 ibd ib2 ap 0 dvcccta_fit\n"
        + model_card(parameters)
        + "cc1 c1 0 20p\n"
        + "cc2 c2 0 20p\n"
    )


def test_model_round_trip(tmp_path):
    """The compiled model, measured by the block deck and fitted, gives back its own parameters."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no kit\n")
    netlist.write_text("* no cells\n")
    session = model_session(header, netlist, tmp_path / "run")
    paths = session.run("round_trip", block_deck(TEMP, 1.8, 31, fixture=model_fixture(KNOWN)), ["block_op.txt"])
    block = read_block(paths[0].parent, TEMP)
    assert block.ib1 == pytest.approx(IB1, rel=1e-6)
    assert block.c1 == pytest.approx(20e-12, rel=1e-6)
    close(fit(block), KNOWN, 1e-3)


def test_model_round_trip_with_ap_high(tmp_path):
    """ap high keeps share1 of o1 in the compiled model, and the two fits give it back."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no kit\n")
    netlist.write_text("* no cells\n")
    session = model_session(header, netlist, tmp_path / "run")
    part = replace(KNOWN, share1=0.567)
    fits = []
    for ap in (0, 1):
        deck = block_deck(TEMP, 1.8, 31, fixture=model_fixture(part), ap=ap)
        paths = session.run(f"round_trip_{ap}", deck, ["block_op.txt"])
        fits.append(fit(read_block(paths[0].parent, TEMP)))
    assert fits[0].n1 == pytest.approx(KNOWN.n1, rel=1e-3)
    assert o1_share(*fits) == pytest.approx(0.567, rel=1e-3)


def test_o1_share_refuses_a_mode_that_switches_nothing():
    assert o1_share(KNOWN, replace(KNOWN, n1=KNOWN.n1 / 0.5)) == pytest.approx(0.5)
    with pytest.raises(FitError, match="ap does not switch"):
        o1_share(KNOWN, KNOWN)
    with pytest.raises(FitError, match="ap does not switch"):
        o1_share(KNOWN, replace(KNOWN, n1=KNOWN.n1 * 0.8))
