import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    """ngspice did not run, or did not write what the deck asked for."""


def run_ngspice(deck, log):
    """Run one deck in its own folder, one thread; any error line in its output fails it."""
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=deck.parent,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
        check=False,
    )
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck}: {line.strip()}")


class Session:
    """Writes decks around the corner's header and netlist and runs ngspice in one folder."""

    def __init__(self, header, netlist, folder, init=()):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init))
        self.count = 0

    def run(self, name, body, outputs):
        """Run one deck; every file in `outputs` must then exist."""
        self.count += 1
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck.write_text(
            f"{name}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {ROOT / 'spice' / 'tolquad.spice'}\n"
            f"{body}\n.end\n"
        )
        run_ngspice(deck, log)
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise SimulationError(f"{deck}: ngspice wrote no {', '.join(missing)}, see {log}")
        return [self.folder / output for output in outputs]
