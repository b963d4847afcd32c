import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CELL, GATE_Q, GATE_WL, RBL, RWL_PAD, STRAP, Frame, Mos, Row, box, label, layer, layout, m2,
                     m3, poly_contact, read_stack, row_base, square, start, tap, um, via)

top = start("flusram_replica")

# sizes of cells/flusram_replica.spice in um: (w, l) or (w, l, fingers), w the total of all fingers
STACKS = 16
PRECHARGE = (12, 0.3, 8)
PRECHARGE_LATE = (18, 0.3, 12)
PGL_INVERTER = {"n": (2, 0.3, 2), "p": (6, 0.3, 4)}
CAPS = [7.69, 8.78, 10.2, 11.59, 13.48, 15.66, 18.25]
SWITCHES = [0.6, 0.7, 0.8, 1.15, 1.5, 2.05, 2.75]
SWITCH_L = 0.25
FOOT_TIE = (0.15, 0.13)
DETECTOR = {"n": (1.8, 0.25, 6), "p": (3, 0.13, 6)}
STOP_INVERTER = {"n": (0.3, 0.25, 1), "p": (0.3, 0.3, 1)}
SAE_FIRST = {"n": (3, 0.35, 3), "p": (0.15, 0.3, 1)}
SAE_SECOND = {"n": (0.6, 0.25, 1), "p": (14, 0.25, 10)}
PCHB_INVERTER = {"n": (1, 0.3, 1), "p": (3, 0.3, 2)}
DET_CLEAR = (2, 0.25, 2)
DETB_RESTORE = (2, 0.3, 2)
SAE_CLEAR = (6, 0.25, 6)

# thermometer decode: output, kit cell, inputs by pin
DECODE = {
    "t01": ("sg13g2_or2_1", {"A": "TRIM0", "B": "TRIM1"}),
    "t1": ("sg13g2_or2_1", {"A": "TRIM2", "B": "t01"}),
    "t2": ("sg13g2_or2_1", {"A": "TRIM1", "B": "TRIM2"}),
    "t3": ("sg13g2_a21o_1", {"A1": "TRIM1", "A2": "TRIM0", "B1": "TRIM2"}),
    "t4": ("sg13g2_buf_1", {"A": "TRIM2"}),
    "t5": ("sg13g2_and2_1", {"A": "TRIM2", "B": "t01"}),
    "t6": ("sg13g2_and2_1", {"A": "TRIM1", "B": "TRIM2"}),
    "t7": ("sg13g2_and3_1", {"A": "TRIM0", "B": "TRIM1", "C": "TRIM2"}),
}

# kit cells as the kit draws them: width, via points on the pins {pin: (x, y, x of the M2 stub)}, and the
# output's M1 strip at the exit height (x from, x to)
KIT_CELLS = {
    "sg13g2_or2_1": (2.4, {"A": (1.11, 1.765, 1.55), "B": (0.78, 2.25, 0.78), "X": (1.975, 2.8, 1.975)},
                     (1.955, 2.15)),
    "sg13g2_a21o_1": (3.36, {"A1": (2.4, 1.76, 2.4), "B1": (1.905, 1.76, 1.905), "A2": (2.935, 0.685, 2.935)},
                      (0.205, 0.445)),
    "sg13g2_buf_1": (1.92, {"A": (0.48, 2.095, 0.48)}, (1.41, 1.6)),
    "sg13g2_and2_1": (2.4, {"A": (0.44, 0.68, 0.44), "B": (0.975, 1.65, 0.975)}, (2.04, 2.275)),
    "sg13g2_and3_1": (3.36, {"A": (0.7, 0.63, 0.7), "B": (1.325, 1.69, 1.325), "C": (1.91, 1.675, 1.91)},
                      (2.895, 3.065)),
}

