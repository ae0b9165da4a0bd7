# Charge pump layout
import os

import klayout.db as db

# Switch gate driver sizes (cells/cp.spice, subcircuit cp_gate), W and L in um
GATE_SIZES = {
    "MHN": (0.42, 0.15), "MHP": (2.0, 0.15),
    "MAN": (0.7, 0.15), "MAP": (1.0, 0.15),
    "MBN": (0.6, 0.15), "MBP": (1.3, 0.15),
    "MCN": (0.42, 0.15), "MCP": (0.8, 0.15),
}

# Buffer compensation (cells/cp.spice, XCC and XRZ): MIM side and res_high_po body length, um
MIM_SIDE = 12.0
RZ_LENGTH = 0.8

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "met4_label": (71, 5), "met4_pin": (71, 16),
}

PORTS = ("UP UPB DN DNB VCP IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP2 ICP1 ICP0 "
         "HOLD VHOLD VDD VSS").split()

GRID = 0.005
SD = 0.5            # source/drain strip width
GAP = 0.6           # diffusion gap between islands
WELL_GAP = 2.6      # island gap across an n-well boundary
TAP_REACH = 14.0    # latch-up: every diffusion within 15 um of a tie
PITCH = 0.7         # met3 track and met4 column pitch
LOCAL_SPAN = 16.0   # an inner net with pins no wider apart than this stays off the spine
OUT = "build/layout/cp.gds"

# Switch nodes, switch gates and the output get a free track on each side to keep their
# coupling down. The output nodes take the spine columns nearest the rows, beside the rails.
NEAR = ["A", "B", "NU1", "NU2", "ND1", "ND2", "PU1", "PU2", "PD1", "PD2", "VCP", "VBUF"]
FIRST_COLUMNS = ["VDD", "VSS", "VCP", "VBUF"]


def snap(value):
    return round(value / GRID) * GRID


