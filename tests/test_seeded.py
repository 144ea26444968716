from pathlib import Path
from types import SimpleNamespace

import pytest

from tolquad.seeded import (
    nodeset_lines,
    nominal_nodesets,
    solve_flipped,
    read_nodes,
    refuse_transient_op,
    seeds,
    split_deck,
)
from tolquad.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "seeded"


def test_nodes_read():
    nodes = read_nodes(CASES / "nodes.ic")
    assert nodes["vdd"] == 1.8
    assert nodes["xdut.out"] == pytest.approx(0.90183)
    assert len(nodes) == 6


@pytest.mark.parametrize("name", ["garbled.ic", "no_vdd.ic"])
def test_bad_nodes_refused(name):
    with pytest.raises(SimulationError):
        read_nodes(CASES / name)


def test_seeds_leave_out_what_moves_with_the_pins():
    seeded = seeds(read_nodes(CASES / "nodes.ic"), read_nodes(CASES / "flipped.ic"))
    assert seeded == {"vdd": 1.8, "xdut.xbias.bus": pytest.approx(0.5462271), "xdut.out": pytest.approx(0.90183)}
    assert nodeset_lines(seeded).splitlines()[1:] == [".nodeset v(xdut.xbias.bus)=0.5462271", ".nodeset v(xdut.out)=0.90183"]


def test_solutions_of_different_nodes_refused():
    with pytest.raises(SimulationError):
        seeds(read_nodes(CASES / "nodes.ic"), read_nodes(CASES / "flipped_short.ic"))


def test_every_pin_flipped():
    nominal = read_nodes(CASES / "nodes.ic")
    pins = [f"trim{bit}" for bit in range(6)] + [f"qtrim{bit}" for bit in range(4)] + ["ap"]
    nominal.update({pin: 1.8 for pin in pins if pin not in nominal})
    nominal["ap"] = 0.0
    control = solve_flipped("nominal_flipped", nominal)
    assert "alter vtrim0 dc = 0\n" in control
    assert "alter vap dc = 1.8\n" in control
    for pin in pins:
        assert f"alter v{pin} dc = " in control
    assert control.index("alter vap") < control.index("op\n") < control.index("wrnodev nominal_flipped.ic")


def test_seed_run_without_pins_refused(tmp_path):
    (tmp_path / "nominal.ic").write_text((CASES / "nodes.ic").read_text())
    (tmp_path / "nominal.log").write_text("Doing analysis at TEMP = 27\n")
    session = SimpleNamespace(folder=tmp_path, run=lambda name, deck, outputs: [tmp_path / outputs[0]])
    with pytest.raises(SimulationError):
        nominal_nodesets(session, "nominal", "")


def test_transient_operating_point_refused(tmp_path):
    (tmp_path / "sweep.log").write_text("Warning: Newton failed\nTransient op started\n")
    with pytest.raises(SimulationError):
        refuse_transient_op(SimpleNamespace(folder=tmp_path), "sweep")


def test_plain_log_passes(tmp_path):
    (tmp_path / "sweep.log").write_text("Doing analysis at TEMP = 27\n")
    assert "TEMP" in refuse_transient_op(SimpleNamespace(folder=tmp_path), "sweep")


def test_upper_case_seed_name_refused():
    # ngspice would write the files under a lower-case name that the reader never finds
    with pytest.raises(SimulationError):
        nominal_nodesets(None, "nominal_27C_1.8V", "")


