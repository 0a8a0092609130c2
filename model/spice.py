import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI = os.path.join(PDK, "ihp-sg13g2/libs.tech/ngspice/osdi")

PORTS = ("fb", "v1", "g", "vout")
NOISE_BAND = "dec 20 10 100k"
AC_BAND = "dec 20 10 100meg"


# the transient fallback is off in every deck: an operating point that does not converge is an
# error; the loop's own level (vout) is checked after
FAILED = re.compile(r"\berror\b|timestep too small|singular matrix|aborted|op failed"
                    r"|iteration limit|no such", re.I)


class SimError(Exception):
    pass


def subckt(path, name):
    """The lines of one .subckt of a netlist, .ends included."""
    with open(path) as fh:
        text = fh.read()
    out = []
    for line in text.splitlines():
        words = line.split()
        if not out and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            out.append(line.rstrip())
        elif out:
            out.append(line.rstrip())
            if words and words[0].lower() == ".ends":
                return out
    raise SimError(f"no subcircuit {name} in {path}")


def ldo_body():
    """The analog top's instances, to stand at the deck's top level with their own net names."""
    lines = subckt(os.path.join(ROOT, "ip", "ldo.spice"), "ldo")
    return [ln for ln in lines[1:-1] if ln.strip() and not ln.lstrip().startswith("*")]


def statics(run=True, code=32):
    """The logic's static levels through the kit's buffers, as the logic would drive them."""
    lines = ["Vst_hi st_hi 0 {vddl}", "Rst_hi st_hi st_hi_r 1k", "Rst_lo st_lo_r 0 1k"]
    level = {"en": True, "run": run, "eq": False, "cmpclk": False}
    level.update({f"t{k}": bool(code >> k & 1) for k in range(6)})
    for net, high in level.items():
        src = "st_hi_r" if high else "st_lo_r"
        lines.append(f"Xb_{net} {net} {src} vddl 0 sg13g2_buf_2")
    for net in ("cmpout", "ok", "pg"):
        lines.append(f"Xl_{net} {net}_l {net} vddl 0 sg13g2_buf_1")
    return lines


def regulator(header, netlist, iload, title):
    """The whole regulator at iload: supplies, the noiseless reference, 100 pF and the load."""
    lines = [f"model: {title}",
             f".include {header}",
             f".include {netlist}"]
    lines += subckt(STDCELLS, "sg13g2_buf_1") + subckt(STDCELLS, "sg13g2_buf_2")
    lines += statics()
    lines += ["Vvin vin_s 0 {vdd}",
              "Rvin vin_s vin 0.5",
              "Vvddl vddl_s 0 {vddl}",
              "Rvddl vddl_s vddl 1",
              "Vref vref_s 0 0.6",
              "Rref vref_s vref 1k noisy=0",
              "Vgnd vss 0 0"]
    # .noise wants an input source; this one drives nothing
    lines += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0"]
    lines += ldo_body()
    lines += ["XCL vout 0 cap_cmim w=258u l=258u",
              f"Rload vout 0 {1.2 / iload:.6g} noisy=0"]
    # operating-point hints: the controls at their rails, the shifters' latches set, the bias
    # running, the loop
    # near regulation; the transient fallback is off (optran below), so an operating point that
    # does not converge is an error
    g0 = f"{{vdd-0.65-{45 * iload:.6g}}}"
    lines += [".nodeset v(vin)={vdd} v(vddl)={vddl} v(en)={vddl} v(run)={vddl} v(eq)=0 "
              "v(cmpclk)=0 v(cmpout)=0",
              ".nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)={vddl}",
              ".nodeset v(en_h)={vdd} v(en_hb)=0 v(run_h)={vdd} v(run_hb)=0 v(ok_h)={vdd} "
              "v(ok)={vddl}",
              ".nodeset v(xlse.x)=0 v(xlse.xb)={vdd} v(xlse.okh)={vdd} v(xlse.nr)=0",
              ".nodeset v(xls.x)=0 v(xls.xb)={vdd} v(xls.okh)={vdd} v(xls.nr)=0",
              ".nodeset v(pb)={vdd-0.9} v(nb)=0.78 v(cb)=1.17 v(xbias.enb)=0 v(xbias.x)=0 "
              "v(xbias.a)={vdd} v(xbias.e)={vdd}",
              ".nodeset v(xcalsw.sel)={vdd} v(xcalsw.selb)=0 v(xds.n)=0 v(xcmp.q)=0 "
              "v(xcmp.qb)={vddl}",
              ".nodeset v(vout)=1.2 v(tap)=0.6 v(fb)=0.6 v(pgt)=0.619 v(pgh)=0.581",
              f".nodeset v(g)={g0} v(v1)=0.42 v(vd)=0.42",
              ".nodeset v(pg)={vddl} v(xpg.yb)=0 v(xpg.o1)={vddl-0.1} v(xpg.o2)={vddl-0.1}",
              # the error amplifier's feed and anti-windup idle: fb at ref, g far from vss
              ".nodeset v(xea.t)={vdd} v(xea.xs)=1.0 v(xea.xd)=0.25 v(xea.ym)=0.24 v(xea.y)=0.35 "
              "v(xea.fa)=0.95 v(xea.fr)=0.33",
              ".nodeset v(xea.xa)={vdd-0.6} v(xea.xb)=0.21 v(xea.xn)=0.41 v(xea.ai)={vdd}",
              ".nodeset v(xea.awb)={vdd} v(xea.aw)=0 v(xea.fl)=0 v(xea.gl)=0 v(xea.gh)={vdd} "
              "v(xea.gc)=0.44 v(xea.gd)=0.04 v(xea.gm)=0.6",
              ".nodeset v(xea.s2g)=0 v(xea.s2a)=0 v(xea.s1g)={vdd}"]
    # 1 TOhm from every node to ground: without it the operating point at 10 mA, slow, was
    # found only by the transient op, or not at all
    lines += [".option rshunt=1e12"]
    return lines


