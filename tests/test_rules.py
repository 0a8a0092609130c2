"""Tests of layout/rules.py on small layouts with known answers, drawn on the 5 nm grid."""
import os
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def klayout_python():
    for py in (sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        if py and shutil.which(py) and subprocess.run(
                [py, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return py
    return None


PY = klayout_python()


def setUpModule():
    if PY is None:
        raise RuntimeError("no python with the klayout module: tried %s, $PYTHON_EXE and "
                           "/opt/eda/bin/python" % sys.executable)


# gds stream, written here so that the layouts under test do not depend on the reader
def record(rtype, dtype, data=b""):
    return struct.pack(">HBB", 4 + len(data), rtype, dtype) + data


def text(rtype, s):
    b = s.encode("ascii")
    return record(rtype, 0x06, b + b"\0" * (len(b) % 2))


def real8(x):
    e = 64
    while x >= 1:
        x, e = x / 16, e + 1
    while x < 1 / 16:
        x, e = x * 16, e - 1
    return bytes([e]) + round(x * 2 ** 56).to_bytes(7, "big")


def nm(v):
    n = round(v * 1000)
    assert n % 5 == 0, "%r um is off the 5 nm grid" % v
    return n


def write_gds(path, cells):
    """cells: {name: (shapes, refs)}; a shape is a box ((layer, datatype), x1, y1, x2, y2) or a
    polygon ((layer, datatype), [(x, y), ...]) in um, a ref is (cell name, x, y)."""
    out = record(0x00, 0x02, struct.pack(">h", 600))
    out += record(0x01, 0x02, bytes(24)) + text(0x02, "rules")
    out += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, (shapes, refs) in cells.items():
        out += record(0x05, 0x02, bytes(24)) + text(0x06, name)
        for (layer, dtype), *shape in shapes:
            if len(shape) == 4:
                x1, y1, x2, y2 = shape
                shape = [[(x1, y1), (x2, y1), (x2, y2), (x1, y2)]]
            xy = [nm(v) for x, y in shape[0] + shape[0][:1] for v in (x, y)]
            out += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
            out += record(0x0E, 0x02, struct.pack(">h", dtype))
            out += record(0x10, 0x03, struct.pack(">%di" % len(xy), *xy)) + record(0x11, 0x00)
        for child, x, y in refs:
            out += record(0x0A, 0x00) + text(0x12, child)
            out += record(0x10, 0x03, struct.pack(">2i", nm(x), nm(y))) + record(0x11, 0x00)
        out += record(0x07, 0x00)
    out += record(0x04, 0x00)
    with open(path, "wb") as f:
        f.write(out)


# the four orders of two shapes: the first one below, above, left or right of the second
SIDES = {
    "below": lambda x, y: (x, y),
    "above": lambda x, y: (x, -y),
    "left": lambda x, y: (y, x),
    "right": lambda x, y: (-y, x),
}


def place(boxes, side, dx=37.5, dy=12.5):
    f = SIDES[side]
    out = []
    for layer, x1, y1, x2, y2 in boxes:
        (ax, ay), (bx, by) = f(x1, y1), f(x2, y2)
        out.append((layer, min(ax, bx) + dx, min(ay, by) + dy, max(ax, bx) + dx, max(ay, by) + dy))
    return out


class Run:
    def __init__(self, proc):
        self.rc = proc.returncode
        self.out = proc.stdout
        self.err = proc.stderr
        self.counts = {m.group(1): int(m.group(2))
                       for m in re.finditer(r"^(\S+): (\d+) violations?$", self.out, re.M)}
        self.figures = {m.group(1): int(m.group(2))
                        for m in re.finditer(r"^(\w+) = (\d+)$", self.out, re.M)}
        self.lines = re.findall(r"^  (.*)$", self.out, re.M)

    def hits(self):
        return {rule: n for rule, n in self.counts.items() if n}


class Case(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.work)

    def run_rules(self, path, *args):
        return Run(subprocess.run([PY, SCRIPT, path, *args], capture_output=True, text=True))

    def check(self, boxes, cells=None):
        path = os.path.join(self.work, "t.gds")
        write_gds(path, cells or {"top": (boxes, [])})
        return self.run_rules(path)

    def assertClean(self, r):
        self.assertEqual(r.rc, 0, r.out + r.err)
        self.assertEqual(r.hits(), {}, r.out)
        self.assertEqual(r.figures, {"lu_b_violations": 0, "wide_space_violations": 0}, r.out)

    def assertHits(self, r, hits):
        self.assertEqual(r.rc, 1, r.out + r.err)
        self.assertEqual(r.hits(), hits, r.out)
        lu = hits.get("LU.b", 0)
        self.assertEqual(r.figures, {"lu_b_violations": lu,
                                     "wide_space_violations": sum(hits.values()) - lu}, r.out)
        self.assertEqual(len(r.lines), sum(hits.values()), r.out)

    def assertRefused(self, r, message):
        self.assertEqual(r.rc, 2, r.out + r.err)
        self.assertIn(message, r.err)
        self.assertNotIn("violations =", r.out)


class Inputs(Case):
    def test_missing_file(self):
        self.assertRefused(self.run_rules(os.path.join(self.work, "none.gds")), "no such file")

    def test_garbled_file(self):
        path = os.path.join(self.work, "garbled.gds")
        with open(path, "wb") as f:
            f.write(bytes((i * 151 + 7) % 256 for i in range(3000)))
        self.assertRefused(self.run_rules(path), "not a GDS file")

    def test_text_file(self):
        path = os.path.join(self.work, "core.gds")
        with open(path, "w") as f:
            f.write("* not a layout\n.subckt ea a b\n.ends\n")
        self.assertRefused(self.run_rules(path), "not a GDS file")

    def test_truncated_gds(self):
        path = os.path.join(self.work, "cut.gds")
        write_gds(path, {"top": ([(ACTIV, 0, 0, 1, 1), (METAL["Metal2"], 0, 0, 5, 5)], [])})
        with open(path, "rb") as f:
            data = f.read()
        with open(path, "wb") as f:
            f.write(data[:len(data) // 2])
        self.assertRefused(self.run_rules(path), "unreadable GDS")

    def test_oasis_is_not_gds(self):
        gds = os.path.join(self.work, "t.gds")
        oas = os.path.join(self.work, "t.oas")
        write_gds(gds, {"top": ([(ACTIV, 0, 0, 1, 1)], [])})
        subprocess.run([PY, "-c", "import klayout.db as db, sys; l = db.Layout(); "
                        "l.read(sys.argv[1]); l.write(sys.argv[2])", gds, oas], check=True)
        self.assertRefused(self.run_rules(oas), "not a GDS file")

    def test_no_top_cell(self):
        path = os.path.join(self.work, "empty.gds")
        write_gds(path, {})
        self.assertRefused(self.run_rules(path), "no top cell")

    def test_several_top_cells(self):
        path = os.path.join(self.work, "two.gds")
        write_gds(path, {"a": ([(ACTIV, 0, 0, 1, 1)], []), "b": ([(ACTIV, 0, 0, 1, 1)], [])})
        self.assertRefused(self.run_rules(path), "several top cells")

    def test_named_top_cell(self):
        path = os.path.join(self.work, "two.gds")
        far = [(ACTIV, 0, 0, 1, 1)]
        tied = [(ACTIV, 0, 0, 1, 1), (ACTIV, 2, 0, 3, 1), (PSD, 2, 0, 3, 1)]
        write_gds(path, {"far": (far, []), "tied": (tied, [])})
        self.assertClean(self.run_rules(path, "tied"))
        self.assertHits(self.run_rules(path, "far"), {"LU.b": 1})
        self.assertRefused(self.run_rules(path, "nokit_top"), "no cell nokit_top")

    def test_diagonal_wide_line(self):
        path = os.path.join(self.work, "diag.gds")
        m2 = METAL["Metal2"]
        write_gds(path, {"top": ([(m2, [(0, 0), (10, 0), (10, 1), (1, 1)]), (m2, 0, 2, 10, 2.2)],
                                 [])})
        self.assertRefused(self.run_rules(path), "only Manhattan layouts are measured")
        write_gds(path, {"top": ([(m2, [(0, 0), (1, 0), (1.2, 0.2), (0.2, 0.2)])], [])})
        self.assertClean(self.run_rules(path))

    def test_other_layers_only(self):
        path = os.path.join(self.work, "nokit.gds")
        write_gds(path, {"nokit": ([((99, 0), 0, 0, 30, 30), ((10, 2), 0, 0, 5, 0.5)], [])})
        self.assertRefused(self.run_rules(path), "no shape on any layer measured here")


def lu_pair(far, tie=(0, 0, 1, 1), near=10):
    """An N+ area along x from a 1 x 1 um tie, its far edge `far` um from the tie."""
    return [(ACTIV,) + tie, (PSD,) + tie, (ACTIV, 1 + near, 0, 1 + far, 1)]


class LatchUp(Case):
    def test_edge_on_each_side(self):
        for side in SIDES:
            with self.subTest(side=side):
                self.assertClean(self.check(place(lu_pair(19.9), side)))
                self.assertClean(self.check(place(lu_pair(20.0), side)))
                self.assertHits(self.check(place(lu_pair(20.1), side)), {"LU.b": 1})

    def test_every_part_counts(self):
        """An N+ area that touches the tie's reach but runs out beyond it."""
        self.assertHits(self.check(lu_pair(40.0, near=0.5)), {"LU.b": 1})

    def test_place_is_the_far_part(self):
        r = self.check(lu_pair(20.1))
        self.assertEqual(len(r.lines), 1, r.out)
        num = r"([-\d.]+)"
        m = re.match(r"LU\.b Activ 1/0 \(N\+\) at \(%s, %s\)-\(%s, %s\) um$" % ((num,) * 4),
                     r.lines[0])
        self.assertIsNotNone(m, r.lines[0])
        x1, y1, x2, y2 = map(float, m.groups())
        self.assertTrue(21.0 <= x1 <= 21.002, r.lines[0])
        self.assertEqual((y1, x2, y2), (0.0, 21.1, 1.0))

    def test_diagonal_is_euclidean(self):
        """Far corner 14.07 um (19.90 um) and 14.215 um (20.10 um) off the tie's corner in x and y,
        and 12 by 16 um (exactly 20 um) and 12 by 16.005 um (20.004 um)."""
        def diag(ax, ay):
            return [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1), (ACTIV, ax - 1, ay - 1, ax + 1, ay + 1)]
        for side in ("above", "right"):
            with self.subTest(side=side):
                self.assertClean(self.check(place(diag(14.07, 14.07), side)))
                self.assertHits(self.check(place(diag(14.215, 14.215), side)), {"LU.b": 1})
        self.assertClean(self.check(diag(12, 16)))
        self.assertHits(self.check(diag(12, 16.005)), {"LU.b": 1})

    def test_inside_a_ring_tie(self):
        """The middle of the N+ area is the part farthest from a ring around it."""
        def ring(half):
            edge = [(-half, -half, half, -half + 0.5), (-half, half - 0.5, half, half),
                    (-half, -half, -half + 0.5, half), (half - 0.5, -half, half, half)]
            return ([(ACTIV,) + e for e in edge] + [(PSD,) + e for e in edge]
                    + [(ACTIV, -0.5, -0.5, 0.5, 0.5)])
        self.assertClean(self.check(ring(20.4)))
        self.assertHits(self.check(ring(20.6)), {"LU.b": 1})

    def test_p_plus_in_nwell_is_not_a_tie(self):
        pair = lu_pair(15.0)
        self.assertClean(self.check(pair))
        self.assertHits(self.check(pair + [(NWELL, -2, -2, 3, 3)]), {"LU.b": 1})

    def test_active_without_psd_is_not_a_tie(self):
        shapes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 6, 1), (ACTIV, 40, 0, 41, 1)]
        self.assertHits(self.check(shapes), {"LU.b": 3})
        self.assertHits(self.check(shapes + [(PSD, 0, 0, 1, 1)]), {"LU.b": 1})

    def test_n_plus_in_a_well_is_not_measured(self):
        far = lu_pair(40.0)
        self.assertHits(self.check(far), {"LU.b": 1})
        self.assertClean(self.check(far + [(NWELL, 10, -2, 42, 3)]))
        self.assertClean(self.check(far + [(PWELL_BLOCK, 10, -2, 42, 3)]))
        self.assertClean(self.check(far + [(NSD_BLOCK, 10, -2, 42, 3)]))

    def test_no_tie_at_all(self):
        self.assertHits(self.check([(ACTIV, 0, 0, 1, 1), (ACTIV, 100, 0, 101, 1)]), {"LU.b": 2})

    def test_through_the_hierarchy(self):
        def chip(x):
            return {"top": ([(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1)], [("nfet", x, 0)]),
                    "nfet": ([(ACTIV, 0, 0, 2, 1)], [])}
        self.assertClean(self.check(None, chip(17.5)))
        self.assertHits(self.check(None, chip(19.5)), {"LU.b": 1})


def wide_pair(name, width, gap, run, other=0.2):
    """A wide line below, along x, and a neighbour `gap` above it over `run`; the wide line is
    4 um longer than the run, so the run is the neighbour's length."""
    return [(METAL[name], 0, -width, run + 4, 0), (METAL[name], 2, gap, 2 + run, gap + other)]


MN = [("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")]


class WideSpace(Case):
    def test_metal1_edges(self):
        for side in SIDES:
            with self.subTest(side=side):
                self.assertHits(self.check(place(wide_pair("Metal1", 0.305, 0.215, 3), side)),
                                {"M1.e": 1})
                self.assertClean(self.check(place(wide_pair("Metal1", 0.305, 0.22, 3), side)))
                self.assertClean(self.check(place(wide_pair("Metal1", 0.3, 0.2, 3), side)))
                self.assertHits(self.check(place(wide_pair("Metal1", 0.305, 0.2, 1.005), side)),
                                {"M1.e": 1})
                self.assertClean(self.check(place(wide_pair("Metal1", 0.305, 0.2, 1.0), side)))

    def test_metal2_edges(self):
        for side in SIDES:
            with self.subTest(side=side):
                self.assertHits(self.check(place(wide_pair("Metal2", 0.395, 0.23, 3), side)),
                                {"M2.e": 1})
                self.assertClean(self.check(place(wide_pair("Metal2", 0.395, 0.24, 3), side)))
                self.assertClean(self.check(place(wide_pair("Metal2", 0.395, 0.25, 3), side)))
                self.assertClean(self.check(place(wide_pair("Metal2", 0.39, 0.23, 3), side)))
                self.assertHits(self.check(place(wide_pair("Metal2", 0.395, 0.23, 1.005), side)),
                                {"M2.e": 1})
                self.assertClean(self.check(place(wide_pair("Metal2", 0.395, 0.23, 1.0), side)))

    def test_metal3_to_5(self):
        for name, rule in MN[1:]:
            with self.subTest(layer=name):
                self.assertHits(self.check(wide_pair(name, 0.395, 0.235, 1.005)), {rule: 1})
                self.assertClean(self.check(wide_pair(name, 0.395, 0.24, 1.005)))
                self.assertClean(self.check(wide_pair(name, 0.39, 0.235, 1.005)))
                self.assertClean(self.check(wide_pair(name, 0.395, 0.235, 1.0)))

    def test_metal1_and_metaln_figures_differ(self):
        self.assertHits(self.check(wide_pair("Metal1", 0.35, 0.215, 3)), {"M1.e": 1})
        self.assertClean(self.check(wide_pair("Metal2", 0.35, 0.215, 3)))
        self.assertHits(self.check(wide_pair("Metal2", 0.4, 0.23, 3)), {"M2.e": 1})
        self.assertClean(self.check(wide_pair("Metal1", 0.4, 0.23, 3)))

    def test_no_rule_on_topmetal1(self):
        shapes = wide_pair("TopMetal1", 6, 1.8, 60) + [(METAL["Metal2"], 0, 20, 1, 21)]
        self.assertClean(self.check(shapes))

    def test_very_wide_edges(self):
        for name, rule in [("Metal1", "M1.f")] + [(n, "M%s.f" % n[-1]) for n, _ in MN]:
            for side in ("below", "right"):
                with self.subTest(layer=name, side=side):
                    self.assertHits(self.check(place(wide_pair(name, 10.005, 0.595, 10.005, 0.5),
                                                     side)), {rule: 1})
                    self.assertClean(self.check(place(wide_pair(name, 10.005, 0.6, 10.005, 0.5),
                                                      side)))
                    self.assertClean(self.check(place(wide_pair(name, 10.0, 0.595, 10.005, 0.5),
                                                      side)))
                    self.assertClean(self.check(place(wide_pair(name, 10.005, 0.595, 10.0, 0.5),
                                                      side)))

    def test_very_wide_and_close_breaks_both(self):
        self.assertHits(self.check(wide_pair("Metal3", 10.005, 0.23, 10.005)),
                        {"M3.e": 1, "M3.f": 1})

    def test_topmetal2_edges(self):
        for side in SIDES:
            with self.subTest(side=side):
                self.assertHits(self.check(place(wide_pair("TopMetal2", 5.005, 4.995, 50.005, 2),
                                                 side)), {"TM2.bR": 1})
                self.assertClean(self.check(place(wide_pair("TopMetal2", 5.005, 5.0, 50.005, 2),
                                                  side)))
                self.assertClean(self.check(place(wide_pair("TopMetal2", 5.0, 4.995, 50.005, 2),
                                                  side)))
                self.assertClean(self.check(place(wide_pair("TopMetal2", 5.005, 4.995, 50.0, 2),
                                                  side)))

    def test_place_is_the_gap(self):
        r = self.check(wide_pair("Metal2", 0.5, 0.23, 3))
        self.assertEqual(r.lines, ["M2.e Metal2 10/0 at (2.000, 0.000)-(5.000, 0.230) um"], r.out)
        r = self.check(place(wide_pair("Metal2", 0.5, 0.23, 3), "right", 0, 0))
        self.assertEqual(r.lines, ["M2.e Metal2 10/0 at (-0.230, 2.000)-(0.000, 5.000) um"], r.out)

    def test_two_wide_lines_one_gap(self):
        self.assertHits(self.check(wide_pair("Metal2", 0.5, 0.23, 3, other=0.5)), {"M2.e": 1})

    def test_notch_of_one_line(self):
        m2 = METAL["Metal2"]
        u = [(m2, 0, 0, 0.5, 4), (m2, 0.73, 0, 1.23, 4), (m2, 0, -0.5, 1.23, 0)]
        self.assertHits(self.check(u), {"M2.e": 1})

    def test_run_counts_only_within_the_space(self):
        m2 = METAL["Metal2"]
        wide = (m2, 0, -0.5, 10, 0)
        for near, hits in ((0.8, {}), (1.2, {"M2.e": 1})):
            with self.subTest(near=near):
                jog = [wide, (m2, 1, 0.23, 1 + near, 0.43), (m2, 1 + near, 0.3, 8, 0.5)]
                if hits:
                    self.assertHits(self.check(jog), hits)
                else:
                    self.assertClean(self.check(jog))

    def test_slotted_edge(self):
        """Slots 0.23 um deep between a wide line and a bar of its own: each slot's run counts."""
        m2 = METAL["Metal2"]
        for pitch, hits in ((1.0, {}), (1.4, {"M2.e": 5})):
            with self.subTest(pitch=pitch):
                rungs = [(m2, k * pitch, 0, k * pitch + 0.2, 0.23) for k in range(6)]
                shapes = [(m2, 0, -0.6, 5 * pitch + 0.2, 0), (m2, 0, 0.23, 5 * pitch + 0.2, 0.43)]
                if hits:
                    self.assertHits(self.check(shapes + rungs), hits)
                else:
                    self.assertClean(self.check(shapes + rungs))

    def test_own_branches_and_corners_are_clean(self):
        m2 = METAL["Metal2"]
        shapes = [(m2, 0, 0, 10, 0.6), (m2, 4, 0.6, 4.2, 4), (m2, 10, 0, 14, 0.2),
                  (m2, 0, 0.6, 0.6, 8), (m2, 10.23, 0.83, 13, 1.03)]
        self.assertClean(self.check(shapes))


if __name__ == "__main__":
    unittest.main()
