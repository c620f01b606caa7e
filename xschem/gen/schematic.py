from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "two": {"top": (0, -30), "bottom": (0, 30)},
}
PORTS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


class Grid:
    """hands out places column by column, top to bottom"""

    def __init__(self, x0, y0, dx, dy, rows):
        self.x0, self.y0, self.dx, self.dy, self.rows = x0, y0, dx, dy, rows
        self.col, self.row = 0, 0

    def column(self):
        if self.row:
            self.col += 1
            self.row = 0

    def spot(self):
        place = (self.x0 + self.col * self.dx, self.y0 + self.row * self.dy)
        self.row += 1
        if self.row >= self.rows:
            self.column()
        return place


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.points = []
        self.labels = {}
        self.ports = 0
        self.count = 0

    def add(self, line, x, y):
        self.lines.append(line)
        self.points.append((x, y))

    def text(self, words, at, size=0.3):
        x, y = at
        self.add(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}", x, y)

    def port(self, kind, net, at):
        x, y = at
        self.ports += 1
        self.add(f"C {{{PORTS[kind]}}} {x} {y} 0 0 {{name=p{self.ports} lab={net}}}", x, y)

    def port_column(self, ports, at, step):
        x, y = at
        for index, (kind, net) in enumerate(ports):
            self.port(kind, net, (x, y + step * index))

    def label(self, x, y, net, right):
        # two labels on one point join their nets, so refuse a clash
        if self.labels.setdefault((x, y), net) != net:
            raise SystemExit(f"{self.name}: labels {self.labels[x, y]} and {net} meet at {x} {y}")
        self.count += 1
        self.add(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{self.count} lab={net}}}", x, y)

    def device(self, symbol, pins, at, nets, attributes, note):
        if isinstance(at, Grid):
            at = at.spot()
        x, y = at
        self.add(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}", x, y)
        if note:
            self.text(note, (x + 30, y - 65), 0.2)
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx >= 0)

    # devices
    def nmos(self, name, at, d, g, s, b="vss", *, w, l="0.13u", ng=1, note=None):
        self.device("sg13_lv_nmos", PINS["nmos"], at, {"D": d, "G": g, "S": s, "B": b},
                    f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X", note)

    def pmos(self, name, at, d, g, s, b="vdd", *, w, l="0.13u", ng=1, note=None):
        self.device("sg13_lv_pmos", PINS["pmos"], at, {"S": s, "G": g, "D": d, "B": b},
                    f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X", note)

    def cmim(self, name, at, top, bottom, w, l=None, note=None):
        self.device("cap_cmim", PINS["two"], at, {"top": top, "bottom": bottom},
                    f"name={name} model=cap_cmim w={w} l={l or w} m=1 spiceprefix=X", note)

    def rppd(self, name, at, plus, minus, w, l, note=None):
        self.device("rppd", PINS["two"], at, {"top": plus, "bottom": minus},
                    f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1", note)

    def cpara(self, name, at, net, c, note=None):
        self.device("cap_cpara", PINS["two"], at, {"top": net, "bottom": "vss"},
                    f"name={name} model=cparasitic C={c} spiceprefix=X", note)

    # gates on a grid
    def inverter(self, grid, name, a, y, wn="1u", wp="2u", note=None):
        self.pmos(f"M{name}p", grid, y, a, "vdd", w=wp, note=note)
        self.nmos(f"M{name}n", grid, y, a, "vss", w=wn)

    def nand(self, grid, name, inputs, y, wn="1u", wp="1u", note=None):
        for i, a in enumerate(inputs):
            self.pmos(f"M{name}p{i}", grid, y, a, "vdd", w=wp, note=None if i else note)
        node = y
        for i, a in enumerate(inputs):
            below = "vss" if i == len(inputs) - 1 else f"{name.lower()}_{i}"
            self.nmos(f"M{name}n{i}", grid, node, a, below, w=wn)
            node = below

    def nor(self, grid, name, inputs, y, wn="0.5u", wp="2u", note=None):
        node = "vdd"
        for i, a in enumerate(inputs):
            below = y if i == len(inputs) - 1 else f"{name.lower()}_{i}"
            self.pmos(f"M{name}p{i}", grid, below, a, node, w=wp, note=None if i else note)
            node = below
        for i, a in enumerate(inputs):
            self.nmos(f"M{name}n{i}", grid, y, a, "vss", w=wn)

    def tgate(self, grid, name, a, y, on, on_b, wn="0.5u", wp="1u"):
        self.nmos(f"M{name}n", grid, a, on, y, w=wn)
        self.pmos(f"M{name}p", grid, y, on_b, a, w=wp)

    def write(self):
        xs, ys = zip(*self.points)
        banner = f"generated by xschem/gen/{self.name}.py, edit the generator and run make schematics"
        head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                f"T {{{banner}}} {min(xs)} {min(ys) - 120} 0 0 0.4 0.4 {{}}"]
        (XSCHEM / f"{self.name}.sch").write_text("\n".join(head + self.lines) + "\n")
