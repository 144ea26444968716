import json
import math
import re
import subprocess
import sys

from ..spice import ROOT
from .trim import DESIGN_PHASE

COMMAND = ["signoff", "sim", "signoff/tolquad.toml", "ac", "--corner", "tt", "--samples", "0"]
LOG = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "spec" / "ac" / "tt" / "run.log"
CORE = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "netlists" / "dvcccta.spice"

# f0 held at the trimmed code falls about 4.8% at -20 C and 1.62 V and rises about 2.9% at
# 85 C and 1.98 V, so the trim aims 0.9% above 61.24 kHz to split that drift
TARGET_ABOVE_PCT = 0.9


def target_shift_deg(q, above_pct):
    """Band-pass phase at the tone, against its peak phase, when f0 sits above_pct over the tone."""
    ratio = 1.0 + above_pct / 100.0
    return math.degrees(math.atan(q * (ratio - 1.0 / ratio)))


def main():
    LOG.unlink(missing_ok=True)
    result = subprocess.run(COMMAND, cwd=ROOT, check=False, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        print("offset: the ac bench failed", file=sys.stderr)
        return 1
    # signoff's closing line names which cells ran extracted and which as schematic
    netlists = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if len(netlists) != 1:
        print("offset: signoff sim did not say which netlists ran", file=sys.stderr)
        return 1
    try:
        text = LOG.read_text()
        core = CORE.read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    # the stored offset must come from the drawn core
    if "extracted" not in core:
        print(f"offset: {CORE} is not an extracted netlist ({core})", file=sys.stderr)
        return 1
    found = re.findall(r"^peak_phase_deg = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        print(f"offset: {LOG} holds {len(found)} peak_phase_deg lines, expected one", file=sys.stderr)
        return 1
    quality = re.findall(r"^q = (\S+)$", text, re.MULTILINE)
    if len(quality) != 1:
        print(f"offset: {LOG} holds {len(quality)} q lines, expected one", file=sys.stderr)
        return 1
    peak = float(found[0])
    shift = target_shift_deg(float(quality[0]), TARGET_ABOVE_PCT)
    value = peak + shift
    DESIGN_PHASE.write_text(
        json.dumps(
            {
                "phase_offset_deg": round(value, 3),
                "peak_phase_deg": round(peak, 3),
                "q": round(float(quality[0]), 4),
                "target_above_pct": TARGET_ABOVE_PCT,
                "target_shift_deg": round(shift, 3),
                "source": "typical corner, code 31",
                "netlists": netlists[0].removeprefix("Not a sign-off. ").split("; runs in")[0],
                "core_netlist": core.removeprefix("* "),
                "run": " ".join(COMMAND),
                "generated_by": "python3 -m tolquad.tester.offset (make phase-offset)",
            },
            indent=2,
        )
        + "\n"
    )
    print(f"phase_offset_deg {value:.3f} (peak {peak:.3f}, shift {shift:+.3f}) written to {DESIGN_PHASE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
