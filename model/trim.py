import math

import numpy as np

# delvto per device, mV um, over sqrt(W L): the kit's
# ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
AVT_LV_PMOS = 2.2
AVT_LV_NMOS = 3.9
# rppd, ihp-sg13g2/libs.tech/ngspice/models/resistors_mod_mismatch.lib (its contacts and sheet
# resistance: cornerRES.lib): sheet resistance in % um over sqrt(W L), width and length in
# um^1.5 over sqrt(L) and sqrt(W), as r3_cmc scales them
SMM_RSH = 1.5
SMM_W = 0.01
SMM_L = 0.01
RZ = 35.0
RSH = 260.0

# the drawn areas: pair and mirror in ip/ea.spice, the divider's units in ip/divider.spice
PAIR_WL = (40.0, 1.0)
MIRROR_WL = (4.0, 6.0)
LEG_R1 = [48.0] * 7 + [12.0] * 4
LEG_R2 = [12.0] * 4 + [48.0] * 7
UNIT_W = 1.0

BITS = 6
MID_CODE = 31.5
VOUT = 1.2


def pelgrom_mv(a_mv_um, w_um, l_um):
    """sigma of one device's threshold, mV."""
    return a_mv_um / math.sqrt(w_um * l_um)


def input_offset(rng, n, gm1, gmn):
    """Stage 1's offset at fb, V: the pair's two thresholds and the mirror's two, the mirror's
    referred to the input by gmn / gm1."""
    sp = pelgrom_mv(AVT_LV_PMOS, *PAIR_WL) * 1e-3
    sn = pelgrom_mv(AVT_LV_NMOS, *MIRROR_WL) * 1e-3
    pair = rng.normal(0, sp, n) - rng.normal(0, sp, n)
    mirror = rng.normal(0, sn, n) - rng.normal(0, sn, n)
    return pair + mirror * gmn / gm1


def sar_code(ideal):
    """The code the successive approximation of rtl/cal_ctrl.sv ends on, from the MSB: a trial
    bit is kept while the comparator finds v1 above vd, that is while the code is below the
    balancing (ideal, real-valued) code. It rounds down, and sticks at 0 and 63."""
    code = np.zeros(np.shape(ideal), dtype=int)
    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        code = np.where(trial < ideal, trial, code)
    return code


def trim_error_vout(vos, lsb):
    """VOUT's error left by the trim, V. The code balancing the offset is 31.5 + 2 vos / lsb;
    the code held lies at or below it, so the loop puts fb that many codes low."""
    ideal = MID_CODE + 2 * vos / lsb
    return -(ideal - sar_code(ideal)) * lsb


def rppd_sigma(w_um, l_um):
    """Relative sigma of one rppd unit's body resistance."""
    rsh = SMM_RSH / 100 / math.sqrt(w_um * l_um)
    dw = SMM_W / math.sqrt(l_um) / w_um
    dl = SMM_L / math.sqrt(w_um) / l_um
    return math.sqrt(rsh ** 2 + dw ** 2 + dl ** 2)


def leg(rng, n, lengths):
    """Resistance of a leg of units in series, each body drawn alone, contacts fixed."""
    r = np.zeros(n)
    for l_um in lengths:
        body = RSH * l_um / UNIT_W
        r += body * (1 + rng.normal(0, rppd_sigma(UNIT_W, l_um), n)) + 2 * RZ / UNIT_W
    return r


def divider_error_vout(rng, n):
    """VOUT's error from the divider's ratio, V: the loop holds fb = R2/(R1 + R2) vout."""
    r1 = leg(rng, n, LEG_R1)
    r2 = leg(rng, n, LEG_R2)
    return VOUT * ((r1 + r2) / r2 / 2 - 1)


def vout_error(rng, n, gm1, gmn, lsb):
    """VOUT's error after trim over n samples, V, and its parts."""
    vos = input_offset(rng, n, gm1, gmn)
    trim = trim_error_vout(vos, lsb)
    div = divider_error_vout(rng, n)
    return trim + div, trim, div, vos


def worst(x):
    """The sample farthest from zero, with its sign."""
    x = np.asarray(x)
    return x[int(np.argmax(np.abs(x)))]


def three_sigma(x):
    return 3 * float(np.std(x))
