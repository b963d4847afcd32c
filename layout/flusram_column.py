import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CELL, RBL, RWL_PAD, STRAP, Frame, Row, box, label, layout, m2, m3, poly_contact, read_stack,
                     row_base, square, start, tap, via)

start("flusram_column")

# column floorplan: one NWell along the array, M2 along the column, M3 across it
WIDTH = 5.9
TRACKS = {"VSS_L": 0.24, "WBL": 1.09, "VDD": 2.53, "WBLB": 3.97, "VSS_R": 4.84}
PADS = {"WWL_L": 0.65, "WWL_R": 4.42, "RWL": RWL_PAD}
COLUMN_L, NWELL_L, NWELL_R, COLUMN_R = 0.94, 1.86, 2.9, 3.82

# periphery spines (M2, x) and write bit lines (M4, x)
VSS, VDD = 0.24, 5.68
SPINE = {"M": 0.75, "MB": 1.35, "SB": 1.35, "SAEB": 1.8, "SAE": 2.33, "OUTPUT": 2.9, "M_SLAVE": 3.77,
         "SO": 3.85, "PCHB": 4.62, "DB": 2.0, "D": 3.9}
M4_WBL, M4_WBLB = 1.89, 3.84


# bit cells

def wordline_stack(frame, x, gate, line):
    frame.poly_contact(x, gate)
    box("Metal1", x - 0.105, frame.y(gate - 0.215), x + 0.105, frame.y(gate + 0.215))
    square("Via1", x, frame.y(gate), 0.19)
    low, high = min(gate, line) - 0.15, max(gate, line) + 0.15
    if high - low < 0.72:
        low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
    frame.box("Metal2", x - 0.1, low, x + 0.1, high)
    square("Via2", x, frame.y(line), 0.19)


def strap(y, edges):
    """well and substrate ties between two A edges; the supply bars run straight through"""
    for x1, x2 in [(0.13, 1.24), (1.88, 2.635)]:
        box("Metal1", x1, y, x2, y + STRAP)
    tap("ntap1", TRACKS["VDD"], y + STRAP / 2, 0.52)
    tap("ptap1", 0.685, y + STRAP / 2, 0.78)

    # landing for the read bit line's via stack where a cell's edge meets the strap (0 below, 1 above)
    for edge in edges:
        box("Metal1", 5.11, y + edge * (STRAP - 0.37), 5.41, y + edge * (STRAP - 0.37) + 0.37)

    # VSS across the column, joining both VSS tracks
    box("Metal3", 0, y + STRAP / 2 - 0.15, WIDTH, y + STRAP / 2 + 0.15)
    for x in [TRACKS["VSS_L"], TRACKS["VSS_R"]]:
        square("Via2", x, y + STRAP / 2, 0.19)


