import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .spice import NUMBER, SimulationError, number
from .spice import figure as run_figure

GENERATOR = "python3 -m model.plots"
CORNERS = ["tt", "ss_cold", "ff_hot"]


# READING
def trip_against_temperature(folder):
    """{corner: {temperature: (falling V, rising V)}} from the run folders of a trip run with temp in its at-values."""
    curves = {}
    for log in sorted((Path(folder) / "spec" / "trip").glob("*_temp_*/run.log")):
        corner, _, temp = log.parent.name.partition("_temp_")
        curves.setdefault(corner, {})[number(temp, str(log))] = (run_figure(log, "falling_v"),
                                                                 run_figure(log, "rising_v"))
    for corner in CORNERS:
        if corner not in curves:
            raise SimulationError(f"no {corner} trip against temperature in {folder}")
    return curves


def model_curves(log):
    """Model shifts from the model bench's log: {("closed" or "plain", MHz, V peak): mV} and its named figures."""
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"no {log}")
    text = log.read_text(errors="replace")
    curves = {}
    pattern = rf"(?m)^\s+(shift|plain pair) at ({NUMBER}) MHz, ({NUMBER}) V peak: (\S+) mV\s*$"
    for kind, frequency, peak, value in re.findall(pattern, text):
        key = ("closed" if kind == "shift" else "plain", float(frequency), float(peak))
        curves[key] = number(value, str(log))
    if not curves:
        raise SimulationError(f"{log}: no model shift lines")
    figures = {name: number(value, str(log))
               for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}
    return curves, figures


def trim_table(log):
    """{code: falling trip V} from the trimstep_io bench's log, every code from -16 to +15 exactly once."""
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"no {log}")
    table = {}
    for code, value in re.findall(r"(?m)^code (-?\d+) trip (\S+) V\s*$", log.read_text(errors="replace")):
        if int(code) in table:
            raise SimulationError(f"{log}: code {code} twice")
        table[int(code)] = number(value, str(log))
    if sorted(table) != list(range(-16, 16)):
        raise SimulationError(f"{log}: codes {sorted(table)}, expected -16 to 15")
    return table


def trim_tables(folder):
    """{corner: trim table} for tt and ff_hot from a signoff sim folder of the trimstep_io bench."""
    return {corner: trim_table(Path(folder) / "spec" / "trimstep_io" / corner / "run.log") for corner in ("tt", "ff_hot")}


