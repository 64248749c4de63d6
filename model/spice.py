import math
import os
import pathlib
import re
import subprocess

KIT = "ihp-sg13g2"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice reports many failures on stdout and still exits 0
FAILURES = re.compile(
    r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*"
    r"|.*could not find.*|.*no such vector.*|.*not available or has zero length.*)$"
)


class SimulationError(RuntimeError):
    pass


def prepare(folder):
    """Start-up file for our own ngspice runs: one thread and the kit's compiled models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = pathlib.Path(root) / KIT / "libs.tech" / "ngspice" / "osdi" / name
        if not path.exists():
            raise SimulationError(f"{path} is missing")
        lines.append(f"osdi {path}")
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def start(deck, name, folder):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    return process, log, folder / f"{name}.log"


def finish(job):
    """Waits for the run. Its limits are ngspice's own step and iteration counts, not a wall-clock time."""
    process, log, path = job
    try:
        code = process.wait()
    finally:
        log.close()
    text = path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{path.name}: ngspice exited with {code}")
    failure = FAILURES.search(text)
    if failure:
        raise SimulationError(f"{path.name}: {failure[1].strip()}")
    return text


def run(decks, folder):
    """Runs {name: deck} two at a time and returns {name: log text}."""
    names = list(decks)
    logs = {}
    for first in range(0, len(names), 2):
        jobs = {name: start(decks[name], name, folder) for name in names[first:first + 2]}
        for name, job in jobs.items():
            logs[name] = finish(job)
    return logs


def number(word, source="log"):
    """A finite number written in a log or table; anything else raises."""
    if not re.fullmatch(NUMBER, word.strip()) or not math.isfinite(float(word)):
        raise SimulationError(f"{source}: '{word}' is not a number")
    return float(word)


def values(text, names, source="log"):
    """The last 'name = number' of each name in a log; a missing or non-finite one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise SimulationError(f"{source}: no value for {name}")
        found[name] = number(matches[-1], f"{source}: {name}")
    return found


def figure(log, name):
    """The last 'name = number' in a run log file; a missing file, name or value raises."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise SimulationError(f"no {log}")
    return values(log.read_text(errors="replace"), [name], str(log))[name]


def table(path, columns=None):
    """Rows of a wrdata file with its vector names as header; garbled or short rows raise."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} is missing")
    header = None
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if not re.fullmatch(NUMBER, words[0]):
            header = header or words
            continue
        if not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path.name}: garbled row '{line.strip()}'")
        row = [float(word) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path.name}: non-finite value in '{line.strip()}'")
        if header and len(row) != len(header):
            raise SimulationError(f"{path.name}: {len(row)} columns under {len(header)} names")
        if columns and len(row) != columns:
            raise SimulationError(f"{path.name}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path.name} holds no data")
    return header, rows
