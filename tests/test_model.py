"""Tests of model/, the Python model of the nested loop, its trim and its simulator outputs."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from model import bench, loop, spice, trim  # noqa: E402


def single_pole(**kw):
    """beta gm1 / (g1 + s c1) times the flat gains of stage 2 and the pass device."""
    p = dict(gm1=100e-6, g1=1e-6, c1=10e-12, gm2=50e-6, g2=1e-6, c2=0.0, gmp=10e-3, gmf=0.0,
             gl=1e-3, cl=0.0, cm1=0.0, cm2=0.0)
    p.update(kw)
    return loop.Loop(**p)


def two_stage(**kw):
    """Miller: stage 1 into v1, the feedforward as the second stage (v1 to vout), Cm1 across
    it; the g path off."""
    p = dict(gm1=100e-6, g1=2e-6, c1=1e-12, gm2=0.0, g2=1.0, c2=0.0, gmp=0.0, gmf=2e-3,
             gl=100e-6, cl=20e-12, cm1=5e-12, cm2=0.0)
    p.update(kw)
    return loop.Loop(**p)


def two_stage_exact(p, f):
    """beta gm1 (gmf - s Cm) / (g1 gl + s (g1 (Cl + Cm) + gl (C1 + Cm) + gmf Cm)
    + s^2 (C1 Cl + Cm (C1 + Cl)))."""
    s = 2j * math.pi * np.asarray(f)
    num = p.beta * p.gm1 * (p.gmf - s * p.cm1)
    den = (p.g1 * p.gl + s * (p.g1 * (p.cl + p.cm1) + p.gl * (p.c1 + p.cm1) + p.gmf * p.cm1)
           + s ** 2 * (p.c1 * p.cl + p.cm1 * (p.c1 + p.cl)))
    return num / den


def margins_by_grid(t, f):
    """Crossover, PM and GM from a dense response, by interpolation in log f."""
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    lf = np.log(f)
    fc = math.exp(np.interp(0, [math.log(mag[k + 1]), math.log(mag[k])], [lf[k + 1], lf[k]]))
    pm = 180 + np.interp(math.log(fc), lf, ph)
    j = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0][0]
    l180 = np.interp(-180, [ph[j + 1], ph[j]], [lf[j + 1], lf[j]])
    gm = -20 * math.log10(np.interp(l180, lf, mag))
    return fc, pm, gm


class SinglePole(unittest.TestCase):
    def test_crossover_and_margin(self):
        """L = A0 / (1 + s/wp): fc = fp sqrt(A0^2 - 1), PM = 180 - atan(fc/fp)."""
        p = single_pole()
        a0 = 0.5 * 100e-6 * 50e-6 * 10e-3 / (1e-6 * 1e-6 * 1e-3)
        fp = 1e-6 / (2 * math.pi * 10e-12)
        fc = fp * math.sqrt(a0 ** 2 - 1)
        self.assertAlmostEqual(loop.dc_gain_db(p), 20 * math.log10(a0), places=6)
        self.assertAlmostEqual(loop.crossover_hz(p) / fc, 1, places=6)
        self.assertAlmostEqual(loop.phase_margin_deg(p), 180 - math.degrees(math.atan(fc / fp)),
                               places=4)
        self.assertTrue(math.isinf(loop.gain_margin_db(p)))
        poles = loop.poles_hz(p)
        self.assertEqual(len(poles), 1)
        self.assertAlmostEqual(poles[0].real / -fp, 1, places=6)

    def test_gm1_doubled_doubles_crossover(self):
        f1 = loop.crossover_hz(single_pole())
        f2 = loop.crossover_hz(single_pole(gm1=200e-6))
        self.assertAlmostEqual(f2 / f1, 2, places=3)

    def test_sign_of_the_loop(self):
        """Stage 2 inverting would make the loop positive at dc."""
        self.assertGreater(loop.loop_gain(single_pole(), 0.0).real, 0)
        self.assertLess(loop.loop_gain(single_pole(gm2=-50e-6), 0.0).real, 0)

    def test_divider_pole(self):
        """The divider's pole gfb / cfb as a second pole: fc from the quadratic in fc^2,
        PM = 180 - atan(fc/fp) - atan(fc/fd)."""
        gfb, cfb = 20e-6, 0.3e-12
        p = single_pole(gfb=gfb, cfb=cfb)
        a0 = 0.5 * 100e-6 * 50e-6 * 10e-3 / (1e-6 * 1e-6 * 1e-3)
        wp = 1e-6 / 10e-12
        wd = gfb / cfb
        a, b, c = 1 / (wp * wd) ** 2, 1 / wp ** 2 + 1 / wd ** 2, 1 - a0 ** 2
        wc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        self.assertAlmostEqual(loop.crossover_hz(p) * 2 * math.pi / wc, 1, places=6)
        pm = 180 - math.degrees(math.atan(wc / wp) + math.atan(wc / wd))
        self.assertAlmostEqual(loop.phase_margin_deg(p), pm, places=4)

    def test_mirror_doublet(self):
        """Half of stage 1 through the mirror: a pole at gmn/cvd and a zero at twice it."""
        p = single_pole(gmn=40e-6, cvd=1e-12)
        fm = 40e-6 / 1e-12 / (2 * math.pi)
        poles = sorted(abs(x) for x in loop.poles_hz(p))
        zeros = sorted(abs(x) for x in loop.zeros_hz(p))
        self.assertAlmostEqual(poles[-1] / fm, 1, places=6)
        self.assertAlmostEqual(zeros[0] / (2 * fm), 1, places=6)
        self.assertTrue(all(x.real < 0 for x in loop.zeros_hz(p)))


class TwoStageMiller(unittest.TestCase):
    def setUp(self):
        self.f = np.logspace(0, 10, 20001)

    def test_margins_against_closed_form(self):
        p = two_stage()
        fc, pm, gm = margins_by_grid(two_stage_exact(p, self.f), self.f)
        self.assertAlmostEqual(loop.crossover_hz(p) / fc, 1, places=3)
        self.assertAlmostEqual(loop.phase_margin_deg(p), pm, delta=0.05)
        self.assertAlmostEqual(loop.gain_margin_db(p), gm, delta=0.05)

    def test_response_against_closed_form(self):
        p = two_stage()
        np.testing.assert_allclose(loop.loop_gain(p, self.f[::500]),
                                   two_stage_exact(p, self.f[::500]), rtol=1e-9)

    def test_right_half_plane_zero(self):
        """The Miller zero gmf / Cm sits in the right half-plane."""
        p = two_stage()
        z = loop.zeros_hz(p)
        self.assertEqual(len(z), 1)
        self.assertAlmostEqual(z[0].real / (2e-3 / 5e-12 / (2 * math.pi)), 1, places=6)

    def test_textbook_margin(self):
        """Widely split poles: PM near 90 - atan(wc/p2) - atan(wc/z), wc = beta gm1 / Cm,
        p2 = gmf Cm / (C1 Cl + Cm (C1 + Cl)), z = gmf / Cm."""
        p = two_stage()
        wc = 0.5 * 100e-6 / 5e-12
        p2 = 2e-3 * 5e-12 / (1e-12 * 20e-12 + 5e-12 * 21e-12)
        z = 2e-3 / 5e-12
        pm = 90 - math.degrees(math.atan(wc / p2) + math.atan(wc / z))
        self.assertAlmostEqual(loop.phase_margin_deg(p), pm, delta=1.5)


class Noise(unittest.TestCase):
    def white(self, p, **s):
        p.f = np.logspace(1, 5, 81)
        for k in ("s_i1", "s_i2", "s_io", "s_ifb"):
            setattr(p, k, np.full(len(p.f), s.get(k, 1e-40)))
        return p

    def test_stage1_current(self):
        """vout = -K i1 / (g1 + K beta gm1 + s c1), K = gm2 gmp / (g2 gl): a Lorentzian."""
        p = self.white(single_pole(c1=1e-9), s_i1=1e-24)
        k = 50e-6 * 10e-3 / (1e-6 * 1e-3)
        a = 1e-6 + k * 0.5 * 100e-6
        tau = 1e-9 / a
        f = p.f
        exact = 1e-24 * k ** 2 / a ** 2 / (1 + (2 * math.pi * f * tau) ** 2)
        np.testing.assert_allclose(loop.noise_density(p), exact, rtol=1e-6)
        w1, w2 = 2 * math.pi * f[0] * tau, 2 * math.pi * f[-1] * tau
        total = 1e-24 * k ** 2 / a ** 2 / (2 * math.pi * tau) * (math.atan(w2) - math.atan(w1))
        self.assertAlmostEqual(loop.integrated_noise_vrms(p) / math.sqrt(total), 1, delta=0.005)

    def test_divider_current(self):
        """The divider's noise, a current into gfb at fb, reaches vout as 1/beta of its
        voltage where the loop gain is large."""
        p = self.white(single_pole(gfb=20e-6), s_ifb=4 * 1.380649e-23 * 300 * 20e-6)
        vn = math.sqrt(4 * 1.380649e-23 * 300 / 20e-6)
        expect = vn / 0.5 * math.sqrt(p.f[-1] - p.f[0])
        self.assertAlmostEqual(loop.integrated_noise_vrms(p) / expect, 1, delta=0.001)

    def test_power_law_integrals(self):
        f = np.logspace(1, 5, 9)
        self.assertAlmostEqual(loop.integrate_power_law(f, 1 / f), math.log(1e4), places=9)
        self.assertAlmostEqual(loop.integrate_power_law(f, np.full(9, 2.0)) / (2 * (1e5 - 10)),
                               1, places=9)
        self.assertAlmostEqual(loop.integrate_power_law(f, f ** 2) / ((1e15 - 1e3) / 3), 1,
                               places=9)

    def test_bad_density_fails(self):
        with self.assertRaises(ValueError):
            loop.integrate_power_law([10, 100, 1000], [1.0, -1.0, 1.0])
        with self.assertRaises(ValueError):
            loop.integrate_power_law([10, 1000, 100], [1.0, 1.0, 1.0])


class Extraction(unittest.TestCase):
    """The bench's reading of stage values from port admittances, on admittances made from a
    known set of values."""
    VALUES = dict(gm1=106e-6, g1=1.4e-6, c1=3.2e-12, gm2=31e-6, gm2f=44e-6, g2=60e-9,
                  c2=1.9e-12, gmp=35e-3, gmf=445e-6, gl=10e-3, cl=100e-12, cm1=8.4e-12,
                  cm2=6.5e-12, gfb=20e-6, cfb=0.33e-12)

    def ports(self, v):
        f = np.logspace(1, 8, 141)
        s = 2j * math.pi * f
        y = {k: {j: np.zeros(len(f), complex) for j in spice.PORTS} for k in spice.PORTS}
        y["fb"]["fb"] = v["gfb"] + s * v["cfb"]
        y["fb"]["vout"] = -0.5 * v["gfb"] + 0 * s
        y["v1"]["fb"] = -v["gm1"] + 0 * s
        y["v1"]["v1"] = v["g1"] + s * (v["c1"] + v["cm1"])
        y["v1"]["vout"] = -s * v["cm1"]
        y["g"]["fb"] = -v["gm2f"] + 0 * s
        y["g"]["v1"] = -v["gm2"] + 0 * s
        y["g"]["g"] = v["g2"] + s * (v["c2"] + v["cm2"])
        y["g"]["vout"] = -s * v["cm2"]
        y["vout"]["v1"] = v["gmf"] - s * v["cm1"]
        y["vout"]["g"] = v["gmp"] - s * v["cm2"]
        y["vout"]["vout"] = v["gl"] + s * (v["cl"] + v["cm1"] + v["cm2"])
        y_vd = 39e-6 + s * 1.1e-12
        return f, y, y_vd

    def test_round_trip(self):
        p = bench.stages(*self.ports(self.VALUES))
        for k, v in self.VALUES.items():
            self.assertAlmostEqual(p[k] / v, 1, places=6, msg=k)
        self.assertAlmostEqual(p["gmn"] / 39e-6, 1, places=6)
        self.assertAlmostEqual(p["cvd"] / 1.1e-12, 1, places=6)

    def test_wrong_sign_fails(self):
        """A stage whose gain comes out inverted (gm2 < 0) voids the run."""
        v = dict(self.VALUES, gm2=-31e-6)
        with self.assertRaises(spice.SimError):
            bench.stages(*self.ports(v))

    def test_nan_fails(self):
        f, y, y_vd = self.ports(self.VALUES)
        y["g"]["g"][0] = complex("nan")
        with self.assertRaises(spice.SimError):
            bench.stages(f, y, y_vd)


class SimulatorOutput(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_ac_table(self):
        t = spice.read_table(os.path.join(CASES, "model_ac.txt"), ["frequency", "i(vf_v1)"])
        self.assertEqual(len(t["frequency"]), 3)
        self.assertAlmostEqual(t["i(vf_v1)"][1].real, -1.064e-4)
        self.assertAlmostEqual(t["i(vf_v1)"][1].imag, 7.33e-8)

    def test_missing_file_fails(self):
        with self.assertRaises(spice.SimError):
            spice.read_table(os.path.join(self.work, "none.txt"))

    def test_garbled_fails(self):
        with self.assertRaises(spice.SimError):
            spice.read_table(os.path.join(CASES, "model_ac_garbled.txt"))

    def test_missing_column_fails(self):
        with self.assertRaises(spice.SimError):
            spice.read_table(os.path.join(CASES, "model_ac.txt"), ["i(vf_g)"])

    def write(self, name, text):
        with open(os.path.join(self.work, name), "w") as f:
            f.write(text)

    def test_nan_fails(self):
        self.write("x.txt", " frequency i(vf_fb) i(vf_fb)\n 1.0e1 nan 0.0\n")
        with self.assertRaises(spice.SimError):
            spice.read_table(os.path.join(self.work, "x.txt"))

    def test_off_regulation_fails(self):
        head = " st_hi v(fb) v(v1) v(g) v(vout) v(vd) iu\n"
        self.write("10m_op.txt", head + " 1.2 0.6 0.39 0.65 1.2004 0.39 3e-8\n")
        self.assertAlmostEqual(bench.closed_op(self.work, "10m")["vout"], 1.2004)
        self.write("10m_op.txt", head + " 1.2 0.6 0.39 0.65 1.1000 0.39 3e-8\n")
        with self.assertRaises(spice.SimError):
            bench.closed_op(self.work, "10m")

    def test_failed_simulation_voids_the_bench(self):
        """A header that ngspice cannot include: the bench exits non-zero, prints no figure."""
        env = dict(os.environ, SIGNOFF_HEADER=os.path.join(self.work, "none.spice"),
                   SIGNOFF_NETLIST=os.path.join(self.work, "none.spice"), SIGNOFF_DIR=self.work)
        r = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn(" = ", r.stdout)

    def test_unset_environment_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


class Trim(unittest.TestCase):
    def test_sar_rounds_down(self):
        ideal = np.array([31.7, 31.0001, 32.0, 0.3, -5.0, 63.9, 100.0, 17.5])
        self.assertEqual(list(trim.sar_code(ideal)), [31, 31, 31, 0, 0, 63, 63, 17])

    def test_trim_error_one_sided(self):
        """No offset: the balancing code is 31.5, the SAR holds 31, VOUT half a step low; any
        offset within the range leaves VOUT low by up to one step, never high."""
        self.assertAlmostEqual(float(trim.trim_error_vout(np.array([0.0]), 1.2e-3)[0]), -0.6e-3)
        vos = np.linspace(-5e-3, 5e-3, 1001)
        err = trim.trim_error_vout(vos, 1.2e-3)
        self.assertTrue(np.all(err < 0) and np.all(err >= -1.2e-3 * (1 + 1e-9)))

    def test_pelgrom(self):
        self.assertAlmostEqual(trim.pelgrom_mv(2.2, 40, 1), 0.34785, places=5)

    def test_rppd_sigma(self):
        expect = math.sqrt((0.015 / math.sqrt(48)) ** 2 + (0.01 / math.sqrt(48)) ** 2
                           + (0.01 / 48) ** 2)
        self.assertAlmostEqual(trim.rppd_sigma(1, 48), expect, places=12)

    def test_divider_sigma(self):
        """Over many samples, sigma at VOUT = 1.2 / 2 sqrt(var R1 + var R2) / R."""
        def var(lengths):
            return sum((trim.RSH * l * trim.rppd_sigma(1, l)) ** 2 for l in lengths)
        r = sum(trim.RSH * l + 2 * trim.RZ for l in trim.LEG_R1)
        expect = 1.2 / 2 * math.sqrt(var(trim.LEG_R1) + var(trim.LEG_R2)) / r
        err = trim.divider_error_vout(np.random.default_rng(3), 200000)
        self.assertAlmostEqual(float(np.std(err)) / expect, 1, delta=0.01)
        self.assertLess(abs(float(np.mean(err))), expect / 50)

    def test_worst_in_both_orders(self):
        self.assertEqual(trim.worst([3.0, -5.0]), -5.0)
        self.assertEqual(trim.worst([-5.0, 3.0]), -5.0)
        self.assertEqual(trim.worst([5.0, -3.0]), 5.0)
        self.assertEqual(trim.worst([-3.0, 5.0]), 5.0)

    def test_offset_sigma(self):
        """sqrt(2) sigma of a pair device, and the mirror's sqrt(2) sigma times gmn / gm1."""
        sp = 2.2 / math.sqrt(40)
        sn = 3.9 / math.sqrt(24)
        expect = math.sqrt(2 * sp ** 2 + 2 * (sn * 0.4) ** 2) * 1e-3
        vos = trim.input_offset(np.random.default_rng(5), 200000, 100e-6, 40e-6)
        self.assertAlmostEqual(float(np.std(vos)) / expect, 1, delta=0.01)


if __name__ == "__main__":
    unittest.main()
