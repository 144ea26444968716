import argparse
import json
import math
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

from .. import F0_TARGET_HZ
from ..spice import ROOT
from .qphase import Q_TONE_RATIO, q_tones
from .record import RecordError, read_ac_vector
from .response import band_pass_centre
from .trim import DESIGN_PHASE

COMMAND = ["signoff", "sim", "signoff/tolquad.toml", "ac", "--corner", "tt", "--samples", "0"]
LOG = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "spec" / "ac" / "tt" / "command.log"
CORE = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "netlists" / "dvcccta.spice"
CORE_SCHEMATIC = CORE.with_name("dvcccta.schematic.spice")
BP_VOUT = LOG.parent / "response_bp.txt"
BP_VIN3 = LOG.parent / "response_bp_vin3.txt"

# f0 held at the trimmed code falls 2.64% at -20 C and 1.62 V at ss_cold and rises about 0.7% at
# 85 C and 1.98 V at tt and ff_hot (make population on commit 7f7d426), so the trim aims 0.9%
# above 61.24 kHz to split that drift
TARGET_ABOVE_PCT = 0.9


def target_shift_deg(q, above_pct):
    """Band-pass phase at the tone, against its peak phase, when f0 sits above_pct over the tone."""
    ratio = 1.0 + above_pct / 100.0
    return math.degrees(math.atan(q * (ratio - 1.0 / ratio)))


def ideal_phase_deg(frequency, f0, q):
    """Phase of -vout against vin3 for an ideal inverted band-pass: -atan(Q (f/f0 - f0/f))."""
    x = np.asarray(frequency, dtype=float) / f0
    return np.degrees(-np.arctan(q * (x - 1.0 / x)))


