"""README results table from the last `signoff run signoff/tolquad.toml`.

Reads build/signoff/tolquad/spec/table.md and values.csv and the core netlist that ran, and
rewrites the part of README.md between the two marker lines.
"""

import csv
import sys
import tomllib
from collections import defaultdict

from ..spice import ROOT

RUN = ROOT / "build" / "signoff" / "tolquad"
BEGIN = "<!-- results: written by python3 -m tolquad.docs.results from the run named below -->"
END = "<!-- end of results -->"
CORNERS = ("tt", "ss_cold", "ff_hot")


def spec_names(config=ROOT / "signoff" / "tolquad.toml"):
    data = tomllib.loads(config.read_text())
    names = []
    if "include" in data:
        names += [row["name"] for row in tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])]
    names += [row["name"] for row in data.get("spec", [])]
    return names


def table_rows(path):
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"results: unparsed line in {path}: {line}")
        rows.append(cells)
    return rows


def number(value):
    return f"{float(value):.4g}"


def spread(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


# the project's margin aims: none is a gate, and the locked limits stay as they are
AIMS = (
    ("q_mismatch", "mean less and plus 3 sigma within 0.93 to 1.07", "band", (0.93, 1.07)),
    ("q_mismatch", "sigma at most 1.8% of the mean", "q_sigma", 1.8),
    ("offset_stretch", "sigma at most 1.0 mV", "sigma", 1.0),
    ("offset_stretch", "mean of the samples within 0.3 mV", "mean", 0.3),
    ("dvcc_pm", "at least 55 deg", "min", 55.0),
    ("x_loop_saturation", "at least 50 mV", "min", 50.0),
    ("trim_low", "at most 45.5 kHz", "max", 45.5),
    ("trim_high", "at least 77.8 kHz", "min", 77.8),
)


def margin(kind, bound, found):
    """The figure a margin aim judges at one corner, and whether it meets the aim."""
    if kind == "band":
        figure = f"{number(min(found))} to {number(max(found))}"
        return figure, bound[0] <= min(found) and max(found) <= bound[1]
    if len(found) == 1:
        value = found[0]
    elif kind in ("q_sigma", "sigma", "mean"):
        if len(found) != 2:
            raise SystemExit(f"results: a mismatch row gave {len(found)} values where 2 were expected")
        low, high = found
        centre = (low + high) / 2
        value = {"q_sigma": 100 * (high - low) / 6 / centre, "sigma": (high - low) / 6, "mean": centre}[kind]
    else:
        value = min(found) if kind == "min" else max(found)
    held = {"min": value >= bound, "max": value <= bound, "q_sigma": value <= bound,
            "sigma": value <= bound, "mean": abs(value) <= bound}[kind]
    return number(value), held


def margin_lines(values):
    lines = [
        "",
        "The margin aims below are the project's own and gate nothing. Each figure comes from the same run:"
        " a sigma is a sixth of the row's 3 sigma span and a mean its centre.",
        "",
        "| Row | Aim | tt | ss_cold | ff_hot | Status |",
        "|---|---|---|---|---|---|",
    ]
    for name, aim, kind, bound in AIMS:
        cells, short = [], []
        for corner in CORNERS:
            found = values[name][corner]
            if not found:
                cells.append("")
                continue
            figure, held = margin(kind, bound, found)
            cells.append(figure)
            if not held:
                short.append(corner)
        if not any(cells):
            raise SystemExit(f"results: no figure for the margin aim of {name}")
        status = "aim met" if not short else "short of the aim at " + ", ".join(short)
        lines.append(f"| {name} | {aim} | " + " | ".join(cells) + f" | {status} |")
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m tolquad.docs.results 'RUN DESCRIPTION'")
    run = sys.argv[1]
    names = spec_names()
    for path in (RUN / "spec" / "table.md", RUN / "spec" / "values.csv", RUN / "netlists" / "dvcccta.spice"):
        if not path.is_file():
            raise SystemExit(f"results: {path} is missing; run signoff run signoff/tolquad.toml first")
    rows = table_rows(RUN / "spec" / "table.md")
    if len(rows) != len(names):
        raise SystemExit(f"results: {len(rows)} rows in table.md against {len(names)} spec rows")
    values = defaultdict(lambda: defaultdict(list))
    with open(RUN / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            values[entry["row"]][corner].append(float(entry["value"]))
    core = (RUN / "netlists" / "dvcccta.spice").read_text().splitlines()[0].removeprefix("* ")
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}

    lines = [
        BEGIN,
        "",
        f"Run: {run}. The DVCCCTA core ran as `{core}`; the bias block, buffer and capacitors ran as"
        " schematic. A mismatch row shows the mean less and plus 3 sigma of its 30 samples; a trim step"
        " row shows the range over every sample.",
        "",
        "| Row | Limit | Unit | tt | ss_cold | ff_hot | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, rows):
        cells = [spread(values[name][corner]) if values[name][corner] else "" for corner in CORNERS]
        status = " ".join(status.replace("on the schematic", "").split())
        if f"tolquad:spec:{name}" in pending:
            status += ", listed in signoff/pending"
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + f" | {status} |")
    lines += margin_lines(values)
    lines += ["", END]

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(lines) + tail)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
