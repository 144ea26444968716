from .. import CODE_BITS, CODE_MAX


def largest(entries):
    """The (key, value) pair of largest magnitude, its sign kept.

    On a tie the first entry wins, so the choice does not depend on a
    later entry of equal size.
    """
    entries = list(entries)
    if not entries:
        raise ValueError("no values to choose from")
    best = entries[0]
    for entry in entries[1:]:
        if abs(entry[1]) > abs(best[1]):
            best = entry
    return best


def nearer(first, second):
    """Of two (code, error) readings, the one with the smaller error."""
    return second if abs(second[1]) < abs(first[1]) else first


def binary_search(read_error_deg):
    """Six-bit successive approximation on the sign of the phase error.

    A positive error means f0 lies above the tone, so the trial bit is
    cleared. After the LSB the two codes that bracket the crossing are
    compared and the one with the smaller error kept. Returns the code
    and a list of (code, error) readings in the order taken.
    """
    readings = {}
    order = []

    def reading(code):
        if code not in readings:
            readings[code] = read_error_deg(code)
            order.append((code, readings[code]))
        return readings[code]

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if reading(trial) < 0.0:
            code = trial

    below = (code, reading(code))
    if code == CODE_MAX:
        return code, order
    above = (code + 1, reading(code + 1))
    return nearer(below, above)[0], order
