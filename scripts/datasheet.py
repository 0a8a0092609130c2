#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last signoff run and the curves bench."""
import csv
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

CFG = "signoff/ldo.toml"
RUN = "build/signoff/ldo"
CURVES = "build/signoff/ldo.sim.curves/spec/curves/tt"
OUT = "doc/datasheet.md"
CORNERS = ["tt", "slow", "fast"]
BESIDE = {"pm_100u_deg": ("phase_margin", "iload=100u"), "pm_10m_deg": ("phase_margin", "iload=10m"),
          "gm_100u_db": ("gain_margin", "iload=100u"), "gm_10m_db": ("gain_margin", "iload=10m")}
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class DatasheetError(Exception):
    pass


def need(path):
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run `signoff run {CFG}` first")
    return path


def specs():
    """The rows in the configuration's order: the included limits first, then the project's."""
    cfg = tomllib.load(open(need(CFG), "rb"))
    lim = tomllib.load(open(need(cfg["include"]), "rb"))
    return lim.get("spec", []) + cfg.get("spec", []), lim["corner"], cfg


def table_status(rows):
    """Status of each row, from signoff's own table, matched to the rows by order and text."""
    lines = [l for l in open(need(f"{RUN}/spec/table.md")).read().splitlines()
             if l.startswith("| ") and not l.startswith("| Row ")]
    if len(lines) != len(rows):
        raise DatasheetError(f"spec/table.md has {len(lines)} rows, the configuration {len(rows)}")
    out = {}
    for spec, line in zip(rows, lines):
        cells = [c.strip().replace("\\|", "|")
                 for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if cells[0] != spec.get("about", spec["name"]):
            raise DatasheetError(f"spec/table.md row {cells[0]!r} is not {spec['name']}")
        out[spec["name"]] = cells[-1].replace(" on the schematic", "")
    return out


def values():
    """Every figure of the run: {row: [(where, value, unit)]}; an unparsed value is an error."""
    out = {}
    with open(need(f"{RUN}/spec/values.csv")) as f:
        for r in csv.DictReader(f):
            try:
                v = float(r["value"])
            except ValueError:
                raise DatasheetError(f"values.csv: {r['row']} at {r['where']}: {r['value']!r}")
            out.setdefault(r["row"], []).append((r["where"], v, r["unit"]))
    return out


def printed(path):
    """The 'name = number' lines of a run's log."""
    out = {}
    with open(need(path)) as f:
        text = f.read()
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r}")
    return out