def closed_deck(header, netlist, iload, noise, tag):
    """Operating point of the closed loop; with noise, the transistors' own .noise at vout."""
    lines = regulator(header, netlist, iload, f"closed loop at {iload:g} A")
    ctl = [".control",
           "optran 1 1 1 0 10u 0",
           "op",
           "set wr_singlescale",
           "set wr_vecnames",
           "let iu = abs(@n.xdac.xmu0.nsg13_lv_nmos[ids])",
           f"wrdata {tag}_op.txt " + " ".join(f"v({n})" for n in PORTS) + " v(vd) iu"]
    if noise:
        ctl += [f"noise v(vout) vnin {NOISE_BAND}",
                f"wrdata {tag}_noise_total.txt onoise_total",
                "setplot previous",
                f"wrdata {tag}_noise_vout.txt onoise_spectrum"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def forced_deck(header, netlist, iload, op, noise, tag):
    """The ports fb, v1, g and vout held at their closed-loop levels by sources: one .ac a port
    gives the admittances among them; vd's impedance gives the mirror's gm; with noise, each
    source's short-circuit noise current, read through a unit transresistance."""
    lines = regulator(header, netlist, iload, f"ports held at {iload:g} A")
    for n in PORTS:
        lines += [f"Vf_{n} {n} 0 dc {op[n]:.12g} ac 0",
                  f"Hn_{n} nn_{n} 0 Vf_{n} 1"]
    lines += ["Ivd 0 vd dc 0 ac 0"]
    currents = " ".join(f"i(vf_{n})" for n in PORTS)
    ctl = [".control",
           "optran 1 1 1 0 10u 0",
           "op",
           "set wr_singlescale",
           "set wr_vecnames",
           f"wrdata {tag}_dc.txt {currents}"]
    for n in PORTS:
        ctl += [f"alter vf_{n} acmag=1",
                f"ac {AC_BAND}",
                f"wrdata {tag}_y_{n}.txt {currents}",
                f"alter vf_{n} acmag=0"]
    ctl += ["alter ivd acmag=1",
            f"ac {AC_BAND}",
            f"wrdata {tag}_z_vd.txt v(vd)",
            "alter ivd acmag=0"]
    if noise:
        for n in PORTS:
            ctl += [f"noise v(nn_{n}) vnin {NOISE_BAND}",
                    "setplot previous",
                    f"wrdata {tag}_s_{n}.txt onoise_spectrum"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def spiceinit(work):
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(OSDI, m)}\n")


def run(work, name, deck, timeout=600):
    """ngspice -b on one thread in work; any error in its log voids the run."""
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(work, name + ".log")
    with open(log, "w") as out:
        try:
            r = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=out,
                               stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError(f"{name}: ngspice ran past {timeout} s")
    with open(log) as fh:
        text = fh.read()
    bad = next((ln for ln in text.splitlines() if FAILED.search(ln)
                and not ln.startswith("OSDI(debug)")), None)
    if r.returncode != 0 or bad:
        why = bad.strip() if bad else f"exit {r.returncode}"
        raise SimError(f"{name}: {why} (see {log})")
    return text


def read_table(path, names=None):
    """A wrdata table with its header line: {name: column}, complex where a vector is complex.
    Every field must parse and be finite; names, if given, must all be there."""
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as e:
        raise SimError(f"cannot read {path}: {e}")
    if len(lines) < 2:
        raise SimError(f"{path}: no data")
    head, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise SimError(f"{path}: a field is not a number")
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise SimError(f"{path}: ragged or not finite")
    out = {}
    k = 0
    while k < len(head):
        name = head[k].lower()
        if k + 1 < len(head) and head[k + 1].lower() == name:
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            out[name] = data[:, k]
            k += 1
    for n in names or ():
        if n.lower() not in out:
            raise SimError(f"{path}: no column {n}")
    return out
