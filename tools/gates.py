"""scratch gate builder on top of schem.Sheet"""
from schem import Sheet


class Circuit:
    def __init__(self):
        self.groups = []  # (title, [gates]); gate = (note, [devices])

    def group(self, title):
        self.groups.append((title, []))

    def add(self, note, devices):
        self.groups[-1][1].append((note, devices))

    def inv(self, name, a, y, wn, wp, note=""):
        self.add(note, [(f"M{name}N", "n", wn, 0.13, y, a, "VSS", "VSS"),
                        (f"M{name}P", "p", wp, 0.13, y, a, "VDD", "VDD")])

    def nand(self, name, ins, y, wn, wp, note=""):
        # ins[0] sits next to the output
        devs, top = [], y
        for i, a in enumerate(ins):
            bottom = "VSS" if i == len(ins) - 1 else f"{name}_{i + 1}"
            devs.append((f"M{name}N{i + 1}", "n", wn, 0.13, top, a, bottom, "VSS"))
            top = bottom
        for i, a in enumerate(ins):
            devs.append((f"M{name}P{i + 1}", "p", wp, 0.13, y, a, "VDD", "VDD"))
        self.add(note, devs)

    def nor(self, name, ins, y, wn, wp, note=""):
        # ins[0] sits next to the output
        devs, drain = [], y
        for i, a in enumerate(ins):
            source = "VDD" if i == len(ins) - 1 else f"{name}_{i + 1}"
            devs.append((f"M{name}P{i + 1}", "p", wp, 0.13, drain, a, source, "VDD"))
            drain = source
        for i, a in enumerate(ins):
            devs.append((f"M{name}N{i + 1}", "n", wn, 0.13, y, a, "VSS", "VSS"))
        self.add(note, devs)

    def aoi(self, name, ands, ors, y, wn, wp, note=""):
        # not(and(ands) or ors): ands in series from the output, ors[0] next to the output in the pull-up
        devs, top = [], y
        for i, a in enumerate(ands):
            bottom = "VSS" if i == len(ands) - 1 else f"{name}_n{i + 1}"
            devs.append((f"M{name}NA{i + 1}", "n", wn[0], 0.13, top, a, bottom, "VSS"))
            top = bottom
        for i, a in enumerate(ors):
            devs.append((f"M{name}NO{i + 1}", "n", wn[1], 0.13, y, a, "VSS", "VSS"))
        drain = y
        for i, a in enumerate(ors):
            source = f"{name}_p{i + 1}"
            devs.append((f"M{name}PO{i + 1}", "p", wp[1], 0.13, drain, a, source, "VDD"))
            drain = source
        for i, a in enumerate(ands):
            devs.append((f"M{name}PA{i + 1}", "p", wp[0], 0.13, drain, a, "VDD", "VDD"))
        self.add(note, devs)

    def tg(self, name, a, b, gn, gp, wn, wp, note=""):
        self.add(note, [(f"M{name}N", "n", wn, 0.13, b, gn, a, "VSS"),
                        (f"M{name}P", "p", wp, 0.13, b, gp, a, "VDD")])

    def count(self):
        return sum(len(d) for _, gs in self.groups for _, d in gs)

    def sheet(self, ports, per_column=8):
        sh = Sheet()
        sh.ports(-400, 0, ports)
        x0 = 0
        for title, gates in self.groups:
            sh.text(x0 - 60, -140, title, 0.3)
            x, y, col = x0, 0, 0
            for note, devs in gates:
                if y and y // 120 + len(devs) > per_column:
                    x += 280
                    y = 0
                if note:
                    sh.text(x - 60, y - 70, note)
                for d in devs:
                    name, kind, w, l, dr, g, s, b = d
                    if kind == "c":
                        sh.cap(x + 20, y, name, w, l, dr, g)
                    else:
                        sh.mos(x, y, name, kind, w, l, dr, g, s, b)
                    y += 120
                y += 60
            x0 = x + 420
        return sh