def run_identity():
    """Commit, date and verdict of the last run, and the inputs changed since it."""
    import json
    rep = json.load(open(need(f"{RUN}/report.json")))
    changed = []
    for path, digest in rep["inputs"].items():
        if path.startswith("build/") or not os.path.exists(path):
            continue
        if hashlib.sha256(open(path, "rb").read()).hexdigest() != digest:
            changed.append(path)
    when = datetime.datetime.fromtimestamp(os.path.getmtime(f"{RUN}/report.json"),
                                           datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return rep["verdict"], when.strftime("%Y-%m-%d %H:%M UTC"), commit, changed


def fmt(v):
    if v in (999, 9999, -999, 999999):
        return f"{v:g} (not found)"
    a = abs(v)
    if a == 0 or 0.01 <= a < 1e5:
        return f"{v:.4g}" if a < 1000 else f"{v:.0f}"
    return f"{v:.3g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def worst(spec, vals):
    """The worst of a list by the row's own bound (max: greatest, min: least)."""
    return max(vals) if "max" in spec else min(vals)


def view(figure):
    bench = figure.split(".")[0]
    return {"model": "model", "logic": "RTL", "flow": "routed",
            "shutdown": "extracted core, logic as cells"}.get(bench, "extracted core")


def split_where(where):
    """'tt iload=100u' -> ('tt', 'iload=100u'); 'tt sample 8' -> ('tt', 'sample');
    'tt iload=0 sample 8' -> ('tt', 'iload=0 sample')."""
    corner, _, rest = where.partition(" ")
    if rest.startswith("sample"):
        return corner, "sample"
    if " sample " in rest:
        return corner, rest.split(" sample ")[0] + " sample"
    return corner, rest


def row_lines(spec, status, figs):
    """One table line a condition of the row: tt, slow, fast, or the mismatch run's range."""
    spec = dict(spec, about=spec.get("about", "").replace("|", "\\|"))
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    if not figs:
        return [f"| {name} | {spec.get('about', '')} | {limit_text(spec)} | – | – | – "
                f"| {view(spec['figure'])} | {status} |"]
    groups = {}
    for where, v, _ in figs:
        corner, cond = split_where(where)
        groups.setdefault(cond, {}).setdefault(corner, []).append(v)
    out = []
    for cond in sorted(groups):
        at = cond[:-len("sample")].strip() if cond.endswith("sample") else cond
        label = name + (f", {at}" if at else "")
        cells = []
        for c in CORNERS:
            vs = groups[cond].get(c)
            if not vs:
                cells.append("–")
            elif cond.endswith("sample"):
                cells.append(f"{fmt(min(vs))} to {fmt(max(vs))} ({len(vs)} samples)")
            else:
                cells.append(fmt(worst(spec, vs)))
        if view(spec["figure"]) in ("RTL", "routed"):
            cells = [cells[0] + " (no corner)"] + cells[1:]
        out.append(f"| {label} | {spec.get('about', '')} | {limit_text(spec)} | "
                   + " | ".join(cells) + f" | {view(spec['figure'])} | {status} |")
    return out


def span(vals, row, unit):
    """'0.05 to 1.17 uA at tt, slow and fast' from a row's figures, or 'not run'."""
    vs = [v for _, v, _ in vals.get(row, [])]
    if not vs:
        return "not run"
    return f"{fmt(min(vs))} to {fmt(max(vs))} {unit} over {len(vs)} runs"


def pending_rows():
    out = []
    for line in open("signoff/pending").read().splitlines():
        if line.strip():
            key, _, why = line.partition(" ")
            out.append((key, why.strip()))
    return out


def plots(doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    # whole run and load step, regulator bench at tt
    wave = need(f"{RUN}/spec/regulator/tt/regulator_wave.txt")
    subprocess.run([sys.executable, "scripts/plot_typ.py", wave, f"{doc}/typ.png"], check=True)
    made.append(("typ.png", "the regulator bench's whole run at tt", "extracted core"))
    d = np.loadtxt(wave)
    t, vout, il = d[:, 0] * 1e6, d[:, 1], d[:, 9]
    fig, ax = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col")
    for k, (a, b) in enumerate([(125, 150), (155, 180)]):
        m = (t >= a) & (t <= b)
        ax[0, k].plot(t[m], vout[m] * 1e3 - 1200)
        ax[0, k].set_ylabel("VOUT - 1.2 V (mV)")
        ax[1, k].plot(t[m], il[m])
        ax[1, k].set_ylabel("load (mA)")
        ax[1, k].set_xlabel("time (us)")
    fig.suptitle("load step 0.1 -> 5 -> 0.1 mA, 1 us edges, tt")
    fig.tight_layout()
    fig.savefig(f"{doc}/ds_step.png", dpi=80)
    plt.close(fig)
    made.append(("ds_step.png", "the scored load steps at tt", "extracted core"))

    # loop gain at 0.1 and 10 mA, tt
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for load in ["100u", "10m"]:
        lg = np.loadtxt(need(f"{RUN}/spec/loop/tt_iload_{load}/loop_gain.txt"))
        f, tl = lg[:, 0], lg[:, 1] + 1j * lg[:, 2]
        ax[0].semilogx(f, 20 * np.log10(np.abs(tl)), label=f"iload {load}A")
        ax[1].semilogx(f, np.degrees(np.unwrap(np.angle(tl))), label=f"iload {load}A")
    ax[0].axhline(0, color="0.6", lw=0.8)
    ax[0].set_ylabel("|T| (dB)")
    ax[0].legend(fontsize=8)
    ax[1].axhline(-180, color="0.6", lw=0.8)
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    ax[1].set_xlim(10, 1e8)
    ax[1].set_ylim(-400, 0)
    fig.suptitle("loop gain, broken at fb, tt")
    fig.tight_layout()
    fig.savefig(f"{doc}/ds_loop.png", dpi=80)
    plt.close(fig)
    made.append(("ds_loop.png", "the loop gain at 0.1 and 10 mA, tt", "extracted core"))

    # noise density at 10 mA, every corner
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for c in CORNERS:
        nd = np.loadtxt(need(f"{RUN}/spec/noise/{c}/noise_density.txt"))
        ax.loglog(nd[:, 0], nd[:, 1] * 1e9, label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("nV/rtHz at VOUT")
    ax.legend(fontsize=8)
    ax.set_title("output noise density at 10 mA")
    fig.tight_layout()
    fig.savefig(f"{doc}/ds_noise.png", dpi=80)
    plt.close(fig)
    made.append(("ds_noise.png", "the output noise density at 10 mA, every corner",
                 "extracted core"))

    # dc curves, tt
    ld = np.loadtxt(need(f"{CURVES}/vout_load.txt"))
    vi = np.vstack([np.loadtxt(need(f"{CURVES}/vout_vin_lo.txt"), ndmin=2),
                    np.loadtxt(need(f"{CURVES}/vout_vin_hi.txt"), ndmin=2)])
    vi = vi[np.argsort(vi[:, 0])]
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    ax[0].semilogx(ld[:, 3] * 1e3, ld[:, 1] * 1e3 - 1200)
    ax[0].set_xlabel("load (mA)")
    ax[0].set_ylabel("VOUT - 1.2 V (mV)")
    ax[1].plot(vi[:, 0], vi[:, 1])
    ax[1].set_xlabel("VIN (V)")
    ax[1].set_ylabel("VOUT (V) at 10 mA")
    fig.suptitle("VOUT at DC, tt, code 32 (untrimmed)")
    fig.tight_layout()
    fig.savefig(f"{doc}/ds_dc.png", dpi=80)
    plt.close(fig)
    made.append(("ds_dc.png", "VOUT against load and against VIN (1.4 to 2.2 V) at DC, tt, code 32",
                 "extracted core"))
    return made


def readme_table(table, commit, when):
    """The README's table is the datasheet's, between its two markers."""
    text = open("README.md").read()
    a, b = "<!-- datasheet table, by make datasheet -->", "<!-- end of datasheet table -->"
    if text.count(a) != 1 or text.count(b) != 1:
        raise DatasheetError("README.md lacks the datasheet table's markers")
    head, rest = text.split(a)
    _, tail = rest.split(b)
    body = [f"From the run of {when} on commit {commit} (doc/datasheet.md says more):", ""]
    open("README.md", "w").write(head + a + "\n" + "\n".join(body + table) + "\n" + b + tail)


PINS = """| pin | domain | what |
|---|---|---|
| vin | 1.6 to 2.2 V | input and the pass device's source |
| vss | 0 V | ground |
| vout | 1.2 V | output, up to 10 mA; 100 pF of on-chip cap_cmim on it |
| vref | 0.6 V | reference input, driven from a source resistance of at most 1 kOhm, as in every bench of the whole regulator. A 10 kOhm source fails lv_stress at the slow corner as en rises |
| vddl | 1.2 V | supply of the comparator, the trim switches and the logic |
| clk | vddl | 1 MHz clock of the calibration logic |
| en | vddl | enable; low is power-down: the logic reset with its clock gated, the bias at zero current, the pass device off and VOUT discharged |
| ready | vddl | high once the offset is trimmed and VOUT is in band, about 3% either side of 1.2 V |
| run, eq, cmpclk, cmpout, ok, pg, t0..t5 | vddl | between the analog block (ldo) and the logic (cal_ctrl); ports of the analog block for its benches |
"""

SEQUENCE = """1. VIN first: with VDDL absent or en low the IP is in power-down: the bias held at zero current,
   the pass device off (its gate at VIN), VOUT discharged to VSS by an hv NMOS of about 2 kOhm.
2. VDDL, then en. en must stay low until VDDL is valid, and the clock must run while en is high.
3. en rising starts the bias from zero (about 1 us); once it is up, calibration: two clocks to
   settle, then six bits from the MSB at three clocks a bit (20 us at 1 MHz); the pass device stays
   off meanwhile.
4. run: the loop closes with the code held; VOUT rises, and ready follows four clocks after the
   power-good window sees VOUT in band.
5. VOUT out of the window either way (about 3% low or 3% high) for two samples drops ready; it
   rises again once VOUT is back, with no new calibration.
6. en low, or VDDL or the bias lost: the pass device is off at once; with en low the IP returns to
   power-down. The bias falling while en is high restarts the calibration when it returns.
"""


def main():
    doc = "doc"
    rows, corners, cfg = specs()
    status = table_status(rows)
    vals = values()
    verdict, when, commit, changed = run_identity()
    model = {}
    for c in CORNERS:
        model[c] = printed(f"{RUN}/spec/model/{c}/command.log")
    made = plots(doc)
    curves = printed(need(f"{CURVES}/run.log"))

    w = []
    w.append("# cutwater-ldo datasheet\n")
    w.append("Written by `make datasheet` (scripts/datasheet.py) from the last `signoff run "
             f"{CFG}`; edit the generator, not this file.\n")
    w.append("A capless, low-noise linear regulator on IHP SG13G2: 1.2 V at up to 10 mA from VIN "
             "1.6 to 2.2 V, its 100 pF of load capacitance on chip, at most 90 uVrms of output "
             "noise from 10 Hz to 100 kHz, and its error amplifier's offset trimmed at every enable "
             "by a 6-bit successive approximation on a StrongARM comparator. The loop is a "
             "three-stage nested Miller amplifier with feedforward driving an sg13_hv PMOS pass "
             "device.\n")
    w.append("## Pins\n")
    w.append(PINS)
    w.append("## Sequence\n")
    w.append(SEQUENCE)
    w.append("## Characteristics\n")
    w.append(f"Run: `signoff run {CFG}` on commit {commit}, report written {when}, verdict "
             f"SIGNOFF {verdict}." + (" Sources changed since that run: " + ", ".join(changed)
                                     + "." if changed else " The sources are those of the run.")
             + "\n")
    cdesc = ", ".join(f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)"
                      for c in corners)
    w.append(f"Corners: {cdesc}. A row names its corners where the specification names fewer; "
             "\"samples\" is the fixed-seed mismatch run at tt.\n")
    w.append("Views: *extracted core* is a transistor simulation in which the error amplifier ea "
             "comes from its drawn layout (Magic extraction, capacitance only) and every other "
             "block from its schematic (signoff's own table calls these \"on the schematic\", as "
             "only ea has a layout); *model* is the Python model of the loop (model/) with its "
             "parameters from block simulations at the same corner; *RTL* is the calibration "
             "logic in Icarus; *routed* is the logic after the stock OpenROAD flow.\n")
    table = ["| row | what | limit | tt | slow | fast | view | status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        table.extend(row_lines(spec, status[spec["name"]], vals.get(spec["name"], [])))
    w.extend(table)
    w.append("")
    w.append("## Load range and power-down\n")
    w.append("The load may be anything from none (the IP's own currents only, the divider and the "
             "feedforward, about 63 uA through the pass device) to 10 mA, with the 100 pF on chip "
             "and no load capacitor of the user's required. The project's rows cover both ends: "
             "phase_margin_noload and gain_margin_noload (the loop bench with no load element), "
             "vout_peak_enable and vout_ring (enable into no load, 0.1 and 1 mA), vout_peak_line "
             "and vout_peak_release. In power-down (en low) the current from VIN and VDDL together "
             f"is the row shutdown ({span(vals, 'shutdown', 'uA')}, with the logic as the kit's "
             "transistor cells and its clock running), and VOUT falls to 0.1 V after en falls "
             f"within the row discharge ({span(vals, 'discharge', 'us')}); both from the run "
             f"above (commit {commit}).\n")
    pend = pending_rows()
    if pend:
        w.append("Open on signoff/pending at this commit:\n")
        for key, why in pend:
            w.append(f"- {key}: {why}")
        w.append("")
    if model:
        names = sorted({n for c in model.values() for n in c})
        w.append("## The model's figures\n")
        w.append(f"The model bench's printed figures at each corner, from the same run (view: "
                 "model, except those it names as the transistors').\n")
        w.append("| figure | " + " | ".join(model) + " |")
        w.append("|---|" + "---|" * len(model))
        for n in names:
            w.append(f"| {n} | " + " | ".join(fmt(model[c][n]) if n in model[c] else "–"
                                               for c in model) + " |")
            if n in BESIDE:
                row, cond = BESIDE[n]
                got = {w_.split()[0]: v for w_, v, _ in vals.get(row, [])
                       if w_.endswith(cond)}
                w.append(f"| {n}, loop bench (extracted core) | "
                         + " | ".join(fmt(got[c]) if c in got else "–" for c in model) + " |")
        w.append("")
    flow = printed(f"{RUN}/spec/flow/tt/command.log")
    w.append("## The logic's flow\n")
    w.append("The stock OpenROAD flow of cal_ctrl (flow/run.sh), from the same run (view: routed, "
             "with the flow's extracted parasitics; OpenSTA one corner at a time, 5% derate). The "
             "KLayout deck runs without the kit's global density rules, which hold a whole chip "
             "with its fill (doc/design.md).\n")
    w.append("| figure | value |")
    w.append("|---|---|")
    for n, v in flow.items():
        w.append(f"| {n} | {fmt(v)} |")
    w.append("")
    w.append("VOUT's error after trim over 10,000 samples of the model (trim quantisation, the "
             "divider's and the first stage's mismatch) is a longer run than CI's, `make "
             "model-mc`; doc/design.md (\"Trim and mismatch\") has its last figures and run.\n")
    w.append("## Curves\n")
    w.append(f"DC curves from `signoff sim {CFG} curves --corner tt` (made by `make datasheet` on "
             f"commit {commit}; extracted core, static controls with code 32, untrimmed): VOUT "
             f"{fmt(curves['vout_100u_v'])} V at 0.1 mA and {fmt(curves['vout_10m_v'])} V at "
             f"10 mA. The other plots are from the run above.\n")
    for png, what, v in made:
        w.append(f"![{what}]({png})\n")
        w.append(f"{png}: {what} ({v}).\n")
    w.append("![the drawn core, ea](ea_layout.png)\n")
    w.append("ea_layout.png: the drawn error amplifier (`make core-plot`).\n")
    w.append("![the routed logic, cal_ctrl](cal_ctrl_layout.png)\n")
    w.append("cal_ctrl_layout.png: the calibration logic after the stock OpenROAD flow "
             "(`make flow-plot`).\n")
    open(OUT, "w").write("\n".join(w))
    readme_table(table, commit, when)
    print(f"datasheet: wrote {OUT} and {len(made)} plots from the run of {when}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as e:
        raise SystemExit(f"datasheet: {e}")
