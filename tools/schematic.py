# ------------------------------------------------------------------------------
# schematic.py    flat xschem leaf cells from a device list
# ------------------------------------------------------------------------------
"""Write a flat xschem schematic of SG13G2 kit devices from Python.

A cell script in tools/cells builds one Schematic and writes it:

    from schematic import Schematic

    sheet = Schematic("clock_gen", "non-overlapping phases and strobe")
    sheet.pins("in", "clk")
    sheet.pins("out", "phi1", "phi2")
    sheet.pins("inout", "vddd", "vss")
    sheet.section("clock input")
    sheet.inverter("CK", "clk", "clkb", wn=1, wp=2, why="one gate load on CLK")
    sheet.resistor("RD", "clkb", "d", w=0.5, l=20, why="10 kohm with CD: delay")
    sheet.cap("CD", "d", "vss", w=8, l=8, why="about 100 fF with RD")
    sheet.write()

write() puts the file at xschem/NAME.sch of the project, whatever the
working directory, and names the calling script in the banner text, so the
sheet must not be edited by hand. Pass a path to write elsewhere (trials).

Methods
    Schematic(name, description, supply="vddd", ground="vss")
    pins(direction, *nets)                      direction "in", "out" or "inout"
    section(title)                              heading over the devices that follow
    nmos(name, d, g, s, w, l, why, body=None, m=1, ng=1)
    pmos(name, d, g, s, w, l, why, body=None, m=1, ng=1)
    cap(name, top, bottom, w, l, why, m=1)      cap_cmim, plate w and l
    resistor(name, a, b, w, l, why, bends=0, body=None)     rppd
    inverter(name, a, y, wn, wp, why, why_p=None, ln=0.13, lp=0.13)
    nand(name, inputs, y, wn, wp, why, why_p=None)
    nand2(name, a, b, y, wn, wp, why)           MNXA, MNXB, net x_stack
    nor(name, inputs, y, wn, wp, why, why_p=None)
    gate(name, pulldown, y, wn, wp, why, why_p=None)
    tgate(name, a, b, on, onb, wn, wp, why, why_p=None)
    write(path=None)                            returns the path written

Conventions
    Sizes are in um, and a MOS width is the total over its ng fingers. Every
    device takes `why`, the reason for its size, which is printed beside it;
    in the gates it goes to the NMOS and to the PMOS unless why_p is given.
    A section title may carry a second line, after a newline, as a note on
    the group. Pins keep the order of the pins() calls, and that order is the
    port order of the netlist. Device names are the instance names, so start
    them with M, C or R.
    MOS sizes are written with a u suffix and cap_cmim and rppd sizes in
    metres (8e-6), the forms the kit's xschem DRC procedures read.
    Bodies default to the supply (PMOS) and ground (NMOS, rppd) nets named
    when the Schematic is made.
    A gate named X places MNX1.. and MPX1.. with inner stack nodes x_n1..
    and x_p1... Its pull-down is a net name, ("series", e1, e2, ...) or
    ("parallel", e1, e2, ...), and the pull-up is the dual. In the pull-down
    the first term of a series sits at the output, in the pull-up at the
    supply. nand and nor are the plain series and parallel cases.
    Labels are lab_pin objects placed exactly on the symbol pins, so the
    netlist needs no wires. rppd bends add head segments as in the kit's
    formula.
"""

import os
import sys

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"

# pin offsets from the instance origin, and symbols
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "res": "sg13g2_pr/rppd.sym",
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _um(value):
    return f"{value:g}u"


def _dual(expr):
    if isinstance(expr, str):
        return expr
    kind, *terms = expr
    return ("parallel" if kind == "series" else "series", *[_dual(term) for term in terms])


