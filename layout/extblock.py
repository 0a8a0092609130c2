import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: extblock.py IN.gds OUT.gds\n")
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    polys = [i for i in (layout.find_layer(*GATPOLY), layout.find_layer(*POLYRES)) if i is not None]
    ext = layout.layer(*EXTBLOCK)
    grow = round(0.18 / layout.dbu)
    found = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # the body and both heads, as Magic's own rule for rsil: 0.18 um round all of it
        body = db.Region()
        for i in polys:
            body += db.Region(cell.begin_shapes_rec(i))
        if body.is_empty():
            sys.stderr.write("extblock.py: %s has no poly\n" % cell.name)
            return 1
        cell.shapes(ext).insert(body.sized(grow).merged())
        found += 1
    if not found:
        sys.stderr.write("extblock.py: no rppd cell in %s\n" % argv[1])
        return 1
    layout.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