def bit_cell(row):
    f = Frame(row_base(row), CELL, row % 2 == 1)

    # latch and write access, point-symmetric about (2.53, 1.2)
    f.mos("nmos", 0.3, 0.13, COLUMN_L, 0.22)            # pd_q
    f.mos("nmos", 0.3, 0.25, COLUMN_L, 1.24)            # wa_q
    f.mos("pmos", 0.15, 0.3, NWELL_L, 0.105)            # pu_q
    f.mos("nmos", 0.3, 0.13, COLUMN_R, 1.37)            # pd_qb
    f.mos("nmos", 0.3, 0.25, COLUMN_R, 0.23)            # wa_qb
    f.mos("pmos", 0.15, 0.3, NWELL_R, 1.255)            # pu_qb
    read_stack(f)

    # gates qb (low) and q (high), q running on into the read stack
    f.box("GatPoly", 1.3, 0.56, 1.9, 0.69)
    f.box("GatPoly", 2.2, 0.475, 2.95, 0.775)
    f.poly_contact(3.05, 0.625)
    f.box("GatPoly", 3.16, 1.71, 3.76, 1.84)
    f.box("GatPoly", 2.11, 1.625, 2.86, 1.925)
    f.poly_contact(2.01, 1.775)

    # latch nodes
    f.box("Metal1", 0.94, 0.80, 1.24, 1.47)
    f.box("Metal1", 1.24, 0.915, 2.14, 1.075)
    f.box("Metal1", 1.88, 0.915, 2.14, 1.905)
    f.box("Metal1", 3.82, 0.93, 4.12, 1.60)
    f.box("Metal1", 2.92, 1.325, 3.82, 1.485)
    f.box("Metal1", 2.92, 0.495, 3.18, 1.485)

    # wordlines
    f.box("GatPoly", 0.75, 1.58, 1.0, 1.83)
    wordline_stack(f, PADS["WWL_L"], 1.705, 1.705)
    wordline_stack(f, PADS["WWL_R"], 0.695, 1.705)
    wordline_stack(f, PADS["RWL"], 0.605, 0.605)
    f.box("Metal3", 0, 1.605, WIDTH, 1.805)
    f.box("Metal3", 0, 0.505, WIDTH, 0.705)
    label("Metal3", f"WWL{row}", 0.1, f.y(1.705))
    label("Metal3", f"RWL{row}", 0.1, f.y(0.605))

    # supply and bit line taps, shared with the mirrored neighbour across each edge
    f.box("Metal1", 0.13, 0, 1.24, 0.45)
    f.via(1, TRACKS["VSS_L"], 0.21)
    f.box("Metal1", 1.88, 0, 2.635, 0.385)
    f.via(1, TRACKS["VDD"], 0.21)
    f.box("Metal1", 3.82, 0, 4.12, 0.46)
    f.via(1, TRACKS["WBLB"], 0.21)
    f.box("Metal1", 5.11, 0, 5.41, 0.37)
    for level in [1, 2, 3]:
        f.via(level, RBL, 0)
    f.box("Metal1", 0.94, 1.94, 1.24, CELL)
    f.via(1, TRACKS["WBL"], CELL - 0.21)
    f.box("Metal1", 2.425, 2.045, 3.18, CELL)
    f.via(1, TRACKS["VDD"], CELL - 0.21)
    f.box("Metal1", 3.82, 1.95, 5.41, CELL)
    f.via(1, TRACKS["VSS_R"], CELL - 0.21)


def array():
    for row in range(16):
        bit_cell(row)
    for y, edges in [(0, [1]), (row_base(8) - STRAP, [0, 1]), (row_base(15) + CELL, [0])]:
        strap(y, edges)
    height = row_base(15) + CELL + STRAP
    for first in [0, 8]:
        box("pSD", 1.635, row_base(first), 3.425, row_base(first) + 8 * CELL)
    box("NWell", 1.55, 0, 3.51, height)
    for name, x in TRACKS.items():
        bottom = {"VDD": 0.15, "WBL": 1.45, "WBLB": 1.45, "VSS_R": 0.8}.get(name, 0)
        box("Metal2", x - 0.1, bottom, x + 0.1, height)

    # bottom strap: VDD over to the periphery spine, write bit lines up to M4
    m3(0.3, TRACKS["VDD"], VDD)
    for x in [TRACKS["VDD"], VDD]:
        via(2, x, 0.3)
    for track, line in [(TRACKS["WBL"], M4_WBL), (TRACKS["WBLB"], M4_WBLB)]:
        via(2, track, 1.6)
        m3(1.6, track, line)
        via(3, line, 1.6)


# periphery rows

def read_front(row):
    mi_n = row.mos("nmos", 0.15, 0.25, 0.55, inner=True)
    mi_p = row.mos("pmos", 0.3, 0.13, 0.62)
    ck_n = row.mos("nmos", 0.4, 0.25, 1.75)
    ck_p = row.mos("pmos", 0.5, 0.13, 1.78)
    sense_n = row.mos("nmos", 0.3, 0.25, 2.93, inner=True)
    sense_p = row.mos("pmos", 0.5, 0.13, 2.94)
    pre = row.mos("pmos", 0.5, 0.3, 4.43)
    for device, index in [(mi_n, 0), (mi_p, 0), (ck_n, 1), (ck_p, 1), (sense_n, 0), (sense_p, 0), (pre, 0)]:
        row.tie(device, index)

    # loop inverter M to MB, clock inverter SAE to SAEB, sense inverter RBL to SO
    for n, p, output, x, y in [(mi_n, mi_p, 1, SPINE["MB"], row.gm), (ck_n, ck_p, 0, SPINE["SAEB"], row.gm),
                               (sense_n, sense_p, 1, SPINE["SO"], row.gl)]:
        row.link(n, p)
        row.drain(n, output, p, output, row.gm)
        row.pin(x, y)
    row.gate(mi_n, SPINE["M"], row.gl)
    row.pin(SPINE["M"], row.gl, "wide")
    row.gate(ck_p, SPINE["SAE"], row.gu)
    row.pin(SPINE["SAE"], row.gu, "down")
    square("Via2", SPINE["SAE"], row.y(row.gu), 0.19)
    row.gate(sense_n, RBL, row.gl)
    row.pin(RBL, row.gl, "wide")

    # precharge
    row.stack(pre.contacts[1], sum(pre.band) / 2, [1, 2, 3])
    m2(RBL, row.y(sum(pre.band) / 2), row.y(row.gl))
    row.gate(pre, SPINE["PCHB"], row.gu)
    row.pin(SPINE["PCHB"], row.gu, "down")
    m2(SPINE["PCHB"], row.y(row.gu), row.y(row.height))
    via(2, SPINE["PCHB"], row.y(row.height))
    row.finish()