def centres(length, pitch, size=0.17, margin=0.06):
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    first = (length - (count - 1) * pitch) / 2
    return [first + i * pitch for i in range(count)]


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.shapes = []
        self.pins = []
        self.x = 0.0
        self.wells = []
        self.opposite = []
        self.last_tap = None
        self.fingers = 0

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def extent(self, layers=None):
        chosen = [s if len(s) == 5 else (s[0], *(v * 0.001 for v in (s[1].bbox().left, s[1].bbox().bottom,
                                                                        s[1].bbox().right, s[1].bbox().top)))
                  for s in self.shapes if layers is None or s[0] in layers]
        return (min(s[1] for s in chosen), min(s[2] for s in chosen),
                max(s[3] for s in chosen), max(s[4] for s in chosen))

    # Contact column on diffusion or tap, lifted to a met2 landing above it
    def strip(self, net, x, height):
        ys = centres(height, 0.4)
        for y in ys:
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)
        via = max(height, ys[-1] + 0.085) + 0.3
        self.box("li", x - 0.165, ys[0] - 0.165, x + 0.165, ys[-1] + 0.165)
        self.box("met1", x - 0.165, ys[0] - 0.145, x + 0.165, via + 0.165)
        self.square("via1", x, via, 0.15)
        self.box("met2", x - 0.14, via - 0.165, x + 0.14, via + 0.165)
        self.pins.append((net, x, via, "up"))

    # Poly contact below the finger, lifted to a met2 landing
    def gate_pad(self, net, x):
        y = -0.585
        self.box("poly", x - 0.165, -0.75, x + 0.165, -0.42)
        self.square("licon", x, y, 0.17)
        self.box("li", x - 0.165, -0.75, x + 0.165, -0.42)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.165, -0.75, x + 0.165, -0.42)
        self.square("via1", x, y, 0.15)
        self.box("met2", x - 0.14, -0.75, x + 0.14, -0.42)
        self.pins.append((net, x, y, "down"))

    # MOS island: strips[i] and strips[i+1] are the terminals of finger i
    def island(self, strips, gates, width, length, flip=False):
        x0 = self.x
        first_shape, first_pin = len(self.shapes), len(self.pins)
        self.fingers += len(gates)
        self.box("diff", x0, 0, x0 + len(gates) * (length + SD) + SD, width)
        for i, net in enumerate(strips):
            self.strip(net, x0 + i * (length + SD) + SD / 2, width)
        for i, net in enumerate(gates):
            left = x0 + SD + i * (length + SD)
            self.box("poly", left, -0.42, left + length, width + 0.13)
            self.gate_pad(net, left + length / 2)
        self.box("npc", x0, -0.85, x0 + len(gates) * (length + SD) + SD, -0.32)
        self.x = x0 + len(gates) * (length + SD) + SD + GAP

        # Flip about the diffusion's middle: gates up, sources and drains down
        if flip:
            for i in range(first_shape, len(self.shapes)):
                layer, x1, y1, x2, y2 = self.shapes[i]
                self.shapes[i] = (layer, x1, snap(width - y2), x2, snap(width - y1))
            for i in range(first_pin, len(self.pins)):
                net, x, y, side = self.pins[i]
                self.pins[i] = (net, x, snap(width - y), "down" if side == "up" else "up")

    # Substrate (ptap) or well (ntap) tie
    def tap(self, net):
        x0 = self.x
        height = self.height
        self.box("tap", x0, 0, x0 + SD, height)
        self.strip(net, x0 + SD / 2, height)
        self.opposite.append(("column", x0 - 0.18, x0 + SD + 0.18))
        self.last_tap = x0
        self.x = x0 + SD + GAP

    def ring(self, net, x1, y1, x2, y2, band=0.45):
        for box in ((x1, y1, x2, y1 + band), (x1, y2 - band, x2, y2),
                    (x1, y1, x1 + band, y2), (x2 - band, y1, x2, y2)):
            self.box("tap", *box)
            self.box("li", box[0] + 0.06, box[1] + 0.06, box[2] - 0.06, box[3] - 0.06)
            self.opposite.append(("box", box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18))
        half = band / 2
        for x in centres(x2 - x1 - 2 * band, 0.5):
            self.square("licon", x1 + band + x, y1 + half, 0.17)
            self.square("licon", x1 + band + x, y2 - half, 0.17)
        for y in centres(y2 - y1 - 2 * band, 0.5):
            self.square("licon", x1 + half, y1 + band + y, 0.17)
            self.square("licon", x2 - half, y1 + band + y, 0.17)
        corner = (x1 + half, y2 - half)
        self.square("licon", *corner, 0.17)
        self.square("mcon", *corner, 0.17)
        self.box("met1", corner[0] - 0.165, corner[1] - 0.165, corner[0] + 0.165, corner[1] + 0.165)
        self.square("via1", *corner, 0.15)
        self.box("met2", corner[0] - 0.14, corner[1] - 0.165, corner[0] + 0.14, corner[1] + 0.165)
        self.pins.append((net, corner[0], corner[1], "up"))

    # Switch driver (cp_gate) drawn as one CMOS cell, so that its inner nets ON and OB never
    # leave it: the four inverters H (IN to ON), A (ON to OB), C (ON to PG) and B (OB to NG)
    # stand side by side, NMOS below and PMOS above in an n-well of their own, each gate one
    # poly finger through both. Each drain pair is joined by a met1 column; ON and OB run on
    # li1 in the gap between the diffusions, ON on the lower line and OB on the upper one.
    # Only IN, NG, PG and the rails reach the channels.
    def driver(self, name, inp, ng, pg):
        x = self.x
        n_top = max(GATE_SIZES["M" + d + "N"][0] for d in "HABC")
        line = (n_top + 0.585, n_top + 1.105)   # li lines: ON, then OB
        p_bottom = line[1] + 0.585
        p_top = p_bottom + max(GATE_SIZES["M" + d + "P"][0] for d in "HABC")
        drains = {}
        for stage, gate_net, contact_line in (("H", inp, 1), ("A", "ON", 0), ("C", "ON", 0), ("B", "OB", 1)):
            slot = max(GATE_SIZES["M" + stage + "N"][1], GATE_SIZES["M" + stage + "P"][1])
            source_x, gate_x, drain_x = x + SD / 2, x + SD, x + SD + slot + SD / 2
            for kind, y1, y2 in (("N", n_top - GATE_SIZES["M" + stage + "N"][0], n_top),
                                 ("P", p_bottom, p_bottom + GATE_SIZES["M" + stage + "P"][0])):
                length = GATE_SIZES["M" + stage + kind][1]
                self.box("diff", x, y1, x + 2 * SD + slot, y2)
                self.box("poly", gate_x, y1 - 0.13, gate_x + length, y2 + 0.13)
                for cx in (source_x, drain_x):
                    ys = centres(y2 - y1, 0.4)
                    for cy in ys:
                        self.square("licon", cx, y1 + cy, 0.17)
                    self.box("li", cx - 0.085, y1 + ys[0] - 0.165, cx + 0.085, y1 + ys[-1] + 0.165)
                    if cx == drain_x:
                        for cy in ys:
                            self.square("mcon", cx, y1 + cy, 0.17)
                # Sources to the rails on li1: VSS below the NMOS, VDD above the PMOS
                if kind == "N":
                    self.box("li", source_x - 0.085, -0.62, source_x + 0.085, y2 - 0.1)
                else:
                    self.box("li", source_x - 0.085, y1 + 0.1, source_x + 0.085, p_top + 0.62)
            # The finger joins NMOS and PMOS; its contact stands left of it over the source
            self.box("poly", gate_x, n_top, gate_x + GATE_SIZES["M" + stage + "P"][1], p_bottom)
            contact_x, contact_y = source_x + 0.025, line[contact_line]
            self.box("poly", contact_x - 0.165, contact_y - 0.165, contact_x + 0.165, contact_y + 0.165)
            self.box("poly", contact_x, contact_y - 0.165, gate_x + 0.075, contact_y + 0.165)
            self.square("licon", contact_x, contact_y, 0.17)
            self.box("li", contact_x - 0.165, contact_y - 0.165, contact_x + 0.165, contact_y + 0.165)
            drains[stage] = drain_x
            if stage == "H":
                in_x, in_y = contact_x, contact_y
            else:
                # The line from its driving drain ends on this contact
                start = drains["H"] if gate_net == "ON" else drains["A"]
                self.box("li", start - 0.165, contact_y - 0.165, contact_x + 0.165, contact_y + 0.165)
            # Drain column on met1, from the NMOS strip to the PMOS strip
            top = p_top + 0.95 if stage in "BC" else p_bottom + GATE_SIZES["M" + stage + "P"][0] - 0.1
            self.box("met1", drain_x - 0.165, n_top - GATE_SIZES["M" + stage + "N"][0], drain_x + 0.165, top + 0.165)
            x += 2 * SD + slot + GAP
        # Drains of H and A meet their lines through an mcon
        for stage, k in (("H", 0), ("A", 1)):
            self.square("mcon", drains[stage], line[k], 0.17)
            self.box("li", drains[stage] - 0.165, line[k] - 0.165, drains[stage] + 0.165, line[k] + 0.165)
        self.box("npc", self.x, line[0] - 0.265, x - GAP, line[1] + 0.265)
        # Rails: VSS on li1 under the NMOS, VDD on li1 over the PMOS
        first = self.x
        last = x - GAP
        # n-tap of the well beside the last PMOS, joined to the VDD rail
        tap_x = last + 0.4
        self.box("tap", tap_x, p_bottom, tap_x + SD, p_top)
        ys = centres(p_top - p_bottom, 0.4)
        for cy in ys:
            self.square("licon", tap_x + SD / 2, p_bottom + cy, 0.17)
        self.box("li", tap_x + SD / 2 - 0.085, p_bottom + ys[0] - 0.165, tap_x + SD / 2 + 0.085, p_top + 0.62)
        self.box("li", first, -0.62, last, -0.29)
        self.box("li", first, p_top + 0.29, tap_x + SD, p_top + 0.62)
        self.box("nwell", first - 0.18 - 0.2, p_bottom - 0.38, tap_x + SD + 0.38, p_top + 0.38)
        self.opposite.append(("box", first - 0.18, p_bottom - 0.18, last + 0.18, p_top + 0.18))
        # Pins: IN from its contact, NG and PG from their columns' tops, VDD and VSS on the rails
        self.pad(inp, in_x, in_y, "up", li=False)
        self.pad(ng, drains["B"], p_top + 0.95, "up", li=False, mcon=False)
        self.pad(pg, drains["C"], p_top + 0.95, "up", li=False, mcon=False)
        rail_x = first + (2 * SD + GATE_SIZES["MAN"][1]) + GAP + SD / 2 + 0.025
        self.pad("VDD", rail_x, p_top + 0.455, "up", li=False)
        self.pad("VSS", rail_x, -0.455, "down", li=False)
        self.fingers += 8
        self.x = tap_x + SD + GAP + 0.6

    # An mcon, met1, via1 and met2 landing at (x, y) for a pin
    def pad(self, net, x, y, side, li=True, mcon=True):
        if li:
            self.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        if mcon:
            self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.square("via1", x, y, 0.15)
        self.box("met2", x - 0.14, y - 0.165, x + 0.14, y + 0.165)
        self.pins.append((net, x, y, side))

    # res_high_po standing, top contact up to the channel above and bottom one down. Magic
    # takes l from the marker, which runs 0.08 into each head to the contact edge, and wants
    # 0.35 um of body between the heads, so 0.51 is the shortest legal l.
    def resistor(self, top, bottom, width=0.35, length=0.51, head=2.16):
        x0 = self.x + 1.0
        body = length - 0.16
        total = 2 * head + body
        self.box("poly", x0, 0, x0 + width, total)
        self.box("polyres", x0, head - 0.08, x0 + width, head + body + 0.08)
        middle = x0 + width / 2
        for net, y1, side in ((bottom, 0, "down"), (top, head + body, "up")):
            self.box("licon", middle - 0.095, y1 + 0.08, middle + 0.095, y1 + head - 0.08)
            self.box("li", x0, y1, x0 + width, y1 + head)
            for y in centres(head, 0.4):
                self.square("mcon", middle, y1 + y, 0.17)
            self.box("met1", middle - 0.165, y1 + 0.1, middle + 0.165, y1 + head - 0.1)
            via = y1 + head / 2
            self.square("via1", middle, via, 0.15)
            self.box("met2", middle - 0.14, via - 0.165, middle + 0.14, via + 0.165)
            self.pins.append((net, middle, via, side))
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, middle - 0.635, -0.2, middle + 0.635, total + 0.2)
        self.opposite.append(("column", middle - 1.0, middle + 1.0))
        self.x = middle + 1.0 + GAP