# floorplan: the stacks at the column's own x, trunks beside them, caps in shelves to the right, each over its
# switch and decode with its foot tie under the top plate's drop, the sense row below
STRIP_LEFT = 3.9
STRIP_STOP, STRIP_VSS = 4.15, 4.84
TRUNK = {"VSS": 6.45, "VDD": 6.95, "TRIM0": 7.45, "TRIM1": 7.95, "TRIM2": 8.45, "t01": 8.95}
CAPS_LEFT = 9.9
SPINE = (CAPS_LEFT - 0.28, CAPS_LEFT + 1.36)
SHELF_GAP = 0.6  # bottom plates over 10 um wide face each other over more than 10 um: 0.6 um (Mn.f)
DROP_GAP = 2.5
BUSES = {"t01": 3.35, "TRIM0": 3.8, "TRIM1": 4.25, "TRIM2": 4.7}
KIT_HEIGHT = 3.78
FOOT, EXIT = 1.95, 1.8
SENSE_TOP, SENSE_HEIGHT = -0.9, 5.4
STOP_TRACK = 0.7
PRECHARGE_X = 10.0


def stack(x, y, low, high):
    """vias from level low to level high at one point, each with its minimum pads"""
    for level in range(low, high + 1):
        square(f"Via{level}", x, y, 0.19)
        square(f"Metal{level}", x, y, *((0.21, 0.29) if level == 1 else (0.5, 0.29)))
        if level < 4:
            square(f"Metal{level + 1}", x, y, 0.5, 0.29)


def drop(x, y):
    """TopMetal1 down to Metal3 through an island of Metal5"""
    square("Metal5", x, y, 0.62)
    square("TopVia1", x, y, 0.42)
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.2, 0.72)
    square("Via3", x, y, 0.19)


def gate_offset(model, w, l, ng=1):
    """left edge of the first gate of an unturned device, from its diffusion's left edge"""
    cell = layout.create_cell(model, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return (cell.bbox_per_layer(layer["GatPoly"]).left - cell.bbox_per_layer(layer["Activ"]).left) / 1000


# replica stacks

def stack_cell(row):
    f = Frame(row_base(row), CELL, row % 2 == 1)
    read_stack(f)

    # storage gate to stop, read gate to RWLR
    f.poly_contact(STRIP_STOP, GATE_Q)
    f.box("Metal1", STRIP_STOP - 0.105, GATE_Q - 0.215, STRIP_STOP + 0.105, GATE_Q + 0.215)
    square("Via1", STRIP_STOP, f.y(GATE_Q), 0.19)
    f.poly_contact(RWL_PAD, GATE_WL)
    f.box("Metal1", RWL_PAD - 0.105, GATE_WL - 0.215, RWL_PAD + 0.105, GATE_WL + 0.215)
    square("Via1", RWL_PAD, f.y(GATE_WL), 0.19)

    # bit line end, shared with the mirrored neighbour, and VSS end
    f.box("Metal1", 5.11, 0, 5.41, 0.37)
    for level in [1, 2, 3]:
        f.via(level, RBL, 0)
    f.box("Metal1", 4.6, 1.95, 5.41, CELL)
    f.via(1, STRIP_VSS, CELL - 0.21)


def strip_strap(y, edges):
    tap("ptap1", 4.45, y + STRAP / 2, 0.78)
    box("Metal1", 4.0, y + 0.55, 4.945, y + STRAP - 0.55)
    square("Via1", STRIP_VSS, y + STRAP / 2, 0.19)
    for edge in edges:
        box("Metal1", 5.11, y + edge * (STRAP - 0.37), 5.41, y + edge * (STRAP - 0.37) + 0.37)


def strip():
    """the column's rows and straps, as many rows as there are stacks"""
    last = STACKS - 1
    for row in range(STACKS):
        stack_cell(row)
    strip_strap(0, [1])
    if STACKS > 8:
        strip_strap(row_base(8) - STRAP, [0, 1])
    strip_strap(row_base(last) + CELL, [0] if last % 2 else [])
    m2(RWL_PAD, 0.5, row_base(last) + CELL - 0.5)
    label("Metal2", "RWLR", RWL_PAD, 0.5)
    return row_base(last) + CELL + STRAP


# trimmed loads

def kit_cell(name):
    """the kit's cell, read at run time, with its pin labels dropped so that the flat netlist names no nets"""
    cell = layout.cell(name)
    if cell:
        return cell
    cell = layout.create_cell(name)
    cell.copy_tree(KIT.cell(name))
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(pya.Shapes.STexts)):
            cell.shapes(index).erase(shape)
    return cell


