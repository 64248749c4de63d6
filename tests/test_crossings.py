import pathlib

import pytest

from model import crossings
from model.spice import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"


def test_meas_line_with_its_time_reads_the_value():
    assert crossings.figure(CASES / "powerup.txt", "nbor_peak_v") == pytest.approx(1.714711e-3, rel=1e-9)


def test_last_value_of_a_name_is_taken():
    assert crossings.figure(CASES / "powerup.txt", "release_us") == 5.6


def test_missing_name_raises():
    with pytest.raises(SimulationError):
        crossings.figure(CASES / "powerup.txt", "delay_ns")


def test_non_finite_value_raises():
    with pytest.raises(SimulationError):
        crossings.figure(CASES / "garbled.txt", "shift_mv")


def test_missing_log_raises(tmp_path):
    with pytest.raises(SimulationError):
        crossings.figure(tmp_path / "run.log", "errors")


def test_output_without_rows_raises():
    with pytest.raises(SimulationError):
        crossings.verdicts(CASES / "no_rows.txt")


def test_table_scales_the_ramp_peak_to_millivolts(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", [("powerup", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    for corner in crossings.CORNERS:
        folder = tmp_path / "powerup" / "spec" / "powerup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "powerup.txt").read_text())
    assert crossings.table(tmp_path) == [("powerup", "peak (mV)", ["1.7"] * 4)]


def test_table_with_one_corner_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", [("powerup", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    folder = tmp_path / "powerup" / "spec" / "powerup" / crossings.CORNERS[0]
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "powerup.txt").read_text())
    with pytest.raises(SimulationError):
        crossings.table(tmp_path)


def run_folders(tmp_path, bench, log_text):
    for corner in crossings.CORNERS:
        folder = tmp_path / bench / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "powerup.txt").read_text())
    (tmp_path / f"{bench}.log").write_text(log_text)


def test_main_needs_no_verdict_from_a_sampled_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "FIGURES", [("reflevel", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    run_folders(tmp_path, "reflevel", (CASES / "no_rows.txt").read_text())
    crossings.main(tmp_path, "abc1234", "make crossings")
    assert "| reflevel | peak (mV) | 1.7 | 1.7 | 1.7 | 1.7 |" in capsys.readouterr().out


def test_main_without_a_verdict_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", [("powerup", "", "nbor_peak_v", "peak (mV)", 1000, 1)])
    run_folders(tmp_path, "powerup", (CASES / "no_rows.txt").read_text())
    with pytest.raises(SimulationError):
        crossings.main(tmp_path, "abc1234", "make crossings")
