import shutil
from pathlib import Path

import pytest

from tolquad.docs.datasheet import (
    DatasheetError,
    Value,
    load_run,
    margin,
    place,
    population_section,
    read_values,
    spec_rows,
    worst,
)

CASES = Path(__file__).parent / "cases" / "datasheet"
PENDING = {"case:spec:model_agreement": "the model is not built yet"}


def values(*numbers):
    return [Value(f"corner{index}", number, "") for index, number in enumerate(numbers)]


def case_run(folder=CASES / "signoff"):
    return load_run(CASES / "case.toml", folder, "a known table")


def copied_case(tmp_path, values_file):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    target = tmp_path / "signoff" / "case" / "spec" / "values.csv"
    if values_file is None:
        target.unlink()
    else:
        shutil.copy(CASES / values_file, target)
    return tmp_path / "signoff"


# margin and worst value

def test_margin_min_only():
    assert margin(46.2, 45.0, None) == pytest.approx(1.2)
    assert margin(44.0, 45.0, None) == pytest.approx(-1.0)


def test_margin_max_only():
    assert margin(45.78, None, 46.0) == pytest.approx(0.22)
    assert margin(46.5, None, 46.0) == pytest.approx(-0.5)


def test_margin_two_sided_takes_the_nearer_limit():
    assert margin(0.102, -2.0, 2.0) == pytest.approx(1.898)
    assert margin(-0.095, -2.0, 2.0) == pytest.approx(1.905)
    assert margin(-4.877, -5.0, 5.0) == pytest.approx(0.123)
    assert margin(6.5, -4.0, 4.0) == pytest.approx(-2.5)


def test_margin_needs_a_limit():
    with pytest.raises(DatasheetError):
        margin(1.0, None, None)


@pytest.mark.parametrize(
    "numbers, low, high, expected",
    [
        ((48.5, 46.2), 45.0, None, 46.2),
        ((46.2, 48.5), 45.0, None, 46.2),
        ((44.1, 45.9), None, 46.0, 45.9),
        ((45.9, 44.1), None, 46.0, 45.9),
        ((1.5, -1.7), -2.0, 2.0, -1.7),
        ((-1.7, 1.5), -2.0, 2.0, -1.7),
        ((-1.5, 1.8), -2.0, 2.0, 1.8),
        ((1.8, -1.5), -2.0, 2.0, 1.8),
    ],
)
def test_worst_in_both_orders(numbers, low, high, expected):
    assert worst(values(*numbers), low, high).value == expected


def test_worst_keeps_the_first_of_equals():
    assert worst(values(1.5, -1.5), -2.0, 2.0).where == "corner0"
    assert worst(values(-1.5, 1.5), -2.0, 2.0).where == "corner0"


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst([], -2.0, 2.0)


# places

def test_place_of_a_condition_and_a_sample():
    assert place(Value("tt temp=-20.0 vdd=1.62", -4.877, "%"), []) == "tt, -20 C, 1.62 V"
    assert place(Value("ss_cold sample 7", 1.0557, "%"), []) == "ss_cold, sample 7"
    assert place(Value("ff_hot", 69.3, "deg"), []) == "ff_hot"


def test_place_of_a_3_sigma_pair():
    pair = [Value("ss_cold, 3sigma of 30 samples", 0.9069, ""), Value("ss_cold, 3sigma of 30 samples", 1.0496, "")]
    assert place(pair[0], pair) == "ss_cold, mean less 3 sigma of 30 samples"
    assert place(pair[1], pair) == "ss_cold, mean plus 3 sigma of 30 samples"
    assert place(pair[1], pair[::-1]) == "ss_cold, mean plus 3 sigma of 30 samples"


def test_unknown_place_fails():
    with pytest.raises(DatasheetError, match="cannot read the place"):
        place(Value("tt at dawn", 1.0, ""), [])


# the known table

def test_known_table():
    rows = {row[0]: row for row in spec_rows([case_run()], PENDING)}
    assert rows["top_code"][2:6] == ["at least 45 kHz", "46.2 kHz", "+1.2 kHz", "ss_cold"]
    assert rows["bottom_code"][2:6] == ["at most 46 kHz", "45.9 kHz", "+0.1 kHz", "ff_hot"]
    assert rows["trimmed"][2:6] == ["-2 to 2 %", "-1.7 %", "+0.3 %", "ff_hot, 27 C, 1.8 V"]
    assert rows["offset"][3:6] == ["6.5 mV", "+1.5 mV", "ff_hot, mean plus 3 sigma of 30 samples"]
    assert rows["offset_stretch (stretch)"][3:5] == ["6.5 mV", "-2.5 mV"]
    assert rows["step"][3:6] == ["1.056 %", "+0.0443 %", "ss_cold, sample 7"]
    assert rows["q"][2:6] == ["0.9 to 1.1", "1.08", "+0.02", "tt"]


def test_sources_and_run():
    rows = {row[0]: row for row in spec_rows([case_run()], PENDING)}
    assert rows["q"][6:] == ["extracted layout", "case"]
    assert rows["model_agreement"][6:] == ["model against extracted layout", "case"]


def test_unmeasured_row_gives_its_pending_reason():
    rows = {row[0]: row for row in spec_rows([case_run()], PENDING)}
    assert rows["model_agreement"][3:6] == ["not measured, listed in signoff/pending: the model is not built yet", "", ""]


def test_unmeasured_row_not_pending_fails():
    with pytest.raises(DatasheetError, match="model_agreement has no value"):
        spec_rows([case_run()], {})


def test_schematic_cells_from_the_report():
    assert case_run().schematic == ["bias", "buffer"]


# bad input

@pytest.mark.parametrize(
    "values_file, message",
    [
        (None, "No such file"),
        ("garbled_values.csv", "cannot read the value '4x6.2'"),
        ("short_values.csv", "unparsed line"),
        ("headless_values.csv", "header is"),
        ("nan_values.csv", "not finite"),
    ],
)
def test_bad_values_fail(tmp_path, values_file, message):
    with pytest.raises(DatasheetError, match=message):
        case_run(copied_case(tmp_path, values_file))


def test_missing_table_fails(tmp_path):
    folder = copied_case(tmp_path, "garbled_values.csv")
    (folder / "case" / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md"):
        case_run(folder)


def test_table_row_that_does_not_match_fails(tmp_path):
    folder = copied_case(tmp_path, "garbled_values.csv")
    table = folder / "case" / "spec" / "table.md"
    table.write_text(table.read_text().replace("at most 46 |", "at most 47 |"))
    with pytest.raises(DatasheetError, match="limit of bottom_code"):
        case_run(folder)


def test_read_values_groups_by_row():
    grouped = read_values(CASES / "signoff" / "case" / "spec" / "values.csv")
    assert [entry.value for entry in grouped["offset"]] == [-4.5, 6.4, -4.4, 6.5]
    assert "model_agreement" not in grouped


# population

def test_missing_population_fails(tmp_path):
    with pytest.raises(DatasheetError, match="population.rst"):
        population_section(tmp_path, True)


def test_population_included(tmp_path):
    (tmp_path / "population.rst").write_text("table\n")
    (tmp_path / "population.png").write_bytes(b"")
    assert population_section(tmp_path, True) == ".. include:: population.rst"


def test_population_not_recorded(tmp_path):
    assert "not recorded" in population_section(tmp_path, False)
