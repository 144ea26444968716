import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import CODE_DEFAULT, F0_TARGET_HZ, Q_CODE_DEFAULT
from .phase import MeasurementError, record_error_deg
from .qphase import Q_TONE_RATIO, q_tones, record_q
from .record import RecordError, read_ac, read_tran
from .response import band_pass_centre
from .search import binary_search, largest, q_search
from ..seeded import NO_TRANSIENT_OP, TIGHT, nominal_nodesets, refuse_transient_op
from ..spice import ROOT, Session, SimulationError

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TONE_VPP = 30e-3
SETTLE_PERIODS = 6
FIT_PERIODS = 4
STEPS_PER_PERIOD = 200
DESIGN_PHASE = ROOT / "tolquad" / "design_phase.json"
EXTREMES = [(-20.0, 1.62), (-20.0, 1.98), (85.0, 1.62), (85.0, 1.98)]

# The Q tones are 7.5 mVpp each. Their offsets come from the small-signal AC sweep; on the schematic
# at tt the transient's phase stood +0.08 and -0.22 degrees from the AC phase at the low and high tone
# with 15 mVpp a tone (0.6% of Q), +0.02 and -0.07 with 7.5 mVpp (0.2%), 0.00 and -0.04 with 3.75. The pole settles with a time constant 2Q/w0
# near 5 us, so two periods of the low tone (51 us) settle it from the operating point, and four more
# (two common periods of both tones) are fitted. Gear integration: the trapezoidal rule rings on vin3
# here and scattered the readings by +-0.3 degrees at four times the run time.
Q_TONE_VPP = 7.5e-3
Q_SETTLE_PERIODS = 2
Q_FIT_PERIODS = 4
Q_STEPS_PER_HIGH_PERIOD = 200
Q_TARGET = 1.0


