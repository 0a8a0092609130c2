#!/usr/bin/env python3
"""Plots the regulator bench's whole run from its wrdata file (make typ).

    python3 scripts/plot_typ.py RUN_FOLDER/regulator_wave.txt OUT.png

The file holds, in pairs of (time, value) columns: vout, g, v1, vd, load (mA), en, ready, the
code, vin. A missing file, or one with another number of columns, is an error.
"""
import sys

import numpy as np

NAMES = ["vout", "g", "v1", "vd", "iload_ma", "en", "ready", "code", "vin"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit("plot_typ: %s has %s columns, not %d"
                         % (path, data.shape[1] if data.ndim == 2 else "no",
                            2 * len(NAMES)))
    t = data[:, 0] * 1e6
    return t, {n: data[:, 2 * i + 1] for i, n in enumerate(NAMES)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = load(sys.argv[1])
    fig, ax = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    ax[0].plot(t, v["vin"], label="VIN", color="0.6")
    ax[0].plot(t, v["vout"], label="VOUT")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="lower right", fontsize=8)
    ax[1].plot(t, v["g"], label="g (pass gate)")
    ax[1].plot(t, v["v1"], label="v1")
    ax[1].plot(t, v["vd"], label="vd", lw=0.8)
    ax[1].set_ylabel("V")
    ax[1].legend(loc="upper right", fontsize=8)
    ax[2].plot(t, v["iload_ma"], label="load")
    ax[2].set_ylabel("mA")
    ax[2].legend(loc="upper left", fontsize=8)
    ax[3].plot(t, v["en"], label="en")
    ax[3].plot(t, v["ready"], label="ready")
    a3 = ax[3].twinx()
    a3.step(t, v["code"], color="k", lw=0.8, label="code")
    a3.set_ylabel("code")
    ax[3].set_ylabel("V")
    ax[3].set_xlabel("time (us)")
    ax[3].legend(loc="upper left", fontsize=8)
    fig.suptitle("cutwater-ldo, regulator bench, tt (ea extracted, other blocks schematic)")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=80)


if __name__ == "__main__":
    main()
