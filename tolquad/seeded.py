import os
import re
import sys
from pathlib import Path

from . import CODE_DEFAULT, Q_CODE_DEFAULT
from .spice import ROOT, Session, SimulationError

# the nominal setting, whose operating point seeds every other one
NOMINAL = f".param code={CODE_DEFAULT}\n.param qcode={Q_CODE_DEFAULT}\n.param ap=0\n"

# the transient fallback's short ramp leaves the na-level nodes unsettled, so a step of 0
# deselects it and a failed operating point stops the run
NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0\n"

# a seeded Newton run stops within reltol of its start, which biased f0 by up to 0.35% at the
# far codes, so every small-signal sweep solves its operating point this tightly
TIGHT = "option klu rshunt=1e13 reltol=1e-6 vntol=1e-9 abstol=1e-15\n"


# the pins, each flipped to its other level for the second solution
PINS = [f"trim{bit}" for bit in range(6)] + [f"qtrim{bit}" for bit in range(4)] + ["ap"]

# nodes that move further than this when every pin flips follow the code (logic levels and the
# switched cells, which move by most of the supply); the rest move by a few mV at most
SEED_MOVE_V = 0.1


# the supply of the fallback solution for a part whose own supply fails a cold start
NOMINAL_SUPPLY_V = 1.8


def solve_nominal(name, solver="klu"):
    return f".control\noption {solver} rshunt=1e13\n" + NO_TRANSIENT_OP + f"op\nwrnodev {name}.ic\n.endc\n"


# a later .param wins, and unlike alterparam with reset it leaves the mismatch draw of the
# sample as it is, since reset draws every mismatch parameter again
AT_NOMINAL_SUPPLY = f".param vdd={NOMINAL_SUPPLY_V}\n"


def flip_lines(nominal, pins=PINS):
    """`pins` at their other level, at the supply of `nominal`."""
    return "".join(f"alter v{pin} dc = {nominal['vdd'] - nominal[pin]:.9g}\n" for pin in pins)


def solve_flipped(name, nominal, pins=PINS):
    return ".control\noption klu rshunt=1e13\n" + NO_TRANSIENT_OP + flip_lines(nominal, pins) + f"op\nwrnodev {name}.ic\n.endc\n"


# The slowest setting starts from a supply ramp within 282 us even with its inputs held at their
# common mode (the start-up table), so a transient of 500 us from every node at zero, with the
# supply up from the start, ends near the part's operating point, which Newton's method then finds
# from there. The ac bench's tt sample 22 had settled by 400 us.
STARTUP_US = 500


def started(session, name, circuit, flips=""):
    """Node voltages of a part that no Newton start solves, found from the end of a start-up
    transient at the setting of `circuit` with `flips` applied."""
    control = ".control\noption klu rshunt=1e13\n" + flips
    (path,) = session.run(
        f"{name}_start", circuit + control + f"tran 1u {STARTUP_US}u 0 0.5u uic\nwrnodev {name}_start.ic\n.endc\n",
        [f"{name}_start.ic"],
    )
    end = {node: volts for node, volts in read_nodes(path).items() if node not in PINS}
    return solved(session, name, circuit + nodeset_lines(end) + control + NO_TRANSIENT_OP + f"op\nwrnodev {name}.ic\n.endc\n")


# cells that the sign-off netlist and the session already give
GIVEN = {"spice/dvcccta.spice", "spice/tolquad.spice"}

NODE_LINE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def read_nodes(path):
    """Node voltages written by wrnodev."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(".ic"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        nodes[match.group(1)] = float(match.group(2))
    if "vdd" not in nodes:
        raise SimulationError(f"{path}: no vdd among {len(nodes)} nodes")
    return nodes


def seeds(nominal, flipped):
    """Nodes worth seeding: those that hold their voltage when every pin flips."""
    if nominal.keys() != flipped.keys():
        raise SimulationError("the nominal and flipped solutions name different nodes")
    return {name: volts for name, volts in nominal.items() if abs(flipped[name] - volts) < SEED_MOVE_V}


def split_deck(path):
    """A plain bench deck as its circuit and its control section, with the includes that the
    session gives dropped and the rest made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    circuit, control = [], []
    target = circuit
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".control":
            target = control
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include" and target is circuit:
            if words[1] in GIVEN:
                continue
            line = f".include {ROOT / words[1]}"
        target.append(line)
    if not control:
        raise SimulationError(f"{path}: no control section")
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


def nodeset_lines(seeded):
    return "".join(f".nodeset v({name})={volts:.9g}\n" for name, volts in seeded.items())


def solved(session, name, deck):
    """Node voltages of one operating point, never one that fell back on a transient."""
    (path,) = session.run(name, deck, [f"{name}.ic"])
    refuse_transient_op(session, name)
    return read_nodes(path)