def design_phase_offset_deg(path=DESIGN_PHASE):
    try:
        data = json.loads(Path(path).read_text())
        return float(data["phase_offset_deg"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no design phase offset ({error})") from error


def q_design(path=DESIGN_PHASE):
    """The Q tones and their design phase offsets (low tone first).

    The tones are centred on the pole the f0 trim aims at, 61.24 kHz times 1 + target_above_pct/100,
    and must be the tones at which the offsets were measured.
    """
    try:
        data = json.loads(Path(path).read_text())
        centre = F0_TARGET_HZ * (1.0 + float(data["target_above_pct"]) / 100.0)
        stored = [float(value) for value in data["q_tones_hz"]]
        offsets = tuple(float(value) for value in data["q_phase_offset_deg"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no Q tone offsets ({error!r})") from error
    tones = q_tones(centre, Q_TONE_RATIO)
    if len(stored) != 2 or len(offsets) != 2 or not np.allclose(stored, tones, rtol=1e-6, atol=0.0):
        raise MeasurementError(f"{path}: Q offsets were taken at tones {stored} Hz, the trim reads at {list(tones)} Hz")
    return tones, offsets


def _conditions(temp, vdd, code, top, qcode=Q_CODE_DEFAULT):
    return (
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param vcm={{vdd/2}}\n"
        f".param code={code}\n"
        f".param qcode={qcode}\n"
        ".param ap=0\n"
        f".include {ROOT / 'bench' / 'fixture.sp'}\n"
        f"xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 {top}\n"
    )


def _transient_deck(conditions, sources, step, stop, nodesets=""):
    """Inverted band-pass: vin1 and vin2 at the common mode, vin3 and vout saved."""
    return (
        conditions
        + nodesets
        + "vs1 s1 0 {vcm}\n"
        + "vs2 s2 0 {vcm}\n"
        + sources
        # the trapezoidal rule rings on vin3 and took 2.6 times as long; gear moved the reading 0.14 deg
        + ".options method=gear\n"
        + ".control\n"
        + NO_TRANSIENT_OP
        + "save v(vin3) v(vout)\n"
        + f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
        + "linearize v(vin3) v(vout)\n"
        + "wrdata tone.txt v(vin3) v(vout)\n"
        + ".endc\n"
    )


def tone_deck(temp, vdd, code, frequency=F0_TARGET_HZ, phase_deg=0.0, top="tolquad", nodesets=""):
    """The f0 trim's tone on vin3."""
    period = 1.0 / frequency
    source = f"vs3 s3 0 sin({{vcm}} {TONE_VPP / 2} {frequency} 0 0 {phase_deg})\n"
    return _transient_deck(
        _conditions(temp, vdd, code, top),
        source,
        period / STEPS_PER_PERIOD,
        (SETTLE_PERIODS + FIT_PERIODS) * period,
        nodesets,
    )


def two_tone_deck(temp, vdd, code, qcode, tones, top="tolquad", nodesets=""):
    """Both Q tones on vin3 in one transient, settled from the operating point."""
    low, high = tones
    amplitude = Q_TONE_VPP / 2
    sources = f"vs3 s3 s3h sin({{vcm}} {amplitude} {low:.9g})\nvs3h s3h 0 sin(0 {amplitude} {high:.9g})\n"
    step = 1.0 / (high * Q_STEPS_PER_HIGH_PERIOD)
    stop = (Q_SETTLE_PERIODS + Q_FIT_PERIODS) / low
    return _transient_deck(_conditions(temp, vdd, code, top, qcode), sources, step, stop, nodesets)


def sweep_deck(temp, vdd, code, top="tolquad", qcode=Q_CODE_DEFAULT, nodesets=""):
    """Inverted band-pass AC sweep around the pole, its operating point solved as in the sweep bench."""
    return (
        _conditions(temp, vdd, code, top, qcode)
        + nodesets
        + "vs1 s1 0 {vcm}\n"
        + "vs2 s2 0 {vcm}\n"
        + "vs3 s3 0 dc {vcm} ac 1\n"
        + ".control\n"
        + TIGHT
        + NO_TRANSIENT_OP
        + "save v(vout)\n"
        + "ac dec 400 10k 400k\n"
        + "wrdata sweep.txt vr(vout) vi(vout)\n"
        + ".endc\n"
    )


def nominal_deck(temp, vdd, top="tolquad"):
    """The filter at the nominal codes with its inputs at the common mode, to seed the others."""
    return _conditions(temp, vdd, CODE_DEFAULT, top) + "vs1 s1 0 {vcm}\nvs2 s2 0 {vcm}\nvs3 s3 0 {vcm}\n"


# a live band-pass peaks near -0.3 dB at vout
DEAD_PEAK_DB = -3.0


def run_checked(session, name, deck, outputs):
    paths = session.run(name, deck, outputs)
    refuse_transient_op(session, name)
    return paths


def sweep_pole(session, name, deck):
    """Band-pass centre and Q (-3 dB points) of the sweep deck."""
    (path,) = run_checked(session, name, deck, ["sweep.txt"])
    frequency, response = read_ac(path)
    peak_db = 20.0 * np.log10(np.max(np.abs(response)))
    if peak_db < DEAD_PEAK_DB:
        raise RecordError(f"{name}: the output is dead (peak {peak_db:.1f} dB)")
    return band_pass_centre(frequency, response)


def sweep_f0_hz(session, name, deck):
    return sweep_pole(session, name, deck)[0]


class Trim:
    """The production procedure on one part; every operating point at a temperature and supply
    is seeded from the nominal codes' solution there."""

    def __init__(self, session, offset_deg, q_tones_hz=None, q_offsets_deg=None):
        self.session = session
        self.offset_deg = offset_deg
        self.q_tones_hz = q_tones_hz
        self.q_offsets_deg = q_offsets_deg
        self.transients = 0
        self.q_readings = {}
        self._nodesets = {}

    def nodesets(self, temp=TRIM_TEMP, vdd=TRIM_VDD):
        if (temp, vdd) not in self._nodesets:
            name = f"nominal_{temp:g}c_{vdd:g}v"
            self._nodesets[(temp, vdd)], _ = nominal_nodesets(self.session, name, nominal_deck(temp, vdd))
        return self._nodesets[(temp, vdd)]

    def phase_error_deg(self, code):
        self.transients += 1
        deck = tone_deck(TRIM_TEMP, TRIM_VDD, code, nodesets=self.nodesets())
        (path,) = run_checked(self.session, f"tone_{code}", deck, ["tone.txt"])
        return record_error_deg(read_tran(path), F0_TARGET_HZ, self.offset_deg, FIT_PERIODS)

    def q_reading(self, code, qcode):
        """Q and f0 read from one two-tone transient at the f0 code and a trial Q code."""
        self.transients += 1
        deck = two_tone_deck(TRIM_TEMP, TRIM_VDD, code, qcode, self.q_tones_hz, nodesets=self.nodesets())
        (path,) = run_checked(self.session, f"qtone_{code}_{qcode}", deck, ["tone.txt"])
        reading = record_q(read_tran(path), self.q_tones_hz, self.q_offsets_deg, Q_FIT_PERIODS)
        self.q_readings[qcode] = reading
        return reading

    def pole(self, code, qcode=Q_CODE_DEFAULT, temp=TRIM_TEMP, vdd=TRIM_VDD):
        """Band-pass centre and Q of an AC sweep at vout."""
        name = f"sweep_{code}_q{qcode}_{temp:g}C_{vdd:g}V"
        deck = sweep_deck(temp, vdd, code, qcode=qcode, nodesets=self.nodesets(temp, vdd))
        return sweep_pole(self.session, name, deck)

    def f0_hz(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD, qcode=Q_CODE_DEFAULT):
        return self.pole(code, qcode, temp, vdd)[0]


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
        tones, q_offsets = q_design()
        trim = Trim(session, design_phase_offset_deg(), tones, q_offsets)
        untrimmed, q_untrimmed = trim.pole(CODE_DEFAULT)
        code, readings = binary_search(trim.phase_error_deg)
        # the Q trim follows the f0 trim, at its code, with the tones about the trimmed pole
        q_code, q_readings = q_search(lambda qcode: trim.q_reading(code, qcode).q, target=Q_TARGET)
        # f0 and Q after both trims come from an AC sweep, never from the trim's own readings
        trimmed, q_trimmed = trim.pole(code, q_code)
        if (hold_temp, hold_vdd) == (TRIM_TEMP, TRIM_VDD):
            held = trimmed
            drift = [(condition, error_pct(trim.f0_hz(code, *condition, qcode=q_code))) for condition in EXTREMES]
            (worst_temp, worst_vdd), worst = largest(drift)
        else:
            held = trim.f0_hz(code, hold_temp, hold_vdd, qcode=q_code)
            drift = None
    except (SimulationError, RecordError, MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for trial, reading in readings:
        print(f"trim: code {trial:2d} phase error {reading:+.3f} deg", file=sys.stderr)
    low, high = tones
    print(f"trim: Q tones {low / 1e3:.4f} and {high / 1e3:.4f} kHz, offsets {q_offsets[0]:+.3f} and {q_offsets[1]:+.3f} deg", file=sys.stderr)
    for trial, _ in q_readings:
        reading = trim.q_readings[trial]
        print(
            f"trim: q code {trial:2d} reads Q {reading.q:.4f}, f0 {reading.f0_hz / 1e3:.4f} kHz "
            f"(errors {reading.errors_deg[0]:+.3f} and {reading.errors_deg[1]:+.3f} deg)",
            file=sys.stderr,
        )
    print(f"code = {code}")
    print(f"q_code = {q_code}")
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
    print(f"q_untrimmed = {q_untrimmed:.4f}")
    print(f"q_trimmed = {q_trimmed:.4f}")
    print(f"transients = {trim.transients}")
    print(f"simulations = {session.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
