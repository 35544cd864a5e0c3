#-------------------------------------------------------------------------------
# make_fixtures.py  synthetic GDS for the layout rule tests
#-------------------------------------------------------------------------------
# Run: $PYTHON_EXE tests/cases/layout/make_fixtures.py OUT_DIR

import os
import sys

import klayout.db as db

#---- layers -------------------------------------------------------------------

# Test inputs keep their own layer numbers, apart from rules/sg13g2_layers.csv.
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
VIA2        = (29, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
TOPMETAL1      = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2        = (133, 0)
TOPMETAL2      = (134, 0)
TOPMETAL2_TEXT = (134, 25)

#---- geometry (nm) ------------------------------------------------------------

MARGIN    = 600  # device to ring
PMOS_X    = 4000
WELL_ENC  = 300  # NWell beyond the ntap ring
PSD_ENC   = 30
G_X       = 500  # G column over the NMOS gate contact
G_TOP     = 3500
G_WIDTH   = 200
G_SPACE   = 210
VSS_WIDTH = 290


class Fixture:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pixel")

    def shape(self, spec, shape, cell=None):
        index = self.layout.layer(spec[0], spec[1])
        (cell or self.top).shapes(index).insert(shape)

    def label(self, spec, text, x, y):
        self.shape(spec, db.Text(text, db.Trans(db.Point(x, y))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(path, options)


#---- devices ------------------------------------------------------------------


def device_cell(fixture, pmos):
    # Device shapes in their own cell, so the rules see them only flattened.
    name = "pmos_device" if pmos else "nmos_device"
    cell = fixture.layout.cell(name)
    if cell is not None:
        return cell
    cell = fixture.layout.create_cell(name)
    fixture.shape(ACTIV, db.Box(0, 0, 1000, 600), cell)
    fixture.shape(GATPOLY, db.Box(435, -180, 565, 860), cell)
    fixture.shape(GATPOLY, db.Box(350, 860, 650, 1160), cell)
    fixture.shape(CONT, db.Box(420, 930, 580, 1090), cell)
    if pmos:
        fixture.shape(PSD, db.Box(-PSD_ENC, -PSD_ENC, 1000 + PSD_ENC, 600 + PSD_ENC), cell)
    return cell


def mos(fixture, x, pmos):
    cell = device_cell(fixture, pmos)
    fixture.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, 0))))
    return db.Box(x, -180, x + 1000, 1160)


def groups(fixture, starts, pmos):
    # device groups at the x positions given, one outline over all of them
    outline = db.Box()
    for group in starts:
        for x in group:
            outline += mos(fixture, x, pmos)
    return outline


#---- guard rings --------------------------------------------------------------