def fit_band_pass(frequency, response):
    """f0, Q and peak gain of a band-pass magnitude, fitted between its -3 dB points.

    The -3 dB centre and Q start the fit; the least-squares fit of
    G / sqrt(1 + Q^2 (f/f0 - f0/f)^2) to the magnitude in dB over the band near the peak gives
    the pole that the Q tones' ideal phases are taken from.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    centre, quality = band_pass_centre(frequency, magnitude)
    # the -3 dB points of a band-pass of centre f0 and Q, whose product is f0^2
    low = centre * (math.sqrt(1.0 + 1.0 / (4.0 * quality**2)) - 1.0 / (2.0 * quality))
    high = centre * centre / low
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 8:
        raise RecordError(f"only {np.count_nonzero(keep)} points between the -3 dB points")
    level = 20.0 * np.log10(magnitude[keep])

    def residual(parameters):
        f0, q, gain = parameters
        x = frequency[keep] / f0
        return 20.0 * np.log10(gain / np.sqrt(1.0 + q * q * (x - 1.0 / x) ** 2)) - level

    start = [centre, quality, float(magnitude[keep].max())]
    result = optimize.least_squares(residual, start, x_scale=[centre, quality, start[2]])
    if not result.success:
        raise RecordError(f"band-pass fit did not converge: {result.message}")
    f0, q, gain = (float(value) for value in result.x)
    if not (f0 > 0 and q > 0 and gain > 0):
        raise RecordError(f"band-pass fit gives f0 {f0:.5g} Hz, Q {q:.4g}, gain {gain:.3g}")
    return f0, q, gain


def phase_at_deg(frequency, ratio, tone):
    """Phase of a complex response at a tone, interpolated in log frequency, in (-180, 180]."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= tone <= frequency[-1]:
        raise RecordError(f"tone {tone:.5g} Hz lies outside the sweep")
    phase = np.unwrap(np.angle(ratio))
    value = float(np.degrees(np.interp(np.log(tone), np.log(frequency), phase)))
    wrapped = (value + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def q_tone_offsets(frequency, vout, vin3, tones):
    """Each Q tone's design phase offset: the measured phase of -vout against vin3 at the tone
    less the ideal phase of the band-pass pole fitted to the same sweep.

    The pole is fitted to vout against the fixture's source, the response whose -3 dB Q the ac
    bench and q_trimmed read; the 1 kohm source into C1 moves the pole seen from vin3 by about
    0.35% in Q, which the offsets then carry, so the trim aims at the Q that q_trimmed judges.
    """
    ratio = -np.asarray(vout) / np.asarray(vin3)
    f0, q, gain = fit_band_pass(frequency, vout)
    measured = [phase_at_deg(frequency, ratio, tone) for tone in tones]
    ideal = [float(ideal_phase_deg(tone, f0, q)) for tone in tones]
    offsets = [m - i for m, i in zip(measured, ideal)]
    return {"f0_hz": f0, "q": q, "gain": gain, "measured_deg": measured, "ideal_deg": ideal, "offsets_deg": offsets}


def q_fields(netlists, core, schematic, target_above_pct=TARGET_ABOVE_PCT):
    """The Q tones' fields of design_phase.json from the ac bench's band-pass sweep."""
    frequency, vout = read_ac_vector(BP_VOUT)
    frequency_in, vin3 = read_ac_vector(BP_VIN3)
    if frequency.shape != frequency_in.shape or not np.allclose(frequency, frequency_in, rtol=1e-9):
        raise RecordError(f"{BP_VOUT} and {BP_VIN3} are not on one frequency scale")
    centre = F0_TARGET_HZ * (1.0 + target_above_pct / 100.0)
    tones = q_tones(centre, Q_TONE_RATIO)
    found = q_tone_offsets(frequency, vout, vin3, tones)
    # the -3 dB pole of the same sweep, the method of the ac bench and of q_trimmed, for comparison
    f0_3db, q_3db = band_pass_centre(frequency, vout)
    source = "typical corner, f0 code 31, Q code 8, no target shift"
    if schematic:
        source = "SCHEMATIC core, by hand, not for sign-off: " + source + "; regenerate on the extracted core with make phase-offset"
    return {
        "q_tone_ratio": round(Q_TONE_RATIO, 6),
        "q_tones_hz": [round(tone, 4) for tone in tones],
        "q_phase_offset_deg": [round(value, 3) for value in found["offsets_deg"]],
        "q_measured_phase_deg": [round(value, 3) for value in found["measured_deg"]],
        "q_ideal_phase_deg": [round(value, 3) for value in found["ideal_deg"]],
        "q_fit_f0_hz": round(found["f0_hz"], 2),
        "q_fit_q": round(found["q"], 4),
        "q_3db_f0_hz": round(f0_3db, 2),
        "q_3db_q": round(q_3db, 4),
        "q_source": source,
        "q_netlists": netlists,
        "q_core_netlist": core,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tolquad.tester.offset")
    parser.add_argument(
        "--schematic",
        action="store_true",
        help="by hand only: run the ac bench on the schematic and write the Q tones' fields alone, labelled as schematic",
    )
    schematic = parser.parse_args(argv).schematic
    command = COMMAND + (["--schematic"] if schematic else [])
    LOG.unlink(missing_ok=True)
    for path in (BP_VOUT, BP_VIN3):
        path.unlink(missing_ok=True)
    result = subprocess.run(command, cwd=ROOT, check=False, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    # by hand on the schematic, rows that the schematic misses (function_typ) are no failure of the run
    missed_only = schematic and LOG.is_file() and " missed on the schematic" in result.stdout
    if result.returncode != 0 and not missed_only:
        sys.stderr.write(result.stderr)
        print("offset: the ac bench failed", file=sys.stderr)
        return 1
    # signoff's closing line names which cells ran extracted and which as schematic
    netlists = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if len(netlists) != 1:
        print("offset: signoff sim did not say which netlists ran", file=sys.stderr)
        return 1
    try:
        text = LOG.read_text()
        core = (CORE_SCHEMATIC if schematic else CORE).read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    netlist_names = netlists[0].removeprefix("Not a sign-off. ").split("; runs in")[0]
    if schematic:
        # by hand: the Q tones' fields alone, labelled, and the f0 trim's offset left as it stands
        try:
            data = json.loads(DESIGN_PHASE.read_text())
            fields = q_fields(netlist_names, core.removeprefix("* "), True, float(data["target_above_pct"]))
        except (OSError, ValueError, KeyError, RecordError) as error:
            print(f"offset: {error!r}", file=sys.stderr)
            return 1
        data.update(fields)
        data["q_run"] = " ".join(command)
        DESIGN_PHASE.write_text(json.dumps(data, indent=2) + "\n")
        print(f"q_phase_offset_deg {fields['q_phase_offset_deg']} at {fields['q_tones_hz']} Hz (SCHEMATIC) written to {DESIGN_PHASE.relative_to(ROOT)}")
        return 0
    # the stored offset must come from the drawn core
    if "extracted" not in core:
        print(f"offset: {CORE} is not an extracted netlist ({core})", file=sys.stderr)
        return 1
    found = re.findall(r"^peak_phase_deg = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        print(f"offset: {LOG} holds {len(found)} peak_phase_deg lines, expected one", file=sys.stderr)
        return 1
    quality = re.findall(r"^q = (\S+)$", text, re.MULTILINE)
    if len(quality) != 1:
        print(f"offset: {LOG} holds {len(quality)} q lines, expected one", file=sys.stderr)
        return 1
    peak = float(found[0])
    shift = target_shift_deg(float(quality[0]), TARGET_ABOVE_PCT)
    value = peak + shift
    try:
        fields = q_fields(netlist_names, core.removeprefix("* "), schematic=False)
    except RecordError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    DESIGN_PHASE.write_text(
        json.dumps(
            {
                "phase_offset_deg": round(value, 3),
                "peak_phase_deg": round(peak, 3),
                "q": round(float(quality[0]), 4),
                "target_above_pct": TARGET_ABOVE_PCT,
                "target_shift_deg": round(shift, 3),
                "source": "typical corner, code 31",
                "netlists": netlist_names,
                "core_netlist": core.removeprefix("* "),
                "run": " ".join(COMMAND),
                "generated_by": "python3 -m tolquad.tester.offset (make phase-offset)",
                **fields,
                "q_run": " ".join(COMMAND),
            },
            indent=2,
        )
        + "\n"
    )
    print(f"phase_offset_deg {value:.3f} (peak {peak:.3f}, shift {shift:+.3f}) written to {DESIGN_PHASE.relative_to(ROOT)}")
    print(f"q_phase_offset_deg {fields['q_phase_offset_deg']} at {fields['q_tones_hz']} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
