import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "rsil": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "vsource": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "sumtra": {"VDD": (0, -120), "VSS": (0, 120), "VREF": (120, -60), "IPTAT": (120, -20), "IPTRT": (120, 20),
               "SHDN": (-120, -60), "TRIM": (-120, 20), "ITRIM": (-120, 60)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rsil": "sg13g2_pr/rsil.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "vsource": "vsource.sym",
    "capa": "capa.sym",
    "sumtra": "../sym/sumtra.sym",
}


def um(value):
    return float(value.rstrip("u"))


def junctions(w, ng):
    """Kit default junction areas and perimeters (sg13g2_moshv_mod.lib, as=0 branch)."""
    z1, z2 = 0.34, 0.38
    wf = um(w) / ng
    if ng % 2:
        area = wf * (z1 + (ng - 1) / 2 * z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return area, area, perim, perim
    as_ = wf * (2 * z1 + max(0, (ng - 2) / 2) * z2)
    ad = wf * z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2)
    pd = (wf + z2) * ng
    return as_, ad, ps, pd


def fmt(x):
    return f"{x:.6g}"


class Sheet:
    """An xschem schematic on the kit's symbols, each pin joined by a lab_pin label."""

    def __init__(self, name):
        self.name = name
        self.lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.text(-400, -800, f"Typed out by scripts/schematic/{name}.py, which holds the sizes. Edit the script and rerun it.")

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def place(self, kind, x, y, attrs, nets):
        self.lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, dx > 0 or (kind in ("rppd", "rsil", "cap", "vsource", "capa")))

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, name, x, y, w, l, d, g, s, b, ng=1, note=None):
        as_, ad, ps, pd = junctions(w, ng)
        model = f"sg13_hv_{kind}"
        attrs = (f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X\n"
                 f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 f"as={fmt(as_)}p ad={fmt(ad)}p ps={fmt(ps)}u pd={fmt(pd)}u")
        self.place(kind, x, y, attrs, {"D": d, "G": g, "S": s, "B": b})
        if note:
            self.text(x + 50, y - 50, note)

    def npn(self, name, x, y, c, b, e, nx, note=None):
        # selft stays off, because the card's self-heating stalls transients near zero current
        attrs = (f"name={name} model=npn13G2 spiceprefix=X Nx={nx} selft=0\n"
                 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"')
        self.place("npn", x, y, attrs, {"C": c, "B": b, "E": e, "S": "VSS"})
        if note:
            self.text(x + 50, y - 20, note)

    def res(self, name, x, y, w, l, p, m, note=None, model="rppd"):
        attrs = f"name={name} w={w} l={l} model={model} body=VSS spiceprefix=X b=0 m=1"
        self.place(model, x, y, attrs, {"P": p, "M": m})
        if note:
            self.text(x + 40, y - 20, note)

    def string(self, name, x, y, w, l, top, bottom, count, note=None, pitch=80):
        """Series string of equal rppd segments, drawn as a row."""
        nets = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
        for k in range(count):
            self.res(f"{name}{k}", x + k * pitch, y, w, l, nets[k], nets[k + 1])
        if note:
            self.text(x, y + 50, note)

    def cap(self, name, x, y, w, l, c0, c1, note=None):
        attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        self.place("cap", x, y, attrs, {"c0": c0, "c1": c1})
        if note:
            self.text(x + 40, y - 20, note)

    def ports(self, names, x=-400, y=-400):
        for k, net in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")

    def write(self):
        (ROOT / "sch" / f"{self.name}.sch").write_text("\n".join(self.lines) + "\n")