def c2mos_pair(row, outer_gate, outer_pad, inner_poly_net, inner_m1_net, outer_near_n, stage_n, stage_p):
    """a clocked stage and its keeper side by side: keeper on the left, stage on the right, output between"""
    kn1 = row.mos("nmos", 0.15, 0.25, 0.5)
    kn2 = row.mos("nmos", 0.15, 0.25, 1.70)
    sn2 = row.mos("nmos", *stage_n, 2.9)
    sn1 = row.mos("nmos", *stage_n, 4.04)
    kp1 = row.mos("pmos", 0.15, 0.13, 0.55)
    kp2 = row.mos("pmos", 0.15, 0.13, 1.63)
    sp2 = row.mos("pmos", *stage_p, 2.71)
    sp1 = row.mos("pmos", *stage_p, 4.1)
    for device, index in [(kn1, 0), (sn1, 1), (kp1, 0), (sp1, 1)]:
        row.tie(device, index)
    for first, second in [(kn1, kn2), (kn2, sn2), (sn2, sn1), (kp1, kp2), (kp2, sp2), (sp2, sp1)]:
        row.join(first, 1, second, 0)

    # output node, taken to its spine from both bands
    row.pin(SPINE["OUTPUT"], 0.65)
    row.pin(SPINE["OUTPUT"], row.height - 0.75)

    # keeper gate on the left, stage gate on the right
    row.link(kn1, kp1)
    row.gate(kn1, SPINE[outer_pad], row.gl)
    row.pin(SPINE[outer_pad], row.gl, "up")
    row.link(sn1, sp1)
    if outer_near_n:
        row.gate(sn1, SPINE[outer_gate], row.gl)
        row.pin(SPINE[outer_gate], row.gl, "up")
    else:
        row.gate(sp1, SPINE[outer_gate], row.gu)
        row.pin(SPINE[outer_gate], row.gu, "wide")

    # inner gates: one clock phase crosses in poly, the other in M1
    x_p, x_n = sp2.polys[0][0] + 0.065, kn2.polys[0][1] - 0.065
    row.poly(x_p, sp2.edge, x_p, row.gm)
    row.poly(x_p, row.gm, x_n, row.gm)
    row.poly(x_n, row.gm, x_n, kn2.edge)
    row.reach(x_n, SPINE[inner_poly_net], row.gm)
    poly_contact(SPINE[inner_poly_net], row.y(row.gm))
    row.pin(SPINE[inner_poly_net], row.gm, "up")
    row.gate(sn2, 3.3, row.gl)
    row.wire(3.3, row.gl, SPINE[inner_m1_net], row.gl)
    row.pin(SPINE[inner_m1_net], row.gl)
    row.gate(kp2, SPINE[inner_m1_net], row.gu)
    row.pin(SPINE[inner_m1_net], row.gu, "down")
    row.finish()


