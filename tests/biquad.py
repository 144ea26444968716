import numpy as np


def inverted_band_pass(frequency, f0, q=1.0):
    """-(s w0/Q)/(s^2 + s w0/Q + w0^2), the response at vout for a tone on vin3."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2.0 * np.pi * f0
    return -(s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def tone_record(f0, tone, start_deg=0.0, q=1.0, amplitude=15e-3, common=0.9, periods=10, per_period=200, offset_deg=0.0):
    """vin3 and the settled vout of an ideal inverted band-pass, with an extra lag of offset_deg."""
    time = np.arange(periods * per_period) / (per_period * tone)
    phase = np.radians(start_deg)
    response = inverted_band_pass(tone, f0, q) * np.exp(1j * np.radians(offset_deg))
    vin3 = common + amplitude * np.sin(2 * np.pi * tone * time + phase)
    vout = common + amplitude * abs(response) * np.sin(2 * np.pi * tone * time + phase + np.angle(response))
    return time, vin3, vout


def write_wrdata(path, scale, *vectors):
    with open(path, "w", encoding="ascii") as handle:
        for index, value in enumerate(scale):
            fields = []
            for vector in vectors:
                fields += [f"{value:.12e}", f"{vector[index]:.12e}"]
            handle.write(" ".join(fields) + "\n")


def two_tone_record(
    f0,
    tones,
    q=1.0,
    starts_deg=(0.0, 0.0),
    lags_deg=(0.0, 0.0),
    amplitude=7.5e-3,
    common=0.9,
    periods=8,
    per_period=256,
):
    """vin3 carrying two tones and the settled vout of an ideal inverted band-pass.

    Each tone has its own extra lag lags_deg[i] at vout. periods and per_period count the low tone.
    """
    low = min(tones)
    time = np.arange(periods * per_period) / (per_period * low)
    vin3 = np.full_like(time, common)
    vout = np.full_like(time, common)
    for tone, start, lag in zip(tones, starts_deg, lags_deg):
        phase = np.radians(start)
        response = inverted_band_pass(tone, f0, q) * np.exp(1j * np.radians(lag))
        vin3 += amplitude * np.sin(2 * np.pi * tone * time + phase)
        vout += amplitude * abs(response) * np.sin(2 * np.pi * tone * time + phase + np.angle(response))
    return time, vin3, vout