def test_deck_split(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "title\n.include spice/tolquad.spice\n.include bench/fixture.sp\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    )
    circuit, control = split_deck(deck)
    assert "spice/tolquad.spice" not in circuit
    assert circuit.splitlines()[0].endswith("bench/fixture.sp")
    assert "r1 a 0 1k" in circuit
    assert control == ".control\nop\n.endc\n"


def test_deck_without_control_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        split_deck(deck)


def solution(vdd, ap=0.0, node=0.5):
    pins = "".join(f".ic v(trim{bit}) = {vdd}\n" for bit in range(6))
    pins += "".join(f".ic v(qtrim{bit}) = 0\n" for bit in range(4))
    return f".ic v(vdd) = {vdd}\n{pins}.ic v(ap) = {ap}\n.ic v(xdut.bus) = {node}\n.ic v(xdut.logic) = {ap}\n"


class FailingSession:
    """Answers each run with a written solution, except the runs named in `fails`."""

    def __init__(self, folder, fails, answers):
        self.folder, self.fails, self.answers, self.decks = folder, fails, answers, {}

    def run(self, name, deck, outputs):
        self.decks[name] = deck
        (self.folder / f"{name}.log").write_text("Doing analysis at TEMP = 27\n")
        if name in self.fails:
            raise SimulationError(f"{name}: ngspice exited 1")
        (self.folder / outputs[0]).write_text(self.answers(name))
        return [self.folder / outputs[0]]


def test_fallback_order_sparse_then_own_supply(tmp_path):
    def answers(name):
        if name.endswith("supply"):
            return solution(1.8)
        return solution(1.98, ap=1.98 if "flipped" in name else 0.0)

    session = FailingSession(tmp_path, {"nominal", "nominal_sparse"}, answers)
    lines, count = nominal_nodesets(session, "nominal", "")
    assert "option sparse" in session.decks["nominal_sparse"]
    supply_deck = session.decks["nominal_supply"]
    assert ".param vdd=1.8" in supply_deck and "reset" not in supply_deck and "alterparam" not in supply_deck
    assert ".nodeset v(xdut.bus)=0.5" in session.decks["nominal_from_supply"]
    # the logic node follows ap, so it is no seed
    assert "xdut.bus" in lines and "xdut.logic" not in lines


def test_flip_falls_back_to_one_pin_at_a_time(tmp_path):
    def answers(name):
        return solution(1.8, ap=1.8 if name == "nominal_flipped_11" else 0.0)

    session = FailingSession(tmp_path, {"nominal_flipped", "nominal_flipped_at_supply"}, answers)
    lines, _ = nominal_nodesets(session, "nominal", "")
    assert [name for name in session.decks if name.startswith("nominal_flipped_") and name[-1].isdigit()] == [
        f"nominal_flipped_{count}" for count in range(1, 12)]
    assert "xdut.logic" not in lines


def test_start_up_transient_when_no_newton_start_solves(tmp_path):
    def answers(name):
        return solution(1.98, node=0.6 if name == "nominal_started_start" else 0.5)

    session = FailingSession(tmp_path, {"nominal", "nominal_sparse", "nominal_supply"}, answers)
    nominal_nodesets(session, "nominal", "")
    assert "nominal_from_supply" not in session.decks
    start = session.decks["nominal_started_start"]
    assert "uic" in start and "tran " in start and "alter" not in start
    # the operating point starts from the transient's end, never from the failed 1.8 v solution
    assert ".nodeset v(xdut.bus)=0.6" in session.decks["nominal_started"]
    assert "op\n" in session.decks["nominal_started"] and "optran 1 1 1 0" in session.decks["nominal_started"]


def test_flip_from_a_start_up_transient_last(tmp_path):
    def answers(name):
        return solution(1.8, ap=1.8 if "started" in name else 0.0)

    fails = {"nominal_flipped", "nominal_flipped_at_supply", "nominal_flipped_11"}
    session = FailingSession(tmp_path, fails, answers)
    lines, _ = nominal_nodesets(session, "nominal", "")
    start = session.decks["nominal_flipped_started_start"]
    assert "alter vap dc = 1.8" in start and "alter vtrim0 dc = 0" in start and "uic" in start
    assert "alter vap dc = 1.8" in session.decks["nominal_flipped_started"]
    assert "xdut.logic" not in lines and "xdut.bus" in lines


def test_every_fallback_failing_fails(tmp_path):
    fails = {"nominal", "nominal_sparse", "nominal_supply", "nominal_started_start"}
    session = FailingSession(tmp_path, fails, lambda name: solution(1.8))
    with pytest.raises(SimulationError):
        nominal_nodesets(session, "nominal", "")


def test_every_flip_failing_fails(tmp_path):
    fails = {"nominal_flipped", "nominal_flipped_at_supply", "nominal_flipped_1", "nominal_flipped_started"}
    session = FailingSession(tmp_path, fails, lambda name: solution(1.8))
    with pytest.raises(SimulationError):
        nominal_nodesets(session, "nominal", "")
