import numpy as np
import pytest

from biquad import inverted_band_pass, tone_record, write_wrdata
from tolquad import F0_TARGET_HZ
from tolquad.tester.phase import MeasurementError, fit_phasor, inverted_bp_error_deg, record_error_deg, wrap_deg
from tolquad.tester.record import Record, read_tester_csv, read_tran

RATIOS = [0.98, 0.99, 1.01, 1.02, 0.75, 1.3]
STARTS = [0.0, 90.0, 180.0, 270.0]


def expected_error_deg(ratio):
    return float(np.degrees(np.angle(-inverted_band_pass(F0_TARGET_HZ, ratio * F0_TARGET_HZ))))


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("start", STARTS)
def test_known_biquad_through_wrdata(tmp_path, ratio, start):
    time, vin3, vout = tone_record(ratio * F0_TARGET_HZ, F0_TARGET_HZ, start)
    write_wrdata(tmp_path / "tone.txt", time, vin3, vout)

    error = record_error_deg(read_tran(tmp_path / "tone.txt"), F0_TARGET_HZ, 0.0)

    assert (error > 0) == (ratio > 1), "a positive error must mean f0 above the tone"
    assert error == pytest.approx(expected_error_deg(ratio), abs=0.02)


def test_known_values_catch_doubled_pole():
    # 2% high reads +2.27 deg at Q = 1; a pole read at twice its frequency would read about +57
    assert expected_error_deg(1.02) == pytest.approx(2.269, abs=0.01)
    assert expected_error_deg(0.98) == pytest.approx(-2.315, abs=0.01)
    time, vin3, vout = tone_record(2 * 1.02 * F0_TARGET_HZ, F0_TARGET_HZ)
    doubled = record_error_deg(Record(time, vin3, vout), F0_TARGET_HZ, 0.0)
    assert doubled > 50


@pytest.mark.parametrize("start", STARTS)
def test_design_offset_is_taken_out(start):
    time, vin3, vout = tone_record(F0_TARGET_HZ, F0_TARGET_HZ, start, offset_deg=-3.0)
    record = Record(time, vin3, vout)
    assert record_error_deg(record, F0_TARGET_HZ, -3.0) == pytest.approx(0.0, abs=0.02)
    assert record_error_deg(record, F0_TARGET_HZ, 0.0) == pytest.approx(-3.0, abs=0.02)


def test_reading_at_the_branch_does_not_flip():
    # vout against vin3 at 180.5 deg must read -0.5, not +359.5 or -179.5
    vin3 = 1.0 + 0.0j
    vout = np.exp(1j * np.radians(180.5))
    assert inverted_bp_error_deg(vin3, vout, 0.0) == pytest.approx(0.5, abs=1e-9)
    vout = np.exp(1j * np.radians(179.5))
    assert inverted_bp_error_deg(vin3, vout, 0.0) == pytest.approx(-0.5, abs=1e-9)


def test_reading_over_90_degrees_fails():
    with pytest.raises(MeasurementError):
        inverted_bp_error_deg(1.0 + 0.0j, np.exp(1j * np.radians(60.0)), 0.0)
    with pytest.raises(MeasurementError):
        inverted_bp_error_deg(1.0 + 0.0j, 0.0j, 0.0)


def test_wrap_limits():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(359.0) == pytest.approx(-1.0)
    assert wrap_deg(-181.0) == pytest.approx(179.0)


def test_fit_rejects_dc_offset_and_drift():
    time = np.linspace(0, 1e-3, 2001)
    signal = 0.9 + 1e-3 * time / time[-1] + 0.01 * np.cos(2 * np.pi * 5e3 * time + 0.3)
    phasor = fit_phasor(time, signal, 5e3)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-3)


def test_tester_record(tmp_path):
    time, vin3, vout = tone_record(1.01 * F0_TARGET_HZ, F0_TARGET_HZ, 90.0)
    path = tmp_path / "part.csv"
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time,vin3,vout\n")
        for row in zip(time, vin3, vout):
            handle.write(",".join(f"{value:.12e}" for value in row) + "\n")
    error = record_error_deg(read_tester_csv(path), F0_TARGET_HZ, 0.0)
    assert error == pytest.approx(expected_error_deg(1.01), abs=0.02)


def dead_output_record(vout_of):
    time, vin3, vout = tone_record(F0_TARGET_HZ, F0_TARGET_HZ, 90.0)
    return Record(time, vin3, vout_of(time, vout))


def test_output_stuck_at_mid_supply_fails():
    record = dead_output_record(lambda time, vout: np.full_like(vout, 0.9))
    with pytest.raises(MeasurementError, match="vout: fit leaves"):
        record_error_deg(record, F0_TARGET_HZ, 0.0)


def test_output_of_noise_alone_fails():
    generator = np.random.default_rng(7)
    record = dead_output_record(lambda time, vout: 0.9 + 0.3e-3 * generator.standard_normal(vout.size))
    with pytest.raises(MeasurementError, match="vout: fit leaves"):
        record_error_deg(record, F0_TARGET_HZ, 0.0)


def test_output_60_db_down_fails():
    record = dead_output_record(lambda time, vout: 0.9 + 1e-3 * (vout - 0.9))
    with pytest.raises(MeasurementError, match="band-pass peak of 0.001"):
        record_error_deg(record, F0_TARGET_HZ, 0.0)


def test_output_60_db_up_fails():
    record = dead_output_record(lambda time, vout: 0.9 + 1e3 * (vout - 0.9))
    with pytest.raises(MeasurementError, match="band-pass peak of 1e\\+03"):
        record_error_deg(record, F0_TARGET_HZ, 0.0)


@pytest.mark.parametrize("ratio", [0.75, 1.3])
def test_live_band_pass_off_centre_passes(ratio):
    # far from the pole the gain falls as cos(error), which the check must accept
    time, vin3, vout = tone_record(ratio * F0_TARGET_HZ, F0_TARGET_HZ, 0.0, offset_deg=-4.0)
    error = record_error_deg(Record(time, vin3, vout), F0_TARGET_HZ, -4.0)
    assert error == pytest.approx(expected_error_deg(ratio), abs=0.02)
