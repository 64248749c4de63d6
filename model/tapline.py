import argparse
import pathlib
import re
import sys


def net_capacitance(path, net):
    """Sum of the extracted wiring capacitors on one net of a flat netlist, in farads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    total, found, subcircuit = 0.0, False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuit = True
            found = found or net.lower() in (word.lower() for word in words[2:])
        if words[0][0] not in "Cc" or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if net.lower() not in nodes or nodes[0] == nodes[1]:
            continue
        match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)f?", words[3].lower())
        if not match:
            raise ValueError(f"{path}:{number}: unread capacitor value {words[3]!r}")
        total += float(match[1]) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2]]
        found = True
    if not subcircuit:
        raise ValueError(f"{path} holds no .subckt")
    if not found:
        raise ValueError(f"{path} has no net {net}")
    return total


def line_capacitance(macro, leaves):
    """The macro's capacitance on its tap net less what each leaf's own extraction already carries."""
    whole = net_capacitance(*macro)
    parts = [net_capacitance(*leaf) for leaf in leaves]
    return whole, sum(parts), whole - sum(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tap line capacitance: the macro's extraction less the leaves' own.")
    parser.add_argument("macro", help="NETLIST:NET of the macro's extraction")
    parser.add_argument("leaves", nargs="+", help="NETLIST:NET of each leaf's extraction on the same net")
    args = parser.parse_args(argv)
    split = lambda text: tuple(text.rsplit(":", 1)) if ":" in text else parser.error(f"{text} is no NETLIST:NET")
    whole, parts, line = line_capacitance(split(args.macro), [split(leaf) for leaf in args.leaves])
    print(f"tap_net_ff = {whole * 1e15:.2f}")
    print(f"leaves_ff = {parts * 1e15:.2f}")
    print(f"tap_line_ff = {line * 1e15:.2f}")
    if line < 0:
        print("tap line: the leaves carry more than the macro, so the nets named do not match", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
