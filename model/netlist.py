import re
from dataclasses import dataclass, field

from .spice import SimulationError

TRANSISTORS = {"sg13_hv_pmos", "sg13_hv_nmos"}
SUPPLIES = {"vdd", "vss"}


@dataclass
class Branch:
    """Parallel fingers of one device: same gate, body and channel nets."""
    model: str
    gate: str
    body: str
    ends: tuple                # channel nets, sorted; current is counted from ends[0] to ends[1]
    lines: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.ends[0]}_{self.gate}_{self.ends[1]}"

    @property
    def nets(self):
        return sorted({self.gate, self.body, *self.ends})


def subckt(text, cell):
    """Ports and element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", joined)
    if not match:
        raise SimulationError(f"no .subckt {cell} in the netlist")
    ports = [port.lower() for port in match[1].split() if "=" not in port]
    lines = [line.strip() for line in match[2].splitlines() if line.strip() and line.strip()[0] not in "*."]
    return ports, lines


def branches(text, cell):
    ports, lines = subckt(text, cell)
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) != 6 or words[5].lower() not in TRANSISTORS:
            continue
        drain, gate, source, body = (word.lower() for word in words[1:5])
        if drain == source:
            continue                                    # shorted dummy
        key = (words[5].lower(), gate, body, tuple(sorted((drain, source))))
        found.setdefault(key, Branch(*key)).lines.append(line)
    if not found:
        raise SimulationError(f"no transistors in .subckt {cell}")
    return ports, list(found.values())


def copy_line(line, rename, prefix):
    """One device line with its instance name prefixed and its nets renamed."""
    words = line.split()
    nets = [rename[word.lower()] for word in words[1:5]]
    return " ".join([f"{words[0]}_{prefix}", *nets, *words[5:]])
