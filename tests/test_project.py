import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

PORTS = {
    "divider": "VMON TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 BOR KICK VSS",
    "divider_io": "VMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BOR KICK VDD VBN VSS TAP",
    "filters": "INP INN INP_LP INN_LP CTRLP CTRLN GATEP GATEN VSS",
    "preamp": "VDD VSS INP INN INP_LP INN_LP OUTP OUTN CTRLP GATEP CTRLN GATEN VBS VBP",
    "comparator": "VDD VSS INP INN OUT VBP VBN",
    "output": "VDD VSS IN PGOOD NBOR BOR KICK VBP",
    "por": "VDD VSS PGOOD VBP VBN",
    "refcheck": "VDD VSS VREF POR_GOOD PGOOD VBP VBN",
    "bias": "VDD VSS VBP VBN",
}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim", "cparasitic"}


def make(*args, env=None):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True, env=env, timeout=300)


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make netlists first")
    return path.read_text()


def test_unknown_kit_stops_make():
    done = make("kit", "PDK=nokit")
    assert done.returncode != 0
    assert "no nokit kit" in done.stdout + done.stderr


def test_missing_pdk_root_stops_make():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = make("kit", env=env)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stdout + done.stderr


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_leaf_ports(cell):
    match = re.search(rf"(?m)^\.subckt {cell} (.*)$", netlist(cell))
    assert match and match[1].split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_leaf_holds_kit_devices_only(cell):
    for line in netlist(cell).splitlines():
        if not line or line[0] in "*.+":
            continue
        assert line[0] in "Xx", line
        words = [word for word in line.split() if "=" not in word]
        assert words[-1] in KIT_DEVICES, line
        assert not re.search(r"\bm=(?!1\b)", line), line


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_symbol_pins_follow_the_schematic(cell):
    symbol = (ROOT / "xschem" / f"{cell}.sym").read_text()
    assert re.findall(r"(?m)^B 5 .*\{name=(\S+) dir=", symbol) == PORTS[cell].split()


def test_no_multiplier_on_our_own_cells():
    own = {*PORTS, "reuvmon", "reuvmon_io"}
    for path in [*ROOT.glob("spice/*.spice"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.inc")]:
        for line in path.read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if line[:1] in "Xx" and words and words[-1].lower() in own:
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"

