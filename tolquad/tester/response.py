import numpy as np

from .record import RecordError


def _crossing(frequency, level_db, target_db, lower, upper):
    """Log-frequency interpolation of where level_db crosses target_db in [lower, upper]."""
    for index in range(lower, upper):
        a, b = level_db[index] - target_db, level_db[index + 1] - target_db
        if a == 0.0:
            return frequency[index]
        if a * b < 0.0:
            share = a / (a - b)
            return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
    return None


def band_pass_centre(frequency, response):
    """Centre and Q of a band-pass response from its -3 dB points.

    For a second-order band-pass the two -3 dB frequencies have the pole
    frequency as their geometric mean, and their spacing is f0/Q.
    """
    frequency = np.asarray(frequency, dtype=float)
    level_db = 20.0 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 8 or not np.all(np.isfinite(level_db)):
        raise RecordError("band-pass sweep is too short or not finite")
    peak = int(np.argmax(level_db))
    if peak in (0, frequency.size - 1):
        raise RecordError(f"band-pass peak at the sweep's edge ({frequency[peak]:.4g} Hz)")
    target = level_db[peak] - 10.0 * np.log10(2.0)
    low = _crossing(frequency[::-1], level_db[::-1], target, frequency.size - 1 - peak, frequency.size - 1)
    high = _crossing(frequency, level_db, target, peak, frequency.size - 1)
    if low is None or high is None:
        raise RecordError("band-pass -3 dB points lie outside the sweep")
    centre = float(np.sqrt(low * high))
    return centre, centre / (high - low)
