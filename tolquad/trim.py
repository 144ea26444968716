import json
import os
import sys
from pathlib import Path

import numpy as np

from . import CODE_DEFAULT, F0_TARGET_HZ
from .phase import MeasurementError, record_error_deg
from .record import RecordError, read_ac, read_tran
from .response import band_pass_centre
from .search import binary_search, largest
from .spice import ROOT, Session, SimulationError

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TONE_VPP = 30e-3
SETTLE_PERIODS = 6
FIT_PERIODS = 4
STEPS_PER_PERIOD = 200
DESIGN_PHASE = ROOT / "tolquad" / "design_phase.json"
EXTREMES = [(-20.0, 1.62), (-20.0, 1.98), (85.0, 1.62), (85.0, 1.98)]


def design_phase_offset_deg(path=DESIGN_PHASE):
    try:
        data = json.loads(Path(path).read_text())
        return float(data["phase_offset_deg"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no design phase offset ({error})") from error


def _conditions(temp, vdd, code, top):
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param vcm={{vdd/2}}\n"
        f".param code={code}\n"
        # the f0 trim runs at the middle q code, with the all-pass switch off
        ".param qcode=8\n"
        ".param ap=0\n"
        f".include {ROOT / 'bench' / 'fixture.sp'}\n"
        f"xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 {top}\n"
    )


def tone_deck(temp, vdd, code, frequency=F0_TARGET_HZ, phase_deg=0.0, top="tolquad"):
    """Inverted band-pass: the tone on vin3, vin1 and vin2 at the common mode."""
    period = 1.0 / frequency
    stop = (SETTLE_PERIODS + FIT_PERIODS) * period
    step = period / STEPS_PER_PERIOD
    return (
        _conditions(temp, vdd, code, top)
        + "vs1 s1 0 {vcm}\n"
        + "vs2 s2 0 {vcm}\n"
        + f"vs3 s3 0 sin({{vcm}} {TONE_VPP / 2} {frequency} 0 0 {phase_deg})\n"
        + ".control\n"
        + "save v(vin3) v(vout)\n"
        + f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
        + "linearize v(vin3) v(vout)\n"
        + "wrdata tone.txt v(vin3) v(vout)\n"
        + ".endc\n"
    )


def sweep_deck(temp, vdd, code, top="tolquad", solver="klu"):
    """Inverted band-pass AC sweep around the pole.

    The operating point is solved with klu and a 10 Tohm shunt, as in the sweep bench; the
    sparse solver is the fallback for an operating point that klu misses.
    """
    options = "option klu rshunt=1e13\n" if solver == "klu" else ""
    return (
        _conditions(temp, vdd, code, top)
        + "vs1 s1 0 {vcm}\n"
        + "vs2 s2 0 {vcm}\n"
        + "vs3 s3 0 dc {vcm} ac 1\n"
        + ".control\n"
        + options
        + "save v(vout)\n"
        + "ac dec 400 10k 400k\n"
        + "wrdata sweep.txt vr(vout) vi(vout)\n"
        + ".endc\n"
    )


# a live band-pass peaks near -0.3 dB at vout; a dead output means the operating point
# fell back to a transient one
DEAD_PEAK_DB = -3.0


def sweep_f0_hz(session, name, deck):
    """Band-pass centre of the sweep deck(solver), solved again with the sparse solver if dead."""
    for solver, suffix in (("klu", ""), ("sparse", "_sparse")):
        (path,) = session.run(name + suffix, deck(solver), ["sweep.txt"])
        frequency, response = read_ac(path)
        if 20.0 * np.log10(np.max(np.abs(response))) >= DEAD_PEAK_DB:
            return band_pass_centre(frequency, response)[0]
    raise RecordError(f"{name}: the output is dead with both solvers")


class Trim:
    def __init__(self, session, offset_deg):
        self.session = session
        self.offset_deg = offset_deg

    def phase_error_deg(self, code):
        (path,) = self.session.run(f"tone_{code}", tone_deck(TRIM_TEMP, TRIM_VDD, code), ["tone.txt"])
        return record_error_deg(read_tran(path), F0_TARGET_HZ, self.offset_deg, FIT_PERIODS)

    def f0_hz(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        name = f"sweep_{code}_{temp:g}C_{vdd:g}V"
        return sweep_f0_hz(self.session, name, lambda solver: sweep_deck(temp, vdd, code, solver=solver))


def error_pct(f0_hz):
    return 100.0 * (f0_hz / F0_TARGET_HZ - 1.0)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        session = Session(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        hold_temp = float(os.environ["SIGNOFF_TEMP"])
        hold_vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    except (SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    try:
        trim = Trim(session, design_phase_offset_deg())
        untrimmed = trim.f0_hz(CODE_DEFAULT)
        code, readings = binary_search(trim.phase_error_deg)
        trimmed = trim.f0_hz(code)
        if (hold_temp, hold_vdd) == (TRIM_TEMP, TRIM_VDD):
            held = trimmed
            drift = [(condition, error_pct(trim.f0_hz(code, *condition))) for condition in EXTREMES]
            (worst_temp, worst_vdd), worst = largest(drift)
        else:
            held = trim.f0_hz(code, hold_temp, hold_vdd)
            drift = None
    except (SimulationError, RecordError, MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for trial, reading in readings:
        print(f"trim: code {trial:2d} phase error {reading:+.3f} deg", file=sys.stderr)
    print(f"code = {code}")
    print(f"f0_untrimmed_khz = {untrimmed / 1e3:.4f}")
    print(f"untrimmed_error_pct = {error_pct(untrimmed):.3f}")
    print(f"f0_error_pct = {error_pct(trimmed):.3f}")
    print(f"held_error_pct = {error_pct(held):.3f}")
    if drift is not None:
        for (temp, vdd), error in drift:
            print(f"trim: held at {temp:g} C {vdd:g} V: {error:+.3f} %", file=sys.stderr)
        print(f"held_worst_pct = {worst:.3f}")
        print(f"held_worst_temp = {worst_temp:g}")
        print(f"held_worst_vdd = {worst_vdd:g}")
    print(f"simulations = {session.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
