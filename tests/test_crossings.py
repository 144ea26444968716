import pytest

from tolquad.docs.crossings import CORNERS, CROSSINGS, FIGURES, CrossingsError, parse, table


def log_lines(bench, skip=None):
    figures = ", ".join(f"{name}={index + 1.5}" for index, name in enumerate(FIGURES[bench]))
    lines = []
    for corner in CORNERS:
        for temp, vdd in CROSSINGS:
            if (corner, temp, vdd) != skip:
                lines.append(f"{bench} {corner} temp={temp:.1f} vdd={vdd}: {figures}")
    return "\n".join(lines + ["Not a sign-off. Schematic of bias, buffer, dvcc, ota"])


def test_every_crossing_in_the_table():
    text = table("buffer_block", parse(log_lines("buffer_block")))
    rows = [line.split() for line in text.splitlines() if line.split()[0] in CORNERS]
    assert len(rows) == len(CORNERS) * len(CROSSINGS)
    assert rows[2][:3] == ["tt", "85", "1.62"]
    assert rows[2][3:] == ["1.5", "2.5", "3.5", "4.5"]


def test_missing_crossing_fails():
    with pytest.raises(CrossingsError, match="no result at ff_hot, 85 C, 1.62 V"):
        table("buffer_block", parse(log_lines("buffer_block", skip=("ff_hot", 85.0, 1.62))))


def test_garbled_figure_fails():
    with pytest.raises(CrossingsError, match="cannot read"):
        parse("buffer_block tt temp=-20.0 vdd=1.62: pm_deg=nan?, ugf_mhz=3")
