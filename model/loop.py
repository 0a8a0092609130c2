import math
from dataclasses import dataclass

import control
import numpy as np
from numpy.polynomial import Polynomial as P
from scipy.optimize import brentq


@dataclass
class Loop:
    """Small-signal values of the nested loop at one corner and load, in S, F and A^2/Hz.

    Node equations at v1, g and vout, driven by fb:
      v1:   (g1 + s(c1 + cm1)) v1 - s cm1 vout = gm1/2 (1 + 1/(1 + s/wm)) vfb + i1
      g:    -gm2 v1 + (g2 + s(c2 + cm2)) g - s cm2 vout = gm2f/(1 + s/wm) vfb + i2
      vout: (gmf - s cm1) v1 + (gmp - s cm2) g + (gl + s(cl + cm1 + cm2)) vout = io
    and at fb, the divider: (gfb + s cfb) vfb = beta gfb vout + ifb.
    Half of stage 1's current reaches v1 through the mirror, whose diode vd has the pole
    wm = gmn / cvd. gm2f is fb's own path to g: through vd to stage 2's sink, a replica of its
    transconductor gated by vd. i1, i2, io and ifb are the short-circuit noise currents at v1, g,
    vout and fb, taken as uncorrelated.
    """
    gm1: float
    g1: float
    c1: float
    gm2: float
    g2: float
    c2: float
    gmp: float
    gmf: float
    gl: float
    cl: float
    cm1: float
    cm2: float
    gm2f: float = 0.0
    gmn: float = 1.0
    cvd: float = 0.0
    beta: float = 0.5
    gfb: float = 1.0
    cfb: float = 0.0
    f: np.ndarray = None
    s_i1: np.ndarray = None
    s_i2: np.ndarray = None
    s_io: np.ndarray = None
    s_ifb: np.ndarray = None


def nodal(p):
    """The admittance matrix of v1, g, vout, each entry a polynomial in s."""
    return [[P([p.g1, p.c1 + p.cm1]), P([0]), P([0, -p.cm1])],
            [P([-p.gm2]), P([p.g2, p.c2 + p.cm2]), P([0, -p.cm2])],
            [P([p.gmf, -p.cm1]), P([p.gmp, -p.cm2]), P([p.gl, p.cl + p.cm1 + p.cm2])]]


def mirror_lag(p):
    """1 + s/wm."""
    return P([1, p.cvd / p.gmn])


def divider_lag(p):
    """1 + s cfb/gfb."""
    return P([1, p.cfb / p.gfb])


def drive(p):
    """Currents into v1, g and vout per volt at fb, times the mirror's lag."""
    m = mirror_lag(p)
    return [p.gm1 / 2 * (m + 1), P([p.gm2f]), P([0])]


def det3(m):
    return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))


def loop_tf(p):
    """L(s) = -(vfb returned)/(vfb applied), positive at dc, by Cramer's rule."""
    y = nodal(p)
    b = drive(p)
    yb = [row[:2] + [b[k]] for k, row in enumerate(y)]
    num = (-p.beta * det3(yb)).trim()
    den = (det3(y) * mirror_lag(p) * divider_lag(p)).trim()
    return control.tf(num.coef[::-1], den.coef[::-1])


def loop_gain(p, f):
    """L(j 2 pi f)."""
    return loop_tf(p)(2j * math.pi * np.asarray(f))


def poles_hz(p):
    """Poles of L(s) in Hz, as complex roots over 2 pi, by magnitude."""
    return np.array(sorted(loop_tf(p).poles(), key=abs)) / (2 * math.pi)


def zeros_hz(p):
    """Zeros of L(s) in Hz, as complex roots over 2 pi, by magnitude."""
    return np.array(sorted(loop_tf(p).zeros(), key=abs)) / (2 * math.pi)


def dc_gain_db(p):
    return 20 * math.log10(abs(loop_gain(p, 0.0)))


