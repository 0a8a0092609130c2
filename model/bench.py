import json
import math
import os
import sys
import time

import numpy as np

from model import loop, spice

LOADS = {"100u": 100e-6, "10m": 10e-3}
NOISE_LOAD = "10m"
F_CAP = 10e3
VOUT_TOL = 0.06


def note(text):
    print(text, file=sys.stderr, flush=True)


def closed_op(work, tag):
    """The closed loop's levels at the ports, vd, and the trim dac's unit current."""
    t = spice.read_table(os.path.join(work, f"{tag}_op.txt"),
                         [f"v({n})" for n in spice.PORTS] + ["v(vd)", "iu"])
    op = {n: float(t[f"v({n})"][0]) for n in spice.PORTS + ("vd",)}
    op["iu"] = float(t["iu"][0])
    if not op["iu"] > 0:
        raise spice.SimError(f"{tag}: the dac's unit current is {op['iu']}")
    if abs(op["vout"] - 1.2) > VOUT_TOL:
        raise spice.SimError(f"{tag}: vout {op['vout']:.4f} V is off regulation")
    return op


def admittances(work, tag):
    """Y[k][j]: the current into the circuit at port k per volt at port j, over frequency."""
    y = {}
    f = None
    for j in spice.PORTS:
        t = spice.read_table(os.path.join(work, f"{tag}_y_{j}.txt"),
                             ["frequency"] + [f"i(vf_{k})" for k in spice.PORTS])
        f = t["frequency"].real if f is None else f
        if len(t["frequency"]) != len(f) or np.any(t["frequency"].real != f):
            raise spice.SimError(f"{tag}: the .ac runs differ in frequency")
        for k in spice.PORTS:
            y.setdefault(k, {})[j] = -t[f"i(vf_{k})"]
    return f, y


def held_currents(work, tag):
    t = spice.read_table(os.path.join(work, f"{tag}_dc.txt"),
                         [f"i(vf_{k})" for k in spice.PORTS])
    return {k: -float(t[f"i(vf_{k})"][0]) for k in spice.PORTS}


def held_ports_agree(tag, m, i):
    """The ports held at the closed loop's levels carry almost no current: released together,
    the closed loop would move v1, g and vout by under 1 mV."""
    y, b = loop.closed_loop(m, 0.0)
    move = np.linalg.solve(y, np.array([i["v1"], i["g"], i["vout"]]) + b * i["fb"] / m.gfb)
    for k, v in zip(("v1", "g", "vout"), move):
        if abs(v) > 1e-3:
            raise spice.SimError(f"{tag}: released, held {k} would move {v * 1e3:.3g} mV")


def at(f, x, f0):
    return x[int(np.argmin(np.abs(np.log(f / f0))))]


def stages(f, y, y_vd):
    """Each stage's transconductance and conductance at the lowest frequency, its capacitance
    from the susceptance at F_CAP; the mirror's from vd's admittance y_vd."""
    w = 2 * math.pi * at(f, f, F_CAP)

    def g(k, j):
        return y[k][j][0].real

    def c(k, j):
        return at(f, y[k][j], F_CAP).imag / w

    cm1 = -c("v1", "vout")
    cm2 = -c("g", "vout")
    p = dict(gm1=-g("v1", "fb"), g1=g("v1", "v1"), c1=c("v1", "v1") - cm1,
             gm2=-g("g", "v1"), gm2f=-g("g", "fb"), g2=g("g", "g"), c2=c("g", "g") - cm2,
             gmp=g("vout", "g"), gmf=g("vout", "v1"), gl=g("vout", "vout"),
             cl=c("vout", "vout") - cm1 - cm2, cm1=cm1, cm2=cm2, gfb=g("fb", "fb"),
             cfb=c("fb", "fb"))
    p["gmn"] = y_vd[0].real
    p["cvd"] = at(f, y_vd, F_CAP).imag / w
    for k, v in p.items():
        if not math.isfinite(v) or (k != "gm2f" and v <= 0):
            raise spice.SimError(f"{k} is {v:.4g}, not a positive number")
    return p


def spectra(work, tag, f_noise=None):
    """Short-circuit noise densities at the held ports, A^2/Hz."""
    s = {}
    for k in spice.PORTS:
        t = spice.read_table(os.path.join(work, f"{tag}_s_{k}.txt"),
                             ["frequency", "onoise_spectrum"])
        f = t["frequency"]
        if f_noise is not None and (len(f) != len(f_noise) or np.any(f != f_noise)):
            raise spice.SimError(f"{tag}: the .noise runs differ in frequency")
        f_noise = f
        if np.any(t["onoise_spectrum"] <= 0):
            raise spice.SimError(f"{tag}: a noise density at {k} is not positive")
        s[k] = t["onoise_spectrum"] ** 2
    return f_noise, s