class KitRow:
    """a row of kit height with its VSS rail at local 0, and the decode's buses over it"""

    def __init__(self, y, left, right):
        self.y0 = y
        for rail, net in [(0, "VSS"), (KIT_HEIGHT, "VDD")]:
            box("Metal1", left, y + rail - 0.22, right, y + rail + 0.22)
            square("Via1", TRUNK[net], y + rail, 0.19)
        box("NWell", left, y + 1.75, right, y + KIT_HEIGHT + 0.39)
        for net, height in BUSES.items():
            m3(y + height, TRUNK[net], right)
            square("Via2", TRUNK[net], y + height, 0.19)

    def y(self, value):
        return self.y0 + value

    def decode(self, output, x, mirrored=False):
        """a kit cell at x, mirrored to turn its output to the left; returns the cell's right edge"""
        name, inputs = DECODE[output]
        width, pins, strip = KIT_CELLS[name]
        flip = (lambda value: x + width - value) if mirrored else (lambda value: x + value)
        place = pya.Trans(pya.Trans.M90, um(x + width), um(self.y0)) if mirrored else pya.Trans(um(x), um(self.y0))
        top.insert(pya.CellInstArray(kit_cell(name).cell_index(), place))
        nets = dict(inputs, X=output) if output == "t01" else inputs
        for pin, net in nets.items():
            via_x, via_y, stub_x = pins[pin]
            self.pin(flip(via_x), via_y, flip(stub_x), BUSES[net])
        self.output = sorted([flip(strip[0]), flip(strip[1])])
        return x + width

    def pin(self, x, y, stub, bus):
        """a via on a kit pin, an M2 jog to the stub's x where needed, and the stub up to its bus"""
        square("Via1", x, self.y(y), 0.19)
        if stub != x:
            box("Metal2", min(x - 0.145, stub - 0.1), self.y(y) - 0.1, max(x + 0.145, stub + 0.1), self.y(y) + 0.1)
        box("Metal2", stub - 0.1, self.y(y) - 0.145, stub + 0.1, self.y(bus) + 0.145)
        square("Via2", stub, self.y(bus), 0.19)

    def load(self, code, plate):
        """foot tie under the drop left of the bottom plate, then switch and decode under the plate"""
        drop_x = plate - 0.56
        tie = Mos("pmos", *FOOT_TIE, drop_x - 0.15, self.y(2.15), turned=True)
        switch = Mos("nmos", SWITCHES[code - 1], SWITCH_L, plate + 0.3, self.y(0.45), turned=True)
        tie_drain, tie_source = tie.contacts
        source, drain = switch.contacts
        riser, gate = switch.x0 + 0.2, switch.x1 + 0.145
        width, _, output = KIT_CELLS[DECODE[f"t{code}"][0]]
        right = self.decode(f"t{code}", gate + 0.35, mirrored=output[0] > width / 2)

        # switch source to the rail, foot up to the bottom plate and across to the tie
        box("Metal1", switch.x0 + 0.07, self.y(0), switch.x1 - 0.07, source + 0.08)
        box("Metal1", riser - 0.13, drain, riser + 0.13, tie_drain + 0.08)
        box("Metal1", drop_x - 0.13, tie_drain - 0.08, riser, tie_drain + 0.08)
        stack(riser, self.y(FOOT), 1, 4)

        # tie source up to the drop
        stack(drop_x, tie_source, 1, 2)
        square("Metal1", drop_x, tie_source, 0.45, 0.29)
        drop(drop_x, tie_source)

        # one gate for both, fed from the decode's output
        box("GatPoly", gate - 0.065, switch.bands[0][0], gate + 0.065, tie.bands[0][1])
        box("GatPoly", tie.polys[0][1] - 0.05, tie.bands[0][0], gate + 0.065, tie.bands[0][1])
        poly_contact(gate, self.y(EXIT))
        box("Metal1", gate, self.y(EXIT) - 0.08, self.output[1], self.y(EXIT) + 0.08)
        return right, tie_source