def phase_deg(p, f):
    """The phase of L(jw) in degrees, continuous from 0 at dc: each root's angle as seen from
    jw, less its angle as seen from dc."""
    jw = 2j * math.pi * np.atleast_1d(np.asarray(f, dtype=float))
    ph = np.zeros(jw.shape)
    tf = loop_tf(p)
    for z in tf.zeros():
        ph += np.angle((jw - z) / -z)
    for q in tf.poles():
        ph -= np.angle((jw - q) / -q)
    return np.degrees(ph)


def _band(p):
    """A grid wide enough for every pole and zero, 200 points a decade."""
    roots = np.abs(np.concatenate([poles_hz(p), zeros_hz(p)]))
    lo = min(roots.min() / 100, 1.0)
    hi = max(roots.max() * 100, 1e9)
    return np.logspace(math.log10(lo), math.log10(hi), int(200 * math.log10(hi / lo)) + 1)


def _first_fall(x, y, level):
    """The neighbouring x between which y first falls through level."""
    k = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    return None if len(k) == 0 else (x[k[0]], x[k[0] + 1])


def crossover_hz(p):
    """The first frequency where |L| falls through 1."""
    f = _band(p)
    span = _first_fall(f, np.abs(loop_gain(p, f)), 1.0)
    if span is None:
        raise ValueError("the loop gain never falls through 1")
    return brentq(lambda x: abs(loop_gain(p, x)) - 1, *span, xtol=span[0] * 1e-12)


def phase_margin_deg(p):
    """180 degrees plus the phase of L at the crossover."""
    return 180 + phase_deg(p, crossover_hz(p))[0]


def phase_crossover_hz(p):
    """The first frequency where the phase of L falls through -180 degrees; inf if never."""
    f = _band(p)
    span = _first_fall(f, phase_deg(p, f), -180.0)
    if span is None:
        return math.inf
    return brentq(lambda x: phase_deg(p, x)[0] + 180, *span, xtol=span[0] * 1e-12)


def gain_margin_db(p):
    """-20 log |L| where its phase first reaches -180 degrees; infinite where it never does."""
    f180 = phase_crossover_hz(p)
    if math.isinf(f180):
        return math.inf
    return -20 * math.log10(abs(loop_gain(p, f180)))


def closed_loop(p, s):
    """At one s: the node equations with the loop closed, and the currents per volt at fb."""
    y = np.array([[e(s) for e in row] for row in nodal(p)], dtype=complex)
    b = np.array([e(s) for e in drive(p)], dtype=complex) / mirror_lag(p)(s)
    y[:, 2] -= p.beta / divider_lag(p)(s) * b
    return y, b


def noise_density(p):
    """VOUT's noise density in V^2/Hz on the grid of the spectra: each short-circuit noise
    current through its own transfer to vout."""
    out = np.zeros(len(p.f))
    for k, f in enumerate(p.f):
        s = 2j * math.pi * f
        y, b = closed_loop(p, s)
        z = np.linalg.solve(y, np.eye(3))[2]
        from_fb = z @ b / (p.gfb * divider_lag(p)(s))
        out[k] = (abs(z[0]) ** 2 * p.s_i1[k] + abs(z[1]) ** 2 * p.s_i2[k]
                  + abs(z[2]) ** 2 * p.s_io[k] + abs(from_fb) ** 2 * p.s_ifb[k])
    return out


def integrate_power_law(f, s):
    """Integral of a density over f, a power law between neighbouring points."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies must rise and densities be positive")
    total = 0.0
    for fa, fb, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        n = math.log(sb / sa) / math.log(fb / fa)
        if abs(n + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (n + 1) * ((fb / fa) ** (n + 1) - 1)
    return total


def integrated_noise_vrms(p):
    """VOUT's rms noise over the band of the spectra."""
    return math.sqrt(integrate_power_law(p.f, noise_density(p)))
