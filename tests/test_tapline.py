import pathlib

import pytest

from model import tapline

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "tapline"


def test_net_sums_every_capacitor_on_it_once():
    # 40 + 10 + 20 fF; the self-capacitor and the one between other nets do not count
    assert tapline.net_capacitance(CASES / "macro.spice", "TAP") == pytest.approx(70e-15)


def test_line_is_macro_less_leaves_not_the_other_way():
    whole, parts, line = tapline.line_capacitance((CASES / "macro.spice", "tap"), [(CASES / "leaf.spice", "TAP")])
    assert (whole, parts) == (pytest.approx(70e-15), pytest.approx(20e-15))
    assert line == pytest.approx(50e-15)


def test_main_fails_when_leaves_exceed_the_macro(capsys):
    assert tapline.main([f"{CASES / 'leaf.spice'}:TAP", f"{CASES / 'macro.spice'}:TAP"]) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        tapline.net_capacitance(tmp_path / "none.spice", "TAP")


def test_unknown_net_fails():
    with pytest.raises(ValueError):
        tapline.net_capacitance(CASES / "leaf.spice", "INP")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        tapline.net_capacitance(CASES / "garbled.spice", "TAP")