def mos(d, g, s, width, length, fingers):
    strips = [d if i % 2 == 0 else s for i in range(fingers + 1)]
    return (strips, [g] * fingers, width, length)


# Row assembly: ties within TAP_REACH of every diffusion, one n-well for each run of one bulk net
def build_row(kind, items):
    row = Row(kind)
    row.height = max(entry[3] for entry in items if entry[0] not in ("ring", "res", "tap", "gap", "driver"))
    rail = "VSS" if kind == "n" else "VDD"
    bulk = None
    start = 0.0
    for item in items:
        if item[0] == "tap":
            row.tap(bulk if kind == "p" else rail)
            continue
        if item[0] == "gap":
            row.x += item[1]
            continue
        if item[0] == "driver":
            row.driver(*item[1:])
            continue
        if item[0] == "ring":
            _, net, inner = item
            item_bulk = net
        elif item[0] == "res":
            item_bulk = "VSS"
        else:
            item_bulk = item[0] if kind == "p" else rail
        if kind == "p" and item_bulk != bulk:
            if bulk is not None:
                row.wells.append((start, row.x - GAP))
                row.x += WELL_GAP - GAP
            bulk, start = item_bulk, row.x
            if item[0] != "ring":
                row.tap(bulk)
        elif kind == "n" and row.last_tap is None and item[0] != "ring":
            row.tap(rail)
        if (item[0] not in ("ring", "res") and row.x > row.last_tap + SD + GAP
                and row.x + len(item[2]) * (item[4] + SD) - row.last_tap > TAP_REACH):
            row.tap(bulk if kind == "p" else rail)
        if item[0] == "ring":
            x1 = row.x
            row.x = x1 + 0.45 + GAP
            height = max(entry[2] for entry in inner)
            for entry in inner:
                row.island(*entry)
            x2 = row.x - GAP + 0.6 + 0.45
            row.ring(net, x1, -1.7, x2, height + 1.2)
            row.last_tap = x2
            row.x = x2 + GAP
        elif item[0] == "res":
            row.resistor(*item[1:])
        else:
            row.island(*item[1:])
    if kind == "n":
        row.tap(rail)
    else:
        row.tap(bulk)
        row.wells.append((start, row.x - GAP))
    return row


