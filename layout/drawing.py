import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
top = None

# bit cell rows, and the read stack's place in a cell
CELL = 2.4
STRAP = 1.9
STACK_X, RBL, RWL_PAD = 5.11, 5.26, 5.7
GATE_Q, GATE_WL = 1.775, 0.605


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def um(value):
    return int(round(value * 1000))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, width, height=None):
    height = width if height is None else height
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(level, x, y):
    """a via with its pads: M1 0.21 x 0.29, upper metals 0.2 x 0.72 on M2, 0.5 x 0.29 on M3"""
    square(f"Via{level}", x, y, 0.19)
    if level == 1:
        square("Metal1", x, y, 0.21, 0.29)
    square(f"Metal{level + 1}", x, y, *{1: (0.2, 0.72), 2: (0.5, 0.29), 3: (0.2, 0.72)}[level])
    if level == 2:
        square("Metal2", x, y, 0.2, 0.72)


def poly_contact(x, y):
    square("GatPoly", x, y, 0.3)
    square("Cont", x, y, 0.16)
    square("Metal1", x, y, 0.21, 0.26)


def wire(name, x1, y1, x2, y2, width):
    """a straight wire between two points on one axis"""
    half = width / 2
    if y1 == y2:
        box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def m2(x, y1, y2):
    box("Metal2", x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def m3(y, x1, x2):
    box("Metal3", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def tap(model, x, y, size):
    cell = layout.create_cell(model, "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    active = cell.bbox_per_layer(layer["Activ"])
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x) - active.center().x, um(y) - active.center().y)))


def label(name, text, x, y):
    square(name + ".pin", x, y, 0.1)
    top.shapes(layer[name + ".pin"]).insert(pya.Text(text, um(x), um(y)))


