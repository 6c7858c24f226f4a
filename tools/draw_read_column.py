# read column layout: run with klayout -zz -r tools/draw_read_column.py -rd out=FILE
import pya

# device sizes in um (width, length), as in the leaf schematics
PULL_UP = (0.15, 0.13)
PULL_DOWN = (0.3, 0.13)
WRITE_ACCESS = (0.3, 0.13)
READ_ACCESS = (0.3, 0.13)
READ_DRIVE = (0.5, 0.13)
PRECHARGE_INVERTER_P = (0.6, 0.13)
PRECHARGE_INVERTER_N = (0.3, 0.13)
PRECHARGE_PULL_UP = (0.6, 0.13)
SENSE_P = (2.0, 0.13)
SENSE_N = (0.15, 0.13)
SWITCH_INVERTER_P = (0.3, 0.13)
SWITCH_INVERTER_N = (0.15, 0.13)
SWITCH_PASS = (0.3, 0.13)
SWITCH_SERIES = (0.3, 1.0)
SWITCH_HOLD = (0.15, 0.13)

WORDS = 16
CELL_HEIGHT = 3.0

# sbus runs 0.22 um beside the rbl strap below the array, which is legal only while the strap
# stays at 0.39 um or narrower (M2.e)
RBL_STRAP_WIDTH = 0.30

# tracks on Metal2, as x of their centres
WBL_X, VSS_X, VDD_X, WBLB_X, RBL_X = 0.15, 2.4, 3.84, 7.46, 9.86
TRACK = 0.30
EDGE_LEFT, EDGE_RIGHT = -0.4, 10.4

out = globals().get("out", "build/layout/read_column.gds")

layout = pya.Layout()
layout.dbu = 0.001
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("read_column")
bitcell = layout.create_cell("read_column_bitcell")


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, metal, x, y):
    top.shapes(layer[metal + ".label"]).insert(pya.Text(name, pya.Trans(um(x), um(y))))