def nominal_nodesets(session, name, circuit, flip=True):
    """.nodeset lines from the operating point of `circuit`, which must set the nominal codes; with
    flip false every node is seeded, for a deck that never leaves the setting of `circuit`."""
    # ngspice lowercases the file names that wrnodev writes
    if name != name.lower():
        raise SimulationError(f"{name}: a seed run's name must be lower case")

    # a cold start with klu solves most parts; the loop bench at ff_hot solved only with the sparse
    # solver, a part that fails both starts from its own 1.8 v solution, and one that fails that
    # too from the end of a start-up transient
    supply = None
    try:
        nominal = solved(session, name, circuit + solve_nominal(name))
    except SimulationError:
        try:
            nominal = solved(session, f"{name}_sparse", circuit + solve_nominal(f"{name}_sparse", "sparse"))
        except SimulationError:
            try:
                supply = solved(session, f"{name}_supply", circuit + AT_NOMINAL_SUPPLY + solve_nominal(f"{name}_supply"))
                nominal = solved(session, f"{name}_from_supply",
                                 circuit + nodeset_lines(supply) + solve_nominal(f"{name}_from_supply"))
            except SimulationError:
                supply = None
                nominal = started(session, f"{name}_started", circuit)
    missing = [pin for pin in PINS if pin not in nominal]
    if missing:
        raise SimulationError(f"{name}: no pin {', '.join(missing)} in the solution")
    if not flip:
        return nodeset_lines(nominal), len(nominal)

    held = held_nodes(session, f"{name}_flipped", circuit, nominal, supply)
    seeded = {node: nominal[node] for node in nominal if node in held}
    return nodeset_lines(seeded), len(seeded)


def held_nodes(session, name, circuit, nominal, supply):
    """Nodes that hold their voltage when every pin flips. The flipped solution starts from the
    nominal one; where that fails it is found at 1.8 v from the 1.8 v solution, then by flipping
    the pins one at a time, and last from the end of a start-up transient with every pin flipped."""
    start = nodeset_lines({node: volts for node, volts in nominal.items() if node not in PINS})
    try:
        return seeds(nominal, solved(session, name, circuit + start + solve_flipped(name, nominal)))
    except SimulationError:
        pass

    # the trim bench's flip at ff, -20 c and 1.62 v solves this way
    try:
        if supply is None:
            supply = solved(session, f"{name}_supply", circuit + AT_NOMINAL_SUPPLY + solve_nominal(f"{name}_supply"))
        at_supply = nodeset_lines({node: volts for node, volts in supply.items() if node not in PINS})
        flipped = solved(session, f"{name}_at_supply",
                         circuit + AT_NOMINAL_SUPPLY + at_supply + solve_flipped(f"{name}_at_supply", supply))
        return seeds(supply, flipped)
    except SimulationError:
        pass

    try:
        previous = nominal
        for count in range(1, len(PINS) + 1):
            step = f"{name}_{count}"
            start = nodeset_lines({node: volts for node, volts in previous.items() if node not in PINS})
            previous = solved(session, step, circuit + start + solve_flipped(step, nominal, PINS[:count]))
        return seeds(nominal, previous)
    except SimulationError:
        pass

    # tt sample 22 of the ac bench solved with every pin flipped but ap, and only this way with ap
    return seeds(nominal, started(session, f"{name}_started", circuit, flip_lines(nominal)))


def refuse_transient_op(session, name):
    """A run whose operating point fell back on a transient one gives no figure."""
    log = (session.folder / f"{name}.log").read_text()
    if "Transient op started" in log:
        raise SimulationError(f"{name}: an operating point fell back on a transient one")
    return log


def run(deck, session, flip=True):
    """Solve the nominal setting, then run the deck with every operating point seeded from it; a
    deck that runs at one setting only (flip false) is seeded by the whole solution of its own."""
    circuit, control = split_deck(deck)
    nodesets, count = nominal_nodesets(session, "nominal", circuit + (NOMINAL if flip else ""), flip)
    name = Path(deck).stem
    session.run(name, circuit + nodesets + control, [])
    return refuse_transient_op(session, name), count


def main():
    # a deck that runs at one setting (the loop and all-pass benches) needs no flipped solution,
    # and the flipped solves of both failed on some parts with the ib1 temperature term
    arguments = sys.argv[1:]
    flip = "--one-setting" not in arguments
    arguments = [argument for argument in arguments if argument != "--one-setting"]
    if len(arguments) != 1:
        print("usage: python3 -m tolquad.seeded [--one-setting] DECK", file=sys.stderr)
        return 2
    try:
        session = Session(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"seeded: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    try:
        log, count = run(ROOT / arguments[0], session, flip)
    except (SimulationError, OSError) as error:
        print(f"seeded: {error}", file=sys.stderr)
        return 1
    print(f"seeded: {count} nodes seeded from the nominal operating point", file=sys.stderr)
    print(log, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