class Mos:
    """a kit PCell; turned, its gate runs across the column and its current along it"""

    def __init__(self, model, w, l, x, y, turned=False, ng=1):
        # placed by its diffusion's lower left corner
        cell = layout.create_cell(model, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        turn = pya.Trans(pya.Trans.R90 if turned else pya.Trans.R0)
        active = cell.bbox_per_layer(layer["Activ"]).transformed(turn)
        place = pya.Trans(um(x) - active.left, um(y) - active.bottom) * turn
        top.insert(pya.CellInstArray(cell.cell_index(), place))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + active.width() / 1000, y + active.height() / 1000
        centres = [shape.bbox().transformed(place).center() for shape in cell.shapes(layer["Cont"]).each()]
        self.contacts = sorted({(c.y if turned else c.x) / 1000 for c in centres})
        gates = [shape.bbox().transformed(place) for shape in cell.shapes(layer["GatPoly"]).each()]
        self.polys = sorted({(b.left / 1000, b.right / 1000) for b in gates})
        self.bands = sorted({(b.bottom / 1000, b.top / 1000) for b in gates})

    @staticmethod
    def length(model, w, l, ng=1):
        cell = layout.create_cell(model, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        return cell.bbox_per_layer(layer["Activ"]).width() / 1000


class Frame:
    """local cell coordinates, mirrored about the cell's middle for odd rows"""

    def __init__(self, y0, height, mirrored):
        self.y0, self.height, self.mirrored = y0, height, mirrored

    def y(self, value):
        return self.y0 + (self.height - value if self.mirrored else value)

    def box(self, name, x1, y1, x2, y2):
        box(name, x1, self.y(y1), x2, self.y(y2))

    def mos(self, model, w, l, x, y):
        length = Mos.length(model, w, l)
        return Mos(model, w, l, x, self.y(y + length) if self.mirrored else self.y(y), turned=True)

    def poly_contact(self, x, y):
        poly_contact(x, self.y(y))

    def via(self, level, x, y):
        via(level, x, self.y(y))


def row_base(row):
    return STRAP + row * CELL + (STRAP if row >= 8 else 0)


def read_stack(frame):
    """rd_wl at the bit line end, rd_q at the VSS end, both turned the same way in every cell"""
    frame.mos("nmos", 0.3, 0.25, STACK_X, GATE_WL - 0.465)
    frame.mos("nmos", 0.3, 0.25, STACK_X, GATE_Q - 0.465)
    frame.box("GatPoly", STACK_X - 0.86, GATE_Q - 0.065, STACK_X - 0.13, GATE_Q + 0.065)
    frame.box("Metal1", STACK_X, GATE_WL + 0.235, STACK_X + 0.3, GATE_Q - 0.235)


class Row:
    """VSS rail at local 0 and VDD rail at the row's height; a mirrored row has its VSS rail on top"""

    def __init__(self, top, height, mirrored, n_width, p_width, span):
        self.top, self.height, self.mirrored = top, height, mirrored
        left, right = span
        self.n_top = 0.5 + n_width
        self.p_bottom = height - 0.6 - p_width
        self.gl, self.gu = self.n_top + 0.325, self.p_bottom - 0.325
        self.gm = (self.gl + self.gu) / 2
        self.pmos_span = []
        for rail in [0, height]:
            self.box("Metal1", left, rail - 0.15, right, rail + 0.15)
        self.box("NWell", left, self.n_top + 0.31, right, height + 0.5)

    def y(self, value):
        return self.top - value if self.mirrored else self.top - self.height + value

    def box(self, name, x1, y1, x2, y2):
        box(name, x1, self.y(y1), x2, self.y(y2))

    def mos(self, model, w, l, x, ng=1, inner=False):
        """a device at its rail's side of the band, or inner, at the side towards the row's middle"""
        cell = layout.create_cell(model, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        height = cell.bbox_per_layer(layer["Activ"]).height() / 1000
        if model == "nmos":
            low = self.n_top - height if inner else 0.5
        else:
            low = self.p_bottom if inner else self.height - 0.6 - height
        device = Mos(model, w, l, x, min(self.y(low), self.y(low + height)), ng=ng)
        device.band = (low, low + height)
        device.edge = low + height if model == "nmos" else low
        device.rail = 0 if model == "nmos" else self.height
        if model == "pmos":
            self.pmos_span += [device.x0, device.x1]
        return device

    def wire(self, x1, y1, x2, y2):
        wire("Metal1", x1, self.y(y1), x2, self.y(y2), 0.16)

    def tie(self, device, index):
        x = device.contacts[index]
        self.box("Metal1", x - 0.08, device.rail, x + 0.08, sum(device.band) / 2)

    def join(self, first, i, second, j):
        low = 0.5 if first.rail == 0 else self.height - 0.9
        self.box("Metal1", first.contacts[i] - 0.08, low, second.contacts[j] + 0.08, low + 0.3)

    def drain(self, n, i, p, j, y):
        self.wire(n.contacts[i], n.edge - 0.1, n.contacts[i], y)
        self.wire(n.contacts[i], y, p.contacts[j], y)
        self.wire(p.contacts[j], y, p.contacts[j], p.edge + 0.1)

    def poly(self, x1, y1, x2, y2):
        """a 0.13 um poly strip along one axis"""
        wire("GatPoly", x1, self.y(y1), x2, self.y(y2), 0.13)

    def gate(self, device, x, y, finger=0):
        left, right = device.polys[finger]
        stem = min(max(x, left + 0.065), right - 0.065)
        self.poly(stem, device.edge, stem, y)
        self.reach(stem, x, y)
        poly_contact(x, self.y(y))

    def reach(self, stem, x, y):
        """poly from a stem to a pad; a short reach is as tall as the pad, so that it leaves no notch"""
        if abs(x - stem) <= 0.5:
            self.box("GatPoly", min(stem - 0.065, x - 0.15), y - 0.15, max(stem + 0.065, x + 0.15), y + 0.15)
        else:
            self.poly(stem, y, x, y)

    def link(self, n, p):
        left = max(n.polys[0][0], p.polys[0][0])
        self.poly(left + 0.065, n.edge, left + 0.065, p.edge)

    def pin(self, x, y, pad=None):
        """a via to M2; an isolated pad grows up, down (local) or wide to the minimum M1 area"""
        square("Via1", x, self.y(y), 0.19)
        square("Metal1", x, self.y(y), 0.21, 0.29)
        if pad == "wide":
            square("Metal1", x, self.y(y), 0.43, 0.21)
        elif pad:
            shift = 0.07 if pad == "up" else -0.07
            square("Metal1", x, self.y(y + shift), 0.21, 0.43)

    def stack(self, x, y, levels, pad=None):
        self.pin(x, y, pad)
        for level in levels[1:]:
            via(level, x, self.y(y))
        m2(x, self.y(y) - 0.215, self.y(y) + 0.215)

    def finish(self):
        if self.pmos_span:
            low = self.p_bottom - 0.3
            self.box("pSD", min(self.pmos_span) - 0.18, low, max(self.pmos_span) + 0.18, self.height - 0.3)
