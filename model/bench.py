import argparse
import math
import os
import pathlib
import re
import sys
import time

from . import decks, spice
from .netlist import branches as find_branches
from .rectify import POINTS, cycle, rectified, worst
from .spice import SimulationError
from .variants import VARIANTS

BAND = [30e6, 50e6, 100e6, 200e6, 300e6, 500e6, 1e9]
RF = 100e6
ROOT = pathlib.Path(__file__).resolve().parent.parent


def options(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="core")
    return VARIANTS[parser.parse_args(arguments).variant]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the model runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).exists():
            raise SimulationError(f"{os.environ[name]} is missing")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"]


def swings(path, probes, frequencies):
    """Phasor at each net per volt of the pin's phasor, for each frequency."""
    header, rows = spice.table(path, columns=3 + 2 * len(probes))
    if len(rows) != len(frequencies):
        raise SimulationError(f"{path.name}: {len(rows)} frequencies, expected {len(frequencies)}")
    found = {}
    for row, frequency in zip(rows, frequencies):
        if abs(row[0] / frequency - 1) > 1e-6:
            raise SimulationError(f"{path.name}: row at {row[0]:g} Hz, expected {frequency:g} Hz")
        pin = complex(row[1], row[2])
        found[frequency] = {probe: complex(row[3 + 2 * index], row[4 + 2 * index]) / pin
                            for index, probe in enumerate(probes)}
    return found


def check_peak(name, measured, wanted):
    """The transistor run must have driven the pin at the model's level."""
    if abs(measured / wanted - 1) > 0.05:
        raise SimulationError(f"{name}: {measured:g} V peak at the pin, expected {wanted:g} V")


# BLOCK SIMULATIONS
def block(header, netlist, plain, variant):
    name = "plain" if plain else "closed"
    text = pathlib.Path(netlist).read_text()
    ports, branches = find_branches(text, "preamp")
    deck, probes, nets = decks.block(header, netlist, ports, branches, BAND, plain, name, variant)
    return {"name": name, "deck": deck, "probes": probes, "nets": nets, "branches": branches, "plain": plain,
            "ports": ports, "variant": variant}


def read_block(setup, log, folder):
    name = setup["name"]
    bias = spice.values(log, [f"v({probe})" for probe in setup["probes"]], name)
    setup["bias"] = {net: bias[f"v({probe})"] for net, probe in zip(setup["nets"], setup["probes"])}
    setup["bias"]["vss"] = 0.0
    phasors = swings(folder / f"{name}_ac.txt", setup["probes"], BAND)
    setup["swing"] = {frequency: dict(zip(setup["nets"], (table[probe] for probe in setup["probes"])))
                      for frequency, table in phasors.items()}
    across = [f"across{index}" for index in range(len(setup["branches"]))]
    figures = spice.values(log, ["pin_gain", *across], name)
    setup["gain"] = figures["pin_gain"]
    setup["across"] = [figures[key] for key in across]
    if abs(setup["gain"]) < 0.1:
        raise SimulationError(f"{name}: the preamp output does not follow the pin (gain {setup['gain']:g})")


# RECTIFICATION
def cases(setup):
    """The band at the variant's peak, and for the closed loops the CW levels at 100 MHz as well."""
    variant = setup["variant"]
    band = [(frequency, variant.peak) for frequency in BAND]
    if setup["plain"]:
        return band
    return band + [(RF, peak) for peak in variant.levels if peak != variant.peak]


def copies(setup):
    """One quiet copy of every branch for its bias current, then one per RF case."""
    found = []
    for branch in setup["branches"]:
        found.append((branch, cycle({net: setup["bias"][net] for net in branch.nets}, {}), None))
        for frequency, peak in cases(setup):
            swing = {net: peak * setup["swing"][frequency].get(net, 0) for net in branch.nets}
            found.append((branch, cycle({net: setup["bias"][net] for net in branch.nets}, swing), (frequency, peak)))
    return found


def read_paths(folder, name, count):
    columns = []
    for part in range(math.ceil(count / 40)):
        header, rows = spice.table(folder / f"{name}_{part}.txt")
        if len(rows) != POINTS:
            raise SimulationError(f"{name}_{part}.txt: {len(rows)} points, expected {POINTS}")
        for column in range(1, len(rows[0])):
            columns.append([row[column] for row in rows])
    if len(columns) != count:
        raise SimulationError(f"{name}: {len(columns)} device currents, expected {count}")
    return columns


