import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from .phase import MeasurementError, band_pass_gain_check, clean_tone, inverted_bp_error_deg
from .record import RecordError

# The Q tones sit at f_t/r and f_t r about the trimmed pole f_t. The phase of the band-pass moves
# with Q as (x - 1/x)/(1 + Q^2 (x - 1/x)^2), which peaks at x - 1/x = 1/Q, x = 1.618 at Q = 1;
# r = sqrt(5/2) = 1.581 keeps 99.86% of that peak and each tone near 43.5 degrees at Q = 1 (under
# 66 degrees for r up to 2, so the 90 degree rule never refuses a live part). f2/f1 = r^2 = 5/2 is
# not an integer, so no harmonic of the low tone lands on the high one, and two periods of the low
# tone are exactly five of the high one, so the fit window holds whole periods of both.
Q_TONE_RATIO = math.sqrt(2.5)
Q_TONE_COMMON_PERIODS = (2, 5)

# a reading that solves outside these is no live part: the Q trim spans 0.88 to 1.12 of Q at code 8
# and the untrimmed Q lies within 0.9 to 1.1 at 3 sigma; after the f0 trim the pole sits within a
# few percent of the tone centre
Q_RANGE = (0.5, 2.0)
POLE_RANGE = (0.7, 1.0 / 0.7)

# each tone at vin3 must stand at least this share of the other, so a record that lost a tone fails
TONE_BALANCE = 0.25


@dataclass
class QReading:
    q: float
    f0_hz: float
    errors_deg: tuple


def q_tones(centre_hz, ratio=Q_TONE_RATIO):
    """The two Q tones, low then high, about the tone centre."""
    if not centre_hz > 0.0 or not ratio > 1.0:
        raise ValueError(f"tone centre {centre_hz} Hz and ratio {ratio} must be positive, ratio over 1")
    return centre_hz / ratio, centre_hz * ratio


def fit_tones(time, signal, frequencies):
    """Least-squares sines at known frequencies together, with offset and drift.

    Returns one complex amplitude a frequency, signal(t) = sum Re(p exp(j w t)) + offset + drift t,
    and the rms of what the fit leaves.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 8 * len(frequencies):
        raise RecordError("fit needs matching time and signal of at least 8 samples a tone")
    columns = []
    for frequency in frequencies:
        omega = 2.0 * np.pi * frequency
        columns += [np.cos(omega * time), -np.sin(omega * time)]
    basis = np.column_stack(columns + [np.ones_like(time), time - time.mean()])
    coefficients, *_ = linalg.lstsq(basis, signal)
    residual = signal - basis @ coefficients
    phasors = [complex(coefficients[2 * index], coefficients[2 * index + 1]) for index in range(len(frequencies))]
    return phasors, float(np.sqrt(np.mean(residual**2)))


def tones_balanced(phasors):
    """Both tones must be present at vin3, each at least TONE_BALANCE of the other."""
    low, high = (abs(phasor) for phasor in phasors)
    if not min(low, high) >= TONE_BALANCE * max(low, high) or max(low, high) == 0.0:
        raise MeasurementError(
            f"vin3 carries tones of {low:.3g} and {high:.3g} V: a tone is missing, failed measurement"
        )


def solve_pole(tones_hz, errors_deg):
    """f0 and Q from the band-pass phase errors at two tones.

    With tan(phi) = -Q (f/f0 - f0/f) at each tone,
    f0^2 = (t2 f1 - t1 f2)/(t2/f1 - t1/f2) and Q = -t1/(f1/f0 - f0/f1).
    The pole must lie between the tones (the low tone reads positive, the high one negative);
    anything else is not a band-pass and fails.
    """
    (f1, f2), (e1, e2) = tones_hz, errors_deg
    if not 0.0 < f1 < f2:
        raise MeasurementError(f"tones {f1:.6g} and {f2:.6g} Hz must be positive and rising")
    if not (e1 > 0.0 and e2 < 0.0):
        raise MeasurementError(
            f"errors {e1:+.2f} deg at {f1:.5g} Hz and {e2:+.2f} deg at {f2:.5g} Hz put the pole outside "
            "the tones: failed measurement"
        )
    t1, t2 = math.tan(math.radians(e1)), math.tan(math.radians(e2))
    square = (t2 * f1 - t1 * f2) / (t2 / f1 - t1 / f2)
    if not square > 0.0:
        raise MeasurementError(f"readings solve to f0^2 = {square:.3g} Hz^2: failed measurement")
    f0 = math.sqrt(square)
    q = -t1 / (f1 / f0 - f0 / f1)
    centre = math.sqrt(f1 * f2)
    if not POLE_RANGE[0] <= f0 / centre <= POLE_RANGE[1]:
        raise MeasurementError(f"readings solve to f0 = {f0:.5g} Hz, far off the tone centre {centre:.5g} Hz: failed measurement")
    if not Q_RANGE[0] <= q <= Q_RANGE[1]:
        raise MeasurementError(f"readings solve to Q = {q:.4g}, outside {Q_RANGE[0]:g} to {Q_RANGE[1]:g}: failed measurement")
    return f0, q


def fit_window(record, low_hz, periods):
    """The last `periods` periods of the low tone."""
    span = periods / low_hz
    start = record.time[-1] - span
    if start < record.time[0]:
        raise RecordError(f"record of {record.time[-1] - record.time[0]:.3g} s is shorter than {periods} periods of {low_hz:.5g} Hz")
    keep = record.time >= start - 1e-9 * span
    return record.time[keep], record.vin3[keep], record.vout[keep]


def record_q(record, tones_hz, offsets_deg, periods=4):
    """Q and f0 from one two-tone record of vin3 and vout (inverted band-pass).

    Each tone's error is the angle of -Vout conj(Vin3) at that tone less that tone's design phase
    offset, wrapped to (-180, 180]. Every rule of the f0 reading holds at each tone (error within 90
    degrees, fit residual, live band-pass gain), and the pair must solve to a band-pass pole.
    """
    low, high = tones_hz
    if not 0.0 < low < high:
        raise MeasurementError(f"tones {low:.6g} and {high:.6g} Hz must be positive and rising")
    if len(offsets_deg) != 2:
        raise MeasurementError(f"{len(offsets_deg)} design phase offsets for two tones")
    time, vin3, vout = fit_window(record, low, periods)
    vin3_phasors, vin3_residual = fit_tones(time, vin3, tones_hz)
    vout_phasors, vout_residual = fit_tones(time, vout, tones_hz)
    tones_balanced(vin3_phasors)
    errors = []
    for frequency, vin3_phasor, vout_phasor, offset in zip(tones_hz, vin3_phasors, vout_phasors, offsets_deg):
        clean_tone(f"vin3 at {frequency:.5g} Hz", vin3_phasor, vin3_residual)
        clean_tone(f"vout at {frequency:.5g} Hz", vout_phasor, vout_residual)
        try:
            error = inverted_bp_error_deg(vin3_phasor, vout_phasor, offset)
            band_pass_gain_check(vin3_phasor, vout_phasor, error)
        except MeasurementError as failure:
            raise MeasurementError(f"tone at {frequency:.5g} Hz: {failure}") from failure
        errors.append(error)
    f0, q = solve_pole(tones_hz, errors)
    return QReading(q, f0, tuple(errors))