# Implants and wells of a finished row
def finish_row(row):
    x1, y1, x2, y2 = row.extent({"diff", "tap"})
    x1, y1, x2, y2 = x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18
    main = db.Region(db.Box(*(round(v / 0.001) for v in (x1, y1, x2, y2))))
    holes = db.Region()
    for entry in row.opposite:
        if entry[0] == "column":
            box = (entry[1], y1, entry[2], y2)
        else:
            box = entry[1:]
        holes.insert(db.Box(*(round(v / 0.001) for v in box)))
    holes.merge()
    same, other = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    for polygon in (main - holes).each():
        row.shapes.append((same, polygon))
    for polygon in (holes & main).each():
        row.shapes.append((other, polygon))
    if row.kind == "p":
        for start, end in row.wells:
            inside = [s for s in row.shapes if isinstance(s[1], float) and s[0] in ("diff", "tap")
                      and s[1] >= start - 0.01 and s[3] <= end + 0.01]
            top = max(s[4] for s in inside)
            bottom = min(min(s[2] for s in inside), -1.0)
            row.box("nwell", start - 0.5, bottom - 0.5, end + 0.5, top + 0.5)


def rows():
    # UP and DN drivers alternate, and the B switches stand one driver pitch right of the A
    # switches, so that each UP switch gate's wire has the length of its DN twin's
    drivers = [("GU1", "UPB", "NU1", "PU1"), ("GD1", "DNB", "ND1", "PD1"),
               ("GU2", "UP", "NU2", "PU2"), ("GD2", "DN", "ND2", "PD2")]
    probe = Row("n")
    probe.driver("G", "IN", "NG", "PG")
    pitch = probe.x + SD + GAP + 0.6
    switch_gap = pitch - (2 * (0.15 + SD) + SD + GAP)

    # NMOS mirror, per-finger islands: the positions 1-15 of XMNR (R), XMND (D) and XMNC (C)
    # each sum to 40, so the three share one centroid; shorted dummies close the row ends.
    order = "RDCCDRDRCRCDCDR"
    drains = {"R": "NRS", "D": "BS", "C": "CS"}
    mirror_n = [(["VSS", "VSS"], ["VSS"], 10, 3)]
    for i, key in enumerate(order):
        strips = ["VSS", drains[key]] if i < 7 else [drains[key], "VSS"]
        mirror_n.append((strips, ["NR"], 10, 3))
    mirror_n.append((["VSS", "VSS"], ["VSS"], 10, 3))
    row1 = [("x",) + mos("VCPB", "NR", "VSS", 5, 3, 1),
            ("x",) + mos("VCN", "VCN", "VSS", 1, 4, 1),
            ("x",) + mos("VCPB", "VBN", "VSS", 1.6, 1, 1),
            ("ring", "VSS", mirror_n),
            # Cascodes beside their mains, XMNCD last so that B is short to its switches
            ("x",) + mos("NR", "VCN", "NRS", 6, 0.5, 2),
            ("x",) + mos("PR", "VCN", "CS", 6, 0.5, 2),
            ("x",) + mos("B", "VCN", "BS", 6, 0.5, 2)]

    row2 = [("x",) + mos(*args) for args in (
        ("IS1", "ICP0", "NR", 4, 0.15, 1), ("IS1", "ICP1", "NR", 4, 0.15, 1),
        ("IS1", "ICP2", "NR", 4, 0.15, 1), ("IS2", "ICP1", "NR", 4, 0.15, 1),
        ("IS2", "ICP2", "NR", 4, 0.15, 1), ("IS3", "ICP0", "M3", 4, 0.15, 1),
        ("M3", "ICP1", "NR", 4, 0.15, 1), ("IS3", "ICP2", "NR", 4, 0.15, 1),
        ("IS4", "ICP2", "NR", 4, 0.15, 1), ("IS5", "ICP2", "M5", 4, 0.15, 1),
        ("M5", "ICP0", "NR", 4, 0.15, 1), ("M5", "ICP1", "NR", 4, 0.15, 1),
        ("IS6", "ICP2", "M6", 4, 0.15, 4), ("M6", "ICP1", "NR", 4, 0.15, 4),
        ("IS7", "ICP2", "M7C", 4, 0.15, 6), ("M7C", "ICP1", "M7B", 4, 0.15, 6),
        ("M7B", "ICP0", "NR", 4, 0.15, 6),
        ("T0", "NR", "VSS", 0.42, 11.5, 1), ("PR", "TRIM0", "T0", 1, 0.15, 1),
        ("T1", "NR", "VSS", 0.84, 11.5, 1), ("PR", "TRIM1", "T1", 1, 0.15, 1),
        ("T2", "NR", "VSS", 1.68, 11.5, 1), ("PR", "TRIM2", "T2", 1, 0.15, 1),
        ("T3", "NR", "VSS", 3.36, 11.5, 1), ("PR", "TRIM3", "T3", 1, 0.15, 1),
        ("T4", "TRIM4", "PR", 1, 0.15, 1))]

    # PMOS mirror: drain pairs in the order ABBA ABBA ABBA (A = XMPR, B = XMPU), common
    # centroid along the row, with shorted dummies at both ends inside the VDD ring.
    strips, gates = ["VDD", "VDD"], ["VDD"]
    for key in "ABBAABBAABBA":
        strips += ["PRS" if key == "A" else "AS", "VDD"]
        gates += ["PR", "PR"]
    strips.append("VDD")
    gates.append("VDD")
    row3 = [("VDD",) + mos("T4", "PR", "VDD", 3.7, 2, 1),
            ("VDD",) + mos("VCPB", "VCPB", "VDD", 1, 0.8, 1),
            ("VDD",) + mos("VCN", "IREF", "VDD", 4, 1, 2),
            ("ring", "VDD", [(strips, gates, 10, 2)]),
            # Cascodes in their own wells on their sources, beside the mirror, XMPCU last
            # so that A is short to its switches
            ("PRS",) + mos("PR", "VCPB", "PRS", 10, 0.5, 4),
            ("AS",) + mos("AS", "VCPB", "A", 10, 0.5, 4)]

    # ICP DAC in two rows, so that it is no wider than the mirrors
    row4 = [("VDD",) + mos(*args) for args in (
        ("IREF", "IREF", "VDD", 4, 1, 5), ("NR", "IREF", "VDD", 4, 1.7, 6),
        ("IS1", "IREF", "VDD", 4, 1.7, 2), ("IS2", "IREF", "VDD", 4, 1.7, 3),
        ("IS3", "IREF", "VDD", 4, 1.7, 4), ("IS4", "IREF", "VDD", 4, 1.7, 5),
        ("VBN", "IREF", "VDD", 4, 1, 5))]
    row4b = [("VDD",) + mos(*args) for args in (
        ("IS5", "IREF", "VDD", 4, 1.7, 7), ("IS6", "IREF", "VDD", 4, 1.7, 9),
        ("IS7", "IREF", "VDD", 4, 1.7, 11))]

    # Steering switches at the right end, next to the VCP column. The two switches of a
    # side share node A (or B) and are mirrored about it, so their gate charges cancel.
    # The nfet switches and the PMOS of the drivers are flipped, so every switch gate
    # meets its driver in the one channel between these rows, on a single short track.
    row5 = [("VDD",) + mos("HOLDB", "HOLD", "VDD", 2, 0.15, 1)]
    row6 = [("x",) + mos("HOLDB", "HOLD", "VSS", 1, 0.15, 1)]
    # The drivers, each a CMOS cell of its own, stand in the NMOS row left of the switches,
    # so that NG and PG meet the switch gates in the one channel above that row.
    for driver in drivers:
        row6 += [("tap",), ("gap", 0.6), ("driver",) + driver]
    row6.append(("tap",))
    row5.append(("VDD",) + mos("VBUF", "HOLDB", "VCP", 4, 0.15, 1))
    row6.append(("x",) + mos("VBUF", "HOLD", "VCP", 2, 0.15, 1))
    row5 += [("VDD", ["VCP", "A", "VBUF"], ["PU1", "PU2"], 8, 0.15), ("gap", switch_gap),
             ("VDD", ["VCP", "B", "VBUF"], ["PD1", "PD2"], 8, 0.15)]
    row6 += [("x", ["VCP", "A", "VBUF"], ["NU1", "NU2"], 4, 0.15, True), ("gap", switch_gap),
             ("x", ["VCP", "B", "VBUF"], ["ND1", "ND2"], 4, 0.15, True)]

    # Buffer NMOS: tail, then both input pairs mirrored about their tails, folding mirror,
    # second stage and its zero resistor, left of the switches
    row7 = [("x",) + mos("VBN", "VBN", "VSS", 8, 1, 2),
            ("x",) + mos("TNS", "VBN", "VSS", 8, 1, 2),
            ("x", ["TN", "TNS", "TNH"], ["HOLDB", "HOLD"], 2, 0.15),
            ("x", ["P1", "TN", "P2"], ["VBUF", "VCP"], 6, 1),
            ("x", ["P1", "TNH", "P2"], ["VBUF", "VHOLD"], 6, 1),
            ("x", ["O1", "N1"], ["VCN"], 8, 0.5),
            ("x", ["N1", "VSS", "N2"], ["O1", "O1"], 8, 0.5),
            ("x", ["N2", "O2"], ["VCN"], 8, 0.5),
            ("x",) + mos("VBUF", "O2", "VSS", 18, 0.5, 4),
            ("res", "CZ", "VBUF", 0.35, RZ_LENGTH)]

    # Buffer PMOS: each input pair interleaved ABBAAB in the well of its own tail
    row8 = [("VDD",) + mos("TPS", "IREF", "VDD", 4, 1, 7),
            ("VDD", ["TP", "TPS", "TPH"], ["HOLD", "HOLDB"], 4, 0.15),
            ("TP", ["N1", "TP", "N2", "TP", "N1", "TP", "N2"],
             ["VBUF", "VCP", "VCP", "VBUF", "VBUF", "VCP"], 8, 0.15),
            ("TPH", ["N1", "TPH", "N2", "TPH", "N1", "TPH", "N2"],
             ["VBUF", "VHOLD", "VHOLD", "VBUF", "VBUF", "VHOLD"], 8, 0.15),
            ("VDD",) + mos("P1", "IREF", "VDD", 4, 1, 7),
            ("VDD",) + mos("P2", "IREF", "VDD", 4, 1, 7),
            ("P1",) + mos("O1", "VCPB", "P1", 8, 0.5, 3),
            ("P2",) + mos("O2", "VCPB", "P2", 8, 0.5, 3)]

    # XMPO in islands of at most 8 fingers, so that ties fall between them
    row9 = [("VDD",) + mos("VBUF", "IREF", "VDD", 4, 1, fingers) for fingers in (8, 8, 8, 8, 8, 8, 7, 7)]

    # Mirrors face the switch rows, so A and B cross one row each to reach their switches
    plan = [("n", row2), ("n", row1), ("n", row7), ("n", row6), ("p", row5), ("p", row8), ("p", row3),
            ("p", row4), ("p", row4b), ("p", row9)]
    built = []
    for kind, items in plan:
        row = build_row(kind, items)
        finish_row(row)
        built.append(row)
    return built