def nand_output(row):
    sr_n = row.mos("nmos", 0.4, 0.25, 0.5)
    si_n = row.mos("nmos", 0.4, 0.25, 1.83)
    sr_p = row.mos("pmos", 0.3, 0.13, 0.6)
    si_p = row.mos("pmos", 0.6, 0.3, 1.78)
    out_n = row.mos("nmos", 0.4, 0.3, 3.3)
    out_p = row.mos("pmos", 0.8, 0.3, 3.3, ng=2)
    for device, index in [(sr_n, 0), (sr_p, 0), (si_p, 1), (out_n, 0), (out_p, 0), (out_p, 2)]:
        row.tie(device, index)
    row.join(sr_n, 1, si_n, 0)
    row.join(sr_p, 1, si_p, 0)

    # SB = not (S and RSTN), driving the keeper and the output stage
    row.pin(SPINE["SB"], row.height - 0.75)
    row.wire(si_n.contacts[1], si_n.edge - 0.1, si_n.contacts[1], row.gl)
    row.wire(SPINE["SB"], row.gl, 3.3, row.gl)
    row.pin(SPINE["SB"], row.gl)
    row.link(si_n, si_p)
    row.gate(si_p, SPINE["OUTPUT"], row.gu)
    row.pin(SPINE["OUTPUT"], row.gu, "down")
    row.link(sr_n, sr_p)
    row.gate(sr_n, 0.75, row.gl)
    row.stack(0.75, row.gl, [1, 2], "up")

    # output stage, its two PMOS fingers joined below the band
    row.link(out_n, out_p)
    row.gate(out_n, 3.3, row.gl)
    bridge = out_p.edge - 0.2
    for finger in out_p.polys:
        row.poly(finger[0] + 0.065, out_p.edge, finger[0] + 0.065, bridge)
    row.poly(out_p.polys[0][0] + 0.065, bridge, out_p.polys[1][0] + 0.065, bridge)
    row.drain(out_n, 1, out_p, 1, row.gm)
    label("Metal1", "Q", out_n.contacts[1], row.y(row.gm))
    row.finish()


def write_driver(row):
    en_bl = row.mos("nmos", 0.6, 0.35, 0.45)
    pd_bl = row.mos("nmos", 0.6, 0.35, 1.69)
    pd_blb = row.mos("nmos", 0.6, 0.35, 3.18)
    en_blb = row.mos("nmos", 0.6, 0.35, 4.42)
    idle_bl = row.mos("pmos", 0.3, 0.13, 0.55)
    idle_blb = row.mos("pmos", 0.3, 0.13, 4.52)
    for device, index in [(en_bl, 0), (en_blb, 1), (idle_bl, 0), (idle_blb, 1)]:
        row.tie(device, index)
    row.join(en_bl, 1, pd_bl, 0)
    row.join(pd_blb, 1, en_blb, 0)

    # WE gates, with the idle pull-ups over the enables
    for n, p, x in [(en_bl, idle_bl, 0.75), (en_blb, idle_blb, 5.15)]:
        row.link(n, p)
        row.gate(n, x, row.gl)
        row.stack(x, row.gl, [1, 2], "up")

    # bit lines up to M4, data gates down to the data inverter
    row.drain(pd_bl, 1, idle_bl, 1, row.gu)
    row.stack(M4_WBL, row.gu, [1, 2, 3])
    row.drain(pd_blb, 0, idle_blb, 0, row.gu)
    row.stack(M4_WBLB, row.gu, [1, 2, 3])
    row.gate(pd_bl, SPINE["DB"], row.gl)
    row.pin(SPINE["DB"], row.gl, "up")
    row.gate(pd_blb, SPINE["D"], row.gl)
    row.pin(SPINE["D"], row.gl, "up")
    row.finish()


def cross_coupled(row):
    cc_bl = row.mos("pmos", 0.15, 1.0, 0.3)
    cc_blb = row.mos("pmos", 0.15, 1.0, 2.25)
    data_p = row.mos("pmos", 0.6, 0.3, 4.2)
    data_n = row.mos("nmos", 0.3, 0.3, 4.2)
    for device, index in [(cc_bl, 0), (cc_blb, 0), (data_p, 0), (data_n, 0)]:
        row.tie(device, index)
    middle = sum(cc_bl.band) / 2
    row.stack(M4_WBL, middle, [1, 2, 3], "down")
    row.stack(M4_WBLB, middle, [1, 2, 3], "down")

    # cc_bl's gate reaches WBLB over M3, cc_blb's gate reaches WBL in M1
    row.gate(cc_bl, 1.4, row.gu)
    row.stack(1.4, row.gu, [1, 2], "down")
    m3(row.y(row.gu), 1.4, M4_WBLB)
    via(3, M4_WBLB, row.y(row.gu))
    row.gate(cc_blb, 2.7, row.gl)
    row.wire(2.7, row.gl, M4_WBL, row.gl)
    row.wire(M4_WBL, row.gl, M4_WBL, cc_bl.edge + 0.1)

    # data inverter D to DB
    row.link(data_n, data_p)
    row.gate(data_n, SPINE["D"], row.gl)
    row.pin(SPINE["D"], row.gl, "up")
    row.drain(data_n, 1, data_p, 1, row.gm)
    row.stack(data_n.contacts[1], row.gl, [1, 2])
    m3(row.y(row.gl), SPINE["DB"], data_n.contacts[1])
    via(2, SPINE["DB"], row.y(row.gl))
    row.finish()


