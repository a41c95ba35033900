import math
import os

import klayout.db as db

import puf_periphery
from puf_drawing import (ACTIV, CONTACT_ENCLOSURE, CONTACT_PITCH, CONTACT_REGION, ENDCAP, GATPOLY, M1_CAP, M1_PAD, M1_WIRE,
                         M2_LINE, M2_PAD, M3_LINE, METAL1, METAL2, METAL3, NWELL, POLY_PAD, POLY_SPACE, PSD, VIA1, VIA2,
                         WELL_SPACE, CONTACT, box, contact, label, square, via)

# DEVICE SIZES (um)
PULL_UP_WIDTH = 0.15
PULL_UP_LENGTH = 0.13
PULL_DOWN_WIDTH = 1.50
ACCESS_WIDTH = 0.30
GATE_LENGTH = 0.13

# CELL GRID
# The gate pitch lets a gate pass the end of the neighbouring strip and keeps 0.07 between the
# widest gate and the strip's contact shoulder, so a longer pull-up makes the cell taller.
HALF_PITCH = math.ceil((CONTACT_REGION / 2 + 0.07 + max(GATE_LENGTH, PULL_UP_LENGTH) / 2) * 100 - 1e-6) / 100
HEIGHT = 4 * HALF_PITCH
GATE_LOW, MIDDLE, GATE_HIGH = HALF_PITCH, 2 * HALF_PITCH, 3 * HALF_PITCH
NMOS_X = 0.55  # clears the BL line from the word-line and VSS pads on the column boundary
NMOS_LEFT = NMOS_X - max(ACCESS_WIDTH, CONTACT_REGION) / 2

# The pull-down is two fingers: a wide one above the storage contacts and a narrow one beside the
# access device, in the room the access device leaves below them. The narrow finger's gate keeps
# an endcap, the poly space and another endcap from the word-line gate.
FINGER_LEFT = NMOS_LEFT + max(ACCESS_WIDTH, CONTACT_REGION) + 2 * ENDCAP + POLY_SPACE
NMOS_RIGHT = round((PULL_DOWN_WIDTH + NMOS_LEFT + FINGER_LEFT) / 2, 3)
FINGERS = (NMOS_RIGHT - NMOS_LEFT, NMOS_RIGHT - FINGER_LEFT)
assert abs(sum(FINGERS) - PULL_DOWN_WIDTH) < 1e-6 and FINGERS[1] >= CONTACT_REGION
FINGER_X = (FINGER_LEFT + NMOS_RIGHT) / 2
JOG = NMOS_RIGHT + 0.10  # poly from the narrow finger up to the inverter gate

PMOS_X = NMOS_RIGHT + 2 * WELL_SPACE + CONTACT_REGION / 2
CENTRE = PMOS_X + 0.50
WIDTH = 2 * CENTRE
WELL_EDGE = PMOS_X - CONTACT_REGION / 2 - WELL_SPACE
PSD_EDGE = PMOS_X - PULL_UP_WIDTH / 2 - 0.30
VDDA_STRIPE = (PMOS_X - 0.25, WIDTH - PMOS_X + 0.25)