def rectified_currents(setup, found, currents):
    """Rectified current of every branch (A) for each case, counted from its first channel net to its second."""
    quiet = {}
    table = {}
    for (branch, _, case), samples in zip(found, currents):
        if case is None:
            quiet[branch.name] = samples[0]
        else:
            table.setdefault(case, [0.0] * len(setup["branches"]))
            table[case][setup["branches"].index(branch)] = rectified(samples, quiet[branch.name])
    return table


def shares(setup, table):
    """Each branch's part of the shift (mV), from the small-signal DC transfer of its current."""
    return {case: [(branch.name, current, -1000 * current * across / setup["gain"])
                   for branch, current, across in zip(setup["branches"], currents, setup["across"])]
            for case, currents in table.items()}


def response_deck(header, netlist, setup, table, name):
    """The rectified currents as DC sources across their branches, solved for the mean preamp output."""
    where = decks.top_nets(setup["ports"], setup["plain"])
    lines = [f"* model response, {name}", decks.circuit(header, netlist, setup["plain"], variant=setup["variant"])]
    for index, branch in enumerate(setup["branches"]):
        lines.append(f"iacross{index} {where(branch.ends[0])} {where(branch.ends[1])} dc 0")
    lines += [".control", "op", "let quiet_out = v(outp) - v(outn)", "print quiet_out"]
    for number, currents in enumerate(table.values()):
        lines += [f"alter iacross{index} dc = {current:.6e}" for index, current in enumerate(currents)]
        lines += ["op", f"let out{number} = v(outp) - v(outn)", f"print out{number}"]
        if not setup["plain"]:
            lines += [f"let gatep{number} = v(gatep)", f"let gaten{number} = v(gaten)", f"print gatep{number} gaten{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def response(setup, table, log, name):
    """Trip shift at the pin (mV) for each case, and the GATE levels that the loop settles at."""
    names = ["quiet_out"] + [f"out{number}" for number in range(len(table))]
    if not setup["plain"]:
        names += [f"{gate}{number}" for gate in ("gatep", "gaten") for number in range(len(table))]
    value = spice.values(log, names, name)
    found = {}
    gates = {}
    for number, case in enumerate(table):
        found[case] = -1000 * (value[f"out{number}"] - value["quiet_out"]) / setup["gain"]
        if not setup["plain"]:
            gates[case] = {gate: value[f"{gate}{number}"] for gate in ("gatep", "gaten")}
    return found, gates


# LOOP RANGE
def loop_range_deck(header, netlist, variant):
    """GATE against a current pulled from each replica's CTRL node, to find where the loop runs out."""
    deck = ["* model loop range", decks.circuit(header, netlist, variant=variant)]
    deck += ["ipullp ctrlp 0 dc 0", "ipulln ctrln 0 dc 0", ".control", "set wr_singlescale", "set wr_vecnames"]
    for side in ("p", "n"):
        deck += [f"dc ipull{side} -3u 3u 0.02u", f"wrdata range_{side}.txt v(gate{side}) v(ctrl{side})"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def loop_range(folder):
    """GATE span over which its response to a current at CTRL stays within a factor of two of that at rest."""
    limits = {}
    for side in ("p", "n"):
        header, rows = spice.table(folder / f"range_{side}.txt")
        current = [row[0] for row in rows]
        gate = [row[1] for row in rows]
        rest = min(range(len(current)), key=lambda index: abs(current[index]))
        slope = [(gate[index + 1] - gate[index]) / (current[index + 1] - current[index]) for index in range(len(gate) - 1)]
        reference = slope[min(rest, len(slope) - 1)]
        low = high = rest
        def linear(index):
            return 0.5 <= slope[index] / reference <= 2

        while low > 0 and linear(low - 1):
            low -= 1
        while high < len(slope) and linear(high):
            high += 1
        limits[f"gate{side}"] = (min(gate[low], gate[high]), max(gate[low], gate[high]))
    return limits


# THRESHOLD
def threshold_deck(header, netlist, variant):
    lines = ["* model threshold", decks.circuit(header, netlist, variant=variant), ".control", "op", "let supply = v(vdd)",
             "let level = supply / 2", "set supply = $&supply", "set level = $&level"]
    for state in ("normal", "reset"):
        if state == "reset":
            lines += ["alter vbor dc = $supply", "alter vkick dc = 0", "op"]
        lines += [
            f"let {state}_ratio = v(tap4) / v(vmon)",
            f"let {state}_vref = v(vref)",
            f"print {state}_ratio {state}_vref",
            f"dc vmon {' '.join(str(volts) for volts in variant.sweep)}",
            "let out = v(outp) - v(outn)",
            f"meas dc {state}_balance when out=0",
            f"meas dc {state}_trip when v(good)=$level",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def threshold(log):
    found = {}
    for state in ("normal", "reset"):
        value = spice.values(log, [f"{state}_ratio", f"{state}_vref", f"{state}_balance", f"{state}_trip"], "threshold")
        ratio, reference = value[f"{state}_ratio"], value[f"{state}_vref"]
        preamp = ratio * value[f"{state}_balance"] - reference
        comparator = ratio * (value[f"{state}_trip"] - value[f"{state}_balance"])
        found[state] = {"ratio": ratio, "preamp_mv": 1000 * preamp, "comparator_mv": 1000 * comparator,
                        "trip_v": (reference + preamp + comparator) / ratio}
    return found


# TRIP NOISE
def noise_deck(header, netlist, pin, variant):
    """Noise at the comparator output with the pin held where the comparator output sits at half the supply."""
    return "\n".join([
        "* model trip noise",
        decks.circuit(header, netlist, pin=f"{pin:.6f}", tee=False, variant=variant),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let level = v(vdd) / 2",
        "set level = $&level",
        f"dc vmon {pin - 0.002:.6f} {pin + 0.002:.6f} 2u",
        "meas dc noise_pin when v(good)=$level",
        "set noise_pin = $&noise_pin",
        "alter vmon dc = $noise_pin",
        "noise v(good) vmon dec 20 10 10g 1",
        "setplot noise1",
        "let gain = onoise_spectrum / inoise_spectrum",
        "wrdata noise.txt onoise_spectrum gain",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
        "",
    ])


def trip_noise(folder, log):
    if not re.search(r"Using SPARSE", log) or re.search(r"Using KLU", log):
        raise SimulationError("noise: the noise run did not use the sparse solver alone")
    spice.values(log, ["noise_pin"], "noise")
    header, rows = spice.table(folder / "noise.txt")
    frequency = [row[0] for row in rows]
    density = [row[1] for row in rows]
    gain = [row[2] for row in rows]
    power = sum((density[index] ** 2 + density[index + 1] ** 2) / 2 * (frequency[index + 1] - frequency[index])
                for index in range(len(rows) - 1))
    corner = next((frequency[index] for index in range(len(rows)) if gain[index] < gain[0] / math.sqrt(2)), None)
    if corner is None:
        raise SimulationError("noise: the comparator's response never falls 3 dB below its DC gain")
    resistors = {}
    # The kit's resistors hold one device named nr1; extraction renames the instances above it.
    for kind, cell in (("rhigh", "xdivider"), ("rppd", "xfilters")):
        contributions = [float(value) for value in
                         re.findall(rf"(?im)^onoise_total_\S*{cell}\.\S*\.nr1\s*=\s*({spice.NUMBER})", log)]
        resistors[kind] = max(contributions, default=0.0)
    return {"noise_uv": 1e6 * math.sqrt(power) / gain[0], "bandwidth_mhz": corner / 1e6, "resistors": resistors}


def main(arguments=None):
    variant = options(arguments)
    started = time.time()
    folder, header, netlist, corner = environment()
    spice.prepare(folder)

    # BLOCK SIMULATIONS AT THE CORNER
    setups = {"closed": block(header, netlist, plain=False, variant=variant)}
    if variant.plain:
        setups["plain"] = block(header, netlist, plain=True, variant=variant)
    closed = setups["closed"]
    transistors = {}
    if corner in ("tt", "ff_hot"):
        level = {"vpk": variant.peak}
        transistors["rf"] = decks.rf_transient(header, netlist, variant.rf, ROOT, level)
        if variant.plain:
            transistors["rf_plain"] = decks.rf_transient(header, netlist, variant.plain, ROOT, level)
    logs = spice.run({**{name: setup["deck"] for name, setup in setups.items()},
                      "threshold": threshold_deck(header, netlist, variant),
                      "range": loop_range_deck(header, netlist, variant)}, folder)
    for name, setup in setups.items():
        read_block(setup, logs[name], folder)
    trip = threshold(logs["threshold"])
    limits = loop_range(folder)

    found = {name: copies(setup) for name, setup in setups.items()}
    path_decks = {f"paths_{name}": decks.paths(header, [(branch, waves) for branch, waves, _ in found[name]], POINTS,
                                               f"paths_{name}") for name in found}
    path_decks["noise"] = noise_deck(header, netlist, trip["normal"]["trip_v"], variant)
    logs.update(spice.run(path_decks, folder))
    table = {name: rectified_currents(setup, found[name], read_paths(folder, f"paths_{name}", len(found[name])))
             for name, setup in setups.items()}
    logs.update(spice.run({f"response_{name}": response_deck(header, netlist, setup, table[name], name)
                           for name, setup in setups.items()}, folder))
    shift, gates = response(closed, table["closed"], logs["response_closed"], "response_closed")
    if variant.plain:
        plain_shift, _ = response(setups["plain"], table["plain"], logs["response_plain"], "response_plain")
    noise = trip_noise(folder, logs["noise"])
    modelled = time.time() - started

    measured = {}
    if transistors:
        logs.update(spice.run(transistors, folder))
        for name in transistors:
            value = spice.values(logs[name], ["shift_mv", "vmon_peak_v"], name)
            check_peak(name, value["vmon_peak_v"], variant.peak)
            measured[name] = value["shift_mv"]

    # FIGURES
    peak = variant.peak
    band = {frequency: shift[(frequency, peak)] for frequency in BAND}
    worst_frequency, worst_shift = worst(band)
    print("model of", variant.top, "at", corner, "(parameters from block simulations at this corner)")
    for frequency, level in cases(closed):
        print(f"  shift at {frequency / 1e6:g} MHz, {level:g} V peak: {shift[(frequency, level)]:+.3f} mV")
    if variant.plain:
        for frequency, level in cases(setups["plain"]):
            print(f"  plain pair at {frequency / 1e6:g} MHz, {level:g} V peak: {plain_shift[(frequency, level)]:+.3f} mV")
    margin = min(min(level - limits[gate][0], limits[gate][1] - level)
                 for levels in gates.values() for gate, level in levels.items())
    for gate, (low, high) in limits.items():
        print(f"  {gate} range {low:.3f} to {high:.3f} V, at rest {closed['bias'][gate]:.3f} V")
    print(f"shift_worst_mv = {worst_shift:.4f}")
    print(f"worst_frequency_mhz = {worst_frequency / 1e6:g}")
    print(f"{variant.stretch} = {shift[(RF, variant.levels[-1])]:.4f}")
    print(f"gate_margin_mv = {1000 * margin:.1f}")
    print(f"shift_100m_mv = {shift[(RF, peak)]:.4f}")
    if variant.plain:
        print(f"plain_mv = {plain_shift[(RF, peak)]:.4f}")
    if "rf" in measured:
        print(f"rf_transistor_mv = {measured['rf']:.4f}")
        print(f"agreement_mv = {shift[(RF, peak)] - measured['rf']:.4f}")
    if "rf_plain" in measured:
        print(f"plain_transistor_mv = {measured['rf_plain']:.4f}")
        print(f"plain_ratio = {plain_shift[(RF, peak)] / measured['rf_plain']:.4f}")
    for state in ("normal", "reset"):
        print(f"  {state}: divider ratio {trip[state]['ratio']:.5f}, preamp offset {trip[state]['preamp_mv']:+.2f} mV, "
              f"comparator offset {trip[state]['comparator_mv']:+.2f} mV at the tap")
    print(f"trip_falling_v = {trip['normal']['trip_v']:.5f}")
    print(f"hysteresis_mv = {1000 * (trip['reset']['trip_v'] - trip['normal']['trip_v']):.3f}")
    print(f"  trip noise is an estimate from .noise, input-referred at the pin over {noise['bandwidth_mhz']:.3g} MHz")
    print(f"trip_noise_uv = {noise['noise_uv']:.3f}")
    for kind, value in noise["resistors"].items():
        print(f"  largest {kind} noise at the comparator output: {value:.3g} V rms")
    if not all(noise["resistors"].values()):
        raise SimulationError("noise: rhigh or rppd contributes no noise, so the noise figure cannot be trusted")
    print(f"model_seconds = {modelled:.1f}")

    with open(folder / "terms.txt", "w") as details:
        for label, setup in setups.items():
            for (frequency, level), rows in sorted(shares(setup, table[label]).items()):
                details.write(f"{label} {frequency / 1e6:g} MHz {level} V\n")
                for name, current, share in sorted(rows, key=lambda row: -abs(row[2])):
                    details.write(f"  {name:32s} {current * 1e9:+10.3f} nA {share:+9.3f} mV\n")
