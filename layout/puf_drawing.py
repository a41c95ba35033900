import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# RULES (um)
CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_ENCLOSURE = 0.07  # Activ and GatPoly around Cont
CONTACT_REGION = CONTACT + 2 * CONTACT_ENCLOSURE
POLY_PAD = CONTACT + 2 * CONTACT_ENCLOSURE
ENDCAP = 0.18
POLY_SPACE = 0.18
VIA = 0.19
M1_PAD = 0.30
M1_WIRE = 0.16
M1_CAP = 0.26  # contact with 0.05 endcap on every side
M2_PAD = (0.48, 0.30)  # 0.144 um2, long across the column boundary
M2_LINE = 0.20
M3_LINE = 0.24
WELL_SPACE = 0.31  # N+ Activ to NWell, and NWell around P+ Activ


# SHAPES
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, CONTACT)


def via(cell, layer, x, y):
    square(cell, layer, x, y, VIA)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, x, y))
