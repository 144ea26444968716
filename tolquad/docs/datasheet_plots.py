"""Datasheet plots, each from its own simulation of the extracted core at tt."""

import json
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import CODE_MAX, F0_TARGET_HZ
from ..tester.record import RecordError, read_ac, read_wrdata
from ..tester.response import band_pass_centre
from ..spice import ROOT

SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
RUNS = DOC / "datasheet_runs.json"
TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
OPERATING_POINT = ("ib1_ua", "ib2_ua", "ibd_ua", "ibuf_ua", "vref_v", "vref2_v", "idd_ua")
SOURCES = ["bench", "spice", "layout", "signoff", "tolquad"]

SWEEP = ["signoff", "sim", "signoff/tolquad.toml", "sweep", "--corner", "tt", "--samples", "0", "-j", "1"]
TRIM = ["signoff", "sim", "signoff/tolquad.toml", "trim", "--corner", "tt", "--samples", "0",
        "--at", "temp=27", "--at", "vdd=1.8", "-j", "1"]
NOISE = ["signoff", "sim", "bench/plots.toml", "noise_density", "--corner", "tt", "--samples", "0", "-j", "1"]
OP = ["signoff", "sim", "bench/plots.toml", "op", "--corner", "tt", "--samples", "0", "-j", "1"]


def held_command(code):
    return ["signoff", "sim", "bench/plots.toml", "held", "--corner", "tt", "--samples", "0",
            "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPS),
            "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES),
            "--at", f"code={code}", "-j", "2"]


class PlotError(RuntimeError):
    pass


def simulate(command):
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise PlotError(f"{' '.join(command[2:4])} failed with exit code {result.returncode}")
    return result.stdout


def core_netlist(run):
    path = SIGNOFF / run / "netlists" / "dvcccta.spice"
    try:
        line = path.read_text().splitlines()[0].removeprefix("* ")
    except (OSError, IndexError) as error:
        raise PlotError(f"{path}: {error}") from error
    # every datasheet plot is of the drawn core
    if "extracted" not in line:
        raise PlotError(f"{path} is not an extracted netlist ({line})")
    return line


def figures(path, names):
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{path} holds {len(found)} lines of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise PlotError(f"{path}: cannot read {name} = {found[0]}") from error
        if not np.isfinite(values[name]):
            raise PlotError(f"{path}: {name} is not finite")
    return values


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True, text=True, check=True)
    label = head.stdout.strip()
    return label + " with uncommitted changes" if changes.stdout.strip() else label


