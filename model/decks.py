import pathlib

from .netlist import copy_line
from .variants import VARIANTS, divider_lines

SPARSE = """\
* Sparse 1.3, as the model was fitted and tested with: the configurations ask for KLU, under which the
* kit's resistors gave singular-matrix warnings in the loop range deck, and the noise analysis needs Sparse.
.option sparse"""

PREAMP_PORTS = ["vdd", "vss", "inp", "inn", "inp_lp", "inn_lp", "outp", "outn", "ctrlp", "gatep", "ctrln", "gaten", "vbs", "vbp"]
CLOSED = ["vdd", "0", "tap4", "vref", "inp_lp", "inn_lp", "outp", "outn", "ctrlp", "gatep", "ctrln", "gaten", "vbs", "vbp"]
PLAIN = ["vdd", "0", "tap4", "vref", "inp_lp", "inn_lp", "outp", "outn", "ctrlp", "vbs", "ctrln", "vbs", "vbs", "vbp"]


def top_nets(ports, plain):
    """Top-level name of each preamp net, inner nets reached through the instance."""
    connected = dict(zip(PREAMP_PORTS, PLAIN if plain else CLOSED))
    return lambda net: connected[net] if net in ports else f"xpreamp.{net}"


def circuit(header, netlist, plain=False, pin=None, tee=True, variant=VARIANTS["core"]):
    """The rf bench's circuit: divider, filters, preamp, comparator as load, bias, and the pin drive."""
    connections = " ".join(PLAIN if plain else CLOSED)
    pin = pin or f"{variant.pin:.2f}"
    drive = f"""\
vmon dcsrc 0 {pin}
lfeed dcsrc vmon 1u
vcw cwsrc 0 dc 0 ac 1
rcw cwsrc cwout 50
ccw cwout vmon 10n
""" if tee else f"vmon vmon 0 {pin} ac 1\n"
    return f"""\
.include {header}
{SPARSE}
.include {netlist}
{divider_lines(variant)}* tap line from the divider to the filters and preamp, 18.7 fF in the macro's extraction (python3 -m model.tapline)
xtapline tap4 0 cparasitic C=18.7f
xfilters tap4 vref inp_lp inn_lp ctrlp ctrln gatep gaten 0 filters
xpreamp {connections} preamp
xcomparator vdd 0 outn outp good vbp vbn comparator
cgood good 0 20f
xbias vdd 0 vbp vbn bias

vdd vdd 0 {{vdd}}
vref refsrc 0 {{vref}}
rref refsrc vref 1k
{drive}vbor borsrc 0 0
rbor borsrc bor 1k
vkick kicksrc 0 {{vdd}}
rkick kicksrc kick 1k
"""


def block(header, netlist, ports, branches, frequencies, plain, name, variant):
    """Operating point, AC swing at every preamp net, and DC transfer of a current across each branch."""
    where = top_nets(ports, plain)
    nets = sorted({net for branch in branches for net in branch.nets} - {"vss"})
    probes = " ".join(f"v({where(net)})" for net in nets)
    lines = [f"* model block deck, {name}", circuit(header, netlist, plain, variant=variant)]

    lines.append("* CURRENT ACROSS EACH BRANCH")
    for index, branch in enumerate(branches):
        lines.append(f"iacross{index} {where(branch.ends[0])} {where(branch.ends[1])} dc 0")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", "op", f"print {probes}"]
    lines.append(f"shell rm -f {name}_ac.txt")
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata {name}_ac.txt v(vmon) {probes}"]

    lines += ["tf v(outp,outn) vmon", "let pin_gain = transfer_function", "print pin_gain"]
    for index, _ in enumerate(branches):
        lines += [f"tf v(outp,outn) iacross{index}", f"let across{index} = transfer_function", f"print across{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [where(net) for net in nets], nets


def pwl(values):
    pairs = ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))
    return f"pwl(v(idx), {pairs})"


def paths(header, copies, points, name):
    """Each branch copied alone, its terminals driven along the RF cycle by a DC sweep of the phase index."""
    lines = [f"* model device paths, {name}", f".include {header}", SPARSE, "vidx idx 0 0"]
    for number, (branch, waves) in enumerate(copies):
        rename = {net: f"c{number}_{net}" for net in branch.nets}
        for net in branch.nets:
            driven = f"d{number}_{net}" if net == branch.ends[0] else rename[net]
            lines.append(f"b{number}_{net} {driven} 0 v={pwl(waves[net])}")
        lines.append(f"vm{number} d{number}_{branch.ends[0]} {rename[branch.ends[0]]} 0")
        lines += [copy_line(line, rename, f"c{number}") for line in branch.lines]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vidx 0 {points - 1} 1"]
    for first in range(0, len(copies), 40):
        vectors = " ".join(f"i(vm{number})" for number in range(first, min(first + 40, len(copies))))
        lines.append(f"wrdata {name}_{first // 40}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inlined(text, folder):
    """A bench's text with its .include lines of files in the benches folder replaced by their text."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith(".inc"):
            lines.append(inlined((folder / words[1]).read_text(), folder))
        else:
            lines.append(line)
    return "\n".join(lines)


def rf_transient(header, netlist, bench, root, parameters=None):
    """A transistor bench deck of the project through the same header and netlist."""
    folder = pathlib.Path(root) / "benches"
    text = (folder / bench).read_text()
    body = inlined(text.split("\n", 1)[1], folder)
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    # The last .param of a name wins, so the bench's own defaults stay in place above these.
    settings = "".join(f".param {name}={value:g}\n" for name, value in (parameters or {}).items())
    return f"* {bench} inside the model bench\n.include {header}\n{SPARSE}\n.include {netlist}\n{body}\n{settings}.end\n"
