import klayout.db as db

from puf_drawing import (ACTIV, CONTACT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA, VIA1, VIA2, VIA3,
                         box, contact, label, square)

# TRACKS
# Metal2 columns of one half, counted from the column edge. Gates reach the two outer ones from
# their poly pads, source and drain bars the two over the devices; the centre one is shared by
# both halves and carries only nets of both (tail).
GATE_TRACKS = (0.29, 0.70)
BAR_TRACKS = (1.15, 1.56)
T0, T1 = GATE_TRACKS
T2, T3 = BAR_TRACKS

# DEVICE GRID (um)
EDGE = 0.07  # Activ beyond a contact at a strip end
NEAR = 0.17  # contact to gate
FAR = 0.33  # contact to gate where the bar runs out under the gate pads
OPEN = 0.45  # uncontacted node between two gates, leaves room for both poly pads
PAD_OFFSET = 0.35  # poly pad contact left of the strip
BAR = 0.21
VIA_HALF = VIA / 2 + 0.05
M2_LENGTH = 0.72  # minimum area at 0.2 um width


class Half:
    """Shapes of the left half of a column, and the points where each net meets its track."""

    def __init__(self, cell, centre):
        self.cell = cell
        self.centre = centre
        self.points = {}  # (net, track): [y of via1 or via2]; a suffix after a dot parts two pieces of one net
        self.active = {"n": [], "p": []}
        self.metal = {}  # net: [(layer, box)] of its metal and vias

    def meet(self, net, track, y):
        self.points.setdefault((net, track), []).append(y)

    def draw(self, net, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        self.metal.setdefault(net.split(".")[0], []).append((layer, db.DBox(x0, y0, x1, y1)))

    def via(self, net, layer, x, y):
        self.draw(net, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def bar(self, net, track, y, x0, x1):
        if track is None:
            self.draw(net, METAL1, x0, y - BAR / 2, max(x1, x0 + 0.45), y + BAR / 2)
            return
        self.draw(net, METAL1, min(x0, track - VIA_HALF), y - BAR / 2, max(x1, track + VIA_HALF, min(x0, track - VIA_HALF) + 0.45), y + BAR / 2)
        self.via(net, VIA1, track, y)
        self.meet(net, track, y)

    def tie(self, net, track, y):
        self.via(net, VIA1, track, y)
        self.meet(net, track, y)

    def gate_pad(self, net, track, x, y):
        box(self.cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        contact(self.cell, x, y)
        if track is None:
            return
        x0, x1 = min(x - 0.13, track - VIA_HALF), max(x + 0.13, track + VIA_HALF)
        if x1 - x0 < 0.45:
            x0, x1 = (x0, x0 + 0.45) if x1 - 0.45 < 0.14 else (x1 - 0.45, x1)
        self.draw(net, METAL1, x0, y - BAR / 2, x1, y + BAR / 2)
        self.via(net, VIA1, track, y)
        self.meet(net, track, y)

    def chain(self, kind, xs, top, items, both_sides=False):
        """A strip of devices from top to bottom: ('t', net, track[, far]), ('g', net, length, width, track), ('u',)."""
        widths = [item[3] if item[0] == "g" else None for item in items]
        y, layout = top, []
        for index, item in enumerate(items):
            if item[0] == "t":
                far = len(item) > 3 and item[3]
                above = EDGE if index == 0 else FAR if far else NEAR
                below = EDGE if index == len(items) - 1 else FAR if far else NEAR
                centre = y - above - CONTACT / 2
                bottom = centre - CONTACT / 2 - below
                layout.append((item, y, bottom, centre))
                y = bottom
            elif item[0] == "u":
                layout.append((item, y, y - OPEN, None))
                y -= OPEN
            else:
                layout.append((item, y, y - item[2], y - item[2] / 2))
                y -= item[2]

        region = db.Region()
        for index, (item, y0, y1, centre) in enumerate(layout):
            upper = widths[index - 1] if index > 0 else None
            lower = widths[index + 1] if index + 1 < len(items) else None
            if item[0] == "g":
                region.insert(db.DBox(xs, y1, xs + item[3], y0).to_itype(0.001))
                continue
            floor = 0.30 if item[0] == "t" else 0.0
            top_width = max(upper or lower, floor)
            bottom_width = max(lower or upper, floor)
            split = centre if centre is not None else (y0 + y1) / 2
            region.insert(db.DBox(xs, split, xs + top_width, y0).to_itype(0.001))
            region.insert(db.DBox(xs, y1, xs + bottom_width, split).to_itype(0.001))
            if item[0] != "t":
                continue
            width = min(top_width, bottom_width)
            count = int((width - 0.30) / 0.34 + 1e-6) + 1
            first = xs + width / 2 - (count - 1) * 0.17
            for n in range(count):
                contact(self.cell, first + n * 0.34, centre)
            self.bar(item[1], item[2], centre, first - 0.13, first + (count - 1) * 0.34 + 0.13)
        self.cell.shapes(self.cell.layout().layer(*ACTIV)).insert(region.merged())
        self.active[kind].append(db.DBox(xs, y, xs + max(w or 0.30 for w in widths), top))

        for item, y0, y1, centre in layout:
            if item[0] != "g":
                continue
            net, length, width, track = item[1:]
            right = xs + width + (PAD_OFFSET if both_sides else 0.18)
            box(self.cell, GATPOLY, xs - PAD_OFFSET, y1, right, y0)
            self.gate_pad(net, track, xs - PAD_OFFSET, centre)
            if both_sides:
                self.gate_pad(net, 2 * self.centre - track, xs + width + PAD_OFFSET, centre)
        return y

    def jumper(self, net, y, first, second):
        x0, x1 = min(first, second) - VIA_HALF, max(first, second) + VIA_HALF
        if x1 - x0 < M2_LENGTH:
            x1 = x0 + M2_LENGTH
        self.draw(net, METAL3, x0, y - 0.1, x1, y + 0.1)
        for track in (first, second):
            self.via(net, VIA2, track, y)
            self.meet(net, track, y)

    def riser(self, net, track, y):
        """Via2 and Via3 on a track, up to the Metal4 line of a pin."""
        self.via(net, VIA2, track, y)
        self.draw(net, METAL3, track - 0.1, y - 0.36, track + 0.1, y + 0.36)
        self.via(net, VIA3, track, y)
        self.meet(net, track, y)

    def wires(self):
        for (net, track), ys in self.points.items():
            low, high = min(ys) - VIA_HALF, max(ys) + VIA_HALF
            if high - low < M2_LENGTH:
                middle = (low + high) / 2
                low, high = middle - M2_LENGTH / 2, middle + M2_LENGTH / 2
            self.draw(net, METAL2, track - 0.1, low, track + 0.1, high)


# COLUMN
# Bands from the array down: precharge, write driver, sense amplifier input pair and tail, its
# PMOS, the two output inverters, then the NAND latch. Every band of one kind sits beside a tap
# row of its own well, so a supply terminal at a strip end drops to the tap strip on Metal1.
TAP = 0.30  # Activ height of a tap row


def column(layout, top, pitch, bit_line_x):
    axis = pitch / 2
    half = Half(layout.create_cell("puf_column_half"), axis)
    bands = {"ntap": [], "ptap": [], "rails": {}, "wells": []}
    y = top

    def tap(kind, gap=0.45):
        nonlocal y
        y -= gap
        bands[kind].append((y - TAP, y))
        y -= TAP + gap
        return y + gap + TAP / 2

    def rail(net):
        nonlocal y
        y -= 0.40
        bands["rails"].setdefault(net, []).append(y)
        y -= 0.40
        return y + 0.40

    def drop(net, track, y_from, y_to):
        """A supply terminal at a strip end, tied to the tap strip beside it on Metal1."""
        box(half.cell, METAL1, track - BAR / 2, min(y_from, y_to), track + BAR / 2, max(y_from, y_to))

    # array bit line moves over the bar track
    jog = y - 0.60
    half.draw("bl", METAL2, bit_line_x - 0.1, jog - 0.1, bit_line_x + 0.1, top + 0.3)
    half.draw("bl", METAL2, bit_line_x - 0.1, jog - 0.1, T2 + 0.1, jog + 0.1)
    half.meet("bl", T2, jog)
    y = jog - 0.35
    pch_rail = rail("PCH_N")
    y -= 1.30  # 2.2 um of p-well between the array's n-well on VDDA and this one on VDDP

    # PRECHARGE
    well_top = y
    tap("ntap")
    y = half.chain("p", 0.70, y, [("t", "bl", T2, True), ("g", "PCH_N", 0.13, 1.0, T0), ("t", "VDDP", T3, True)])
    half.meet("PCH_N", T0, pch_rail)
    square(half.cell, VIA2, T0, pch_rail, VIA)
    y -= 0.50
    y = equalizer(half, y)
    half.meet("PCH_N", axis, pch_rail)
    square(half.cell, VIA2, axis, pch_rail, VIA)
    vddp_b = tap("ntap")
    half.tie("VDDP", T3, vddp_b)
    bands["wells"].append((y + 0.1, well_top))

    # WRITE DRIVER
    y -= 0.40
    vss_a = tap("ptap")
    strip = y
    y = half.chain("n", 0.70, y, [("t", "VSS", None, True), ("g", "DC", 0.13, 1.0, T0), ("u",), ("g", "WEN", 0.13, 1.0, T0), ("t", "bl", T2, True)])
    drop("VSS", 1.35, strip - 0.15, vss_a)
    dc_gate = strip - 0.15 - 0.08 - FAR - 0.065
    dc_riser = dc_gate + 0.40
    half.riser("DC", T0, dc_riser)
    y -= 0.10
    wen_rail = rail("WEN")
    half.meet("WEN", T0, wen_rail)
    square(half.cell, VIA2, T0, wen_rail, VIA)
    y -= 0.10
    half.jumper("bl", y - 0.1, T2, T0)
    y -= 0.60

    # SENSE AMPLIFIER INPUT PAIR
    finger = 1.00
    pair = [("t", "tail", axis), ("g", "bl", 0.40, finger, T0), ("t", "dl", T2), ("g", "outr", 0.50, finger, T1),
            ("t", "outl", T3), ("g", "outr", 0.50, finger, T1), ("t", "dl", T2), ("g", "bl", 0.40, finger, T0),
            ("t", "tail", axis)]
    y = half.chain("n", 1.03, y, pair)
    y -= 0.40
    cross = (y, y - 0.50)
    for level in cross:
        half.meet("outl", T3, level)
        half.meet("outr", T1, level)
    y -= 0.90
    y = half.chain("n", axis - 0.40, y, [("t", "tail", axis), ("g", "SAE", 0.13, 0.80, T0), ("t", "VSS", None)], both_sides=True)
    tail_bar = y + EDGE + CONTACT / 2
    vss_b = tap("ptap")
    drop("VSS", axis, tail_bar, vss_b)
    sae_rail = rail("SAE")
    half.meet("SAE", T0, sae_rail)
    square(half.cell, VIA2, T0, sae_rail, VIA)

    # SENSE AMPLIFIER PMOS
    y -= 0.30
    well_top = y
    y = half.chain("p", 0.95, y - 0.55, [("t", "dl", T2), ("g", "SAE", 0.13, 0.40, T0), ("t", "VDDP", T2), ("g", "outr", 0.30, 1.50, T1),
                                         ("t", "outl", T3), ("g", "SAE", 0.13, 0.40, T0), ("t", "VDDP", T2)])
    vddp_c = tap("ntap")
    half.tie("VDDP", T2, vddp_c)
    bands["wells"].append((y + 0.1, well_top))
    y -= 0.40
    half.jumper("outl", y, T3, T1)
    y -= 0.30

    # OUTPUT INVERTERS
    vss_c = tap("ptap")
    half.tie("VSS", T3, vss_c)
    y = half.chain("n", 1.05, y, [("t", "sl", T0, True), ("g", "outl", 0.13, 0.60, T1), ("t", "VSS", T3), ("g", "sl", 0.13, 0.50, T0),
                                  ("t", "setn", T2)])
    y -= 0.60
    well_top = y
    vddp_d = tap("ntap")
    half.tie("VDDP.inverters", T3, vddp_d)
    y = half.chain("p", 0.95, y - 0.10, [("t", "sl", T0, True), ("g", "outl", 0.13, 0.30, T1), ("t", "VDDP.inverters", T3, True), ("g", "sl", 0.13, 0.75, T0),
                                         ("t", "setn", T2)])
    y -= 0.45
    bands["wells"].append((y, well_top))

    # NAND LATCH
    y -= 0.40
    half.jumper("setn", y, T2, T0)
    y -= 0.30
    vss_d = tap("ptap")
    strip = y
    y = half.chain("n", 1.05, y, [("t", "VSS", None), ("g", "QB", 0.13, 0.60, T1), ("u",), ("g", "setn", 0.13, 0.60, T0), ("t", "Q", T2)])
    drop("VSS", 1.35, strip - 0.15, vss_d)
    y -= 0.40
    latch_cross = (y, y - 0.50)
    for level in latch_cross:
        half.meet("Q", T2, level)
        half.meet("QB", T1, level)
    y -= 0.90
    well_top = y
    y = half.chain("p", 1.05, y - 0.55, [("t", "Q", T2), ("g", "setn", 0.13, 0.60, T0), ("t", "VDDP.latch", T3), ("g", "QB", 0.13, 0.60, T1),
                                         ("t", "Q", T2)])
    vddp_e = tap("ntap")
    half.tie("VDDP.latch", T3, vddp_e)
    bands["wells"].append((y + 0.1, well_top))
    q_riser = y - 0.30
    half.meet("Q", T2, q_riser)
    y = q_riser - 0.60
    half.wires()
    box(half.cell, METAL4, T0 - 0.1, y, T0 + 0.1, dc_riser + VIA_HALF)

    # WHOLE COLUMN
    cell = layout.create_cell("puf_column")
    for trans in (db.DCplxTrans(), db.DCplxTrans(1, 180, True, pitch, 0)):
        cell.insert(db.DCellInstArray(half.cell.cell_index(), trans))
    link(cell, cross[0], T3, 2 * axis - T1)
    link(cell, cross[1], T1, 2 * axis - T3)
    link(cell, latch_cross[0], T2, 2 * axis - T1)
    link(cell, latch_cross[1], T1, 2 * axis - T2)
    square(cell, VIA2, T2, q_riser, VIA)
    box(cell, METAL3, T2 - 0.1, q_riser - 0.36, T2 + 0.1, q_riser + 0.36)
    square(cell, VIA3, T2, q_riser, VIA)
    box(cell, METAL4, T2 - 0.1, y, T2 + 0.1, q_riser + VIA_HALF)
    bands["active_p"] = half.active["p"]
    bands["bottom"] = y
    bands["bit_line"] = half.metal["bl"]
    return cell, bands


def link(cell, y, first, second):
    box(cell, METAL3, min(first, second) - VIA_HALF, y - 0.1, max(first, second) + VIA_HALF, y + 0.1)
    for x in (first, second):
        square(cell, VIA2, x, y, VIA)


def equalizer(half, y):
    """The equalizing PMOS across the centre, gate upright, so BL and BLB reach it alike."""
    cell, width, length, axis = half.cell, 0.50, 0.13, half.centre
    reach = length / 2 + NEAR + CONTACT / 2
    pad = y - 0.30
    box(cell, GATPOLY, axis - 0.15, pad - 0.15, axis + 0.15, pad + 0.15)
    contact(cell, axis, pad)
    box(cell, METAL1, axis - 0.225, pad - BAR / 2, axis + 0.225, pad + BAR / 2)
    square(cell, VIA1, axis, pad, VIA)
    half.meet("PCH_N", axis, pad)
    top = pad - 0.15 - 0.07
    centre = top - width / 2
    box(cell, ACTIV, axis - reach - CONTACT / 2 - EDGE, top - width, axis + reach + CONTACT / 2 + EDGE, top)
    box(cell, GATPOLY, axis - length / 2, top - width - 0.18, axis + length / 2, pad)
    contact(cell, axis - reach, centre)
    half.bar("bl", T2, centre, axis - reach - 0.13, axis - reach + 0.13)
    half.active["p"].append(db.DBox(axis - reach - 0.15, top - width, axis + reach + 0.15, top))
    return top - width - 0.18


# PERIPHERY
def placement(index, pitch):
    x = index * pitch
    return db.DCplxTrans(1, 180, True, x + pitch, 0) if index % 2 else db.DCplxTrans(x, 0)


def draw(top, columns, pitch, bit_line_x, y_top, bus_left, right, guards):
    layout = top.layout()
    cell, bands = column(layout, y_top, pitch, bit_line_x)
    bottom = bands["bottom"]
    for index in range(columns):
        trans = placement(index, pitch)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for net, local_x in ((f"DC{index}", T0), (f"DT{index}", pitch - T0), (f"Q{index}", T2)):
            at = trans * db.DPoint(local_x, bottom + 0.1)
            label(top, METAL4, net, at.x, at.y)

    # the metal of the bit line that a neighbouring column would put beside each outer one
    if guards:
        guard = layout.create_cell("puf_column_guard")
        for layer, shape in bands["bit_line"]:
            box(guard, layer, shape.left, shape.bottom, shape.right, shape.top)
        for index in (-1, columns):
            top.insert(db.DCellInstArray(guard.cell_index(), placement(index, pitch)))

    # wells, implants and tap rows over the whole width
    span = (-0.40, columns * pitch + 0.40)
    vddp_bus = bus_left - 1.00
    wells = db.Region()
    for low, high in bands["wells"]:
        wells.insert(db.DBox(span[0] - 0.30, low, span[1] + 0.30, high).to_itype(0.001))
    top.shapes(layout.layer(*NWELL)).insert(wells.merged())
    implant = db.Region()
    for area in bands["active_p"]:
        implant.insert(db.DBox(span[0], area.bottom - 0.30, span[1], area.top + 0.30).to_itype(0.001))
    for low, high in bands["ptap"]:
        implant.insert(db.DBox(span[0] - 0.03, low - 0.03, span[1] + 0.03, high + 0.03).to_itype(0.001))
    top.shapes(layout.layer(*PSD)).insert(implant.merged())
    for kind, bus in (("ntap", vddp_bus), ("ptap", bus_left)):
        for low, high in bands[kind]:
            box(top, ACTIV, span[0], low, span[1], high)
            count = int((span[1] - span[0] - 0.30) / 0.36) + 1
            for n in range(count):
                contact(top, span[0] + 0.15 + n * 0.36, (low + high) / 2)
            box(top, METAL1, bus, low, span[1], high)
            square(top, VIA1, bus + 0.25, (low + high) / 2, VIA)

    # supply buses and control rails
    ntaps = [centre for low, high in bands["ntap"] for centre in [(low + high) / 2]]
    box(top, METAL2, vddp_bus, bottom, vddp_bus + 0.50, max(ntaps) + 0.30)
    label(top, METAL2, "VDDP", vddp_bus + 0.25, bottom + 0.3)
    box(top, METAL2, bus_left, bottom, bus_left + 0.50, y_top + 0.70)
    for net, levels in bands["rails"].items():
        for level in levels:
            box(top, METAL3, vddp_bus, level - 0.12, right, level + 0.12)
            label(top, METAL3, net, vddp_bus + 0.2, level)
    return bottom
