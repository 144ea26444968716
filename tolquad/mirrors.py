import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import CODE_MAX, Q_CODE_DEFAULT
from .seeded import nominal_nodesets, refuse_transient_op
from .spice import ROOT, Session, SimulationError
from .tester.record import RecordError, read_wrdata

# the f0 code that the trim bench picks for the nominal part of each process at 27 C and 1.8 V
# (whole run of commit 7f7d426), held here at the corner's own supply and temperature; a change
# that moves the trimmed code must move it here too
TRIMMED_CODE = {"tt": 33, "ss_cold": 48, "ff_hot": 19}

# each z mirror's diode side is closed by a follower: the mirror node that drives the follower's
# gate, and the follower's output, which drives the mirror gates
LOOPS = {"zsink": ("zsink", "ng"), "zdrain": ("zdrain", "zgate")}

SWEEP = "ac dec 40 10 100meg"


class LoopError(ValueError):
    """A loop gain from which no phase margin can be read."""


@dataclass
class Margin:
    phase_deg: float
    crossover_hz: float
    dc_gain_db: float


def _subckt_form(netlist):
    """The subcircuit that holds the z mirrors, its net prefix and the instance path to it: the
    schematic's dvcc, or the extracted dvcccta, which is flat and names the dvcc's nets xdvcc_*."""
    if any(line.lower().split()[:2] == [".subckt", "dvcc"] for line in netlist.splitlines()):
        return "dvcc", "", "xdut.xcore.xdvcc."
    return "dvcccta", "xdvcc_", "xdut.xcore."


def open_loops(netlist):
    """The netlist with each mirror loop opened between the mirror's drains and what its node
    drives: the follower's gate and every capacitance from the node to the follower's output (the
    compensation capacitor and, once drawn, its plates' wiring) move to node_open, behind a 0 V
    probe and a 0 A probe. Returns the netlist and, for each loop, the load node and the two probes
    as ngspice names them."""
    subckt, prefix, path = _subckt_form(netlist)
    lines = netlist.splitlines()
    inside = False
    moved = {loop: 0 for loop in LOOPS}
    out = []
    for line in lines:
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", subckt]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            for loop, (node, _) in LOOPS.items():
                out.append(f"vprobe_{loop} {prefix}{node}_open {prefix}{node} dc 0 ac 0")
                out.append(f"iprobe_{loop} 0 {prefix}{node}_open dc 0 ac 0")
            inside = False
        elif inside and words and words[0][0] in "xXcC":
            for loop, (node, follower) in LOOPS.items():
                node, follower = prefix + node, prefix + follower
                device = words[0][0] in "xX"
                if device and len(words) > 5 and "fet" in words[5] and words[2] == node and follower in (words[1], words[3]):
                    words[2] = f"{node}_open"
                    moved[loop] += 1
                elif len(words) > 3 and sorted(words[1:3]) == sorted([node, follower]) and (not device or "cap_mim" in words[3]):
                    words[words.index(node)] = f"{node}_open"
            line = " ".join(words)
        out.append(line)
    missing = [loop for loop, count in moved.items() if count == 0]
    if missing:
        raise SimulationError(f"no follower found for the {', '.join(missing)} loop in subcircuit {subckt}")
    probes = {
        loop: (f"{path}{prefix}{node}_open", f"v.{path}vprobe_{loop}", f"i.{path}iprobe_{loop}")
        for loop, (node, _) in LOOPS.items()
    }
    return "\n".join(out) + "\n", probes


def tian_gain(load_v, probe_v, load_i, probe_i):
    """Loop gain from the two injections at one break: the node voltage and probe current with 1 V
    in series (load_v, probe_v) and with 1 A into the load side (load_i, probe_i)."""
    load_v, probe_v, load_i, probe_i = (np.asarray(vector, dtype=complex) for vector in (load_v, probe_v, load_i, probe_i))
    return -1.0 / (1.0 - 1.0 / (2.0 * (probe_v * load_i - load_v * probe_i) + load_v + probe_i))


