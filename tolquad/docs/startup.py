"""Writes doc/startup.rst from the log of `make startup-table`."""

import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

BENCH = "startup_table"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CONDITIONS = ["rising", "held"]
CODES = [0, 31]
Q_CODES = [0, 15]
MODES = ["low", "high"]
LIMIT_US = 200.0
LINE = re.compile(rf"^{BENCH} (\w+): (.+)$")


class StartupError(ValueError):
    pass


def settings():
    return [
        (condition, code, qcode, mode)
        for condition in CONDITIONS
        for code in CODES
        for qcode in Q_CODES
        for mode in MODES
    ]


def figure_name(condition, code, qcode, mode):
    return f"{condition}_f{code}_q{qcode}_ap{mode}_us"


def parse(text):
    """Figures of each corner from the lines that signoff sim prints for the bench."""
    results = {}
    for line in text.splitlines():
        if not line.startswith(f"{BENCH} "):
            continue
        match = LINE.match(line)
        if not match:
            raise StartupError(f"cannot read the line: {line[:80]}")
        corner, figures = match.groups()
        if corner in results:
            raise StartupError(f"{corner} is printed twice")
        values = {}
        for item in figures.split(", "):
            name, sign, value = item.partition("=")
            if not sign or not name:
                raise StartupError(f"cannot read '{item}' at {corner}")
            values[name] = number(value, item, corner)
        results[corner] = values
    return results


def number(text, item, corner):
    """A figure, or the range of one that a run printed more than once (as settle_s)."""
    try:
        parts = [float(part) for part in text.split("..")]
    except ValueError as error:
        raise StartupError(f"cannot read '{item}' at {corner}") from error
    if len(parts) > 2 or not all(math.isfinite(part) for part in parts):
        raise StartupError(f"cannot read '{item}' at {corner}")
    return parts[0] if len(parts) == 1 else tuple(parts)


def schematic_cells(text):
    """The page says the core ran extracted, so the log must name only bias and buffer as schematic."""
    found = re.findall(r"^Not a sign-off\. Schematic of ([\w, ]+);", text, re.MULTILINE)
    if found != ["bias, buffer"]:
        raise StartupError(f"the log names {found or 'no'} schematic cells, not the extracted core with bias and buffer")


def settle_us(values, corner, setting):
    """One settling time, which must lie in the first half of the bench's window."""
    name = figure_name(*setting)
    if name not in values:
        raise StartupError(f"{corner} has no reading of {name}")
    if "window_us" not in values:
        raise StartupError(f"{corner} does not print window_us")
    reading, window = values[name], values["window_us"]
    if isinstance(reading, tuple) or isinstance(window, tuple):
        raise StartupError(f"{name} or window_us is printed more than once at {corner}")

    # the final level is the window's last point, so a late reading has too little record behind it
    if not 0.0 < reading <= window / 2:
        raise StartupError(f"{name} at {corner} reads {reading:g} us, outside 0 to {window / 2:g} us")
    return reading


def readings(results):
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise StartupError(f"no results at {', '.join(missing)}")
    return {
        (corner, setting): settle_us(results[corner], corner, setting)
        for corner in CORNERS
        for setting in settings()
    }


def table(values):
    header = ["inputs", "f0 code", "Q code", "ap"] + [f"{corner} (us)" for corner in CORNERS]
    rows = [
        [condition, str(code), str(qcode), mode] + [f"{values[corner, (condition, code, qcode, mode)]:.1f}" for corner in CORNERS]
        for condition, code, qcode, mode in settings()
    ]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def slowest(values, condition):
    corner, setting = max(
        ((corner, setting) for corner, setting in values if setting[0] == condition),
        key=lambda key: values[key],
    )
    _, code, qcode, mode = setting
    reading = values[corner, setting]
    verdict = "within" if reading <= LIMIT_US else "over"
    return (
        f"With the inputs {condition}, the slowest reading is {reading:.1f} us at {corner}, f0 code {code}, "
        f"Q code {qcode} and ap {mode}, {verdict} the specification's {LIMIT_US:g} us."
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tolquad.docs.startup")
    parser.add_argument("log", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the log")
    parser.add_argument("--folder", required=True, help="the run folder")
    parser.add_argument("--commit", required=True)
    options = parser.parse_args(argv)

    try:
        text = options.log.read_text()
        schematic_cells(text)
        values = readings(parse(text))
    except (OSError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    date = datetime.fromtimestamp(options.log.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    parts = [
        f".. generated by python3 -m tolquad.docs.startup from the log of {options.command}"
        f" (run folder {options.folder}, commit {options.commit}, {date}); do not edit",
        "",
        "Start-up at every trim setting",
        "==============================",
        "",
        "The supply ramps from 0 to its corner's level in 10 us with 1 uA PTAT into iref, and the start-up time is "
        "the last moment at which vout, the buffered low-pass output, stands 2 mV or more from its level at the end of a 600 us "
        "transient. The inputs either rise with the supply at vdd/2 (rising, the condition of the startup bench and "
        "of the specification's row) or stand at their final common mode of vdd/2 from the start, as from a preamp "
        "that is powered first (held). Each setting is a static level on the trim and ap pins from the start. The "
        f"figures are from the extracted core with the bias block, buffer and capacitors as schematic, run once at "
        f"each corner of the startup row by ``{options.command}`` on commit {options.commit} into {options.folder}.",
        "",
        table(values),
        "",
        slowest(values, "rising"),
        slowest(values, "held"),
    ]
    options.target.write_text("\n".join(parts) + "\n")
    print(f"written {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
