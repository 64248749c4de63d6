import pathlib

PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

HEAD = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Sheet:
    def __init__(self):
        self.lines = list(HEAD)
        self.label_count = 0
        self.pin_count = 0

    def label(self, x, y, net, right):
        self.label_count += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def pin(self, kind, x, y, net):
        self.pin_count += 1
        flip = 1 if kind == "opin" else 0
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{self.pin_count} lab={net}}}")

    def text(self, x, y, words):
        words = words.replace("\\n", "\n")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, w, l, ng, g, d, s, b, note):
        symbol = PMOS if kind == "p" else NMOS
        model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        self.label(x - 20, y, g, False)
        if kind == "p":
            self.label(x + 20, y - 30, s, True)
            self.label(x + 20, y + 30, d, True)
        else:
            self.label(x + 20, y - 30, d, True)
            self.label(x + 20, y + 30, s, True)
        self.label(x + 20, y, b, True)
        if note:
            self.text(x + 90, y - 10, note)

    def wire_load(self, name, x, y, net, value, note):
        self.lines.append(
            f"C {{{CPARA}}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, "VSS", True)
        if note:
            self.text(x + 20, y - 10, note)

    def write(self, name):
        self.lines.insert(6, "T {Drawn by xschem/draw/comparator_output.py, edit that and run it again} 0 -800 0 0 0.3 0.3 {}")
        pathlib.Path(__file__).parent.parent.joinpath(f"{name}.sch").write_text("\n".join(self.lines) + "\n")


def comparator(p):
    sheet = Sheet()
    for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                                         ("opin", "OUT"), ("ipin", "VBP"), ("ipin", "VBN")]):
        sheet.pin(kind, -400, -400 + 30 * index, net)
    sheet.text(-400, -160, "VBN is not used")

    sheet.text(0, -480, "FIRST STAGE")
    sheet.mos("p", "M1", 0, -400, p["tail_w"], "4u", p["tail_ng"], "VBP", "TAIL", "VDD", "VDD", "3 uA tail, three units")
    sheet.mos("p", "M2", 0, -250, p["in_w"], p["in_l"], p["in_ng"], "INP", "STAGE1", "TAIL", "VDD", p["in_note"])
    sheet.mos("p", "M3", 400, -250, p["in_w"], p["in_l"], p["in_ng"], "INN", "MIRROR", "TAIL", "VDD", "matched to M2")
    sheet.text(-400, -120, "Pair body at VDD. The body effect raises VSG,\nwhich keeps the pair saturated with its inputs at 0.6 V (ff_hot).")
    sheet.mos("n", "M4", 0, -100, p["mir_w"], p["mir_l"], p["mir_ng"], "MIRROR", "STAGE1", "VSS", "VSS", p["mir_note"])
    sheet.mos("n", "M5", 400, -100, p["mir_w"], p["mir_l"], p["mir_ng"], "MIRROR", "MIRROR", "VSS", "VSS", "diode on the INN side")

    sheet.text(800, -480, "SECOND STAGE")
    sheet.mos("p", "M6", 800, -400, p["tail_w"], "4u", p["tail_ng"], "VBP_LOCAL", "OUT", "VDD", "VDD", "3 uA source, three units")
    sheet.mos("n", "M7", 800, -100, p["cs_w"], p["cs_l"], p["cs_ng"], "STAGE1", "OUT", "VSS", "VSS", p["cs_note"])

    sheet.text(400, 50, "STAGE1 CLAMP")
    sheet.mos("p", "M8", 400, 130, "0.5u", "1u", 1, "VSS", "VSS", "STAGE1", "VDD",
              "Limits STAGE1 to about one PMOS threshold to speed recovery\nafter a large input. It is off near the M7 trip level\nand adds no offset.")

    sheet.text(0, 250, "WIRE LOADS")
    sheet.wire_load("C1", 0, 330, "STAGE1", "5f", "")
    sheet.wire_load("C2", 200, 330, "OUT", "10f", "route to the output cell")

    # M6 takes VBP through an RC to keep the edge on OUT off the shared bias line
    sheet.lines.append("C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 "
                       "{name=R1 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}")
    sheet.label(1200, -430, "VBP", True)
    sheet.label(1200, -370, "VBP_LOCAL", True)
    sheet.lines.append("C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 "
                       "{name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}")
    sheet.label(1400, -430, "VBP_LOCAL", True)
    sheet.label(1400, -370, "VDD", True)
    return sheet


