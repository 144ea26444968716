import numpy as np
from scipy import linalg

from .record import RecordError

FAILED_READING_DEG = 90.0

# the band-pass gives |vout/vin3| = G cos(error) about its centre, with a peak gain G near 0.97
# at every corner; a reading whose implied G falls outside this range has no live band-pass behind it
PEAK_GAIN_RANGE = (0.5, 2.0)

# rms of what the fitted tone leaves, against the tone's own rms
RESIDUAL_LIMIT = 0.1


class MeasurementError(RuntimeError):
    """A reading that cannot decide a trim bit."""


def wrap_deg(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    wrapped = float(np.mod(angle + 180.0, 360.0) - 180.0)
    return 180.0 if wrapped == -180.0 else wrapped


def fit_tone(time, signal, frequency):
    """Least-squares sine at a known frequency: the complex amplitude and the residual rms.

    The phasor p gives signal(t) = Re(p exp(j w t)) + offset + drift t.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 8:
        raise RecordError("fit needs matching time and signal of at least 8 samples")
    omega = 2.0 * np.pi * frequency
    centre = time - time.mean()
    basis = np.column_stack([np.cos(omega * time), -np.sin(omega * time), np.ones_like(time), centre])
    coefficients, *_ = linalg.lstsq(basis, signal)
    residual = signal - basis @ coefficients
    return complex(coefficients[0], coefficients[1]), float(np.sqrt(np.mean(residual**2)))


def fit_phasor(time, signal, frequency):
    return fit_tone(time, signal, frequency)[0]


def clean_tone(name, phasor, residual_rms):
    """A fitted tone that stands well above what the fit leaves."""
    tone_rms = abs(phasor) / np.sqrt(2.0)
    if not residual_rms <= RESIDUAL_LIMIT * tone_rms:
        raise MeasurementError(
            f"{name}: fit leaves {residual_rms:.3g} V rms against a tone of {tone_rms:.3g} V rms: failed measurement"
        )


def settled(record, frequency, periods):
    """The last whole `periods` of the tone, where the response has settled."""
    span = periods / frequency
    start = record.time[-1] - span
    if start < record.time[0]:
        raise RecordError(f"record of {record.time[-1] - record.time[0]:.3g} s is shorter than {periods} periods")
    keep = record.time >= start
    return record.time[keep], record.vin3[keep], record.vout[keep]


def inverted_bp_error_deg(vin3, vout, offset_deg):
    """Phase error of an inverted band-pass output against its input.

    The angle of -vout conj(vin3) is zero at the pole, positive when the
    pole lies above the tone. The design phase offset is taken out and
    the result wrapped once, so a reading near the +-180 degree branch
    of vout against vin3 never flips sign.
    """
    if abs(vin3) == 0.0 or abs(vout) == 0.0:
        raise MeasurementError("no tone at vin3 or vout")
    angle = np.degrees(np.angle(-vout * np.conj(vin3)))
    error = wrap_deg(angle - offset_deg)
    if abs(error) > FAILED_READING_DEG:
        raise MeasurementError(f"phase error {error:.1f} deg is over {FAILED_READING_DEG:.0f} deg: failed measurement")
    return float(error)


def band_pass_gain_check(vin3, vout, error_deg):
    """The tone's amplitude ratio must be one that a live band-pass gives at this phase error."""
    low, high = PEAK_GAIN_RANGE
    gain = abs(vout) / abs(vin3)
    expected = np.cos(np.radians(error_deg))
    if not low * expected <= gain <= high * expected:
        raise MeasurementError(
            f"gain {gain:.3g} at a phase error of {error_deg:.1f} deg implies a band-pass peak of "
            f"{gain / max(expected, 1e-12):.3g}, outside {low:g} to {high:g}: failed measurement"
        )


def record_error_deg(record, frequency, offset_deg, periods=4):
    time, vin3, vout = settled(record, frequency, periods)
    vin3_phasor, vin3_residual = fit_tone(time, vin3, frequency)
    vout_phasor, vout_residual = fit_tone(time, vout, frequency)
    clean_tone("vin3", vin3_phasor, vin3_residual)
    clean_tone("vout", vout_phasor, vout_residual)
    error = inverted_bp_error_deg(vin3_phasor, vout_phasor, offset_deg)
    band_pass_gain_check(vin3_phasor, vout_phasor, error)
    return error
