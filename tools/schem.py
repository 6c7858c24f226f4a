"""Writes xschem sheets for the generators: devices as (name, kind, w_um, l_um, d, g, s, b)."""

FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'


def num(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def mos(self, x, y, name, kind, w, l, d, g, s, b):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        area = num(w * 0.34)
        perim = num(2 * (w + 0.34))
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={num(l)}u w={num(w)}u ng=1 m=1 model={model} spiceprefix=X\n"
            f"{FMT}\nad={area}p as={area}p pd={perim}u ps={perim}u}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, b, 1)

    def cap(self, x, y, name, w, l, plus, minus):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={num(w)}e-6 l={num(l)}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)

    def ports(self, x, y, names):
        for i, n in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 30 * i} 0 0 {{name=p{i + 1} lab={n}}}")

    def write(self, path, head=None):
        body = "\n".join(self.lines) + "\n"
        open(path, "w").write(body)
