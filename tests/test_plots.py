import pathlib

import pytest

from model import plots
from model.spice import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "plots"


# TRIP AGAINST TEMPERATURE
def test_trip_keeps_falling_and_rising_apart_at_each_temperature():
    curves = plots.trip_against_temperature(CASES / "trip")
    assert curves["tt"][-40] == (1.0995, 1.1305)
    assert curves["ss_cold"][125] == (1.1010, 1.1290)
    assert sorted(curves["ff_hot"]) == [-40, 125]


def test_corner_without_trip_raises():
    with pytest.raises(SimulationError):
        plots.trip_against_temperature(CASES / "nocorner")


def test_run_without_rising_trip_raises():
    with pytest.raises(SimulationError):
        plots.trip_against_temperature(CASES / "norising")


def test_missing_run_folder_raises(tmp_path):
    with pytest.raises(SimulationError):
        plots.trip_against_temperature(tmp_path)


# MODEL LOG
def test_model_lines_keep_their_sign_and_kind():
    curves, figures = plots.model_curves(CASES / "model.txt")
    assert curves[("closed", 30.0, 0.5)] == -0.637
    assert curves[("closed", 100.0, 0.75)] == 0.540
    assert curves[("plain", 100.0, 0.5)] == -21.680
    assert figures["plain_transistor_mv"] == -23.95


def test_non_finite_model_line_raises():
    with pytest.raises(SimulationError):
        plots.model_curves(CASES / "model_nan.txt")


def test_log_without_model_lines_raises():
    with pytest.raises(SimulationError):
        plots.model_curves(CASES / "sweep.md")


# RF SWEEP RECORD
def test_sweep_rows_read_and_withheld_rows_dropped():
    points = plots.sweep_points(CASES / "sweep.md")
    assert points == {("band", "tt", 30.0, 0.5): -0.629, ("level", "ff_hot", 100.0, 1.0): 0.874}


def test_record_without_rows_raises():
    with pytest.raises(SimulationError):
        plots.sweep_points(CASES / "model.txt")


# WAVEFORM
def test_garbled_waveform_raises():
    with pytest.raises(SimulationError):
        plots.read_waveform(CASES / "garbled_wave.txt", ["vdd", "nbor"])


def test_empty_waveform_raises(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(SimulationError):
        plots.read_waveform(tmp_path / "wave.txt", ["vdd"])


# TRIM TABLE
def test_trim_table_reads_every_code_with_its_sign():
    tables = plots.trim_tables(CASES / "trimstep")
    assert tables["tt"][-16] == 2.82810
    assert tables["tt"][15] == 2.96741
    assert tables["tt"][0] == 2.9
    assert tables["ff_hot"][0] == 2.901


def test_trim_table_with_a_missing_code_raises():
    with pytest.raises(SimulationError):
        plots.trim_table(CASES / "trimcases" / "short.log")


def test_trim_table_with_a_code_twice_raises():
    with pytest.raises(SimulationError):
        plots.trim_table(CASES / "trimcases" / "twice.log")


def test_trim_table_with_a_garbled_value_raises():
    with pytest.raises(SimulationError):
        plots.trim_table(CASES / "trimcases" / "garbled.log")


def test_missing_trim_run_raises(tmp_path):
    with pytest.raises(SimulationError):
        plots.trim_tables(tmp_path)