def shelves(height):
    """caps from the largest, in shelves that together are no taller than the stacks"""
    order = sorted(range(1, len(CAPS) + 1), key=lambda code: -CAPS[code - 1])
    footprint = {code: DROP_GAP + CAPS[code - 1] + 1.2 for code in order}
    width = max(footprint.values())
    while True:
        rows, row, used = [], [], 0
        for code in order:
            if row and used + footprint[code] > width:
                rows.append(row)
                row, used = [], 0
            row.append(code)
            used += footprint[code]
        rows.append(row)
        total = sum(max(CAPS[code - 1] + 1.2 for code in row) for row in rows) + SHELF_GAP * (len(rows) - 1)
        if total <= height or len(rows) == 1:
            return rows, width
        width += 0.5


def loads(height):
    """caps with their switch, foot tie and decode, top plates chained in TopMetal1 to the spine; returns the
    right edge and the spine's top"""
    rows, width = shelves(height)
    right = CAPS_LEFT + width
    y = 0
    for shelf in rows:
        row = KitRow(y + 0.6, TRUNK["VSS"] - 0.3, right)
        x, joint = CAPS_LEFT, SPINE[0]
        for code in shelf:
            side = CAPS[code - 1]
            plate = x + DROP_GAP
            cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(plate + 0.6), um(y + 0.6))))
            plate_tm1 = cell.bbox_per_layer(layer["TopMetal1"])
            end, drop_y = row.load(code, plate)
            if y == 0 and code == shelf[0]:
                row.decode("t01", end)

            # strap from the last top plate (or the spine) over this drop onto this top plate
            box("TopMetal1", joint, drop_y - 0.82, plate + 0.6 + plate_tm1.left / 1000 + 0.5, drop_y + 0.82)
            joint = plate + 0.6 + plate_tm1.right / 1000 - 0.5
            x = plate + side + 1.2
        y += max(CAPS[code - 1] + 1.2 for code in shelf) + SHELF_GAP
    return row, right, drop_y


# precharge, detector, SAE driver and its clear path

def bridge(row, device):
    """a device's fingers joined by a poly bar on the row's middle side"""
    if len(device.polys) < 2:
        return
    level = device.edge + 0.2 if device.rail == 0 else device.edge - 0.2
    for finger in device.polys:
        row.poly(finger[0] + 0.065, device.edge, finger[0] + 0.065, level)
    row.poly(device.polys[0][0] + 0.065, level, device.polys[-1][0] + 0.065, level)


def ties(row, device):
    for index in range(0, len(device.contacts), 2):
        row.tie(device, index)


def drains(row, devices, y):
    """every drain of the devices out of its band to one M1 line at y"""
    points = []
    for device in devices:
        inside = device.edge - 0.1 if device.rail == 0 else device.edge + 0.1
        for x in device.contacts[1::2]:
            row.wire(x, inside, x, y)
            points.append(x)
    row.wire(min(points), y, max(points), y)
    return min(points), max(points)


def right_edge(*devices):
    return max(device.x1 for device in devices)