class Device:
    """A kit PCell placed at (x, y), with its contact columns and gate read back from the drawn shapes."""

    variants = {}

    def __init__(self, cell, kind, size, x, y):
        key = (kind, size)
        if key not in Device.variants:
            width, length = size
            variant = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
            contacts = sorted(pya.Region(variant.begin_shapes_rec(layer["Cont"])).each(), key=lambda poly: poly.bbox().left)
            gate = pya.Region(variant.begin_shapes_rec(layer["GatPoly"])).merged().bbox()
            active = pya.Region(variant.begin_shapes_rec(layer["Activ"])).merged().bbox()
            Device.variants[key] = (variant, contacts[0].bbox().center().x / 1000, contacts[-1].bbox().center().x / 1000,
                                    gate, active)
        variant, left, right, gate, active = Device.variants[key]
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(um(x), um(y))))
        self.left, self.right = x + left, x + right
        self.gate_left, self.gate_right = x + gate.left / 1000, x + gate.right / 1000
        self.gate_bottom, self.gate_top = y + gate.bottom / 1000, y + gate.top / 1000
        self.bottom, self.top = y + active.bottom / 1000, y + active.top / 1000
        self.x1, self.x2 = x + active.left / 1000, x + active.right / 1000


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)
    rect(cell, "Metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    square(cell, "Metal2", x, y, 0.29)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)
    square(cell, "Metal2", x, y, 0.29)
    square(cell, "Metal3", x, y, 0.29)


def poly_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 0.30)
    square(cell, "Cont", x, y, 0.16)
    rect(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def poly_to_metal3(cell, x, y):
    poly_contact(cell, x, y)
    via1(cell, x, y)
    square(cell, "Metal2", x, y, 0.40)
    via2(cell, x, y)


def tap(cell, x, y, substrate):
    rect(cell, "Activ", x - 0.39, y - 0.39, x + 0.39, y + 0.39)
    if substrate:
        rect(cell, "pSD", x - 0.42, y - 0.42, x + 0.42, y + 0.42)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            square(cell, "Cont", x + dx, y + dy, 0.16)
    rect(cell, "Metal1", x - 0.25, y - 0.30, x + 0.25, y + 0.30)


def stub(cell, x, y1, y2):
    rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


# bitcell with its row of devices at y 0 to 0.3 and its mirror line on the vss rail at y 1.4
mwl = Device(bitcell, "nmos", WRITE_ACCESS, 0.0, 0)
mnl = Device(bitcell, "nmos", PULL_DOWN, 1.2, 0)
mpl = Device(bitcell, "pmos", PULL_UP, 2.8, 0)
mpr = Device(bitcell, "pmos", PULL_UP, 4.0, 0)
mnr = Device(bitcell, "nmos", PULL_DOWN, 5.6, 0)
mwr = Device(bitcell, "nmos", WRITE_ACCESS, 6.8, 0)
mrd = Device(bitcell, "nmos", READ_DRIVE, 8.0, 0)
mra = Device(bitcell, "nmos", READ_ACCESS, 9.2, 0)

# shared diffusion nets at row level
rect(bitcell, "Metal1", mwl.right - 0.08, 0, mnl.left + 0.08, 0.3)
rect(bitcell, "Metal1", mpl.right - 0.08, 0, mpr.left + 0.08, 0.3)
rect(bitcell, "Metal1", mnr.right - 0.08, 0, mwr.left + 0.08, 0.3)
rect(bitcell, "Metal1", mrd.right - 0.08, 0, mra.left + 0.08, 0.3)
for x in (WBL_X, VDD_X, WBLB_X, RBL_X):
    via1(bitcell, x, 0.15)

# q: storage node to the gates of mpr, mnr and mrd through a poly bar below the row
stub(bitcell, mnl.left, -0.62, 0)
stub(bitcell, mpl.left, -0.62, 0.02)
rect(bitcell, "Metal1", mnl.left - 0.08, -0.62, mpl.left + 0.08, -0.42)
poly_contact(bitcell, 2.2, -0.835)
rect(bitcell, "Metal1", 2.07, -0.965, 2.33, -0.42)
rect(bitcell, "GatPoly", 2.05, -0.90, mrd.gate_right, -0.77)
for device in (mpr, mnr, mrd):
    rect(bitcell, "GatPoly", device.gate_left, -0.90, device.gate_right, device.gate_bottom)

# qb: storage node to the gates of mnl and mpl through a poly bar above the row
rect(bitcell, "GatPoly", mnl.gate_left, 0.80, 4.15, 0.93)
for device in (mnl, mpl):
    rect(bitcell, "GatPoly", device.gate_left, device.gate_top - 0.01, device.gate_right, 0.93)
poly_contact(bitcell, 4.0, 0.85)
rect(bitcell, "Metal1", 3.87, 0.72, mnr.right + 0.08, 0.98)
stub(bitcell, mpr.right, 0.28, 0.72)
stub(bitcell, mnr.right, 0.3, 0.72)

# vss: rail on the mirror line, and a strap below the row from mnr to mrd
stub(bitcell, mnl.right, 0.3, 1.25)
stub(bitcell, mrd.left, -0.62, 1.25)
stub(bitcell, mnr.left, -0.62, 0)
rect(bitcell, "Metal1", mnr.left - 0.08, -0.62, mrd.left + 0.08, -0.42)
rect(bitcell, "Metal1", 1.6, 1.25, 9.0, 1.55)

# write wordline above the row, read wordline below it, both on Metal3
rect(bitcell, "GatPoly", mwl.gate_left, mwl.gate_top - 0.01, mwl.gate_right, 0.85)
rect(bitcell, "GatPoly", mwl.gate_left, 0.55, 1.05, 0.85)
poly_to_metal3(bitcell, 0.9, 0.70)
rect(bitcell, "GatPoly", mwr.gate_left, mwr.gate_top - 0.01, mwr.gate_right, 0.85)
rect(bitcell, "GatPoly", 6.70, 0.55, mwr.gate_right, 0.85)
poly_to_metal3(bitcell, 6.85, 0.70)
rect(bitcell, "Metal3", EDGE_LEFT, 0.55, EDGE_RIGHT, 0.85)
rect(bitcell, "GatPoly", mra.gate_left, -0.85, mra.gate_right, mra.gate_bottom + 0.01)
rect(bitcell, "GatPoly", 9.05, -0.85, mra.gate_right, -0.55)
poly_to_metal3(bitcell, 9.2, -0.70)
rect(bitcell, "Metal3", EDGE_LEFT, -0.85, EDGE_RIGHT, -0.55)

# array: pairs mirrored about their vss rail, a substrate tie on each rail, a well tie between pairs
for word in range(WORDS):
    pair = word // 2
    base = pair * 2 * CELL_HEIGHT
    if word % 2 == 0:
        top.insert(pya.CellInstArray(bitcell.cell_index(), pya.Trans(0, um(base + 1.6))))
        origin, sign = base + 1.6, 1
    else:
        top.insert(pya.CellInstArray(bitcell.cell_index(), pya.Trans(pya.Trans.M0, 0, um(base + 4.4))))
        origin, sign = base + 4.4, -1
    label(f"WWL{word}", "Metal3", EDGE_LEFT + 0.15, origin + sign * 0.70)
    label(f"RWL{word}", "Metal3", EDGE_LEFT + 0.15, origin - sign * 0.70)
ARRAY_TOP = WORDS * CELL_HEIGHT
for pair in range(WORDS // 2):
    rail = pair * 2 * CELL_HEIGHT + CELL_HEIGHT
    tap(top, 8.8, rail, substrate=True)
    via1(top, VSS_X, rail)
for pair in range(WORDS // 2 + 1):
    boundary = pair * 2 * CELL_HEIGHT
    tap(top, VDD_X, boundary, substrate=False)
    via1(top, VDD_X, boundary)
rect(top, "NWell", 2.49, -0.63, 5.18, ARRAY_TOP + 2.0)

# precharge: row of pull-ups at y 50, pchb on a poly bar below them, the inverter's nmos above
ROW = ARRAY_TOP + 2.0
mpw = Device(top, "pmos", PRECHARGE_PULL_UP, 0.0, ROW)
mpi = Device(top, "pmos", PRECHARGE_INVERTER_P, 4.6, ROW)
mpwb = Device(top, "pmos", PRECHARGE_PULL_UP, 6.8, ROW)
mpb = Device(top, "pmos", PRECHARGE_PULL_UP, 9.2, ROW)
rect(top, "NWell", -0.31, ROW - 0.31, 10.32, ROW + 2.2)
for x in (WBL_X, WBLB_X, RBL_X, mpi.right):
    via1(top, x, ROW + 0.3)
bar = ROW - 0.70
rect(top, "GatPoly", mpw.gate_left, bar, mpb.gate_right, bar + 0.13)
for device in (mpw, mpwb, mpb):
    rect(top, "GatPoly", device.gate_left, bar, device.gate_right, device.gate_bottom)
poly_contact(top, mpi.right, bar + 0.07)
rect(top, "Metal1", mpi.right - 0.08, bar - 0.06, mpi.right + 0.08, ROW)
for device in (mpw, mpi, mpwb, mpb):
    x = device.left if device is not mpw else device.right
    stub(top, x, device.top, ROW + 1.4)
rect(top, "Metal1", 0.5, ROW + 1.4, 9.5, ROW + 1.7)
via1(top, VDD_X, ROW + 1.55)
tap(top, 2.0, ROW + 1.55, substrate=False)

mni = Device(top, "nmos", PRECHARGE_INVERTER_N, 4.6, ROW + 2.6)
rect(top, "GatPoly", mpi.gate_left, mpi.gate_top - 0.01, mpi.gate_right, mni.gate_bottom + 0.01)
rect(top, "GatPoly", 4.05, ROW + 2.03, mpi.gate_left, ROW + 2.17)
poly_contact(top, 4.2, ROW + 2.1)
label("PCH", "Metal1", 4.2, ROW + 2.1)
via1(top, mni.right, ROW + 2.75)
rect(top, "Metal2", mpi.right - 0.145, ROW + 0.3, mpi.right + 0.145, ROW + 2.75)
stub(top, mni.left, mni.top, ROW + 3.3)
rect(top, "Metal1", 1.0, ROW + 3.3, 5.5, ROW + 3.6)
via1(top, VSS_X, ROW + 3.45)
tap(top, 1.4, ROW + 3.45, substrate=True)

# read sense on the left and column switch on the right, pmos row below the array with tops at -2.0
mp = Device(top, "pmos", SENSE_P, 3.69, -2.0 - SENSE_P[0])
mpsi = Device(top, "pmos", SWITCH_INVERTER_P, 4.9, -2.3)
mph = Device(top, "pmos", SWITCH_HOLD, 6.0, -2.3)
mps = Device(top, "pmos", SWITCH_SERIES, 7.1, -2.3)
mpp = Device(top, "pmos", SWITCH_PASS, 9.2, -2.3)
mn2 = Device(top, "nmos", SENSE_N, 2.5, -5.1)
mn1 = Device(top, "nmos", SENSE_N, 3.63, -5.1)
mnsi = Device(top, "nmos", SWITCH_INVERTER_N, 4.84, -5.1)
rect(top, "NWell", 2.27, -4.31, 10.32, -0.5)
rect(top, "pSD", mp.x1 - 0.18, -2.6, mpp.x2 + 0.18, -1.7)

# vdd: sense pmos source, inverter source and the well tie
via1(top, VDD_X, -2.15)
stub(top, mp.left, -2.0, -1.6)
stub(top, mpsi.left, -2.0, -1.6)
rect(top, "Metal1", mp.left - 0.08, -1.8, mpsi.left + 0.08, -1.6)
tap(top, 2.9, -2.5, substrate=False)
rect(top, "Metal1", 3.15, -2.75, mp.left + 0.08, -2.25)

# sel: inverter gates joined by poly, hold device through a bar
rect(top, "GatPoly", mnsi.gate_left, mnsi.gate_top - 0.01, mpsi.gate_right, mpsi.gate_bottom + 0.01)
rect(top, "GatPoly", mnsi.gate_left, -2.85, 7.15, -2.72)
rect(top, "GatPoly", mph.gate_left, -2.85, mph.gate_right, mph.gate_bottom + 0.01)
poly_contact(top, 7.0, -2.79)
label("SEL", "Metal1", 7.0, -2.79)

# selb: inverter output to the pass and series gates through a bar above the row
stub(top, mpsi.right, mnsi.top - 0.02, -1.22)
poly_contact(top, mpsi.right, -1.35)
rect(top, "GatPoly", mpsi.right - 0.15, -1.42, mpp.gate_right, -1.29)
for device in (mps, mpp):
    rect(top, "GatPoly", device.gate_left, device.gate_top - 0.01, device.gate_right, -1.29)

# mid: hold and series devices share a contact, the pass device comes in over the row
rect(top, "Metal1", mph.right - 0.08, -2.3, mps.left + 0.08, -2.0)
stub(top, mps.left, -2.0, -0.85)
stub(top, mpp.left, -2.0, -0.85)
rect(top, "Metal1", mps.left - 0.08, -1.05, mpp.left + 0.08, -0.85)

# sbus runs beside the rbl strap to the bottom edge
via1(top, mps.right, -2.15)
rect(top, "Metal2", mps.right - 0.15, -2.9, mps.right + 0.15, -2.0)
rect(top, "Metal2", mps.right - 0.15, -2.9, RBL_X - 0.15 - 0.22, -2.6)
rect(top, "Metal2", RBL_X - 0.15 - 0.22 - 0.30, -4.0, RBL_X - 0.15 - 0.22, -2.6)
label("SBUS", "Metal2", RBL_X - 0.37 - 0.15, -3.8)

# rd and the sense stack
rect(top, "Metal1", mn1.right - 0.08, mn1.top - 0.02, mp.right + 0.08, mp.bottom)
label("RD", "Metal1", mn1.right, -4.4)
rect(top, "Metal1", mn2.right - 0.08, -5.08, mn1.left + 0.08, -4.82)
rect(top, "GatPoly", mn1.gate_left, mn1.gate_top - 0.01, mp.gate_right, mp.gate_bottom + 0.01)
rect(top, "GatPoly", 1.45, -4.50, mp.gate_right, -4.37)
rect(top, "GatPoly", mn2.gate_left, mn2.gate_top - 0.01, mn2.gate_right, -4.37)
poly_to_metal3(top, 1.6, -4.45)
rect(top, "Metal3", 1.45, -4.6, RBL_X + 0.15, -4.3)
via2(top, RBL_X, -4.45)
via1(top, RBL_X, -2.15)

# vss below the nmos row
for x in (mn2.left, mnsi.left):
    stub(top, x, -5.65, -5.08)
stub(top, mph.left, -5.65, -2.28)
rect(top, "Metal1", 2.2, -6.05, 6.3, -5.65)
via1(top, VSS_X, -5.85)
tap(top, 3.5, -5.85, substrate=True)

# Metal2 tracks over the column
rect(top, "Metal2", WBL_X - TRACK / 2, -0.5, WBL_X + TRACK / 2, ROW + 0.45)
rect(top, "Metal2", WBLB_X - TRACK / 2, -0.5, WBLB_X + TRACK / 2, ROW + 0.45)
rect(top, "Metal2", RBL_X - TRACK / 2, -0.5, RBL_X + TRACK / 2, ROW + 0.45)
rect(top, "Metal2", RBL_X - TRACK / 2, -4.6, RBL_X - TRACK / 2 + RBL_STRAP_WIDTH, -0.5)
rect(top, "Metal2", VDD_X - TRACK / 2, -2.3, VDD_X + TRACK / 2, ROW + 1.7)
rect(top, "Metal2", VSS_X - TRACK / 2, -6.0, VSS_X + TRACK / 2, ROW + 3.6)
label("WBL", "Metal2", WBL_X, -0.35)
label("WBLB", "Metal2", WBLB_X, -0.35)
label("VDD", "Metal2", VDD_X, -1.0)
label("VSS", "Metal2", VSS_X, -1.0)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
