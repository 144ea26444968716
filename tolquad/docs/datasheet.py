"""doc/datasheet.rst from doc/datasheet.in.rst and the last whole sign-off run."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..spice import ROOT

TEMPLATE = ROOT / "doc" / "datasheet.in.rst"
TARGET = ROOT / "doc" / "datasheet.rst"
RUNS = ROOT / "doc" / "datasheet_runs.json"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = (ROOT / "signoff" / "tolquad.toml", ROOT / "signoff" / "tolquad_core.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PLOTS = [
    ("trim_f0.png", "Pole frequency at every trim code, and the step to each code from the one below, at tt"),
    ("held_f0.png", "Pole frequency with code {code} held, the code that the trim bench finds at tt, over temperature at three supplies"),
    ("noise_density.png", "Low-pass output noise density at tt and code 31"),
]
REUSED = [
    ("responses.png", "The four responses at vout at tt and code 31", "make plots",
     "signoff sim signoff/tolquad.toml ac --corner tt --samples 0"),
    ("dvcccta_layout.png", "The DVCCCTA core layout", "make layout-plot", "klayout -zz -r layout/plot.py"),
]


class DatasheetError(RuntimeError):
    pass


@dataclass
class Spec:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool


@dataclass
class Value:
    where: str
    value: float
    unit: str


@dataclass
class Run:
    name: str
    folder: Path
    description: str
    specs: list
    limits: dict
    values: dict = field(default_factory=dict)
    core: str = ""
    schematic: list = field(default_factory=list)


# limits and worst values

def margin(value, low, high):
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise DatasheetError("a row needs a min or a max")
    return min(distances)


def worst(values, low, high):
    """The value of least margin; the first of equals."""
    if not values:
        raise DatasheetError("no values to choose from")
    best = values[0]
    for entry in values[1:]:
        if margin(entry.value, low, high) < margin(best.value, low, high):
            best = entry
    return best


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}{unit}"
    if spec.low is not None:
        return f"at least {spec.low:g}{unit}"
    return f"at most {spec.high:g}{unit}"


def place(entry, values):
    """The corner, condition or sample of a value, from its where field."""
    where = entry.where
    match = re.fullmatch(r"(\w+) temp=(-?[\d.]+) vdd=([\d.]+)", where)
    if match:
        corner, temp, vdd = match.groups()
        return f"{corner}, {float(temp):g} C, {float(vdd):g} V"
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    if match:
        return f"{match[1]}, sample {match[2]}"
    match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", where)
    if match:
        pair = [other.value for other in values if other.where == where]
        if len(pair) != 2:
            raise DatasheetError(f"{where}: expected the mean less and plus 3 sigma, found {len(pair)} values")
        side = "less" if entry.value == min(pair) else "plus"
        return f"{match[1]}, mean {side} 3 sigma of {match[2]} samples"
    if re.fullmatch(r"\w+", where):
        return where
    raise DatasheetError(f"cannot read the place '{where}'")


# the run's files

def read_specs(config):
    try:
        data = tomllib.loads(config.read_text())
        rows = []
        if "include" in data:
            rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
        rows += data.get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from error
    return [
        Spec(row["name"], row["about"], row["figure"], row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False))
        for row in rows
    ]


def read_table(path):
    """Row about, limit and unit of each line of table.md, in order."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst | Unit |"):
        raise DatasheetError(f"{path}: no table header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unparsed line: {line}")
        rows.append((cells[0], cells[1], cells[3]))
    return rows


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_HEADER:
                raise DatasheetError(f"{path}: header is {reader.fieldnames}, expected {VALUES_HEADER}")
            values = defaultdict(list)
            for number, entry in enumerate(reader, start=2):
                if None in entry or None in entry.values() or not entry["row"] or not entry["where"]:
                    raise DatasheetError(f"{path}:{number}: unparsed line")
                try:
                    value = float(entry["value"])
                except ValueError as error:
                    raise DatasheetError(f"{path}:{number}: cannot read the value '{entry['value']}'") from error
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value is not finite")
                values[entry["row"]].append(Value(entry["where"], value, entry["unit"]))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: {error}") from error
    return dict(values)


def limit_numbers(text):
    """min and max from table.md's limit text, such as 'at least -2, at most 2'."""
    low = re.search(r"at least (-?[\d.e+-]+)", text)
    high = re.search(r"at most (-?[\d.e+-]+)", text)
    if not low and not high:
        raise DatasheetError(f"cannot read the limit '{text}'")
    return (float(low[1]) if low else None, float(high[1]) if high else None)


def schematic_cells(folder):
    """Cells that the run's report says ran from their schematics."""
    path = folder / "report.json"
    try:
        notes = json.loads(path.read_text())["checks"]["spec"].get("notes", [])
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: no spec notes ({error})") from error
    cells = []
    for note in notes:
        match = re.fullmatch(r"(.+): simulated from the SPICE netlist, with no layout extracted", note)
        if match:
            cells += [cell.strip() for cell in match[1].split(",")]
    return cells