def sense(right):
    row = Row(SENSE_TOP, SENSE_HEIGHT, True, 1.0, 1.5, (STRIP_LEFT, right))
    middle = row.height - 0.6 - 0.75
    gap = 1.05

    def device(model, size, x):
        w, l, fingers = size
        placed = row.mos(model, w, l, x, ng=fingers, inner=True)
        ties(row, placed)
        bridge(row, placed)
        return placed

    def inverter(size, x):
        """gates in line, so that the link and the gate's stem are one strip"""
        n_w, n_l, n_fingers = size["n"]
        p_w, p_l, p_fingers = size["p"]
        n = device("nmos", size["n"], x)
        shift = gate_offset("nmos", n_w, n_l, n_fingers) - gate_offset("pmos", p_w, p_l, p_fingers)
        p = device("pmos", size["p"], x + shift)
        row.link(n, p)
        return n, p

    # precharge, its PCHB pad also on the M3 line across the row
    pre = device("pmos", PRECHARGE, PRECHARGE_X)
    outputs = pre.contacts[1::2]
    for x in outputs:
        row.pin(x, middle)
    box("Metal2", outputs[0] - 0.145, row.y(middle) - 0.1, outputs[-1] + 0.145, row.y(middle) + 0.1)
    square("Via2", outputs[0], row.y(middle), 0.19)
    pchb = pre.x0 - 0.35
    level = pre.edge - 0.2
    row.box("GatPoly", pchb - 0.15, row.gu - 0.15, pchb + 0.15, level + 0.065)
    row.poly(pchb, level, pre.polys[0][0] + 0.065, level)
    poly_contact(pchb, row.y(row.gu))
    row.pin(pchb, row.gu, "wide")
    m2(pchb, row.y(row.gu) - 0.215, row.y(row.gu) + 0.215)
    via(2, pchb, row.y(row.gu))
    label("Metal2", "PCHB", pchb, row.y(row.gu))

    # late precharge, its gate stem on the right at the pgl line
    late = device("pmos", PRECHARGE_LATE, right_edge(pre) + gap)
    outputs = late.contacts[1::2]
    for x in outputs:
        row.pin(x, middle)
    box("Metal2", outputs[0] - 0.145, row.y(middle) - 0.1, outputs[-1] + 0.145, row.y(middle) + 0.1)
    square("Via2", outputs[0], row.y(middle), 0.19)
    stem = late.x1 + 0.35
    level = late.edge - 0.2
    row.box("GatPoly", stem - 0.15, row.gm - 0.15, stem + 0.15, level + 0.065)
    row.poly(late.polys[-1][0] + 0.065, level, stem, level)
    poly_contact(stem, row.y(row.gm))

    # pgl from pchbb
    pgl_x = right_edge(late) + 1.3
    pgl_n, pgl_p = inverter(PGL_INVERTER, pgl_x)
    row.gate(pgl_n, pgl_x - 0.45, row.gl)
    row.stack(pgl_x - 0.45, row.gl, [1, 2], "wide")
    low, _ = drains(row, [pgl_n, pgl_p], row.gm)
    row.wire(stem, row.gm, low, row.gm)

    # detector, its gate on RBLR
    det_x = right_edge(pgl_n, pgl_p) + gap
    det_n, det_p = inverter(DETECTOR, det_x)
    gate = det_x - 0.45
    row.gate(det_n, gate, row.gl)
    row.pin(gate, row.gl, "wide")
    m2(gate, row.y(row.gl), row.y(middle))
    square("Via2", gate, row.y(middle), 0.19)
    drains(row, [det_n, det_p], row.gm)

    # stop from det, right against the detector
    # its gate is contacted where the det line crosses the link, so that det takes no wire but the gate's own poly
    stop_x = right_edge(det_n, det_p) + 0.21
    stop_n, stop_p = inverter(STOP_INVERTER, stop_x)
    poly_contact(max(stop_n.polys[0][0], stop_p.polys[0][0]) + 0.065, row.y(row.gm))

    # stop over the det line in M2, then along the row in M3 to the strip
    n_drain, p_drain = stop_n.contacts[1], stop_p.contacts[1]
    row.pin(n_drain, sum(stop_n.band) / 2, "up")
    row.pin(p_drain, sum(stop_p.band) / 2, "down")
    row.box("Metal2", n_drain - 0.1, STOP_TRACK - 0.145, p_drain + 0.1, sum(stop_p.band) / 2 + 0.145)
    via(2, n_drain, row.y(STOP_TRACK))
    m3(row.y(STOP_TRACK), STRIP_STOP, n_drain)
    via(2, STRIP_STOP, row.y(STOP_TRACK))

    # det cleared while the precharge is on
    # its gate contact is on the right, so that it sits close to the stop inverter and the det line stays short
    det_clear = device("nmos", DET_CLEAR, right_edge(stop_n, stop_p) + 0.21)
    row.gate(det_clear, det_clear.x1 + 0.3, row.gl, finger=-1)
    row.stack(det_clear.x1 + 0.3, row.gl, [1, 2], "wide")
    pchbb_from = pgl_x - 0.45
    drains(row, [det_clear], row.gm)

    # first SAE stage on det
    first_x = right_edge(det_clear) + gap
    first_n, first_p = inverter(SAE_FIRST, first_x)
    row.gate(first_n, first_x - 0.45, row.gm)
    row.wire(det_n.contacts[1], row.gm, first_x - 0.45, row.gm)
    drains(row, [first_n, first_p], row.gm)

    # detb restored while the precharge is on
    restore = device("pmos", DETB_RESTORE, right_edge(first_n, first_p) + gap)
    row.gate(restore, restore.x0 - 0.45, row.gu)
    row.stack(restore.x0 - 0.45, row.gu, [1, 2], "wide")
    drains(row, [restore], row.gm)

    # second SAE stage on detb, its PMOS drains strapped in M2 under the label
    second_x = right_edge(restore) + gap
    second_n, second_p = inverter(SAE_SECOND, second_x)
    row.gate(second_n, second_x - 0.45, row.gm)
    row.wire(first_n.contacts[1], row.gm, second_x - 0.45, row.gm)
    row.drain(second_n, 1, second_p, 1, row.gm)
    outputs = second_p.contacts[1::2]
    for x in outputs:
        row.pin(x, middle)
    box("Metal2", outputs[0] - 0.145, row.y(middle) - 0.1, outputs[-1] + 0.145, row.y(middle) + 0.1)
    label("Metal2", "SAE", outputs[0], row.y(middle))

    # SAE cleared while the precharge is on
    sae_clear = device("nmos", SAE_CLEAR, right_edge(second_n, second_p) + gap)
    row.gate(sae_clear, sae_clear.x0 - 0.45, row.gl)
    row.stack(sae_clear.x0 - 0.45, row.gl, [1, 2], "wide")
    row.drain(sae_clear, 1, second_p, len(second_p.contacts) - 2, row.gm)
    drains(row, [sae_clear], row.gm)

    # pchbb from PCHB
    inverse_x = right_edge(sae_clear) + gap
    inverse_n, inverse_p = inverter(PCHB_INVERTER, inverse_x)
    row.gate(inverse_p, inverse_x - 0.45, row.gu)
    row.stack(inverse_x - 0.45, row.gu, [1, 2], "wide")
    drains(row, [inverse_n, inverse_p], row.gm)
    row.stack(inverse_n.contacts[1], row.gl, [1, 2])
    end = right_edge(inverse_n, inverse_p)
    row.finish()

    # PCHB and pchbb along the row in M3, RBLR from the stacks and the spine to the precharge and the detector
    m3(row.y(row.gu), pchb, inverse_x - 0.45)
    m3(row.y(row.gl), pchbb_from, inverse_n.contacts[1])
    m3(row.y(middle), RBL, gate)
    drop(sum(SPINE) / 2, row.y(middle))

    # supplies and ties
    for x in [5.6] + [x - gap / 2 for x in [det_x, first_x, second_x]] + [end + 0.6]:
        tap("ptap1", x, row.y(0), 0.46)
        tap("ntap1", x, row.y(row.height), 0.52)

    # rails and well on past the loads where the row is the longer
    if end + 1 > right:
        for rail in [0, row.height]:
            row.box("Metal1", right, rail - 0.15, end + 1, rail + 0.15)
        row.box("NWell", right, row.n_top + 0.31, end + 1, row.height + 0.5)
    return row, middle