def ring_sides(inner, width, gap):
    outer = inner.enlarged(width, width)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
    ]
    if gap:
        middle = inner.center().y
        sides.append(db.Box(inner.right, inner.bottom, outer.right, middle - gap // 2))
        sides.append(db.Box(inner.right, middle + gap // 2, outer.right, inner.top))
    else:
        sides.append(db.Box(inner.right, inner.bottom, outer.right, inner.top))
    return sides


def ptap_ring(fixture, group, width, gap=0):
    # four abutting sides, so the loop exists only once merged
    for side in ring_sides(group.enlarged(MARGIN, MARGIN), width, gap):
        fixture.shape(ACTIV, side)
        fixture.shape(METAL1, side)
        fixture.shape(PSD, side.enlarged(PSD_ENC, PSD_ENC))
    return group.enlarged(MARGIN + width, MARGIN + width)


def ntap_ring(fixture, group, width):
    # one polygon with a hole
    inner = group.enlarged(MARGIN, MARGIN)
    outer = inner.enlarged(width, width)
    loop = db.Polygon(outer)
    loop.insert_hole(inner)
    fixture.shape(ACTIV, loop)
    fixture.shape(METAL1, loop)
    fixture.shape(NWELL, outer.enlarged(WELL_ENC, WELL_ENC))
    fixture.label(METAL1_TEXT, "VDD", outer.left + width // 2, outer.center().y)
    return outer


#---- G and its shield ---------------------------------------------------------


def g_column(fixture, ptap_outer, ptap_width, sides=(True, True), cover=True, g_label=True):
    # G: gate contact, Via1 and a Metal2 column up to its label
    fixture.shape(METAL1, db.Box(G_X - 130, 880, G_X + 130, 1140))
    fixture.shape(VIA1, db.Box(G_X - 95, 915, G_X + 95, 1105))
    fixture.shape(METAL2, db.Box(G_X - 145, 865, G_X + 145, 1155))
    fixture.shape(METAL2, db.Box(G_X - G_WIDTH // 2, 1010, G_X + G_WIDTH // 2, G_TOP))
    if g_label:
        fixture.label(METAL2_TEXT, "G", G_X, G_TOP - 200)

    # VSS lines beside it, tied down to the ptap ring's top side
    ring_y = ptap_outer.top - ptap_width // 2
    offset = G_WIDTH // 2 + G_SPACE + VSS_WIDTH // 2
    for present, x in zip(sides, (G_X - offset, G_X + offset)):
        if not present:
            continue
        fixture.shape(METAL2, db.Box(x - VSS_WIDTH // 2, 1400, x + VSS_WIDTH // 2, G_TOP))
        fixture.shape(VIA1, db.Box(x - 95, ring_y - 95, x + 95, ring_y + 95))
        fixture.shape(VIA2, db.Box(x - 95, 1500, x + 95, 1690))

    # VSS plate over it on Metal3
    top = G_TOP + 200 if cover else 2600
    fixture.shape(METAL3, db.Box(G_X - offset - 200, 1300, G_X + offset + 200, top))


#---- electrode pad ------------------------------------------------------------

PAD_X, PAD_Y = 12000, 12000  # clear of the devices and the G column
PAD_SIDE     = 8000
TM2_SPACE    = 2000          # TM2.b
TM2_RING     = 2000          # TM2.a


def electrode_pad(fixture, open_side=None, space=TM2_SPACE):
    # G on TopMetal2 over a VSS TopMetal1 plate, in a VSS TopMetal2 ring that is
    # tied to the plate by TopVia2; open_side leaves out the ring's top or left
    pad = db.Box(PAD_X - PAD_SIDE // 2, PAD_Y - PAD_SIDE // 2, PAD_X + PAD_SIDE // 2, PAD_Y + PAD_SIDE // 2)
    fixture.shape(TOPMETAL2, pad)
    fixture.label(TOPMETAL2_TEXT, "G", PAD_X, PAD_Y)
    plate = pad.enlarged(space + TM2_RING, space + TM2_RING)
    fixture.shape(TOPMETAL1, plate)
    fixture.label(TOPMETAL1_TEXT, "VSS", plate.left + 500, plate.bottom + 500)
    inner = pad.enlarged(space, space)
    sides = {
        "left": db.Box(plate.left, plate.bottom, inner.left, plate.top),
        "right": db.Box(inner.right, plate.bottom, plate.right, plate.top),
        "bottom": db.Box(inner.left, plate.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, plate.top),
    }
    for name, side in sides.items():
        if name == open_side:
            continue
        fixture.shape(TOPMETAL2, side)
        c = side.center()
        fixture.shape(TOPVIA2, db.Box(c.x - 450, c.y - 450, c.x + 450, c.y + 450))


#---- fixtures -----------------------------------------------------------------

SHARED_NMOS   = ((0, 1400), (4000, 5400))
SHARED_PMOS_X = 9000  # clear of the shared p+ ring
SHARED_PMOS   = ((PMOS_X, PMOS_X + 1400), (PMOS_X + 4000, PMOS_X + 5400))


def pixel(path, ptap_width=380, ntap_width=380, ntap_first=False, gap=0, pad=False, open_side=None, pad_space=TM2_SPACE,
          nmos_groups=((0,),), pmos_groups=((PMOS_X,),), **g_options):
    # one ring of each kind, around all groups of its devices
    fixture = Fixture()
    nmos = groups(fixture, nmos_groups, False)
    pmos = groups(fixture, pmos_groups, True)
    if ntap_first:
        ntap_ring(fixture, pmos, ntap_width)
    ptap_outer = ptap_ring(fixture, nmos, ptap_width, gap)
    if not ntap_first:
        ntap_ring(fixture, pmos, ntap_width)
    fixture.label(METAL1_TEXT, "VSS", ptap_outer.left + ptap_width // 2, ptap_outer.center().y)
    g_column(fixture, ptap_outer, ptap_width, **g_options)
    if pad:
        electrode_pad(fixture, open_side, pad_space)
    fixture.write(path)


def main(argv):
    if len(argv) != 2:
        print("usage: $PYTHON_EXE tests/cases/layout/make_fixtures.py OUT_DIR", file=sys.stderr)
        return 2
    out = argv[1]
    os.makedirs(out, exist_ok=True)

    def at(name):
        return os.path.join(out, name)

    pixel(at("clean.gds"))
    pixel(at("ring_gap.gds"), gap=400)
    pixel(at("no_side_shield.gds"), sides=(True, False))
    pixel(at("no_cover.gds"), cover=False)
    pixel(at("no_g_label.gds"), g_label=False)
    pixel(at("rings_narrow_first.gds"), ptap_width=300, ntap_width=500)
    pixel(at("rings_wide_first.gds"), ptap_width=300, ntap_width=500, ntap_first=True)
    pixel(at("pad.gds"), pad=True)
    pixel(at("pad_open_top.gds"), pad=True, open_side="top")
    # the side reach on TopMetal2 is TM2.b (2000 nm) plus 100 nm
    pixel(at("pad_ring_2095.gds"), pad=True, pad_space=2095)
    pixel(at("pad_ring_2105.gds"), pad=True, pad_space=2105)

    # shared rings: two groups of two devices each, 1.6 um apart
    pixel(at("shared_ring.gds"), nmos_groups=SHARED_NMOS, pmos_groups=((SHARED_PMOS_X,),))
    pixel(at("shared_ring_gap.gds"), nmos_groups=SHARED_NMOS, pmos_groups=((SHARED_PMOS_X,),), gap=400)
    pixel(at("shared_well.gds"), pmos_groups=SHARED_PMOS)

    # garbled streams
    with open(at("clean.gds"), "rb") as f:
        data = f.read()
    with open(at("truncated.gds"), "wb") as f:
        f.write(data[: len(data) // 2])
    with open(at("not_gds.gds"), "w") as f:
        f.write("pixel layout, not a stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
