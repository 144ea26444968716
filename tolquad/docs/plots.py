import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import F0_TARGET_HZ
from ..tester.record import RecordError
from ..spice import ROOT

COMMAND = ["signoff", "sim", "signoff/tolquad.toml", "ac", "--corner", "tt", "--samples", "0"]
RUN = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "spec" / "ac" / "tt"
TARGET = ROOT / "doc" / "responses.png"
MODES = [("lp", "low-pass (vin2)"), ("bp", "inverted band-pass (vin3)"), ("hp", "high-pass (vin1, vin3)"), ("notch", "notch (all inputs)")]


def response(mode):
    path = RUN / f"response_{mode}.txt"
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 3:
        raise RecordError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    if subprocess.run(COMMAND, cwd=ROOT, stdout=subprocess.DEVNULL, check=False).returncode != 0:
        print("plots: the ac bench failed", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    try:
        for mode, label in MODES:
            frequency, value = response(mode)
            axes.semilogx(frequency, 20 * np.log10(np.abs(value)), label=label)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    axes.axvline(F0_TARGET_HZ, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e3, 2e6)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout (dB)")
    axes.set_title("Tolquad at vout, extracted core, tt, code 31", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.99, 0.01, " ".join(COMMAND), fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(TARGET)
    print(f"written {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
