import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("rules.py: %s has no klayout module; run it with $PYTHON_EXE "
                     "(/opt/eda/bin/python)\n" % sys.executable)
    sys.exit(2)

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0

# rule, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def die(msg):
    sys.stderr.write("rules.py: %s\n" % msg)
    sys.exit(2)


def load(path, topname):
    if not os.path.isfile(path):
        die("no such file: %s" % path)
    try:
        with open(path, "rb") as f:
            magic = f.read(4)
    except OSError as e:
        die("cannot read %s: %s" % (path, e.strerror))
    # a GDS stream opens with its HEADER record: length 6, type 0x0002
    if magic != b"\x00\x06\x00\x02":
        die("not a GDS file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        die("unreadable GDS %s: %s" % (path, e))
    if topname:
        top = layout.cell(topname)
        if top is None:
            die("no cell %s in %s" % (topname, path))
        return layout, top
    tops = layout.top_cells()
    if not tops:
        die("no top cell in %s" % path)
    if len(tops) > 1:
        die("several top cells in %s (%s): name one" % (path, ", ".join(c.name for c in tops)))
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def where(box, dbu):
    return "(%.3f, %.3f)-(%.3f, %.3f) um" % (box.left * dbu, box.bottom * dbu,
                                              box.right * dbu, box.top * dbu)


def lu_b(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    wells = region(layout, top, "NWell") + region(layout, top, "PWell.block")
    nplus = (activ - psd - region(layout, top, "nSD.block") - wells).merged()
    ties = (activ & psd) - wells
    # 1024 sides keep the disc within 0.1 nm of a circle
    r = round(LU_B / dbu)
    n = 1024
    disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / n)),
                                round(r * math.sin(2 * math.pi * k / n))) for k in range(n)])
    reach = ties.minkowski_sum(disc).merged()
    found = []
    for area in nplus.each():
        far = db.Region(area) - reach
        if not far.is_empty():
            found.append(("LU.b", "Activ 1/0 (N+)", where(far.bbox(), dbu)))
    return found


def wide_space(layout, top, rule, name, width, run, space):
    dbu = layout.dbu
    metal = region(layout, top, name)
    half = round(width / 2 / dbu)
    s = round(space / dbu)
    cr = round(run / dbu)
    # opening by half the width keeps only what is strictly wider
    wide = metal.sized(-half).sized(half)
    for e in wide.edges().each():
        if e.dx() != 0 and e.dy() != 0:
            die("%s has a diagonal edge on a wide line at (%.3f, %.3f) um; only Manhattan "
                "layouts are measured" % (name, e.p1.x * dbu, e.p1.y * dbu))
    found = db.Region()
    for e in (wide.edges() & metal.edges()).each():
        # interior lies right of a hull edge, so outward is to its left
        ux, uy = (e.dx() > 0) - (e.dx() < 0), (e.dy() > 0) - (e.dy() < 0)
        strip = db.Box(e.p1, e.p2 + db.Vector(-uy * s, ux * s))
        for piece in (metal & db.Region(strip)).each():
            b = piece.bbox()
            if uy == 0 and b.width() > cr:
                found.insert(db.Box(b.left, e.p1.y, b.right, b.bottom if ux > 0 else b.top))
            elif ux == 0 and b.height() > cr:
                found.insert(db.Box(e.p1.x, b.bottom, b.right if uy > 0 else b.left, b.top))
    tag = "%s %d/%d" % ((name,) + LAYERS[name])
    return [(rule, tag, where(p.bbox(), dbu)) for p in found.merged().each()]


def report(rule, found):
    print("%s: %d violation%s" % (rule, len(found), "" if len(found) == 1 else "s"))
    for r, layer, place in found:
        print("  %s %s at %s" % (r, layer, place))


def main(argv):
    if len(argv) not in (2, 3):
        die("usage: rules.py GDS [TOPCELL]")
    layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    if all(region(layout, top, name).is_empty() for name in LAYERS):
        die("cell %s has no shape on any layer measured here" % top.name)

    lu = lu_b(layout, top)
    report("LU.b", lu)
    wide = 0
    for rule in WIDE_RULES:
        found = wide_space(layout, top, *rule)
        report(rule[0], found)
        wide += len(found)
    print("lu_b_violations = %d" % len(lu))
    print("wide_space_violations = %d" % wide)
    return 1 if lu or wide else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
