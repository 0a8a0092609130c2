"""Tests of the project's own scripts: the lv-stress probe generator and the plot of make typ."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK, "ihp-sg13g2/libs.tech/ngspice/osdi")


def run_probe(work, bench, *cells):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "lvprobe.py"),
                           bench, os.path.join(work, "save.inc"), os.path.join(work, "peak.inc"),
                           *cells], capture_output=True, text=True)


class LvProbe(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        for f in ("lvprobe_bench.sp", "lvprobe_cell.spice"):
            shutil.copy(os.path.join(CASES, f), self.work)
        self.bench = os.path.join(self.work, "lvprobe_bench.sp")
        text = open(self.bench).read().replace(".lib PDK_ROOT/", ".lib %s/" % PDK)
        with open(self.bench, "w") as f:
            f.write(text)
        self.cell = os.path.join(self.work, "lvprobe_cell.spice")

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_known_peak(self):
        """The worst pair of the known bench is 1.3 V, found through two levels."""
        r = run_probe(self.work, self.bench, self.cell)
        self.assertEqual(r.returncode, 0, r.stderr)
        peak = open(os.path.join(self.work, "peak.inc")).read()
        self.assertIn("2 sg13_lv devices", peak)
        self.assertIn("x1.xin.nn", peak)
        with open(os.path.join(self.work, ".spiceinit"), "w") as f:
            for m in ("psp103.osdi", "psp103_nqs.osdi"):
                f.write("osdi %s\n" % os.path.join(OSDI, m))
        out = subprocess.run(["ngspice", "-b", "lvprobe_bench.sp"], cwd=self.work,
                             capture_output=True, text=True).stdout
        m = re.search(r"^lv_peak = ([-0-9.eE+]+)", out, re.M)
        self.assertIsNotNone(m, out[-2000:])
        self.assertAlmostEqual(float(m.group(1)), 1.3, delta=0.01)

    def test_missing_subckt_fails(self):
        """A bench that names a subcircuit nowhere defined is an error, not an empty probe."""
        with open(self.bench, "a") as f:
            f.write("X2 a b 0 nocell\n")
        text = open(self.cell).read().replace("Xin b c tinner", "Xin b c tgone")
        open(self.cell, "w").write(text)
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("no subcircuit tgone", r.stderr)

    def test_wrong_node_count_fails(self):
        """A garbled instance (too few nodes for its cell) is an error."""
        text = open(self.bench).read().replace("X1 a2 b2 0 tcell", "X1 a2 b2 tcell")
        open(self.bench, "w").write(text)
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("ports", r.stderr)

    def test_no_lv_device_fails(self):
        """A bench with nothing to probe is an error, never a zero peak."""
        text = open(self.bench).read().replace("X1 a2 b2 0 tcell", "R9 a2 b2 1k")
        open(self.bench, "w").write(text)
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)


class PlotTyp(unittest.TestCase):
    def test_missing_and_garbled_input_fail(self):
        work = tempfile.mkdtemp()
        try:
            script = os.path.join(ROOT, "scripts", "plot_typ.py")
            png = os.path.join(work, "x.png")
            r = subprocess.run([sys.executable, script, os.path.join(work, "none.txt"), png],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            bad = os.path.join(work, "bad.txt")
            with open(bad, "w") as f:
                f.write("0 1 2\n1 2 3\n")
            r = subprocess.run([sys.executable, script, bad, png], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertFalse(os.path.exists(png))
        finally:
            shutil.rmtree(work)


if __name__ == "__main__":
    unittest.main()
