from .. import CODE_BITS, Q_CODE_BITS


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


def binary_search(read_error_deg, bits=CODE_BITS):
    """Successive approximation over `bits` bits on the sign of a reading.

    For the f0 trim the reading is the phase error: a positive error means f0
    lies above the tone, so the trial bit is cleared. After the LSB the two
    codes that bracket the crossing are compared and the one with the smaller
    error kept. Returns the code and a list of (code, error) readings in the
    order taken.
    """
    if bits < 1:
        raise ValueError(f"a search needs at least one bit, not {bits}")
    top = (1 << bits) - 1
    readings = {}
    order = []

    def reading(code):
        if code not in readings:
            readings[code] = read_error_deg(code)
            order.append((code, readings[code]))
        return readings[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if reading(trial) < 0.0:
            code = trial

    below = (code, reading(code))
    if code == top:
        return code, order
    above = (code + 1, reading(code + 1))
    return nearer(below, above)[0], order


def q_search(read_q, bits=Q_CODE_BITS, target=1.0):
    """Successive approximation of the Q code on the sign of Q - target.

    Q rises with the code, so a reading over the target clears the trial
    bit; then the bracketing code with the smaller |Q - target| is kept.
    Returns the code and a list of (code, Q) readings in the order taken.
    """
    values = {}

    def error(code):
        values[code] = read_q(code)
        return values[code] - target

    code, order = binary_search(error, bits)
    return code, [(trial, values[trial]) for trial, _ in order]
