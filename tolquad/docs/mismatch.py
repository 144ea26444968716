"""Mismatch budget: each device's threshold sigma times the figures' change per mV of its gate.

Every device gets a 2 mV source in series with its gate on a scratch copy of the netlists under
build/mismatch, and the ac and dc benches are rerun there on the schematic at one corner with
no mismatch. The table goes to doc/mismatch.rst.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STEP_MV = 2.0

# sigma of one device's threshold times sqrt(w l), mV um, from the kit's vth0_slope
SLOPES = {
    "sky130_fd_pr__nfet_01v8": 3.36,
    "sky130_fd_pr__nfet_01v8_lvt": 5.46,
    "sky130_fd_pr__pfet_01v8": 5.86,
    "sky130_fd_pr__pfet_01v8_hvt": 5.50,
    "sky130_fd_pr__pfet_01v8_lvt": 13.89,
}

# the bias block's devices that set q or the vref level; the dac units move ib1 and ib2 together
BIAS_DEVICES = re.compile(r"^x(sum|sumc|ib1|ib1c|ib2_\d+|ib2c|follow[pn]|mirror|mirrorout)$")

BLOCKS = {
    "dvcc": "spice/dvcc.spice",
    "ota": "spice/ota.spice",
    "buffer": "spice/buffer.spice",
    "bias": "spice/bias.spice",
}

FIGURES = (("ac", "q"), ("ac", "f0_khz"), ("dc", "offset_mv"))


def devices(block):
    found = []
    for line in (ROOT / BLOCKS[block]).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or len(fields) < 6:
            continue
        model = fields[5]
        if model not in SLOPES:
            continue
        if block == "bias" and not BIAS_DEVICES.match(fields[0]):
            continue
        sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
        area = float(sizes["w"]) * float(sizes["l"])
        found.append({"block": block, "name": fields[0], "model": model, "area": area,
                      "sigma": SLOPES[model] / math.sqrt(area)})
    return found


def scratch(folder, device, step=STEP_MV):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("signoff", "spice", "bench", "tolquad"):
        shutil.copytree(ROOT / name, folder / name)
    if device is None:
        return
    path = folder / BLOCKS[device["block"]]
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] == device["name"]:
            gate = fields[2]
            fields[2] = f"{gate}_shifted_{device['name']}"
            lines[index] = " ".join(fields)
            lines.insert(index + 1, f"vshift_{device['name']} {fields[2]} {gate} dc {step * 1e-3}")
            break
    else:
        raise SystemExit(f"{device['name']} not found in {path}")
    path.write_text("\n".join(lines) + "\n")


def run(folder, bench, corner):
    result = subprocess.run(
        ["signoff", "sim", "signoff/tolquad.toml", bench, "--corner", corner, "--schematic", "--samples", "0"],
        cwd=folder, capture_output=True, text=True)
    prefix = f"{bench} {corner}: "
    for line in result.stdout.splitlines():
        if line.startswith(prefix):
            figures = {key: float(value) for key, value in
                       (item.split("=", 1) for item in line[len(prefix):].split(", ") if "=" in item)
                       if re.fullmatch(r"[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?", value)}
            if figures:
                return figures
    raise RuntimeError(f"{bench} in {folder} printed no figures:\n{result.stdout}\n{result.stderr}")


def measure(folder, device, corner, step=STEP_MV):
    scratch(folder, device, step)
    figures = {}
    for bench in ("ac", "dc"):
        figures.update({f"{bench}.{key}": value for key, value in run(folder, bench, corner).items()})
    shutil.rmtree(folder)
    return figures


def measure_either_way(folder, device, corner, base):
    """Figures as if from the +2 mV step; where its operating point fails, from the -2 mV step,
    mirrored about the nominal figures, and the device is marked. Where both fail, None."""
    try:
        return measure(folder, device, corner), False
    except RuntimeError:
        pass
    try:
        figures = measure(folder, device, corner, -STEP_MV)
    except RuntimeError as error:
        print(f"mismatch: {device['block']} {device['name']} not measured: {str(error).splitlines()[1]}", file=sys.stderr)
        return None, False
    return {key: 2 * base[key] - value for key, value in figures.items() if key in base}, True


def table(rows, base, corner, source):
    def change(row, key):
        return (row["figures"][key] - base[key]) / STEP_MV

    lines = [
        "Mismatch budget",
        "===============",
        "",
        "Each device's threshold sigma is the kit's slope over the square root of its gate area. The",
        "figures' change per mV comes from a 2 mV source in series with that gate, with the ac and dc",
        "benches rerun on the schematic at " + corner + " with no mismatch. A share is that change times the",
        "sigma, and the totals add the shares in quadrature. MIM capacitor mismatch is not in this table.",
        "A device marked * took a -2 mV step instead, because the ac bench found no operating point with",
        "the +2 mV step.",
        "",
        f"Generated by python3 -m tolquad.docs.mismatch ({source}). Nominal q {base['ac.q']:.4f}, f0 {base['ac.f0_khz']:.3f} kHz,"
        f" offset {base['dc.offset_mv']:.3f} mV.",
        "",
    ]
    header = ("Block", "Device", "Model", "Area um2", "Sigma mV", "Q %/mV", "Q sigma %",
              "f0 sigma %", "Offset mV/mV", "Offset sigma mV")
    body = []
    totals = {"q": 0.0, "f0": 0.0, "offset": 0.0}
    unmeasured = [row for row in rows if row["figures"] is None]
    if unmeasured:
        names = ", ".join(f"{row['block']} {row['name']}" for row in unmeasured)
        lines[-1:-1] = [f"Not measured, and left out of the totals, since the ac bench found no operating point "
                        f"with either step: {names}.", ""]
    for row in rows:
        if row["figures"] is None:
            continue
        dq = 100 * change(row, "ac.q") / base["ac.q"]
        df = 100 * change(row, "ac.f0_khz") / base["ac.f0_khz"]
        doff = change(row, "dc.offset_mv")
        shares = {"q": dq * row["sigma"], "f0": df * row["sigma"], "offset": doff * row["sigma"]}
        for key, value in shares.items():
            totals[key] += value ** 2
        body.append((row["block"], row["name"] + ("*" if row["mirrored"] else ""), row["model"].replace("sky130_fd_pr__", ""),
                     f"{row['area']:.1f}", f"{row['sigma']:.3f}", f"{dq:+.3f}", f"{abs(shares['q']):.3f}",
                     f"{abs(shares['f0']):.3f}", f"{doff:+.3f}", f"{abs(shares['offset']):.3f}"))
    body.append(("all", "", "", "", "", "", f"{math.sqrt(totals['q']):.3f}", f"{math.sqrt(totals['f0']):.3f}",
                 "", f"{math.sqrt(totals['offset']):.3f}"))
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append(" ".join(item.ljust(width) for item, width in zip(header, widths)))
    lines.append(rule)
    for entry in body[:-1]:
        lines.append(" ".join(item.ljust(width) for item, width in zip(entry, widths)))
    lines.append(rule)
    lines.append(" ".join(item.ljust(width) for item, width in zip(body[-1], widths)))
    lines.append(rule)
    return "\n".join(lines) + "\n"


def printed(command, folder, prefix):
    """Figures of every line that starts with prefix and a corner, keyed by that corner."""
    result = subprocess.run(command + ["--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        if not line.startswith(prefix + " ") or ": " not in line:
            continue
        head, body = line.split(": ", 1)
        corner = head.split()[1]
        found[corner] = {key: float(value) for key, value in (item.split("=") for item in body.split(", "))
                         if re.fullmatch(r"[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?", value)}
    if result.returncode != 0 or not found:
        raise RuntimeError(f"{' '.join(command)} failed or printed no figures:\n{result.stdout}\n{result.stderr}")
    return found


def systematic(corners, work):
    """The offset with no mismatch at each corner: the whole filter's, split where its nodes allow."""
    listing = ",".join(corners)
    filter_run = printed(["signoff", "sim", "signoff/tolquad.toml", "dc", "--corner", listing, "--samples", "0",
                          "-j", "2"], work / "systematic" / "filter", "dc")
    blocks = {}
    for bench in ("dvcc_block", "ota_block", "buffer_block"):
        blocks[bench] = printed(["signoff", "sim", "bench/blocks/crossings.toml", bench, "--corner", listing,
                                 "-j", "2"], work / "systematic" / bench, bench)
    header = ("Corner", "LP offset", "Buffer", "Core", "OTA o2 input", "DVCC block", "OTA block o1-o2",
              "Buffer block")
    body = []
    for corner in corners:
        whole = filter_run[corner]
        for key in ("offset_mv", "buffer_mv", "o2_input_mv"):
            if key not in whole:
                raise RuntimeError(f"dc at {corner} printed no {key}")
        body.append((corner, f"{whole['offset_mv']:+.3f}", f"{whole['buffer_mv']:+.3f}",
                     f"{whole['offset_mv'] - whole['buffer_mv']:+.3f}", f"{whole['o2_input_mv']:+.3f}",
                     f"{blocks['dvcc_block'][corner]['z_offset_mv']:+.3f}",
                     f"{blocks['ota_block'][corner]['offset_o1_o2_mv']:+.3f}",
                     f"{blocks['buffer_block'][corner]['offset_mv']:+.3f}"))
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [
        "",
        "Systematic offset",
        "-----------------",
        "",
        "With no mismatch, the dc bench gives the LP offset (vout less vin2) of the whole filter with the core"
        " as it is signed off, and splits it at the buffer (vout less lp) and at the OTA's o2 input (z less"
        " vref2). Core is the rest, lp less vin2, which the DVCC and the OTA's o1 output share. The block"
        " benches give each block's own offset on the schematic under its bench's bias, for comparison."
        " Every figure is in mV.",
        "",
        rule,
        " ".join(item.ljust(width) for item, width in zip(header, widths)),
        rule,
    ]
    lines += [" ".join(item.ljust(width) for item, width in zip(entry, widths)) for entry in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--blocks", default="dvcc,ota,buffer,bias")
    parser.add_argument("--out", default="doc/mismatch.rst")
    parser.add_argument("--source", default="schematic")
    parser.add_argument("--systematic", default="tt,ss_cold,ff_hot",
                        help="corners of the systematic table, or none")
    arguments = parser.parse_args()

    work = ROOT / "build" / "mismatch"
    chosen = [device for block in arguments.blocks.split(",") for device in devices(block)]
    base = measure(work / "nominal", None, arguments.corner)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda device: measure_either_way(work / device["block"] / device["name"], device,
                                                                  arguments.corner, base), chosen))
    rows = [dict(device, figures=figures, mirrored=mirrored) for device, (figures, mirrored) in zip(chosen, results)]
    text = table(rows, base, arguments.corner, arguments.source)
    if arguments.systematic != "none":
        text += systematic(arguments.systematic.split(","), work)
    (ROOT / arguments.out).write_text(text)
    print((ROOT / arguments.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