KIT = pya.Layout()
KIT.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))

height = strip()
last, right, spine_top = loads(height)
row, middle = sense(right)

# supplies, trim inputs and RBLR between the blocks
vss_rail, vdd_rail = row.y(0), row.y(row.height)
for x, rail in [(STRIP_VSS, vss_rail), (TRUNK["VSS"], vss_rail), (TRUNK["VDD"], vdd_rail)]:
    square("Via1", x, rail, 0.19)
m2(STRIP_VSS, vss_rail, height - 0.5)
m2(STRIP_STOP, row.y(STOP_TRACK), height - 0.5)
m2(TRUNK["VSS"], vss_rail, last.y(0))
m2(TRUNK["VDD"], vdd_rail, last.y(KIT_HEIGHT))
for net, y in BUSES.items():
    m2(TRUNK[net], vss_rail, last.y(y))
for net in ["VSS", "VDD", "TRIM0", "TRIM1", "TRIM2"]:
    label("Metal2", net, TRUNK[net], vss_rail + 0.3)
box("Metal4", RBL - 0.1, row.y(middle) - 0.36, RBL + 0.1, row_base(STACKS - 1) + CELL + 0.36)
square("Via3", RBL, row.y(middle), 0.19)
box("TopMetal1", SPINE[0], row.y(middle) - 0.82, SPINE[1], spine_top + 0.82)

layout.write("build/gds/flusram_replica.gds")