def transistors_noise(work, tag):
    t = spice.read_table(os.path.join(work, f"{tag}_noise_total.txt"), ["onoise_total"])
    v = float(t["onoise_total"][0].real)
    if not v > 0:
        raise spice.SimError(f"{tag}: the transistors' noise is {v}")
    return v


def characterise(header, netlist, work, tag, noise):
    iload = LOADS[tag]
    spice.run(work, f"closed_{tag}", spice.closed_deck(header, netlist, iload, noise, tag))
    op = closed_op(work, tag)
    spice.run(work, f"held_{tag}", spice.forced_deck(header, netlist, iload, op, noise, tag))
    f, y = admittances(work, tag)
    z = spice.read_table(os.path.join(work, f"{tag}_z_vd.txt"), ["frequency", "v(vd)"])
    if len(z["v(vd)"]) != len(f) or np.any(z["frequency"].real != f):
        raise spice.SimError(f"{tag}: vd's .ac differs in frequency")
    p = stages(f, y, 1 / z["v(vd)"])
    p["beta_measured"] = float(-y["fb"]["vout"][0].real / y["fb"]["fb"][0].real)
    p["iu"] = op["iu"]
    model = loop.Loop(**{k: v for k, v in p.items() if k in loop.Loop.__dataclass_fields__})
    held_ports_agree(tag, model, held_currents(work, tag))
    if noise:
        model.f, s = spectra(work, tag)
        model.s_i1, model.s_i2, model.s_io, model.s_ifb = s["v1"], s["g"], s["vout"], s["fb"]
    return p, model


def main():
    start = time.time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        note(f"model: {e.args[0]} is not set (run it as a signoff command bench)")
        return 2
    try:
        spice.spiceinit(work)
        saved = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
        models = {}
        for tag in LOADS:
            p, models[tag] = characterise(header, netlist, work, tag, tag == NOISE_LOAD)
            saved[tag] = p
        m = models[NOISE_LOAD]
        model_v = loop.integrated_noise_vrms(m)
        tran_v = transistors_noise(work, NOISE_LOAD)
        figs = {"noise_err_pct": abs(model_v - tran_v) / tran_v * 100,
                "noise_model_uvrms": model_v * 1e6,
                "noise_transistors_uvrms": tran_v * 1e6}
        for tag, mt in models.items():
            if not loop.loop_gain(mt, 0.0).real > 0:
                raise spice.SimError(f"{tag}: the model's loop gain at dc is not positive")
            figs[f"pm_{tag}_deg"] = loop.phase_margin_deg(mt)
            figs[f"gm_{tag}_db"] = loop.gain_margin_db(mt)
            figs[f"fc_{tag}_mhz"] = loop.crossover_hz(mt) / 1e6
            saved[tag].update(dc_gain_db=loop.dc_gain_db(mt),
                              poles_hz=[[z.real, z.imag] for z in loop.poles_hz(mt)],
                              zeros_hz=[[z.real, z.imag] for z in loop.zeros_hz(mt)])
        for k, v in figs.items():
            if not math.isfinite(v):
                raise spice.SimError(f"{k} is {v}")
    except (spice.SimError, ValueError, np.linalg.LinAlgError) as e:
        note(f"model: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}", flush=True)
    with open(os.path.join(work, "model.json"), "w") as fh:
        json.dump(saved, fh, indent=1)
    for tag in LOADS:
        p = saved[tag]
        note(f"{tag}: gm1 {p['gm1'] * 1e6:.4g} uS, R1 {1e-6 / p['g1']:.4g} MOhm, "
             f"C1 {p['c1'] * 1e12:.4g} pF, gm2 {p['gm2'] * 1e6:.4g} uS, "
             f"gm2f {p['gm2f'] * 1e6:.4g} uS, R2 {1e-6 / p['g2']:.4g} MOhm, "
             f"C2 {p['c2'] * 1e12:.4g} pF, gmp {p['gmp'] * 1e3:.4g} mS, "
             f"gmf {p['gmf'] * 1e6:.4g} uS, RL {1 / p['gl']:.4g} Ohm, CL {p['cl'] * 1e12:.4g} pF, "
             f"Cm1 {p['cm1'] * 1e12:.4g} pF, Cm2 {p['cm2'] * 1e12:.4g} pF, "
             f"gmn {p['gmn'] * 1e6:.4g} uS, Cvd {p['cvd'] * 1e12:.4g} pF, "
             f"gfb {p['gfb'] * 1e6:.4g} uS, Cfb {p['cfb'] * 1e12:.4g} pF, "
             f"dc gain {p['dc_gain_db']:.4g} dB")
        for kind in ("poles_hz", "zeros_hz"):
            note(f"{tag}: {kind[:-3]} " + ", ".join(
                f"{math.hypot(*r) / 1e6:.4g} MHz {'LHP' if r[0] < 0 else 'RHP'}"
                + (" (complex)" if abs(r[1]) > 1e-9 * math.hypot(*r) else "") for r in p[kind]))
    note(f"model: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
