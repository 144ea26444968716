import csv
import math
from dataclasses import dataclass

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or cannot be read."""


@dataclass
class Record:
    time: np.ndarray
    vin3: np.ndarray
    vout: np.ndarray


def _rows(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise RecordError(f"{path}: no such record") from error
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not a text record") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith(("#", "*")):
            continue
        fields = line.replace(",", " ").split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: cannot read '{line[:60]}'") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: record is empty")
    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise RecordError(f"{path}: row {number} has {len(row)} columns, expected {width}")
    return np.array(rows)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors against one scale.

    wrdata repeats the scale before every vector, so a file of n vectors
    has 2 n columns. The repeated scale must agree with the first one.
    """
    table = _rows(path)
    if table.shape[1] != 2 * columns:
        raise RecordError(f"{path}: {table.shape[1]} columns, expected {2 * columns} (scale and value pairs)")
    scale = table[:, 0]
    for index in range(1, columns):
        if not np.allclose(table[:, 2 * index], scale, rtol=1e-9, atol=0.0):
            raise RecordError(f"{path}: scale of vector {index + 1} differs from the first")
    return scale, [table[:, 2 * index + 1] for index in range(columns)]


def read_tran(path):
    """A transient record written by `wrdata FILE v(vin3) v(vout)`."""
    time, (vin3, vout) = read_wrdata(path, 2)
    return _checked(Record(time, vin3, vout), path)


def read_tester_csv(path):
    """A tester record: a CSV with the columns time, vin3 and vout."""
    try:
        with open(path, newline="", encoding="ascii") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"time", "vin3", "vout"} <= set(reader.fieldnames):
                raise RecordError(f"{path}: header must name time, vin3 and vout")
            rows = [(float(row["time"]), float(row["vin3"]), float(row["vout"])) for row in reader]
    except FileNotFoundError as error:
        raise RecordError(f"{path}: no such record") from error
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path}: cannot read a value") from error
    if not rows:
        raise RecordError(f"{path}: record is empty")
    table = np.array(rows)
    return _checked(Record(table[:, 0], table[:, 1], table[:, 2]), path)


def read_ac(path):
    """An AC record written by `wrdata FILE vr(vout) vi(vout)` against frequency."""
    frequency, (real, imaginary) = read_wrdata(path, 2)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency must be positive and rising")
    return frequency, real + 1j * imaginary


def read_ac_vector(path):
    """An AC record written by `wrdata FILE v(node)`: frequency, real and imaginary columns."""
    table = _rows(path)
    if table.shape[1] != 3:
        raise RecordError(f"{path}: {table.shape[1]} columns, expected 3 (frequency, real, imaginary)")
    frequency = table[:, 0]
    if table.shape[0] < 8 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency must be positive and rising over at least 8 points")
    return frequency, table[:, 1] + 1j * table[:, 2]


def _checked(record, path):
    if len(record.time) < 16:
        raise RecordError(f"{path}: only {len(record.time)} samples")
    if np.any(np.diff(record.time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return record
