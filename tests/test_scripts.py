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
    outs = [os.path.join(work, f) for f in ("save.inc", "peak.inc", "low.inc")]
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "lvprobe.py"),
                           bench, *outs, *cells], capture_output=True, text=True)


def figure(out, name):
    m = re.search(r"^%s = ([-0-9.eE+]+)\s*$" % name, out, re.M)
    return None if m is None else float(m.group(1))


class LvProbe(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        for f in ("lvprobe_bench.sp", "lvprobe_cell.spice"):
            shutil.copy(os.path.join(CASES, f), self.work)
        self.bench = os.path.join(self.work, "lvprobe_bench.sp")
        self.edit(self.bench, ".lib PDK_ROOT/", ".lib %s/" % PDK)
        self.cell = os.path.join(self.work, "lvprobe_cell.spice")
        with open(os.path.join(self.work, ".spiceinit"), "w") as f:
            for m in ("psp103.osdi", "psp103_nqs.osdi"):
                f.write("osdi %s\n" % os.path.join(OSDI, m))

    def tearDown(self):
        shutil.rmtree(self.work)

    def edit(self, path, old, new):
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(path, "w") as f:
            f.write(text.replace(old, new))

    def simulate(self):
        r = run_probe(self.work, self.bench, self.cell)
        self.assertEqual(r.returncode, 0, r.stderr)
        return subprocess.run(["ngspice", "-b", "lvprobe_bench.sp"], cwd=self.work,
                              capture_output=True, text=True).stdout

    def net(self, index):
        with open(os.path.join(self.work, "low.inc")) as f:
            low = f.read()
        m = re.search(r"^\* %d (\S+)$" % index, low, re.M)
        return m and m.group(1)

    def test_known_peak(self):
        out = self.simulate()
        with open(os.path.join(self.work, "peak.inc")) as f:
            peak = f.read()
        self.assertIn("2 sg13_lv devices", peak)
        self.assertIn("x1.xin.nn", peak)
        self.assertAlmostEqual(figure(out, "lv_peak"), 1.3, delta=0.01, msg=out[-2000:])

    # lowest net, the worst one last in the net order (b2 after a2)
    def test_known_low_last(self):
        out = self.simulate()
        self.assertAlmostEqual(figure(out, "node_low"), -0.2, delta=0.01, msg=out[-2000:])
        self.assertEqual(self.net(int(figure(out, "node_low_net"))), "b2")

    # the same with the worst net first: a dips to -0.25 V, b stays above 0.1 V
    def test_known_low_first(self):
        self.edit(self.bench, "2u 1.1 3u 0.3", "2u -0.25 3u 0.3")
        self.edit(self.bench, "2u -0.2 3u 0.1", "2u 0.2 3u 0.1")
        out = self.simulate()
        self.assertAlmostEqual(figure(out, "node_low"), -0.25, delta=0.01, msg=out[-2000:])
        self.assertEqual(self.net(int(figure(out, "node_low_net"))), "a2")

    # a net the run did not save leaves no figure, never a kept or partial one
    def test_unsaved_net_voids(self):
        self.edit(self.bench, ".include save.inc", "save a2 x1.xin.nn")
        out = self.simulate()
        self.assertIsNone(figure(out, "lv_peak"), out[-2000:])
        self.assertIsNone(figure(out, "node_low"), out[-2000:])

    def test_missing_bench_fails(self):
        r = run_probe(self.work, os.path.join(self.work, "none.sp"), self.cell)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("no file", r.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.work, "low.inc")))

    def test_missing_subckt_fails(self):
        with open(self.bench, "a") as f:
            f.write("X2 a b 0 nocell\n")
        self.edit(self.cell, "Xin b c tinner", "Xin b c tgone")
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("no subcircuit tgone", r.stderr)

    def test_wrong_node_count_fails(self):
        self.edit(self.bench, "X1 a2 b2 0 tcell", "X1 a2 b2 tcell")
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("ports", r.stderr)

    def test_no_lv_device_fails(self):
        self.edit(self.bench, "X1 a2 b2 0 tcell", "R9 a2 b2 1k")
        r = run_probe(self.work, self.bench, self.cell)
        self.assertNotEqual(r.returncode, 0)

    def test_too_few_arguments_fail(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "lvprobe.py"),
                            self.bench, "save.inc", "peak.inc"], capture_output=True, text=True,
                           cwd=self.work)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("usage", r.stderr)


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
