import numpy as np
import pytest

from biquad import inverted_band_pass, write_wrdata
from tolquad.tester.record import RecordError, read_ac, read_tester_csv, read_tran
from tolquad.tester.response import band_pass_centre
from tolquad.spice import Session, SimulationError
from tolquad.tester.phase import MeasurementError
from tolquad.tester.trim import design_phase_offset_deg

CASES = "tests/cases"


def test_missing_record():
    with pytest.raises(RecordError, match="no such record"):
        read_tran("tests/cases/no_such_file.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_tone.txt", "cannot read"),
        ("empty_tone.txt", "empty"),
        ("short_row_tone.txt", "columns"),
        ("nan_tone.txt", "not finite"),
        ("one_vector_tone.txt", "expected 4"),
    ],
)
def test_garbled_ngspice_output(name, message):
    with pytest.raises(RecordError, match=message):
        read_tran(f"{CASES}/{name}")


def test_garbled_tester_record():
    with pytest.raises(RecordError):
        read_tester_csv(f"{CASES}/garbled_tester.csv")


def test_time_must_rise(tmp_path):
    time = np.linspace(0, 1e-4, 40)
    time[20] = time[19]
    write_wrdata(tmp_path / "tone.txt", time, time, time)
    with pytest.raises(RecordError, match="does not rise"):
        read_tran(tmp_path / "tone.txt")


def test_band_pass_centre_known(tmp_path):
    frequency = np.logspace(4, np.log10(4e5), 1200)
    for f0, q in [(61.24e3, 1.0), (47.0e3, 0.9), (76.0e3, 1.1)]:
        write_wrdata(tmp_path / "sweep.txt", frequency, inverted_band_pass(frequency, f0, q).real, inverted_band_pass(frequency, f0, q).imag)
        centre, quality = band_pass_centre(*read_ac(tmp_path / "sweep.txt"))
        assert centre == pytest.approx(f0, rel=1e-4)
        assert quality == pytest.approx(q, rel=1e-3)


def test_band_pass_peak_outside_sweep_fails():
    frequency = np.logspace(4, 5, 200)
    with pytest.raises(RecordError):
        band_pass_centre(frequency, inverted_band_pass(frequency, 300e3))


def test_session_needs_its_header(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        Session(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")


def test_session_fails_when_nothing_is_written(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    session = Session(header, netlist, tmp_path / "run")
    with pytest.raises(SimulationError):
        session.run("empty", "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc", ["tone.txt"])


def test_missing_design_offset(tmp_path):
    with pytest.raises(MeasurementError, match="no design phase offset"):
        design_phase_offset_deg(tmp_path / "design_phase.json")
