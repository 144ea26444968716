import json
import re
import subprocess
import sys
from pathlib import Path

from .spice import ROOT
from .trim import DESIGN_PHASE

COMMAND = ["signoff", "sim", "signoff/tolquad.toml", "ac", "--corner", "tt", "--samples", "0"]
LOG = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "spec" / "ac" / "tt" / "run.log"
CORE = ROOT / "build" / "signoff" / "tolquad.sim.ac" / "netlists" / "dvcccta.spice"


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
    value = float(found[0])
    DESIGN_PHASE.write_text(
        json.dumps(
            {
                "phase_offset_deg": round(value, 3),
                "source": "typical corner, code 31",
                "netlists": netlists[0].removeprefix("Not a sign-off. ").split("; runs in")[0],
                "core_netlist": core.removeprefix("* "),
                "run": " ".join(COMMAND),
                "generated_by": "python3 -m tolquad.offset (make phase-offset)",
            },
            indent=2,
        )
        + "\n"
    )
    print(f"phase_offset_deg {value:.3f} written to {DESIGN_PHASE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