# contacts along the pull-down, from the access device to the narrow finger, on the 5 nm grid
CONTACT_COUNT = int((FINGERS[0] - 2 * CONTACT_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-6) + 1
NMOS_CONTACTS = [round((NMOS_X + n * (FINGER_X - NMOS_X) / (CONTACT_COUNT - 1)) / 0.005) * 0.005 for n in range(CONTACT_COUNT)]

# RING AND TAPS
DUMMY_GAP = 0.70  # the ring shares no contact with the array, so its nets stay apart
PLATE = 0.15
TAP_CLEARANCE = 0.40  # extra room to the array's own pads when there is no ring
VSS_BUS = 0.50


# HALF CELL
# The right half is the left half turned by 180 degrees about the cell centre, so q and qb
# see the same devices and the same wires.
def half_devices(cell):
    region, pull_up = CONTACT_REGION / 2, PULL_UP_WIDTH / 2
    nmos = db.Region()
    nmos.insert(db.DBox(NMOS_LEFT, -region, NMOS_LEFT + max(ACCESS_WIDTH, CONTACT_REGION), MIDDLE).to_itype(0.001))
    nmos.insert(db.DBox(FINGER_LEFT, -region, NMOS_RIGHT, MIDDLE).to_itype(0.001))
    nmos.insert(db.DBox(NMOS_LEFT, MIDDLE - region, NMOS_RIGHT, HEIGHT + region).to_itype(0.001))
    cell.shapes(cell.layout().layer(*ACTIV)).insert(nmos.merged())
    box(cell, ACTIV, PMOS_X - region, MIDDLE - region, PMOS_X + region, MIDDLE + region)
    box(cell, ACTIV, PMOS_X - pull_up, MIDDLE + region, PMOS_X + pull_up, HEIGHT - region)
    box(cell, ACTIV, PMOS_X - region, HEIGHT - region, PMOS_X + region, HEIGHT + region)

    # word line and access gate
    access_right = NMOS_LEFT + max(ACCESS_WIDTH, CONTACT_REGION)
    box(cell, GATPOLY, -POLY_PAD / 2, GATE_LOW - GATE_LENGTH / 2, access_right + ENDCAP, GATE_LOW + GATE_LENGTH / 2)
    square(cell, GATPOLY, 0, GATE_LOW, POLY_PAD)

    # inverter gate: both pull-down fingers and the pull-up
    box(cell, GATPOLY, NMOS_LEFT - ENDCAP, GATE_HIGH - GATE_LENGTH / 2, CENTRE + POLY_PAD / 2, GATE_HIGH + GATE_LENGTH / 2)
    box(cell, GATPOLY, PMOS_X - pull_up - ENDCAP, GATE_HIGH - PULL_UP_LENGTH / 2, CENTRE, GATE_HIGH + PULL_UP_LENGTH / 2)
    box(cell, GATPOLY, FINGER_LEFT - ENDCAP, GATE_LOW - GATE_LENGTH / 2, JOG + GATE_LENGTH, GATE_LOW + GATE_LENGTH / 2)
    box(cell, GATPOLY, JOG, GATE_LOW - GATE_LENGTH / 2, JOG + GATE_LENGTH, GATE_HIGH + GATE_LENGTH / 2)
    square(cell, GATPOLY, CENTRE, GATE_HIGH, POLY_PAD)

    for x in NMOS_CONTACTS:
        contact(cell, x, MIDDLE)
        contact(cell, x, HEIGHT)
    for x, y in ((NMOS_X, 0), (FINGER_X, 0), (PMOS_X, MIDDLE), (PMOS_X, HEIGHT), (0, GATE_LOW), (CENTRE, GATE_HIGH)):
        contact(cell, x, y)


def half_wiring(cell):
    cap = M1_CAP / 2
    square(cell, METAL1, NMOS_X, 0, M1_PAD)
    square(cell, METAL1, FINGER_X, 0, M1_PAD)
    square(cell, METAL1, PMOS_X, HEIGHT, M1_PAD)
    box(cell, METAL1, -M2_PAD[0] / 2, HEIGHT - M1_PAD / 2, NMOS_CONTACTS[-1] + cap, HEIGHT + M1_PAD / 2)
    box(cell, METAL1, -M1_PAD / 2, GATE_LOW - M1_PAD / 2, M1_PAD / 2, MIDDLE + M1_PAD / 2)

    # storage node
    box(cell, METAL1, NMOS_X - cap, MIDDLE - M1_WIRE / 2, PMOS_X + M1_WIRE / 2, MIDDLE + M1_WIRE / 2)
    box(cell, METAL1, PMOS_X - M1_WIRE / 2, GATE_LOW - M1_WIRE / 2, PMOS_X + M1_WIRE / 2, MIDDLE + cap)
    box(cell, METAL1, PMOS_X - M1_WIRE / 2, GATE_LOW - M1_WIRE / 2, CENTRE + cap, GATE_LOW + M1_WIRE / 2)

    # the narrow finger's source reaches the VSSA rail on the row edge through its own stack
    for x, y in ((NMOS_X, 0), (PMOS_X, HEIGHT), (0, MIDDLE), (0, HEIGHT), (FINGER_X, 0)):
        via(cell, VIA1, x, y)
    for x, y in ((0, MIDDLE), (0, HEIGHT), (FINGER_X, 0)):
        box(cell, METAL2, x - M2_PAD[0] / 2, y - M2_PAD[1] / 2, x + M2_PAD[0] / 2, y + M2_PAD[1] / 2)
        via(cell, VIA2, x, y)


STORAGE_LABEL = (PMOS_X, (GATE_LOW + MIDDLE) / 2)
TURN = db.DCplxTrans(1, 180, False, WIDTH, HEIGHT)


def whole_cell(layout, name, wired):
    cell, half = layout.create_cell(name), layout.create_cell(name + "_half")
    half_devices(half)
    if wired:
        half_wiring(half)
    for trans in (db.DCplxTrans(), TURN):
        cell.insert(db.DCellInstArray(half.cell_index(), trans))
    return cell


def dummy(layout):
    # every terminal of a dummy is on one plate, and the plate reaches VSS through the tap rows
    cell = whole_cell(layout, "puf_dummy", False)
    box(cell, METAL1, -PLATE, -PLATE, WIDTH + PLATE, HEIGHT + PLATE)
    return cell


# PLACEMENT
# Odd rows and odd columns are drawn mirrored, so neighbours share their diffusion contacts
# and the word-line and VSS stacks on their common edge.
def placement(row, column):
    x, y = column * WIDTH, row * HEIGHT
    mirror_x, mirror_y = column % 2, row % 2
    if mirror_x and mirror_y:
        return db.DCplxTrans(1, 180, False, x + WIDTH, y + HEIGHT)
    if mirror_y:
        return db.DCplxTrans(1, 0, True, x, y + HEIGHT)
    if mirror_x:
        return db.DCplxTrans(1, 180, True, x + WIDTH, y)
    return db.DCplxTrans(1, 0, False, x, y)


def column_x(column, local_x):
    return column * WIDTH + (WIDTH - local_x if column % 2 else local_x)


def build(name, rows, columns, ring):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cell, spare = whole_cell(layout, "puf_bitcell", True), dummy(layout)

    # ARRAY
    for row in range(rows):
        for column in range(columns):
            trans = placement(row, column)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            for node, point in (("q", db.DPoint(*STORAGE_LABEL)), ("qb", TURN * db.DPoint(*STORAGE_LABEL))):
                at = trans * point
                label(top, METAL1, f"xr{row}c{column}.{node}", at.x, at.y)

    # DUMMY RING
    left, right, bottom, top_y = 0.0, columns * WIDTH, 0.0, rows * HEIGHT
    stripes = list(range(columns))
    if ring:
        for row in range(-1, rows + 1):
            for column in range(-1, columns + 1):
                if 0 <= row < rows and 0 <= column < columns:
                    continue
                shift_x = -DUMMY_GAP if column < 0 else DUMMY_GAP if column >= columns else 0
                shift_y = -DUMMY_GAP if row < 0 else DUMMY_GAP if row >= rows else 0
                trans = db.DCplxTrans(shift_x, shift_y) * placement(row, column)
                top.insert(db.DCellInstArray(spare.cell_index(), trans))
        left, right = -WIDTH - DUMMY_GAP, right + WIDTH + DUMMY_GAP
        bottom, top_y = -HEIGHT - DUMMY_GAP, top_y + HEIGHT + DUMMY_GAP
        stripes = [-1] + stripes + [columns]

        # the side columns' plates stop at the gap to the corners, so a bar joins them to the tap rows
        box(top, METAL1, left - PLATE, bottom, left + PLATE, top_y)
        box(top, METAL1, right - PLATE, bottom, right + PLATE, top_y)

        # STORAGE-NODE GUARDS
        # The node whose wire runs along the top or bottom edge of the array would miss the wire of
        # the neighbouring row, so that wire is drawn in the gap and run into the ring's plate.
        reach = DUMMY_GAP - PLATE + M1_WIRE
        for row in (-1, rows):
            for column in range(columns):
                trans = placement(row, column)
                for shape in (db.DBox(PMOS_X - M1_WIRE / 2, GATE_LOW - M1_WIRE / 2, CENTRE + M1_CAP / 2, GATE_LOW + M1_WIRE / 2),
                              db.DBox(PMOS_X - M1_WIRE / 2, GATE_LOW - M1_WIRE / 2, PMOS_X + M1_WIRE / 2, reach)):
                    placed = trans * shape
                    box(top, METAL1, placed.left, placed.bottom, placed.right, placed.top)

    def stripe_x(column):
        shift = -DUMMY_GAP if column < 0 else DUMMY_GAP if column >= columns else 0
        return column * WIDTH + shift

    # TAP ROWS
    # The ties sit outside the ring, above and below it. Their VSS strip touches the ring's
    # plates, which is how the dummies reach VSS.
    clearance = 0 if ring else TAP_CLEARANCE
    strip = (bottom - 0.80 - clearance, bottom - 0.05 - clearance)
    ptap = (strip[0] + 0.05, strip[0] + 0.35)
    ntap = (ptap[0] - 0.70, ptap[0] - 0.40)
    upper_strip = (top_y + 0.05 + clearance, top_y + 0.80 + clearance)
    upper_ptap = (upper_strip[1] - 0.35, upper_strip[1] - 0.05)
    upper_ntap = (upper_ptap[1] + 0.40, upper_ptap[1] + 0.70)
    bus_left = left - PLATE - 0.50 - VSS_BUS
    tap_right = right + PLATE + 0.50

    wells = db.Region()
    for column in stripes:
        x = stripe_x(column)
        wells.insert(db.DBox(x + WELL_EDGE, ntap[0] - 0.25, x + WIDTH - WELL_EDGE, upper_ntap[1] + 0.25).to_itype(layout.dbu))
    top.shapes(layout.layer(*NWELL)).insert(wells)

    implant = db.Region()
    for span in (ptap, upper_ptap):
        implant.insert(db.DBox(bus_left - 0.03, span[0] - 0.03, tap_right + 0.03, span[1] + 0.03).to_itype(layout.dbu))
    for column in stripes:
        x = stripe_x(column)
        implant.insert(db.DBox(x + PSD_EDGE, ptap[0] - 0.03, x + WIDTH - PSD_EDGE, upper_ptap[1] + 0.03).to_itype(layout.dbu))
    top.shapes(layout.layer(*PSD)).insert(implant.merged())

    blocked = wells.sized(int(0.24 / layout.dbu))
    for span, metal in ((ptap, strip), (upper_ptap, upper_strip)):
        row = db.Region(db.DBox(bus_left, span[0], tap_right, span[1]).to_itype(layout.dbu)) - blocked
        top.shapes(layout.layer(*ACTIV)).insert(row)
        for piece in row.each():
            piece_box = piece.bbox().to_dtype(layout.dbu)
            count = int((piece_box.width() - 2 * CONTACT_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-6) + 1
            start = piece_box.center().x - (count - 1) * CONTACT_PITCH / 2
            for n in range(count):
                contact(top, start + n * CONTACT_PITCH, piece_box.center().y)
        box(top, METAL1, bus_left, metal[0], tap_right, metal[1])
    for span in (ntap, upper_ntap):
        for column in stripes:
            x = stripe_x(column)
            x0, x1 = x + WELL_EDGE + 0.24, x + WIDTH - WELL_EDGE - 0.24
            box(top, ACTIV, x0, span[0], x1, span[1])
            box(top, METAL1, x0, span[0], x1, span[1])
            count = int((x1 - x0 - 2 * CONTACT_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-6) + 1
            start = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
            for n in range(count):
                contact(top, start + n * CONTACT_PITCH, (span[0] + span[1]) / 2)
                if n % 2 == 0:
                    via(top, VIA1, start + n * CONTACT_PITCH, (span[0] + span[1]) / 2)

    # SUPPLIES
    for column in stripes:
        x = stripe_x(column)
        box(top, METAL2, x + VDDA_STRIPE[0], ntap[0], x + VDDA_STRIPE[1], upper_ntap[1])
    first, last = stripe_x(stripes[0]), stripe_x(stripes[-1])
    box(top, METAL2, first + VDDA_STRIPE[0], upper_ntap[0], last + VDDA_STRIPE[1], upper_ntap[1] + 0.30)
    label(top, METAL2, "VDDA", (first + last + WIDTH) / 2, upper_ntap[1] + 0.15)

    box(top, METAL2, bus_left, strip[0], bus_left + VSS_BUS, upper_strip[1])
    label(top, METAL2, "VSS", bus_left + VSS_BUS / 2, (strip[0] + upper_strip[1]) / 2)
    for metal in (strip, upper_strip):
        for offset in (-0.21, 0.21):
            via(top, VIA1, bus_left + VSS_BUS / 2, (metal[0] + metal[1]) / 2 + offset)

    # the pull-down sources share the row edges and reach VSSA on the right, apart from the taps
    vssa_bus = tap_right + 0.30
    box(top, METAL2, vssa_bus, -M3_LINE / 2, vssa_bus + VSS_BUS, rows * HEIGHT + M3_LINE / 2)
    label(top, METAL2, "VSSA", vssa_bus + VSS_BUS / 2, rows * HEIGHT / 2)
    for row in range(rows + 1):
        y = row * HEIGHT
        box(top, METAL3, -M2_PAD[0] / 2, y - M3_LINE / 2, vssa_bus + VSS_BUS, y + M3_LINE / 2)
        via(top, VIA2, vssa_bus + VSS_BUS / 2, y)

    # WORD AND BIT LINES
    for row in range(rows):
        y = (row + 0.5) * HEIGHT
        box(top, METAL3, left - PLATE - 0.30, y - M3_LINE / 2, columns * WIDTH + M2_PAD[0] / 2, y + M3_LINE / 2)
        label(top, METAL3, f"WL{row}", left - PLATE - 0.15, y)
    for column in range(columns):
        for local_x in (NMOS_X, WIDTH - NMOS_X):
            x = column_x(column, local_x)
            box(top, METAL2, x - M2_LINE / 2, ntap[0], x + M2_LINE / 2, rows * HEIGHT + M1_PAD / 2)

    # BIT-LINE GUARDS
    # An outer bit line has no neighbour's line beside it, so it carried less than its partner. A
    # copy of the neighbour's line and pads stands on either side, on the ring's plate (VSS), and
    # the periphery adds the rest of that line.
    if ring:
        for column in (-1, columns):
            x = column_x(column, NMOS_X)
            box(top, METAL2, x - M2_LINE / 2, ntap[0], x + M2_LINE / 2, rows * HEIGHT + M1_PAD / 2)
            for row in range(0, rows + 1, 2):
                square(top, METAL1, x, row * HEIGHT, M1_PAD)
                via(top, VIA1, x, row * HEIGHT)

    # COLUMN PERIPHERY
    puf_periphery.draw(top, columns, WIDTH, NMOS_X, ntap[0], bus_left, columns * WIDTH + 0.30, ring)
    return layout, top


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout, top = build("puf_core", 16, 16, True)
    layout.write(os.path.join(folder, "puf_core.gds"))
    print(f"puf_core: cell {WIDTH:.3f} x {HEIGHT:.3f} um, {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")


if __name__ == "__main__":
    main()
