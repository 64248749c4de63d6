import pathlib
import re
import shutil
from dataclasses import replace

import pytest

from model import bench, decks, spice
from model.netlist import branches
from model.rectify import quasi_static_average, worst
from model.variants import VARIANTS, divider_lines, trim_bits

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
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


# VARIANTS
@pytest.mark.parametrize("arguments, top", [([], "reuvmon"), (["--variant", "core"], "reuvmon"),
                                            (["--variant", "io"], "reuvmon_io")])
def test_variant_is_chosen_by_name(arguments, top):
    assert bench.options(arguments).top == top


@pytest.mark.parametrize("arguments", [["--variant", "IO"], ["--variant", "i0"], ["--variant", ""], ["--variant"],
                                       ["--varient", "io"], ["io"]])
def test_garbled_or_missing_variant_fails(arguments):
    with pytest.raises(SystemExit) as stopped:
        bench.options(arguments)
    assert stopped.value.code != 0


@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0]),
    (1, [1, 0, 0, 0, 0]),
    (5, [1, 0, 1, 0, 0]),
    (15, [1, 1, 1, 1, 0]),
    (-1, [1, 1, 1, 1, 1]),
    (-16, [0, 0, 0, 0, 1]),
])
def test_trim_bits_are_twos_complement_with_trim0_first(code, bits):
    assert trim_bits(code) == bits


@pytest.mark.parametrize("code", [16, -17, 1.5, True, None, "0"])
def test_trim_code_out_of_range_raises(code):
    with pytest.raises(spice.SimulationError):
        trim_bits(code)


def test_core_divider_line_is_the_rf_bench_line():
    line = (ROOT / "benches" / "rf.sp").read_text().splitlines()
    assert divider_lines(VARIANTS["core"]).strip() in line


def test_io_divider_is_wired_as_at_the_top_level():
    top = next(line for line in (ROOT / "spice" / "reuvmon_io.spice").read_text().splitlines()
               if line.lower().startswith("xdivider"))
    expected = ["vss" if net == "0" else "tap" if net == "tap4" else net
                for net in divider_lines(VARIANTS["io"]).splitlines()[0].split()]
    assert top.lower().split() == expected


def test_io_trim_sources_follow_the_code():
    sources = [line.split() for line in divider_lines(replace(VARIANTS["io"], code=5)).splitlines()[1:]]
    assert [words[:5] for words in sources] == [[f"etrim{bit}", f"trim{bit}", "0", "vdd", "0"] for bit in range(5)]
    assert [words[5] for words in sources] == ["1", "0", "1", "0", "0"]
    held = divider_lines(VARIANTS["io"]).splitlines()[1:]
    assert [line.split()[5] for line in held] == ["0"] * 5


@pytest.mark.parametrize("name, bench_file", [("core", "rf.sp"), ("io", "rf_io.sp")])
def test_pin_level_matches_the_transistor_bench(name, bench_file):
    variant = VARIANTS[name]
    text = (ROOT / "benches" / bench_file).read_text()
    assert variant.rf == bench_file
    assert float(re.search(r"pin_trip=(\S+)", text)[1]) == variant.pin
    start, stop, step = variant.sweep
    assert start < variant.pin - 0.05 and variant.pin + 0.05 < stop and step <= 0.001


def test_io_circuit_holds_the_pin_at_its_trip():
    text = decks.circuit("header.spice", "cells.spice", variant=VARIANTS["io"])
    assert re.search(r"(?m)^vmon dcsrc 0 2\.90$", text)
    assert "divider_io" in text and " divider\n" not in text
    text = decks.circuit("header.spice", "cells.spice")
    assert re.search(r"(?m)^vmon dcsrc 0 1\.10$", text)


def test_threshold_sweep_follows_the_variant():
    assert "dc vmon 1.0 1.2 0.0005" in bench.threshold_deck("h", "n", VARIANTS["core"])
    assert "dc vmon 2.8 3.0 0.0005" in bench.threshold_deck("h", "n", VARIANTS["io"])


def test_io_cases_are_the_band_at_1v_and_the_levels_up_to_2v():
    found = bench.cases({"plain": False, "variant": VARIANTS["io"]})
    assert found == [(frequency, 1.0) for frequency in bench.BAND] + [(100e6, 1.5), (100e6, 2.0)]
    assert VARIANTS["io"].stretch == "shift_2v_mv" and VARIANTS["io"].plain is None
    core = bench.cases({"plain": False, "variant": VARIANTS["core"]})
    assert core[-2:] == [(100e6, 0.75), (100e6, 1.0)]
    assert bench.cases({"plain": True, "variant": VARIANTS["core"]}) == [(frequency, 0.5) for frequency in bench.BAND]


def test_transient_deck_sets_the_peak_after_the_bench_default():
    deck = decks.rf_transient("header.spice", "cells.spice", "rf_io.sp", ROOT, {"vpk": 1.0})
    settings = re.findall(r"(?m)^\.param .*\bvpk=(\S+)", deck)
    assert settings[-1] == "1" and len(settings) == 2
    assert deck.rstrip().endswith(".param vpk=1\n.end")
    assert "etrim4" in deck and ".include trim_pins.inc" not in deck


@pytest.mark.parametrize("measured, wanted", [(1.0, 1.0), (0.51, 0.5), (0.96, 1.0)])
def test_transistor_peak_at_the_model_level_passes(measured, wanted):
    bench.check_peak("rf", measured, wanted)


@pytest.mark.parametrize("measured, wanted", [(0.5, 1.0), (1.0, 0.5), (-1.0, 1.0), (1.1, 1.0)])
def test_transistor_peak_off_the_model_level_raises(measured, wanted):
    with pytest.raises(spice.SimulationError, match="peak"):
        bench.check_peak("rf", measured, wanted)
