import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_meas_line_with_its_time_reads_the_value():
    assert crossings.figure(CASES / "powerup.log", "nbor_peak_v") == pytest.approx(1.714711e-3, rel=1e-9)


def test_last_value_of_a_name_is_taken():
    assert crossings.figure(CASES / "powerup.log", "release_us") == 5.6


def test_missing_name_raises():
    with pytest.raises(crossings.MissingRun):
        crossings.figure(CASES / "powerup.log", "delay_ns")


def test_non_finite_value_raises():
    with pytest.raises(crossings.MissingRun):
        crossings.figure(CASES / "garbled.log", "shift_mv")


def test_missing_log_raises(tmp_path):
    with pytest.raises(crossings.MissingRun):
        crossings.figure(tmp_path / "run.log", "errors")


def test_output_without_rows_raises():
    with pytest.raises(crossings.MissingRun):
        crossings.verdicts(CASES / "no_rows.log")


def test_table_scales_the_ramp_peak_to_millivolts(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", [("powerup", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    for corner in crossings.CORNERS:
        folder = tmp_path / "powerup" / "spec" / "powerup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "powerup.log").read_text())
    assert crossings.table(tmp_path) == [("powerup", "peak (mV)", ["1.7"] * 4)]


def test_table_with_one_corner_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", [("powerup", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    folder = tmp_path / "powerup" / "spec" / "powerup" / crossings.CORNERS[0]
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "powerup.log").read_text())
    with pytest.raises(crossings.MissingRun):
        crossings.table(tmp_path)
