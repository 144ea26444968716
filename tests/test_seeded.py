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
    # the first solution at 1.8 v, then the corner's own
    for name in ("nominal_supply", "nominal"):
        (tmp_path / f"{name}.ic").write_text((CASES / "nodes.ic").read_text())
        (tmp_path / f"{name}.log").write_text("Doing analysis at TEMP = 27\n")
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