def stamp(figure, commands, label):
    text = "\n".join(" ".join(command) for command in commands) + f"\ncommit {label}"
    figure.text(0.99, 0.01, text, fontsize=5.5, ha="right", va="bottom", color="grey")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"written {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def trim_plot(label):
    simulate(SWEEP)
    core = core_netlist("tolquad.sim.sweep")
    path = SIGNOFF / "tolquad.sim.sweep" / "spec" / "sweep" / "tt" / "f0_codes.txt"
    try:
        codes, (f0,) = read_wrdata(path, 1)
    except RecordError as error:
        raise PlotError(str(error)) from error
    if not np.array_equal(codes, np.arange(CODE_MAX + 1)) or np.any(f0 <= 0):
        raise PlotError(f"{path}: expected a positive f0 at each code from 0 to {CODE_MAX}")
    step = 100.0 * (f0[1:] / f0[:-1] - 1.0)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), height_ratios=(2, 1))
    top.plot(codes, f0 / 1e3, marker=".", markersize=3, linewidth=0.8)
    top.axhline(F0_TARGET_HZ / 1e3, color="grey", linewidth=0.8, linestyle=":")
    top.plot([0, 6], [46, 46], color="tab:red", linewidth=1.0)
    top.plot([57, 63], [77, 77], color="tab:red", linewidth=1.0)
    top.text(7, 46, "at most 46 kHz at code 0", fontsize=7, va="center", color="tab:red")
    top.text(56, 77, "at least 77 kHz at code 63", fontsize=7, va="center", ha="right", color="tab:red")
    top.set_ylabel("f0 (kHz)")
    top.set_title("f0 against trim code, extracted core, tt, 27 C, 1.8 V", fontsize=10)
    bottom.plot(codes[1:], step, marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(1.1, color="tab:red", linewidth=1.0)
    bottom.set_ylim(0, 1.3)
    bottom.set_ylabel("step (%)")
    bottom.set_xlabel("trim code")
    bottom.set_xlim(-1, CODE_MAX + 1)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    stamp(figure, [SWEEP], label)
    save(figure, "trim_f0.png")
    return {"commands": [" ".join(SWEEP)], "core_netlist": core}


def trimmed_code():
    simulate(TRIM)
    core_netlist("tolquad.sim.trim")
    log = SIGNOFF / "tolquad.sim.trim" / "spec" / "trim" / "tt_temp_27.0_vdd_1.8" / "command.log"
    code = figures(log, ["code"])["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise PlotError(f"{log}: code {code} is not a trim code")
    return int(code)


def held_plot(code, label):
    command = held_command(code)
    simulate(command)
    core = core_netlist("plots.sim.held")
    folder = SIGNOFF / "plots.sim.held" / "spec" / "held"
    error = {}
    for run in folder.iterdir():
        settings = dict(re.findall(r"_(code|temp|vdd)_(-?[\d.]+)", run.name))
        if not run.name.startswith("tt_") or len(settings) != 3:
            raise PlotError(f"{run}: unexpected run folder")
        temp, vdd, ran = (float(settings[key]) for key in ("temp", "vdd", "code"))
        if figures(run / "run.log", ["code"])["code"] != code or ran != code:
            raise PlotError(f"{run}: the trim pins do not carry code {code}")
        try:
            centre, _ = band_pass_centre(*read_ac(run / "response_bp.txt"))
        except RecordError as failure:
            raise PlotError(str(failure)) from failure
        error[temp, vdd] = 100.0 * (centre / F0_TARGET_HZ - 1.0)
    missing = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES if (temp, vdd) not in error]
    if missing:
        raise PlotError(f"{folder}: no run at " + ", ".join(f"{temp:g} C {vdd:g} V" for temp, vdd in missing))

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for vdd in SUPPLIES:
        axes.plot(TEMPS, [error[temp, vdd] for temp in TEMPS], marker="o", markersize=3, label=f"{vdd:g} V")
    for limit, style in ((5.0, "-"), (3.0, ":")):
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="tab:red", linewidth=0.8, linestyle=style)
    axes.text(-22, 5.15, "f0_held", fontsize=7, color="tab:red")
    axes.text(-22, 3.15, "f0_held_stretch", fontsize=7, color="tab:red")
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_ylim(-6, 6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 from 61.24 kHz (%)")
    axes.set_title(f"held f0 at code {code}, trimmed at 27 C and 1.8 V, extracted core, tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    stamp(figure, [TRIM, command], label)
    save(figure, "held_f0.png")
    return {"commands": [" ".join(TRIM), " ".join(command)], "core_netlist": core}


def noise_plot(label):
    simulate(NOISE)
    core = core_netlist("plots.sim.noise_density")
    path = SIGNOFF / "plots.sim.noise_density" / "spec" / "noise_density" / "tt" / "noise_lp.txt"
    try:
        frequency, (density,) = read_wrdata(path, 1)
    except RecordError as error:
        raise PlotError(str(error)) from error
    if frequency[0] > 100.0 * 1.001 or frequency[-1] < 1e6 * 0.999 or np.any(density <= 0):
        raise PlotError(f"{path}: expected a positive density from 100 Hz to 1 MHz")
    band = (frequency >= 1e3 * 0.999) & (frequency <= 200e3 * 1.001)
    power = density[band] ** 2
    total = np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[band])))

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(frequency, density * 1e9, linewidth=1.0)
    axes.axvspan(1e3, 200e3, color="tab:blue", alpha=0.08)
    axes.text(1.2e3, density.min() * 1e9 * 1.2, f"1 to 200 kHz (noise row): {total * 1e6:.1f} uV rms", fontsize=8)
    axes.set_xlim(100, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout noise (nV/sqrt(Hz))")
    axes.set_title("low-pass output noise density, extracted core, tt, code 31", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(figure, [NOISE], label)
    save(figure, "noise_density.png")
    return {"commands": [" ".join(NOISE)], "core_netlist": core, "lp_uvrms_1k_200k": round(float(total) * 1e6, 3)}


def operating_point():
    simulate(OP)
    core = core_netlist("plots.sim.op")
    values = figures(SIGNOFF / "plots.sim.op" / "spec" / "op" / "tt" / "run.log", OPERATING_POINT)
    return {"command": " ".join(OP), "core_netlist": core, "figures": values}


def main():
    label = commit()
    try:
        runs = {"trim_f0.png": trim_plot(label)}
        code = trimmed_code()
        runs["held_f0.png"] = held_plot(code, label)
        runs["noise_density.png"] = noise_plot(label)
        point = operating_point()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    record = {
        "generated_by": "python3 -m tolquad.docs.datasheet_plots (make datasheet-plots)",
        "commit": label,
        "held_code": code,
        "plots": runs,
        "operating_point": point,
    }
    RUNS.write_text(json.dumps(record, indent=2) + "\n")
    print(f"written {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
