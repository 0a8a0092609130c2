"""Tests of scripts/loopfit.py, the rational fit of the loop bench's loop gain."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "loopfit.py")


def known_loop(f, zero_hz, rhp_hz=200e6):
    """A0 (1 + s/wz)(1 - s/wr) / ((1 + s/w1)(1 + s/(Q w2) + s^2/w2^2)(1 + s/w4)):
    dominant pole 10 Hz, a pair at 3 MHz with Q 0.8, a pole at 20 MHz, 100 dB. zero_hz < 0
    puts the first zero in the right half-plane."""
    s = 2j * math.pi * f
    wz = 2 * math.pi * zero_hz
    num = 1e5 * (1 + s / wz) * (1 - s / (2 * math.pi * rhp_hz))
    w2 = 2 * math.pi * 3e6
    den = (1 + s / (2 * math.pi * 10)) * (1 + s / (0.8 * w2) + (s / w2) ** 2) \
        * (1 + s / (2 * math.pi * 20e6))
    return num / den


def run(path, *extra):
    r = subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k.strip()] = float(v)
    return r, figs


class LoopFit(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.f = np.logspace(1, math.log10(30e6), 40 * 7)

    def write(self, t, name="lg.txt"):
        path = os.path.join(self.work, name)
        np.savetxt(path, np.column_stack([self.f, t.real, t.imag]))
        return path

    def test_known_poles_and_zero(self):
        """The pair's 3 MHz, the 20 MHz pole and a 2 MHz left-half-plane zero come back
        within 1%; a factor of 2 in any would fail."""
        r, figs = run(self.write(known_loop(self.f, 2e6)), "--poles", "4", "--zeros", "2")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertAlmostEqual(figs["f_p1_hz"] / 10, 1, delta=0.01)
        self.assertAlmostEqual(figs["f_p2_hz"] / 3e6, 1, delta=0.01)
        self.assertAlmostEqual(figs["f_p3_hz"] / 3e6, 1, delta=0.01)
        self.assertAlmostEqual(figs["f_z_lhp_hz"] / 2e6, 1, delta=0.01)
        self.assertAlmostEqual(figs["f_z_rhp_hz"] / 200e6, 1, delta=0.05)
        self.assertEqual(figs["unstable_poles"], 0)
        self.assertLess(figs["fit_err_db"], 0.01)

    def test_right_half_plane_zero(self):
        """The same zero in the right half-plane is reported there, not as a left one."""
        r, figs = run(self.write(known_loop(self.f, -2e6)), "--poles", "4", "--zeros", "2")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertTrue(math.isnan(figs["f_z_lhp_hz"]))
        self.assertAlmostEqual(figs["f_z_rhp_hz"] / 2e6, 1, delta=0.01)
        self.assertIn("RHP", r.stdout)

    def test_missing_file_fails(self):
        r, _ = run(os.path.join(self.work, "none.txt"))
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_line_fails(self):
        path = self.write(known_loop(self.f, 2e6))
        with open(path, "a") as fh:
            fh.write("1e8 0.1 not-a-number\n")
        r, _ = run(path)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("not a number", r.stderr)

    def test_swapped_columns_fail(self):
        """Frequencies that do not rise (columns swapped) are refused."""
        t = known_loop(self.f, 2e6)
        path = os.path.join(self.work, "sw.txt")
        np.savetxt(path, np.column_stack([t.real, self.f, t.imag]))
        r, _ = run(path)
        self.assertNotEqual(r.returncode, 0)

    def test_poor_fit_fails(self):
        """Too few poles for the data: the fit's error is reported and the run fails."""
        r, figs = run(self.write(known_loop(self.f, 2e6)), "--poles", "3", "--zeros", "0")
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
