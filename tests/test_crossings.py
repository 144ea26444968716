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


def test_cut_summary_line_is_read_from_the_run_log(tmp_path):
    from tolquad.docs.crossings import from_folders

    results = parse("bias_block tt temp=-20.0 vdd=1.62: ib1_ua_c31=0.1468, ib1_ua_1v98=0.14746 and 5 more")
    folder = tmp_path / "bias_block" / "tt_temp_-20.0_vdd_1.62"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = -20.000000\nib1_ua_c31 = 0.146762\nidd_ua = 4.379\n")
    values = from_folders(results, tmp_path)[("bias_block", "tt", -20.0, 1.62)]
    assert values == {"ib1_ua_c31": 0.146762, "idd_ua": 4.379}


def test_missing_run_log_fails(tmp_path):
    from tolquad.docs.crossings import from_folders

    with pytest.raises(CrossingsError, match="missing"):
        from_folders(parse("buffer_block tt temp=-20.0 vdd=1.62: pm_deg=61"), tmp_path)
