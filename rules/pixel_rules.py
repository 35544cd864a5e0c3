#-------------------------------------------------------------------------------
# pixel_rules.py  guard-ring and G-shield rules of a layout
#-------------------------------------------------------------------------------
# Run: $PYTHON_EXE rules/pixel_rules.py [--layers TABLE] GDS CELL

import collections
import os
import sys

import klayout.db as db

USAGE = """usage: $PYTHON_EXE rules/pixel_rules.py [--layers TABLE] GDS CELL
  Checks the guard rings and the G shield of CELL in GDS, flattened.
  TABLE is the layer table the tool writes (ibapixelsizer emit-layers); default:
  sg13g2_layers.csv beside this script.
  Exit 0 when every check passes, 1 on a rule failure, 2 on unusable input."""

#---- layer table --------------------------------------------------------------

# Layer numbers and metal spaces come from the table that `make layers` writes
# from the tool's technology data; the script names layers only.
TABLE   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sg13g2_layers.csv")
COLUMNS = "name,layer,datatype,role,space_nm"
ROLES   = ("drawing", "pin", "text")

# layers the checks name; metals bottom up, cuts between metal k and k + 1
FRONT_END   = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell")
METAL_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_NAMES   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# layers every check needs
REQUIRED = ("Activ", "GatPoly", "pSD", "NWell", "Metal1")

# a metal with its label purposes (drawing, pin, text)
Metal = collections.namedtuple("Metal", "name drawing labels space")
Tech  = collections.namedtuple("Tech", "layers metals vias")
Row   = collections.namedtuple("Row", "spec space line")

#---- shield distances (nm) ----------------------------------------------------

# VSS beside G counts when it lies within the layer's minimum space plus
# SHIELD_TOLERANCE of the G edge; that reach takes in the wide-line space Mn.e.
SHIELD_TOLERANCE = 100

# A via on G, or a Cont joining G's Metal1 to GatPoly (the gate contact), opens
# the shield: G metal inside the cut grown by the layer's reach plus
# LANDING_ALLOWANCE is waived from the side and the cover check on each metal the
# cut touches. LANDING_ALLOWANCE takes in a 290 x 500 nm landing pad.
LANDING_ALLOWANCE = 200

MESSAGES_PER_KIND = 10

#---- input --------------------------------------------------------------------


class InputError(Exception):
    pass


def whole(text, column, where):
    if not text.isascii() or not text.isdigit():
        raise InputError("%s: %s '%s' is not a whole number" % (where, column, text))
    return int(text)


def read_table(path):
    if not os.path.isfile(path):
        raise InputError("layer table %s not found (make layers writes it)" % path)
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError("layer table %s cannot be read: %s" % (path, e))

    rows = {}
    header = False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = "layer table %s line %d" % (path, number)
        if not header:
            if line.strip() != COLUMNS:
                raise InputError("%s: header '%s' is not %s" % (where, line, COLUMNS))
            header = True
            continue

        # one row
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != COLUMNS.count(",") + 1:
            raise InputError("%s: %d fields in '%s', not the %d of %s"
                             % (where, len(fields), line, COLUMNS.count(",") + 1, COLUMNS))
        name, layer, datatype, role, space = fields
        if not name:
            raise InputError("%s: no layer name in '%s'" % (where, line))
        if role not in ROLES:
            raise InputError("%s: role '%s' is not drawing, pin or text" % (where, role))
        spec = (whole(layer, "layer", where), whole(datatype, "datatype", where))
        space = whole(space, "space_nm", where) if space else None
        if (name, role) in rows:
            raise InputError("%s: second row for %s %s, the first is on line %d"
                             % (where, name, role, rows[(name, role)].line))
        rows[(name, role)] = Row(spec, space, number)
    if not header:
        raise InputError("layer table %s holds no header %s and no rows" % (path, COLUMNS))
    return rows


def load_tech(path):
    rows = read_table(path)

    # rows the checks name
    missing = []

    def spec(name, role="drawing"):
        if (name, role) not in rows:
            if "%s %s" % (name, role) not in missing:
                missing.append("%s %s" % (name, role))
            return None
        return rows[(name, role)].spec

    layers = {name: spec(name) for name in FRONT_END}
    metals = [Metal(name, spec(name), tuple(spec(name, role) for role in ROLES), None) for name in METAL_NAMES]
    vias = [(name, spec(name)) for name in VIA_NAMES]
    if missing:
        raise InputError("layer table %s has no row for %s" % (path, ", ".join(missing)))

    # a space on each metal's drawing row and nowhere else
    for (name, role), row in sorted(rows.items(), key=lambda item: item[1].line):
        where = "layer table %s line %d" % (path, row.line)
        if name in METAL_NAMES and role == "drawing":
            if not row.space:
                raise InputError("%s: %s drawing has no minimum space (space_nm)" % (where, name))
        elif row.space is not None:
            raise InputError("%s: space_nm %d on %s %s, which is not a metal's drawing row"
                             % (where, row.space, name, role))
    metals = [m._replace(space=rows[(m.name, "drawing")].space) for m in metals]
    layers["Metal1"] = metals[0].drawing
    return Tech(layers, metals, vias)