def output(p):
    sheet = Sheet()
    for index, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("ipin", "PGOOD"),
                                         ("opin", "NBOR"), ("opin", "BOR"), ("opin", "KICK"), ("ipin", "VBP")]):
        sheet.pin(kind, -400, -400 + 30 * index, net)
    sheet.text(-400, -130, "VBP is not used")

    sheet.text(0, -580, "SCHMITT TRIGGER")
    sheet.mos("p", "M1", 0, -500, p["sp_w"], "0.45u", 1, "IN", "UPPER", "VDD", "VDD", "2u, light load on IN")
    sheet.mos("p", "M2", 0, -380, p["sp_w"], "0.45u", 1, "IN", "TRIGGER", "UPPER", "VDD", "as M1")
    sheet.mos("n", "M3", 0, -260, p["sn_w"], "0.45u", 1, "IN", "TRIGGER", "LOWER", "VSS", "1u, light load on IN")
    sheet.mos("n", "M4", 0, -140, p["sn_w"], "0.45u", 1, "IN", "LOWER", "VSS", "VSS", "as M3")
    sheet.mos("p", "M5", 300, -440, p["fp_w"], p["fp_l"], 1, "TRIGGER", "VSS", "UPPER", "VDD", p["fp_note"])
    sheet.mos("n", "M6", 300, -200, p["fn_w"], p["fn_l"], 1, "TRIGGER", "VDD", "LOWER", "VSS", p["fn_note"])

    sheet.text(800, -580, "HOLD FROM PGOOD")
    sheet.mos("p", "M7", 800, -500, "2u", "0.45u", 1, "PGOOD", "HOLD", "VDD", "VDD", "minimum inverter")
    sheet.mos("n", "M8", 800, -380, "1u", "0.45u", 1, "PGOOD", "HOLD", "VSS", "VSS", "")

    sheet.text(800, -300, "DECISION NOR")
    sheet.mos("p", "M9", 800, -240, "4u", "0.45u", 2, "HOLD", "SERIES", "VDD", "VDD", "4u, two in series")
    sheet.mos("p", "M10", 800, -120, "4u", "0.45u", 2, "TRIGGER", "GOOD", "SERIES", "VDD", "as M9")
    sheet.mos("n", "M11", 800, 0, "1u", "0.45u", 1, "TRIGGER", "GOOD", "VSS", "VSS", "1u")
    sheet.mos("n", "M12", 1100, 0, "1u", "0.45u", 1, "HOLD", "GOOD", "VSS", "VSS",
              "Holds GOOD low during a supply ramp.\nHOLD tracks VDD while PGOOD is low,\nwhich keeps this device on even in subthreshold.")

    sheet.text(1600, -580, "NBOR DRIVER")
    sheet.mos("p", "M13", 1600, -500, "2u", "0.45u", 1, "GOOD", "DRIVE", "VDD", "VDD", "predriver, 1:3 taper")
    sheet.mos("n", "M14", 1600, -380, "1u", "0.45u", 1, "GOOD", "DRIVE", "VSS", "VSS", "")
    sheet.mos("p", "M15", 1600, -260, p["np_w"], "0.45u", p["np_ng"], "DRIVE", "NBOR", "VDD", "VDD", "1 pF off-chip load")
    sheet.mos("n", "M16", 1600, -140, p["nn_w"], "0.45u", p["nn_ng"], "DRIVE", "NBOR", "VSS", "VSS", "3u, edges near 2 ns")

    sheet.text(1600, -40, "BOR")
    sheet.mos("p", "M17", 1600, 40, "2u", "0.45u", 1, "GOOD", "BOR", "VDD", "VDD", "drives the hysteresis switch gate")
    sheet.mos("n", "M18", 1600, 160, "1u", "0.45u", 1, "GOOD", "BOR", "VSS", "VSS", "")

    sheet.text(2300, -580, "KICK")
    sheet.text(2300, -60, "KICK and NBOR both take GOOD through two inverters\nto keep the coupled tap step in time with the NBOR edge.")
    sheet.mos("p", "M19", 2300, -500, "1u", "0.45u", 1, "GOOD", "KICK_DRIVE", "VDD", "VDD", "small first stage")
    sheet.mos("n", "M20", 2300, -380, "0.5u", "0.45u", 1, "GOOD", "KICK_DRIVE", "VSS", "VSS", "")
    sheet.mos("p", "M21", 2300, -260, p["kp_w"], "0.45u", 1, "KICK_DRIVE", "KICK", "VDD", "VDD", "35 fF coupling load")
    sheet.mos("n", "M22", 2300, -140, p["kn_w"], "0.45u", 1, "KICK_DRIVE", "KICK", "VSS", "VSS", "")

    sheet.text(0, 100, "WIRE LOADS")
    sheet.wire_load("C1", 0, 180, "IN", "5f", "")
    sheet.wire_load("C2", 200, 180, "TRIGGER", "5f", "")
    sheet.wire_load("C6", 1000, 180, "UPPER", "5f", "keeps the stack nodes")
    sheet.wire_load("C7", 1200, 180, "LOWER", "5f", "from floating mid-flip")
    sheet.wire_load("C3", 400, 180, "GOOD", "5f", "")
    sheet.wire_load("C4", 600, 180, "BOR", "20f", "route to the divider")
    sheet.wire_load("C5", 800, 180, "KICK", "20f", "route to the divider")
    return sheet


COMPARATOR = dict(tail_w="6u", tail_ng=3,
                  in_w="20u", in_l="1u", in_ng=4, in_note="20 um2 for offset, wide for gm",
                  mir_w="1u", mir_l="8u", mir_ng=1, mir_note="long l, low offset share",
                  cs_w="0.6u", cs_l="0.6u", cs_ng=1, cs_note="small, light load on STAGE1")
OUTPUT = dict(sp_w="2u", sn_w="1u", fp_w="1u", fp_l="4u", fp_note="sets the falling threshold", fn_w="1u", fn_l="4u", fn_note="sets the rising threshold",
              np_w="6u", np_ng=2, nn_w="3u", nn_ng=1, kp_w="2u", kn_w="1u")

if __name__ == "__main__":
    comparator(COMPARATOR).write("comparator")
    output(OUTPUT).write("output")