# Nets that rise from the row below and fall from the row above into one channel can share
# a track. A rising stub of a net must not pass a falling stub of a lower track within
# 0.45 um, so the order is topological and nets caught in a cycle get two tracks.
def shared_order(rising, falling):
    nets = sorted(net for net in set(rising) & set(falling)
                  if not any(0.001 < abs(a - b) < 0.45 for a in rising[net] for b in falling[net]))

    def clash(low, high):
        return any(abs(a - b) < 0.45 for a in rising[high] for b in falling[low])

    below = {net: {other for other in nets if other != net and clash(net, other)} for net in nets}
    order = []
    while True:
        ready = [net for net in nets if net not in order and not below[net] - set(order)]
        if not ready:
            return order
        order.append(ready[0])


def to_box(x1, y1, x2, y2):
    return db.Box(*(round(v / 0.001) for v in (x1, y1, x2, y2)))


def main():
    built = rows()
    cell_layout = db.Layout()
    cell_layout.dbu = 0.001
    top = cell_layout.create_cell("cp")
    index = {name: cell_layout.layer(*pair) for name, pair in LAYERS.items()}

    def draw(layer, x1, y1, x2, y2):
        top.shapes(index[layer]).insert(to_box(snap(x1), snap(y1), snap(x2), snap(y2)))

    # Stack the rows, rows flush right against the spine, with a track channel under each
    edge = max(row.extent({"diff", "tap"})[2] for row in built)
    shifts = [snap(edge - row.extent({"diff", "tap"})[2]) for row in built]
    channels = []
    offsets = []
    y = 0.0
    for k in range(len(built) + 1):
        rising, falling = {}, {}
        if k > 0:
            for net, x, _, side in built[k - 1].pins:
                if side == "up":
                    rising.setdefault(net, []).append(x + shifts[k - 1])
        if k < len(built):
            for net, x, _, side in built[k].pins:
                if side == "down":
                    falling.setdefault(net, []).append(x + shifts[k])
        shared = shared_order(rising, falling)
        order = ([(net, False) for net in sorted(rising) if net not in shared]
                 + [(net, None) for net in shared]
                 + [(net, True) for net in sorted(falling) if net not in shared])
        tracks = {}
        level = y + 0.7
        previous = None
        for net, upper in order:
            if net in NEAR or previous in NEAR:
                level += PITCH
            for key in ((net, False), (net, True)) if upper is None else ((net, upper),):
                tracks[key] = level
            level += PITCH
            previous = net
        channels.append(tracks)
        level = max(level - PITCH + 0.7, y + 2.0)
        if k < len(built):
            row = built[k]
            bottom = row.extent()[1]
            offsets.append(level - bottom)
            y = offsets[-1] + row.extent()[3]

    # Track spans and stubs
    spans = {}
    wire = {}
    for k, row in enumerate(built):
        dy = offsets[k]
        dx = shifts[k]
        for layer, *geometry in row.shapes:
            if isinstance(geometry[0], float):
                x1, y1, x2, y2 = geometry
                draw(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
            else:
                top.shapes(index[layer]).insert(geometry[0].moved(round(dx / 0.001), round(dy / 0.001)))
        for net, pin_x, pin_y, side in row.pins:
            x = pin_x + dx
            channel = k + 1 if side == "up" else k
            key = (net, side == "down")
            level = channels[channel][key]
            start = pin_y + dy
            draw("met2", x - 0.14, min(start, level - 0.2), x + 0.14, max(start, level + 0.2))
            wire[net] = wire.get(net, 0.0) + abs(level - start)
            draw("via2", x - 0.1, level - 0.1, x + 0.1, level + 0.1)
            span = spans.setdefault((channel, net, level), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

    # Spine: one met4 column per net that has more than one track, O2 last for the MIM.
    # An inner net whose pins lie within LOCAL_SPAN gets its own met4 column among its pins
    # instead (the switch nodes A and B, O1): a trip to the spine adds tens of fF.
    count = {}
    pins_x = {}
    for (channel, net, level), (x1, x2) in spans.items():
        count[net] = count.get(net, 0) + 1
        pins_x.setdefault(net, []).extend((x1, x2))
    local = sorted(net for net in count if count[net] > 1 and net not in PORTS and net != "O2"
                   and max(pins_x[net]) - min(pins_x[net]) <= LOCAL_SPAN)
    columns = {}
    for net in local:
        xs = sorted(pins_x[net])
        middle = snap(xs[len(xs) // 2])
        for step in range(400):
            x = snap(middle + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1)) if step else middle
            if (all(abs(x - pin) >= 0.45 for pin in xs)
                    and all(abs(x - other) >= 2 * PITCH for other in columns.values())):
                columns[net] = x
                break
    spine = sorted(net for net in count if (count[net] > 1 and net not in local) or net == "O2")
    spine.sort(key=lambda net: (net not in FIRST_COLUMNS, FIRST_COLUMNS.index(net) if net in FIRST_COLUMNS else 0,
                                net == "O2"))
    right = max(box.right for box in (top.bbox(),)) * 0.001 + 1.5
    x = right
    for net, following in zip(spine, spine[1:] + [None]):
        columns[net] = x
        x += 2 * PITCH if net in NEAR or following in NEAR else PITCH
    spine_end = x
    reach = {}
    for (channel, net, level), (x1, x2) in spans.items():
        end = x2 + 0.3
        if net in columns:
            x1 = min(x1, columns[net])
            end = max(x2, columns[net]) + 0.3 if net in local else columns[net] + 0.3
            draw("via3", columns[net] - 0.1, level - 0.1, columns[net] + 0.1, level + 0.1)
            low, high = reach.get(net, (level, level))
            reach[net] = (min(low, level), max(high, level))
        if net == "CZ":
            cz_level, end = level, spine_end + 2.5
        draw("met3", x1 - 0.3, level - 0.2, end, level + 0.2)
        wire[net] += end - x1 + 0.3
        if net in PORTS and net not in columns:
            draw("met3_pin", x1 - 0.3, level - 0.2, x1 + 0.1, level + 0.2)
            top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(round((x1 - 0.1) / 0.001), round(level / 0.001))))

    # MIM (XCC): bottom plate on CZ, top plate strapped to the O2 column on met4
    mim_x = spine_end + 2.2
    mim_y = cz_level - (MIM_SIDE + 0.28) / 2
    side = MIM_SIDE
    draw("met3", mim_x, mim_y, mim_x + side + 0.28, mim_y + side + 0.28)
    draw("capm", mim_x + 0.14, mim_y + 0.14, mim_x + side + 0.14, mim_y + side + 0.14)
    draw("met4", mim_x + 0.14, mim_y + 0.14, mim_x + side + 0.14, mim_y + side + 0.14)
    # via3 on a 0.8 um grid, centred on the plate, at least 0.4 um inside its edge
    count = int((side - 1.0) / 0.8) + 1
    first = 0.14 + (side - 0.8 * (count - 1)) / 2
    for i in range(count):
        for j in range(count):
            x, y = mim_x + first + 0.8 * i, mim_y + first + 0.8 * j
            draw("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    strap = cz_level + 2.0
    draw("met4", columns["O2"] - 0.2, strap - 0.3, mim_x + 0.5, strap + 0.3)
    low, high = reach.get("O2", (strap, strap))
    reach["O2"] = (min(low, strap - 0.3), max(high, strap + 0.3))

    for net, x in columns.items():
        low, high = reach[net]
        draw("met4", x - 0.2, low - 0.3, x + 0.2, high + 0.3)
        wire[net] += high - low + 0.6
        if net in PORTS:
            draw("met4_pin", x - 0.2, high - 0.1, x + 0.2, high + 0.3)
            top.shapes(index["met4_label"]).insert(db.Text(net, db.Trans(round(x / 0.001), round((high + 0.1) / 0.001))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cell_layout.write(OUT)
    box = top.dbbox()
    fingers = sum(row.fingers for row in built)
    print(f"cp: {len(built)} rows, {fingers} gate fingers, {len(spine)} nets on the spine, "
          f"{len(local)} on columns of their own")
    longest = sorted(wire, key=wire.get, reverse=True)[:10]
    print("cp: driver wires (um): " + ", ".join(f"{net} {wire[net]:.0f}" for net in sorted(wire) if net[:2] in ("GU", "GD") or net[:2] in ("NU", "ND", "PU", "PD")))
    print("cp: longest wires (um): " + ", ".join(f"{net} {wire[net]:.0f}" for net in longest))
    print(f"cp: {box.width():.1f} x {box.height():.1f} um, wrote {OUT}")


if __name__ == "__main__":
    main()
