import pathlib
import shutil

import pytest

from model import bench, spice
from model.netlist import branches
from model.rectify import quasi_static_average, worst

CASES = pathlib.Path(__file__).resolve().parent / "cases"
K = 2e-4
THRESHOLD = 0.5


def square_law(volts):
    return K * (volts["gate"] - volts["source"] - THRESHOLD) ** 2


# RECTIFICATION
def test_square_law_gate_swing():
    overdrive, peak = 0.2, 0.15
    bias = {"gate": THRESHOLD + overdrive, "source": 0.0}
    current = quasi_static_average(square_law, bias, {"gate": -1j * peak})    # peak * sin(wt)
    assert current == pytest.approx(K * peak ** 2 / 2, rel=1e-9)
    mean = current + square_law(bias)
    assert mean == pytest.approx(K * (overdrive ** 2 + peak ** 2 / 2), rel=1e-9)


def test_source_in_phase_with_the_gate_cancels():
    bias = {"gate": 1.0, "source": 0.3}
    assert quasi_static_average(square_law, bias, {"gate": 0.1, "source": 0.1}) == pytest.approx(0, abs=1e-15)


def test_source_in_antiphase_doubles_the_swing():
    bias = {"gate": 1.0, "source": 0.3}
    current = quasi_static_average(square_law, bias, {"gate": 0.1, "source": -0.1})
    assert current == pytest.approx(K * 0.2 ** 2 / 2, rel=1e-9)


def test_concave_curve_rectifies_negative():
    def triode(volts):
        return K * volts["drain"] - K * volts["drain"] ** 2
    current = quasi_static_average(triode, {"drain": 0.2}, {"drain": 0.1})
    assert current == pytest.approx(-K * 0.1 ** 2 / 2, rel=1e-9)


# WORST OF THE BAND
@pytest.mark.parametrize("figures, expected", [
    ({30e6: 3.0, 100e6: -5.0, 1e9: 4.0}, (100e6, -5.0)),
    ({1e9: 4.0, 100e6: -5.0, 30e6: 3.0}, (100e6, -5.0)),
    ({30e6: -2.0, 1e9: 7.0}, (1e9, 7.0)),
    ({1e9: 7.0, 30e6: -2.0}, (1e9, 7.0)),
])
def test_worst_keeps_the_largest_magnitude_and_its_sign(figures, expected):
    assert worst(figures) == expected


# NETLIST
def test_fingers_join_and_dummies_drop():
    ports, found = branches((CASES / "fingers.spice").read_text(), "pair")
    assert ports == ["vdd", "vss", "inp", "outp"]
    names = sorted(branch.name for branch in found)
    assert names == ["outp_inp_s1", "s1_gatep_tm"]
    pair = next(branch for branch in found if branch.gate == "inp")
    assert len(pair.lines) == 2


def test_missing_cell_raises():
    with pytest.raises(spice.SimulationError):
        branches((CASES / "fingers.spice").read_text(), "preamp")


# SIMULATION OUTPUTS
def test_garbled_table_raises():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.table(CASES / "garbled_ac.txt")


def test_non_finite_value_raises():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "nan_ac.txt")


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.table(tmp_path / "absent.txt")


def test_short_sweep_raises():
    with pytest.raises(spice.SimulationError, match="frequencies"):
        bench.swings(CASES / "short_ac.txt", ["v(tap4)"], [30e6, 100e6])


def test_swing_is_per_volt_at_the_pin():
    found = bench.swings(CASES / "short_ac.txt", ["v(tap4)"], [30e6])
    pin = complex(9.4418699467e-01, 2.3411477711e-01)
    assert found[30e6]["v(tap4)"] == pytest.approx(complex(5.1012741504e-01, 1.3010451566e-01) / pin)


@pytest.mark.parametrize("log", [
    "gain = -4.07\n",
    "shift_mv = nan\n",
    "shift_mv = 1.2.3\n",
])
def test_missing_or_garbled_value_raises(log):
    with pytest.raises(spice.SimulationError):
        spice.values(log, ["shift_mv"])


def test_last_value_of_a_name_is_read():
    assert spice.values("shift_mv = 1.0\nshift_mv = -2.5e-1\n", ["shift_mv"]) == {"shift_mv": -0.25}


def test_failed_ngspice_run_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = "* broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run({"broken": deck}, tmp_path)


def test_bench_outside_signoff_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_DIR"):
        bench.environment()


# TRIP NOISE
def noise_folder(tmp_path, log_case):
    shutil.copy(CASES / "noise" / "noise.txt", tmp_path / "noise.txt")
    return tmp_path, (CASES / "noise" / log_case).read_text()


def test_noise_integrates_up_to_the_last_point_and_refers_by_the_dc_gain(tmp_path):
    folder, log = noise_folder(tmp_path, "schematic.txt")
    noise = bench.trip_noise(folder, log)
    expected = 1e6 * (2e-6 ** 2 * (1e7 - 1e3)) ** 0.5 / 100
    assert noise["noise_uv"] == pytest.approx(expected, rel=1e-9)
    assert noise["bandwidth_mhz"] == pytest.approx(10)


def test_noise_finds_resistors_by_their_kit_device_in_an_extraction(tmp_path):
    folder, log = noise_folder(tmp_path, "extracted.txt")
    assert bench.trip_noise(folder, log)["resistors"] == {"rhigh": 3e-6, "rppd": 5e-7}


def test_noise_finds_resistors_in_the_schematic_and_skips_transistors(tmp_path):
    folder, log = noise_folder(tmp_path, "schematic.txt")
    assert bench.trip_noise(folder, log)["resistors"] == {"rhigh": 1e-6, "rppd": 6e-7}


def test_noise_without_resistor_lines_reads_zero(tmp_path):
    folder, log = noise_folder(tmp_path, "no_resistors.txt")
    assert bench.trip_noise(folder, log)["resistors"] == {"rhigh": 0.0, "rppd": 0.0}


def test_noise_refuses_a_klu_run_and_a_missing_table(tmp_path):
    folder, log = noise_folder(tmp_path, "klu.txt")
    with pytest.raises(spice.SimulationError):
        bench.trip_noise(folder, log)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(spice.SimulationError):
        bench.trip_noise(tmp_path, (CASES / "noise" / "schematic.txt").read_text())