def core_netlist(folder):
    path = folder / "netlists" / "dvcccta.spice"
    try:
        line = path.read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    return line.removeprefix("*").strip()


def changed_inputs(folder):
    """The run's inputs, other than build products, whose files now differ."""
    path = folder / "report.json"
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: no inputs ({error})") from error
    changed = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        file = ROOT / name
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def pending_reasons(path=PENDING):
    reasons = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    for line in lines:
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def pending_reason(reasons, run, row):
    for key, reason in reasons.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(run, parts[0]) and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def load_run(config, signoff_dir, description):
    specs = read_specs(config)
    name = tomllib.loads(config.read_text()).get("name", config.stem)
    folder = signoff_dir / name
    table = read_table(folder / "spec" / "table.md")
    if len(table) != len(specs):
        raise DatasheetError(f"{folder}/spec/table.md has {len(table)} rows against {len(specs)} in {config.name}")
    limits = {}
    for spec, (about, limit, unit) in zip(specs, table):
        if about != spec.about:
            raise DatasheetError(f"{folder}/spec/table.md: row '{about}' does not match {spec.name} ('{spec.about}')")
        if unit != spec.unit:
            raise DatasheetError(f"{folder}/spec/table.md: {spec.name} is in '{unit}', the configuration says '{spec.unit}'")
        limits[spec.name] = limit_numbers(limit)
        if limits[spec.name] != (spec.low, spec.high):
            raise DatasheetError(f"{folder}/spec/table.md: the limit of {spec.name} ({limit}) differs from {config.name}")
    run = Run(name, folder, description, specs, limits)
    run.values = read_values(folder / "spec" / "values.csv")
    unknown = set(run.values) - {spec.name for spec in specs}
    if unknown:
        raise DatasheetError(f"{folder}/spec/values.csv holds rows that {config.name} does not: {', '.join(sorted(unknown))}")
    for spec in specs:
        for entry in run.values.get(spec.name, []):
            if entry.unit != spec.unit:
                raise DatasheetError(f"{folder}/spec/values.csv: {spec.name} in '{entry.unit}', expected '{spec.unit}'")
    run.core = core_netlist(folder)
    run.schematic = schematic_cells(folder)
    return run


# tables

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * -" if index == 0 else "     -") + f" {cell}").rstrip())
    return "\n".join(lines)


def source(run, spec):
    drawn = "extracted layout" if "extracted" in run.core.lower() else "schematic"
    return f"model against {drawn}" if spec.figure.startswith("model.") else drawn


def number(value):
    return f"{value:.4g}"


def spec_rows(runs, reasons):
    rows = []
    for run in runs:
        for spec in run.specs:
            name = f"{spec.name} (stretch)" if spec.stretch else spec.name
            unit = f" {spec.unit}" if spec.unit else ""
            values = run.values.get(spec.name, [])
            if values:
                entry = worst(values, spec.low, spec.high)
                cells = [number(entry.value) + unit, f"{margin(entry.value, spec.low, spec.high):+.4g}{unit}", place(entry, values)]
            else:
                reason = pending_reason(reasons, run.name, spec.name)
                if reason is None:
                    raise DatasheetError(f"{spec.name} has no value in {run.folder} and is not listed in signoff/pending")
                cells = [f"not measured, listed in signoff/pending: {reason}", "", ""]
            rows.append([name, spec.about, limit_text(spec)] + cells + [source(run, spec), run.name])
    return rows


def specification(runs, reasons):
    lines = []
    for run in runs:
        lines.append(f"Run {run.name}: {run.description}. The DVCCCTA core ran as ``{run.core}``")
        if run.schematic:
            lines[-1] += f", and {' and '.join(run.schematic)} from {'its schematic' if len(run.schematic) == 1 else 'their schematics'}"
        lines[-1] += "."
        changed = changed_inputs(run.folder)
        if changed:
            lines[-1] += " These inputs of the run differ from the files of this commit: " + ", ".join(changed) + "."
        lines.append("")
    header = ["Row", "What it is", "Limit", "Worst", "Margin", "Corner", "Source", "Run"]
    lines.append(list_table(header, spec_rows(runs, reasons), [12, 24, 9, 9, 8, 14, 10, 8]))
    return "\n".join(lines)


def log_figure(path, name):
    try:
        found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} lines of {name}, expected one")
    return float(found[0])


def value_at(run, row, where):
    matches = [entry.value for entry in run.values.get(row, []) if entry.where == where]
    if len(matches) != 1:
        raise DatasheetError(f"{run.folder}: {row} has {len(matches)} values at {where}, expected one")
    return matches[0]


def read_runs(path=RUNS):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}; run make datasheet-plots") from error