def phase_margin(frequency, gain):
    """Phase margin at the first fall of |gain| through 1, with the phase taken from its value at
    the lowest frequency, where a negative feedback loop reads near 0 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 8 or frequency.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain sweep is too short, uneven or not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rising")
    level_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not level_db[0] > 0.0:
        raise LoopError(f"loop gain at {frequency[0]:.3g} Hz is {level_db[0]:.2f} dB: no loop to judge")
    if abs(phase[0]) > 90.0:
        raise LoopError(f"loop gain at {frequency[0]:.3g} Hz has a phase of {phase[0]:.1f} degrees: not negative feedback")
    for index in range(frequency.size - 1):
        if level_db[index] > 0.0 >= level_db[index + 1]:
            share = level_db[index] / (level_db[index] - level_db[index + 1])
            crossover = float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
            at = float(phase[index] + share * (phase[index + 1] - phase[index]))
            return Margin(180.0 + at, crossover, float(level_db[0]))
    raise LoopError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")


def worst(margins):
    """The least phase margin of {setting: Margin}, with its setting."""
    if not margins:
        raise LoopError("no margin to choose from")
    setting = min(margins, key=lambda key: margins[key].phase_deg)
    return setting, margins[setting]


def deck(code):
    """The filter at one f0 code with every input at the common mode."""
    return (
        f".param code={code}\n"
        f".param qcode={Q_CODE_DEFAULT}\n"
        ".param ap=0\n"
        ".param vcm={vdd/2}\n"
        f".include {ROOT / 'bench' / 'fixture.sp'}\n"
        "xdut vin1 vin2 vin3 vout iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ap vdd 0 tolquad\n"
        "vs1 s1 0 dc {vcm}\n"
        "vs2 s2 0 dc {vcm}\n"
        "vs3 s3 0 dc {vcm}\n"
    )


def injections(probes):
    """Control lines that sweep each loop with its voltage and then its current injection."""
    lines = ["option klu rshunt=1e13 reltol=1e-6 vntol=1e-9 abstol=1e-15", "optran 1 1 1 0 10u 0"]
    lines.append("save " + " ".join(f"v({load}) {vprobe}#branch" for load, vprobe, _ in probes.values()))
    for loop, (load, vprobe, iprobe) in probes.items():
        for kind, probe in (("v", vprobe), ("i", iprobe)):
            lines += [
                f"alter {probe} acmag=1",
                SWEEP,
                f"let load = v({load})",
                f"let probe = {vprobe}#branch",
                f"wrdata {loop}_{kind}.txt real(load) imag(load) real(probe) imag(probe)",
                f"alter {probe} acmag=0",
            ]
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def read_injection(path):
    frequency, (load_re, load_im, probe_re, probe_im) = read_wrdata(path, 4)
    return frequency, load_re + 1j * load_im, probe_re + 1j * probe_im


def loop_margins(session, code, probes):
    """Phase margin of each mirror loop at one f0 code."""
    circuit = deck(code)
    nodesets, _ = nominal_nodesets(session, f"seed_{code}", circuit, flip=False)
    name = f"mirrors_{code}"
    outputs = [f"{loop}_{kind}.txt" for loop in probes for kind in "vi"]
    paths = dict(zip(outputs, session.run(name, circuit + nodesets + injections(probes), outputs)))
    refuse_transient_op(session, name)
    margins = {}
    for loop in probes:
        frequency, load_v, probe_v = read_injection(paths[f"{loop}_v.txt"])
        check, load_i, probe_i = read_injection(paths[f"{loop}_i.txt"])
        if not np.array_equal(frequency, check):
            raise RecordError(f"{loop}: the two injections were swept at different frequencies")
        margins[loop] = phase_margin(frequency, tian_gain(load_v, probe_v, load_i, probe_i))
    return margins


def main():
    arguments = sys.argv[1:]
    trimmed_only = "--trimmed" in arguments
    if [argument for argument in arguments if argument != "--trimmed"]:
        print("usage: python3 -m tolquad.mirrors [--trimmed]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"mirrors: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    if corner not in TRIMMED_CODE:
        print(f"mirrors: no trimmed code is known for corner {corner}", file=sys.stderr)
        return 1
    codes = {"trimmed": TRIMMED_CODE[corner]}
    if not trimmed_only:
        codes.update(low=0, high=CODE_MAX)

    try:
        text, probes = open_loops(Path(netlist).read_text())
        opened = Path(folder) / "opened.spice"
        opened.parent.mkdir(parents=True, exist_ok=True)
        opened.write_text(text)
        session = Session(header, opened, folder)
        margins = {role: loop_margins(session, code, probes) for role, code in codes.items()}
    except (SimulationError, LoopError, RecordError, OSError) as error:
        print(f"mirrors: {error}", file=sys.stderr)
        return 1

    print(f"trimmed_code = {codes['trimmed']}")
    for loop in probes:
        for role, code in codes.items():
            margin = margins[role][loop]
            print(f"{loop}_pm_{role}_deg = {margin.phase_deg:.3f}")
            print(f"mirrors: code {code} {loop} crossover {margin.crossover_hz / 1e6:.3f} MHz, dc gain {margin.dc_gain_db:.1f} dB", file=sys.stderr)
        _, margin = worst({role: margins[role][loop] for role in codes})
        print(f"{loop}_pm_deg = {margin.phase_deg:.3f}")
        print(f"{loop}_crossover_mhz = {margin.crossover_hz / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