def um(v):
    return "%.3f" % (v / 1000.0)


def at(box):
    c = box.center()
    return "(%s, %s)" % (um(c.x), um(c.y))


def layer_text(spec):
    return "%d/%d" % spec


def has_gds_header(path):
    # KLayout reads OASIS, DXF and CIF as well, so the stream must open with a
    # GDS HEADER record.
    with open(path, "rb") as f:
        head = f.read(4)
    return head == b"\x00\x06\x00\x02"


def load(path, cell_name):
    if not os.path.isfile(path):
        raise InputError("GDS %s not found" % path)
    if not has_gds_header(path):
        raise InputError("%s is not a GDS file (no HEADER record)" % path)

    # stream
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise InputError("GDS %s cannot be read: %s" % (path, e))

    # cell
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        shown = ", ".join(names[:12]) + (", ..." if len(names) > 12 else "")
        raise InputError("cell %s not found in %s (cells: %s)" % (cell_name, path, shown or "none"))
    return layout, cell


class Flat:
    """Merged shapes and labels of one cell, its hierarchy flattened"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def region(self, spec):
        if spec not in self.regions:
            index = self.layout.find_layer(spec[0], spec[1])
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[spec] = shapes.merged()
        return self.regions[spec]

    def texts(self, spec, string):
        index = self.layout.find_layer(spec[0], spec[1])
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index)).with_text(string, False)


#---- guard rings --------------------------------------------------------------

Ring = collections.namedtuple("Ring", "name kind region hole metal_hole width")


def least_width(polygon):
    box = polygon.bbox()
    reach = max(box.width(), box.height()) + 1
    pairs = db.Region(polygon).width_check(reach, False, db.Metrics.Projection)
    return min(p.distance() for p in pairs.each())


def tap_loops(kind, taps, metal1):
    loops = [p for p in taps.each() if p.holes() > 0]
    loops.sort(key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
    rings = []
    for i, polygon in enumerate(loops, 1):
        region = db.Region(polygon)
        rings.append(Ring(
            name="%s%d" % (kind, i),
            kind=kind,
            region=region,
            hole=region.holes(),
            metal_hole=(region & metal1).holes(),
            width=least_width(polygon),
        ))
    return rings


def inside_all(parts, container):
    return parts.inside(container).count() == parts.count()


def check_rings(flat, tech, errors):
    activ = flat.region(tech.layers["Activ"])
    poly = flat.region(tech.layers["GatPoly"])
    psd = flat.region(tech.layers["pSD"])
    nsd = flat.region(tech.layers["nSD"])
    nwell = flat.region(tech.layers["NWell"])
    metal1 = flat.region(tech.metals[0].drawing)

    # taps and rings
    taps = activ.not_overlapping(poly)
    ptap = ((taps & psd) - nwell).merged()
    ntap = ((taps & nwell) - (psd - nsd)).merged()
    rings = tap_loops("ptap", ptap, metal1) + tap_loops("ntap", ntap, metal1)

    # devices
    gates = (activ & poly).merged()
    bodies = sorted(activ.overlapping(poly).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not bodies:
        raise InputError("no MOS device (GatPoly over Activ) in cell %s" % flat.cell.name)

    guarded = collections.Counter()
    counts = collections.Counter()
    for body in bodies:
        g = (gates & db.Region(body)).merged()
        pmos = not (g & nwell).is_empty()
        device = "PMOS" if pmos else "NMOS"
        counts[device] += 1
        well = nwell.interacting(g)
        found = None
        metal_open = None
        for ring in rings:
            if ring.kind != ("ntap" if pmos else "ptap"):
                continue
            if not inside_all(g, ring.hole):
                continue
            if pmos and ring.region.inside(well).is_empty():
                continue
            if not inside_all(g, ring.metal_hole):
                metal_open = ring.name
                continue
            found = ring
            break
        if found:
            guarded[found.name] += 1
        else:
            note = ", Metal1 open on ring %s" % metal_open if metal_open else ""
            errors.append("guard ring open or missing around %s at %s%s" % (device, at(g.bbox()), note))

    # report
    print("guard rings: %d NMOS, %d PMOS" % (counts["NMOS"], counts["PMOS"]))
    if rings:
        print("  %-8s %-7s %-18s %-18s %-12s %s" % ("ring", "tap", "lower left um", "upper right um", "least width", "devices"))
    for ring in rings:
        b = ring.region.bbox()
        print("  %-8s %-7s %-18s %-18s %-12s %d" % (
            ring.name,
            "p+" if ring.kind == "ptap" else "n+",
            "(%s, %s)" % (um(b.left), um(b.bottom)),
            "(%s, %s)" % (um(b.right), um(b.top)),
            "%d nm" % ring.width,
            guarded[ring.name],
        ))
    if rings:
        least = min(rings, key=lambda r: r.width)
        print("guard ring least width %d nm, ring %s" % (least.width, least.name))
    else:
        print("guard ring least width: no closed ring")
    # each ring's outline to its outer tap edge, for the area study
    outlines = sum(r.region.bbox().area() for r in rings)
    print("guard ring outlines: %d rings, %.3f um2 in all" % (len(rings), outlines / 1e6))


#---- nets ---------------------------------------------------------------------


def label_seeds(flat, tech, metals, string):
    seeds = []
    stray = []
    for k, metal in enumerate(tech.metals):
        texts = db.Texts()
        for spec in metal.labels:
            texts += flat.texts(spec, string)
        seeds.append(metals[k].interacting(texts))
        for t in texts.not_interacting(metals[k]).each():
            stray.append("label %s at %s on %s lies on no %s" % (string, at(t.bbox()), metal.name, metal.name))
    return seeds, stray


def label_count(flat, tech, string):
    return sum(flat.texts(spec, string).count() for metal in tech.metals for spec in metal.labels)


def trace(seeds, metals, vias):
    net = [metals[k].interacting(seeds[k]) for k in range(len(metals))]
    while True:
        before = [n.count() for n in net]
        for k, via in enumerate(vias):
            cuts = via.interacting(net[k]) + via.interacting(net[k + 1])
            net[k] = metals[k].interacting(net[k] + cuts)
            net[k + 1] = metals[k + 1].interacting(net[k + 1] + cuts)
        if [n.count() for n in net] == before:
            return net


#---- G shield -----------------------------------------------------------------


def outward(edge):
    # Hulls run clockwise, so the outside lies to the left of each edge.
    dx = (edge.dx() > 0) - (edge.dx() < 0)
    dy = (edge.dy() > 0) - (edge.dy() < 0)
    return -dy, dx


def swept(edge, normal, distance):
    nx, ny = normal
    x = [edge.p1.x, edge.p2.x, edge.p1.x + nx * distance, edge.p2.x + nx * distance]
    y = [edge.p1.y, edge.p2.y, edge.p1.y + ny * distance, edge.p2.y + ny * distance]
    return db.Region(db.Box(min(x), min(y), max(x), max(y)))


def depth_behind(edge, normal, polygon, span):
    # How far the G metal reaches inward across the whole edge: an end cap
    # reaches deeper than it is long, a side does not.
    nx, ny = normal
    rest = swept(edge, (-nx, -ny), span) - db.Region(polygon)
    if rest.is_empty():
        return span
    depth = span
    for piece in rest.each():
        b = piece.bbox()
        if nx < 0:
            depth = min(depth, b.left - edge.p1.x)
        elif nx > 0:
            depth = min(depth, edge.p1.x - b.right)
        elif ny < 0:
            depth = min(depth, b.bottom - edge.p1.y)
        else:
            depth = min(depth, edge.p1.y - b.top)
    return depth


def side_gaps(g, vss, waived, reach, name, errors):
    gaps = db.Region()
    for polygon in g.each():
        box = polygon.bbox()
        span = max(box.width(), box.height())
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                errors.append("G not shielded at %s on %s: edge not Manhattan, side check impossible"
                              % (at(edge.bbox()), name))
                continue

            # sides only
            normal = outward(edge)
            if edge.length() < depth_behind(edge, normal, polygon, span):
                continue
            strip = swept(edge, normal, reach)
            open_strip = strip - g - waived
            if open_strip.is_empty():
                continue

            # VSS shadow across the strip
            beside = vss & strip
            shadow = beside.sized(reach, 0, 2) if edge.dx() == 0 else beside.sized(0, reach, 2)
            gaps += open_strip - shadow
    return gaps.merged()


def report_gaps(region, message, errors):
    pieces = sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    for piece in pieces[:MESSAGES_PER_KIND]:
        errors.append(message % at(piece.bbox()))
    if len(pieces) > MESSAGES_PER_KIND:
        errors.append("  and %d more like it" % (len(pieces) - MESSAGES_PER_KIND))


def check_shield(flat, tech, errors):
    metals = [flat.region(m.drawing) for m in tech.metals]
    vias = [flat.region(spec) for _, spec in tech.vias]

    # nets from the labels
    nets = {}
    for string in ("G", "VSS"):
        seeds, stray = label_seeds(flat, tech, metals, string)
        if stray:
            raise InputError("; ".join(stray))
        nets[string] = trace(seeds, metals, vias)
    g_net, vss_net = nets["G"], nets["VSS"]

    # shorts
    for k, metal in enumerate(tech.metals):
        short = g_net[k] & vss_net[k]
        if not short.is_empty():
            errors.append("G and VSS are one net: shorted on %s at %s" % (metal.name, at(short.bbox())))
            return

    # waived zones at G cuts
    cuts = [vias[k].interacting(g_net[k]) for k in range(len(vias))]
    poly = flat.region(tech.layers["GatPoly"])
    gate_contacts = flat.region(tech.layers["Cont"]).interacting(g_net[0]).overlapping(poly)

    print("G shield: reach = minimum space + %d nm, waived within reach + %d nm of a G cut"
          % (SHIELD_TOLERANCE, LANDING_ALLOWANCE))
    print("  %-10s %-10s %-8s %-6s %-10s %s" % ("layer", "G um2", "reach", "cuts", "side gaps", "uncovered"))
    for k, metal in enumerate(tech.metals):
        g = g_net[k]
        if g.is_empty():
            continue
        reach = metal.space + SHIELD_TOLERANCE
        own = db.Region()
        if k > 0:
            own += cuts[k - 1]
        if k < len(vias):
            own += cuts[k]
        if k == 0:
            own += gate_contacts
        waived = own.sized(reach + LANDING_ALLOWANCE)

        # beside, same layer
        gaps = side_gaps(g, vss_net[k], waived, reach, metal.name, errors)
        report_gaps(gaps, "G not shielded at %%s on %s: no VSS beside it within %d nm"
                    % (metal.name, reach), errors)

        # over or under, adjacent layers
        cover = db.Region()
        neighbours = []
        if k > 0:
            cover += vss_net[k - 1]
            neighbours.append(tech.metals[k - 1].name)
        if k + 1 < len(tech.metals):
            cover += vss_net[k + 1]
            neighbours.append(tech.metals[k + 1].name)
        bare = (g - waived - cover).merged()
        report_gaps(bare, "G not shielded at %%s on %s: no VSS on %s covering it"
                    % (metal.name, " or ".join(neighbours)), errors)

        print("  %-10s %-10.3f %-8s %-6d %-10d %d" % (
            metal.name, g.area() / 1e6, "%d nm" % reach, own.count(), gaps.count(), bare.count()))


#---- main ---------------------------------------------------------------------


def check_inputs(flat, tech):
    problems = []
    for name in REQUIRED:
        spec = tech.layers[name]
        if flat.region(spec).is_empty():
            problems.append("layer %s (%s) missing in cell %s" % (name, layer_text(spec), flat.cell.name))
    for string in ("G", "VSS"):
        if label_count(flat, tech, string) == 0:
            problems.append("label %s missing in cell %s" % (string, flat.cell.name))
    if problems:
        raise InputError("; ".join(problems))


def arguments(argv):
    # [--layers TABLE] GDS CELL
    args = argv[1:]
    table = TABLE
    if "--layers" in args:
        option = args.index("--layers")
        if option + 1 >= len(args):
            return None
        table = args[option + 1]
        args = args[:option] + args[option + 2:]
    if len(args) != 2 or any(a.startswith("--") for a in args):
        return None
    return table, args[0], args[1]


def main(argv):
    parsed = arguments(argv)
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    table, gds, cell_name = parsed

    errors = []
    try:
        tech = load_tech(table)
        layout, cell = load(gds, cell_name)
        flat = Flat(layout, cell)
        check_inputs(flat, tech)
        print("pixel_rules: %s cell %s" % (gds, cell_name))
        print("layer table: %s" % table)

        # checks
        check_rings(flat, tech, errors)
        check_shield(flat, tech, errors)
    except InputError as e:
        for line in errors:
            print(line)
        print("pixel_rules: FAIL: %s" % e, file=sys.stderr)
        return 2

    # verdict
    for line in errors:
        print(line)
    if errors:
        count = sum(1 for e in errors if not e.startswith("  "))
        print("pixel_rules: FAIL, %d rule error%s" % (count, "" if count == 1 else "s"))
        return 1
    print("pixel_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