def operating_point(run, plots):
    f0 = log_figure(run.folder / "spec" / "ac" / "tt" / "command.log", "f0_khz") * 1e3
    q = value_at(run, "q", "tt")
    idd = value_at(run, "idd", "tt")
    point = plots["operating_point"]
    figures = point["figures"]
    model_log = run.folder / "spec" / "model" / "tt" / "command.log"

    def block(name):
        return log_figure(model_log, name)

    bench = "op bench"
    signoff = f"run {run.name}"
    rows = [
        ["C1, C2", "20 pF each", "design value, sixteen 25 by 25 um MIM capacitors each (spice/tolquad.spice)"],
        ["f0", f"{f0 / 1e3:.4g} kHz", f"ac bench at tt, {signoff}"],
        ["Q", number(q), f"q row at tt, {signoff}"],
        ["C1, C2 as simulated", f"{block('c1_pf'):.4g} pF each", f"model bench at tt, {signoff}"],
        ["gX", f"{block('gx_us'):.3g} uS", f"Z current per volt of y1 - y2, model bench at tt, {signoff}"],
        ["gm1", f"{block('gm1_us'):.3g} uS", f"damping at z with its output conductances, model bench at tt, {signoff}"],
        ["gm2", f"{block('gm2_us'):.3g} uS", f"o2 current per volt of z, model bench at tt, {signoff}"],
        ["IB1", f"{figures['ib1_ua']:.3g} uA", bench],
        ["IB2", f"{figures['ib2_ua']:.3g} uA", bench],
        ["IBD (DVCC input stage)", f"{figures['ibd_ua']:.3g} uA", bench],
        ["IBUF (buffer)", f"{figures['ibuf_ua']:.3g} uA", bench],
        ["vref", f"{figures['vref_v']:.4g} V", bench],
        ["vref2", f"{figures['vref2_v']:.4g} V", bench],
        ["IDD", f"{idd:.4g} uA", f"idd row at tt, {signoff}"],
    ]
    note = (
        f"The op bench is ``{point['command']}`` on commit {plots['commit']} (``make datasheet-plots``). It ran the"
        f" DVCCCTA core as ``{point['core_netlist']}`` with the bias block, buffer and capacitors as schematic,"
        f" and reads each bias current at the cascode that delivers it. Run {run.name} is described under"
        " Specification."
    )
    return list_table(["Quantity", "Value", "Source"], rows, [22, 14, 64]) + "\n\n" + note


def last_commit(path):
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{path}: not committed")
    return result.stdout.strip()


def plots_section(plots):
    blocks = []
    for name, title in PLOTS:
        if not (ROOT / "doc" / name).is_file() or name not in plots["plots"]:
            raise DatasheetError(f"doc/{name} or its record in {RUNS.name} is missing; run make datasheet-plots")
        entry = plots["plots"][name]
        commands = " and ".join(f"``{command}``" for command in entry["commands"])
        blocks.append(
            f".. figure:: {name}\n\n   {title.format(code=plots['held_code'])}, on the core as ``{entry['core_netlist']}``,"
            f" from {commands} on commit {plots['commit']} (``make datasheet-plots``)."
        )
    for name, title, target, command in REUSED:
        if not (ROOT / "doc" / name).is_file():
            raise DatasheetError(f"doc/{name} is missing")
        blocks.append(
            f".. figure:: {name}\n\n   {title}, from ``{target}``, which runs ``{command}``;"
            f" the picture was committed with {last_commit(ROOT / 'doc' / name)}."
        )
    return "\n\n".join(blocks)


def population_section(folder, recorded):
    if not recorded:
        return "Population trim\n---------------\n\nThe population run is not recorded yet: ``make population`` writes its table and histograms."
    missing = [name for name in ("population.rst", "population.png") if not (folder / name).is_file()]
    if missing:
        raise DatasheetError(
            f"{', '.join(str(folder / name) for name in missing)} missing: run make population first,"
            " or pass --no-population"
        )
    return ".. include:: population.rst"


def build(template, fields):
    text = template
    for key, value in fields.items():
        marker = "{{" + key + "}}"
        if marker not in text:
            raise DatasheetError(f"the template has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"the template still holds {', '.join(left)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tolquad.docs.datasheet")
    parser.add_argument("--run", required=True, help="the whole run of signoff/tolquad.toml, in words")
    parser.add_argument("--core-run", help="the run of signoff/tolquad_core.toml, if it was another")
    parser.add_argument("--signoff-dir", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=TARGET)
    parser.add_argument("--no-population", action="store_true", help="write that the population run is not recorded")
    options = parser.parse_args(argv)

    try:
        descriptions = (options.run, options.core_run or options.run)
        runs = [load_run(config, options.signoff_dir, text) for config, text in zip(CONFIGS, descriptions)]
        plots = read_runs()
        fields = {
            "operating_point": operating_point(runs[0], plots),
            "specification": specification(runs, pending_reasons()),
            "plots": plots_section(plots),
            "population": population_section(options.out.parent, not options.no_population),
        }
        body = build(TEMPLATE.read_text(), fields)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    origin = f"{options.run}" if options.core_run is None else f"{options.run}; core row from {options.core_run}"
    head = f".. generated by python3 -m tolquad.docs.datasheet from {origin}; do not edit\n\n"
    options.out.write_text(head + body)
    print(f"written {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