def periphery():
    rows = []
    top = -0.45
    for height, mirrored, n_width, p_width in [(3.5, False, 0.4, 0.5), (3.6, True, 0.3, 0.5), (3.7, False, 0.3, 0.6),
                                               (3.4, True, 0.4, 0.6), (3.4, False, 0.6, 0.3), (3.4, True, 0.3, 0.6)]:
        rows.append(Row(top, height, mirrored, n_width, p_width, (0, WIDTH)))
        top -= height
    front, master, slave, output, write, cross = rows
    read_front(front)
    c2mos_pair(master, "SO", "MB", "SAE", "SAEB", True, (0.3, 0.25), (0.5, 0.13))
    c2mos_pair(slave, "M_SLAVE", "SB", "SAEB", "SAE", False, (0.3, 0.25), (0.6, 0.3))
    nand_output(output)
    write_driver(write)
    cross_coupled(cross)
    box("NWell", 0, front.y(front.height), WIDTH, 0)

    # supplies and ties
    vss_rails = [front.y(0), slave.y(0), write.y(0)]
    vdd_rails = [front.y(front.height), master.y(master.height), output.y(output.height), cross.y(cross.height)]
    m2(VSS, 0, vss_rails[-1])
    m2(VDD, 0.3, vdd_rails[-1])
    for y in vss_rails:
        via(1, VSS, y)
    for y in vdd_rails:
        via(1, VDD, y)
    for y in vdd_rails[1:]:
        tap("ntap1", 5.3 if y != vdd_rails[-1] else 2.95, y, 0.52)
    for y, x in zip(vss_rails, [5.45, 5.45, 2.95]):
        tap("ptap1", x, y, 0.46)

    # spines and jumpers
    m2(SPINE["M"], front.y(front.gl), front.y(0))
    m3(front.y(0), SPINE["M"], SPINE["OUTPUT"])
    for x in [SPINE["M"], SPINE["OUTPUT"]]:
        via(2, x, front.y(0))
    m2(SPINE["OUTPUT"], front.y(0), master.y(master.height))
    m3(master.y(master.height), SPINE["OUTPUT"], SPINE["M_SLAVE"])
    for x in [SPINE["OUTPUT"], SPINE["M_SLAVE"]]:
        via(2, x, master.y(master.height))
    m2(SPINE["M_SLAVE"], master.y(master.height), slave.y(slave.gu))
    m2(SPINE["MB"], front.y(front.gm), master.y(master.gl))
    m2(SPINE["SO"], front.y(front.gl), master.y(master.gl))
    m2(SPINE["SAEB"], front.y(front.gm), slave.y(slave.gm))
    m2(SPINE["SAE"], front.y(front.gu), slave.y(slave.gl))
    m2(SPINE["OUTPUT"], slave.y(slave.height - 0.75), output.y(output.gu))
    m2(SPINE["SB"], slave.y(slave.gl), output.y(output.height - 0.75))
    m2(SPINE["DB"], write.y(write.gl), cross.y(cross.gl))
    m2(SPINE["D"], write.y(write.gl), cross.y(cross.gl))

    # bit lines on M4: write lines from the bottom strap, the read line from the last cell
    for x in [M4_WBL, M4_WBLB]:
        box("Metal4", x - 0.1, cross.y(cross.height - 0.75), x + 0.1, 1.6 + 0.36)
    box("Metal4", RBL - 0.1, front.y(front.height - 0.85) - 0.36, RBL + 0.1, row_base(15) + CELL + 0.36)

    # control lines across the column
    for name, y in [("PCHB", front.y(front.height)), ("SAE", front.y(front.gu)), ("RSTN", output.y(output.gl)),
                    ("WE", write.y(write.gl))]:
        box("Metal3", 0, y - 0.1, WIDTH, y + 0.1)
        label("Metal3", name, 0.1, y)
    label("Metal2", "D", SPINE["D"], write.y(0))
    label("Metal2", "VDD", VDD, -1.0)
    label("Metal2", "VSS", VSS, -1.0)


array()
periphery()
layout.write("build/gds/flusram_column.gds")