class Schematic:
    def __init__(self, name, description, supply="vddd", ground="vss"):
        self.name = name
        self.description = description
        self.supply = supply
        self.ground = ground
        self.pin_list = []
        self.devices = []
        self.titles = {}

    # ==== pins and sections ====
    def pins(self, direction, *nets):
        for net in nets:
            self.pin_list.append((direction, net))

    def section(self, title):
        self.titles[len(self.devices)] = title

    # ==== kit devices ====
    def nmos(self, name, d, g, s, w, l, why, body=None, m=1, ng=1):
        nets = {"d": d, "g": g, "s": s, "b": body or self.ground}
        self.devices.append(("nmos", name, nets, {"w": w, "l": l, "m": m, "ng": ng}, why))

    def pmos(self, name, d, g, s, w, l, why, body=None, m=1, ng=1):
        nets = {"d": d, "g": g, "s": s, "b": body or self.supply}
        self.devices.append(("pmos", name, nets, {"w": w, "l": l, "m": m, "ng": ng}, why))

    def cap(self, name, top, bottom, w, l, why, m=1):
        self.devices.append(("cap", name, {"c0": top, "c1": bottom}, {"w": w, "l": l, "m": m}, why))

    def resistor(self, name, a, b, w, l, why, bends=0, body=None):
        nets = {"p": a, "m": b}
        size = {"w": w, "l": l, "b": bends, "body": body or self.ground}
        self.devices.append(("res", name, nets, size, why))

    # ==== gates ====
    def inverter(self, name, a, y, wn, wp, why, why_p=None, ln=0.13, lp=0.13):
        self.pmos(f"MP{name}", y, a, self.supply, wp, lp, why_p or why)
        self.nmos(f"MN{name}", y, a, self.ground, wn, ln, why)

    def nand(self, name, inputs, y, wn, wp, why, why_p=None):
        self.gate(name, ("series", *inputs), y, wn, wp, why, why_p)

    def nand2(self, name, a, b, y, wn, wp, why):
        """Two-input NAND named by input (MNXA, MNXB, ...), input a at the output end."""
        stack = f"{name.lower()}_stack"
        self.nmos(f"MN{name}A", y, a, stack, wn, 0.13, why)
        self.nmos(f"MN{name}B", stack, b, self.ground, wn, 0.13, why)
        self.pmos(f"MP{name}A", y, a, self.supply, wp, 0.13, why)
        self.pmos(f"MP{name}B", y, b, self.supply, wp, 0.13, why)

    def nor(self, name, inputs, y, wn, wp, why, why_p=None):
        self.gate(name, ("parallel", *inputs), y, wn, wp, why, why_p)

    def gate(self, name, pulldown, y, wn, wp, why, why_p=None):
        """Static gate: y is low while the pull-down expression conducts."""
        counters = {"n": [0, 0], "p": [0, 0]}
        self._network(name, "n", pulldown, y, self.ground, wn, why, counters["n"])
        self._network(name, "p", _dual(pulldown), self.supply, y, wp, why_p or why, counters["p"])

    def tgate(self, name, a, b, on, onb, wn, wp, why, why_p=None):
        self.nmos(f"MN{name}", a, on, b, wn, 0.13, why)
        self.pmos(f"MP{name}", a, onb, b, wp, 0.13, why_p or why)

    def _network(self, name, kind, expr, top, bottom, width, why, counter):
        if isinstance(expr, str):
            counter[0] += 1
            device = f"M{kind.upper()}{name}{counter[0]}"
            # NMOS drain and PMOS source are on the upper node
            if kind == "n":
                self.nmos(device, top, expr, bottom, width, 0.13, why)
            else:
                self.pmos(device, bottom, expr, top, width, 0.13, why)
            return
        joint, *terms = expr
        if joint == "parallel":
            for term in terms:
                self._network(name, kind, term, top, bottom, width, why, counter)
            return
        node = top
        for index, term in enumerate(terms):
            if index == len(terms) - 1:
                lower = bottom
            else:
                counter[1] += 1
                lower = f"{name.lower()}_{kind}{counter[1]}"
            # the pull-up stack is written from the supply down, so its first term sits at the supply
            self._network(name, kind, term, node, lower, width, why, counter)
            node = lower

    # ==== output ====
    def _instance(self, kind, name, size, x, y):
        if kind == "cap":
            return (f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                    f"w={size['w']:g}e-6 l={size['l']:g}e-6 m={size['m']} spiceprefix=X}}")
        if kind == "res":
            return (f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} model=rppd "
                    f"w={size['w']:g}e-6 l={size['l']:g}e-6 m=1 b={size['b']} "
                    f"body={size['body']} spiceprefix=X}}")
        return (f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} l={_um(size['l'])} "
                f"w={_um(size['w'])} ng={size['ng']} m={size['m']} model=sg13_lv_{kind} spiceprefix=X}}")

    def text(self, generator):
        lines = [HEADER]
        banner = f"{self.name}.sch    {self.description}\ngenerated by {generator}"
        lines.append(f"T {{{banner}}} -400 -580 0 0 0.4 0.4 {{}}")
        for index, (direction, net) in enumerate(self.pin_list):
            lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {-440 + 30 * index} 0 0 "
                         f"{{name=p{index + 1} lab={net}}}")

        pitch_x, pitch_y, columns = 700, 160, 6
        row, column, label = 0.0, 0, 0
        for index, (kind, name, nets, size, why) in enumerate(self.devices):
            if index in self.titles:
                if column:
                    row, column = row + 1, 0
                lines.append(f"T {{{self.titles[index]}}} -20 {int(-460 + row * pitch_y)} 0 0 0.3 0.3 {{}}")
                row += 0.4
            x, y = column * pitch_x, int(-380 + row * pitch_y)
            lines.append(self._instance(kind, name, size, x, y))
            for pin, (dx, dy) in PINS[kind].items():
                label += 1
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                             f"{{name=l{label} lab={nets[pin]}}}")
            lines.append(f"T {{{why}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
            column += 1
            if column == columns:
                row, column = row + 1, 0
        return "\n".join(lines) + "\n"

    def write(self, path=None):
        names = [device[1] for device in self.devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{self.name}: repeated device names {', '.join(repeated)}")
        script = getattr(sys.modules["__main__"], "__file__", None)
        generator = os.path.relpath(os.path.abspath(script), ROOT) if script else "an interactive session"
        path = path or os.path.join(ROOT, "xschem", f"{self.name}.sch")
        with open(path, "w") as handle:
            handle.write(self.text(generator))
        return path
