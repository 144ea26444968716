import numpy as np

from ..tester.record import RecordError


def read_raw(path):
    """An ngspice binary rawfile of one plot: the scale and every vector, by lower-case name.

    Complex plots (ac) give complex vectors and a real, positive scale.
    """
    try:
        data = open(path, "rb").read()
    except FileNotFoundError as error:
        raise RecordError(f"{path}: no such record") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: not a binary rawfile")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: header is not text") from error

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RecordError(f"{path}: cannot read variable line '{line.strip()}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: header lacks its variable or point count") from error
    if count != len(names) or count < 2 or points < 1:
        raise RecordError(f"{path}: {len(names)} variables listed against {count} counted, {points} points")

    complex_plot = "complex" in flags
    width = count * (2 if complex_plot else 1)
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size != width * points:
        raise RecordError(f"{path}: {body.size} values, expected {width * points}")
    table = body.reshape(points, width)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: value is not finite")
    if complex_plot:
        table = table[:, 0::2] + 1j * table[:, 1::2]
        scale = table[:, 0].real
    else:
        scale = table[:, 0]
    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if len(vectors) != count:
        raise RecordError(f"{path}: a vector name repeats")
    return scale, vectors