def sweep_points(path):
    """Transistor shifts from the rf sweep record: {(sweep, corner, MHz, V peak): mV}; a 'none' cell is left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {path}")
    points = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6 or cells[0] not in ("band", "level"):
            continue
        sweep, corner, frequency, peak, shift, _ = cells
        if shift == "none":
            continue
        points[(sweep, corner, number(frequency, str(path)), number(peak, str(path)))] = number(shift, str(path))
    if not points:
        raise SimulationError(f"{path}: no sweep rows")
    return points


def waveform(run_folder, nodes):
    """Runs the deck that signoff left again, with the nodes written out, and returns time and traces."""
    run_folder = Path(run_folder)
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise SimulationError(f"no {deck}")
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        for item in run_folder.iterdir():
            if item.suffix in (".spice", ".sp", ".inc") or item.name == ".spiceinit":
                shutil.copy(item, work / item.name)
        spiceinit = run_folder.parent.parent.parent / "spice" / ".spiceinit"
        if spiceinit.is_file() and not (work / ".spiceinit").exists():
            shutil.copy(spiceinit, work / ".spiceinit")
        text = (work / "run.sp").read_text()
        vectors = " ".join(f"v({node})" for node in nodes)
        control = f".control\nrun\nwrdata wave.txt {vectors}\n.endc\n"
        text = re.sub(r"(?m)^\.end\s*$", control + ".end", text)
        (work / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        table = work / "wave.txt"
        if result.returncode != 0 or not table.is_file():
            raise SimulationError(f"ngspice failed on {deck}: {result.stderr[-400:]}")
        return read_waveform(table, nodes)


def read_waveform(table, nodes):
    time, traces = [], {node: [] for node in nodes}
    for line in Path(table).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 * len(nodes):
            raise SimulationError(f"garbled line in {table}: {line}")
        time.append(number(fields[0], str(table)))
        for index, node in enumerate(nodes):
            traces[node].append(number(fields[2 * index + 1], str(table)))
    if not time:
        raise SimulationError(f"empty waveform in {table}")
    return time, traces


# PLOTS
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Description": f"generated by {GENERATOR}"})
    plt.close(figure)
    print(f"wrote {path}")


def plot_rf_frequency(models, points, path):
    plt = pyplot()
    figure, (closed, plain) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, colour in zip(["tt", "ff_hot"], ["C0", "C3"]):
        curves, figures = models[corner]
        for axes, kind in ((closed, "closed"), (plain, "plain")):
            line = sorted((mhz, mv) for (name, mhz, peak), mv in curves.items() if name == kind and peak == 0.5)
            axes.plot([mhz for mhz, _ in line], [mv for _, mv in line], "-", color=colour, label=f"model, {corner}")
        dots = sorted((mhz, mv) for (sweep, name, mhz, peak), mv in points.items()
                      if sweep == "band" and name == corner and peak == 0.5)
        closed.plot([mhz for mhz, _ in dots], [mv for _, mv in dots], "o", color=colour, label=f"extracted, {corner}")
        if "plain_transistor_mv" in figures:
            plain.plot([100], [figures["plain_transistor_mv"]], "o", color=colour, label=f"extracted, {corner}")
    closed.set_title("replica loops closed", fontsize=9)
    plain.set_title("plain pair (loops opened, gates on VBS)", fontsize=9)
    for axes in (closed, plain):
        axes.set_xscale("log")
        axes.set_xlabel("CW frequency (MHz)")
        axes.set_ylabel("trip shift at 0.5 V peak (mV)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    save(plt, figure, path)


def plot_rf_level(models, points, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner, colour in zip(["tt", "ff_hot"], ["C0", "C3"]):
        curves, _ = models[corner]
        line = sorted((peak, mv) for (name, mhz, peak), mv in curves.items() if name == "closed" and mhz == 100)
        axes.plot([peak for peak, _ in line], [mv for _, mv in line], "-", color=colour, label=f"model, {corner}")
        dots = sorted((peak, mv) for (sweep, name, mhz, peak), mv in points.items()
                      if sweep == "level" and name == corner and mhz == 100)
        axes.plot([peak for peak, _ in dots], [mv for _, mv in dots], "o", color=colour, label=f"extracted, {corner}")
    axes.set_xlabel("CW peak at the pin, 100 MHz (V)")
    axes.set_ylabel("trip shift (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(plt, figure, path)


def plot_trip_temperature(curves, path):
    plt = pyplot()
    figure, (falling, hysteresis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C3"]):
        temps = sorted(curves[corner])
        falling.plot(temps, [1000 * (curves[corner][temp][0] - 1.1) for temp in temps], "o-", color=colour,
                     label=corner)
        hysteresis.plot(temps, [1000 * (curves[corner][temp][1] - curves[corner][temp][0]) for temp in temps],
                        "s-", color=colour, label=corner)
    falling.set_ylabel("falling trip at the pin minus 1.100 V (mV)")
    hysteresis.set_ylabel("hysteresis at the pin, nominal (mV)")
    for axes in (falling, hysteresis):
        axes.set_xlabel("temperature (C)")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    save(plt, figure, path)


def plot_trim(tables, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner, colour in zip(["tt", "ff_hot"], ["C0", "C3"]):
        codes = sorted(tables[corner])
        axes.plot(codes, [tables[corner][code] for code in codes], "o-", markersize=3, color=colour, label=corner)
    axes.axhline(2.90, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code TRIM4..TRIM0, two's complement")
    axes.set_ylabel("falling trip at the pin (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(plt, figure, path)


def plot_sequence(run_folder, path, title, window=None):
    time, traces = waveform(run_folder, ["vdd", "vmon", "nbor"])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for node, label in [("vdd", "VDD"), ("nbor", "NBOR"), ("vmon", "VMON")]:
        axes.plot([t * 1e6 for t in time], traces[node], label=label)
    if window:
        axes.set_xlim(*window)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plots")
    parser.add_argument("--trip", help="signoff sim folder of the trip bench against temperature")
    parser.add_argument("--model", nargs=2, metavar=("TT_LOG", "FF_HOT_LOG"), help="model bench logs at tt and ff_hot")
    parser.add_argument("--sweep", default="doc/rf_sweep.md", help="rf sweep record")
    parser.add_argument("--step", help="run folder of the step bench at one corner")
    parser.add_argument("--powerup", help="run folder of the powerup bench at one corner")
    parser.add_argument("--trim", help="signoff sim folder of the trimstep_io bench at tt and ff_hot")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    if args.trip:
        plot_trip_temperature(trip_against_temperature(args.trip), doc / "trip_temperature.png")
    if args.model:
        models = {"tt": model_curves(args.model[0]), "ff_hot": model_curves(args.model[1])}
        points = sweep_points(args.sweep)
        plot_rf_frequency(models, points, doc / "rf_frequency.png")
        plot_rf_level(models, points, doc / "rf_level.png")
    if args.trim:
        plot_trim(trim_tables(args.trim), doc / "trim_transfer.png")
    if args.step:
        plot_sequence(args.step, doc / "step.png", "pin step from 1.2 V to 1.0 V", window=(38, 42))
    if args.powerup:
        plot_sequence(args.powerup, doc / "powerup.png", "10 us supply ramp, pin at 1.2 V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
