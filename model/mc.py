import argparse
import json
import sys

import numpy as np

from model import trim

SAMPLES = 10000
SEED = 1
LSB_TT = 1.2e-3
LOAD = "100u"


def read(path):
    try:
        with open(path) as f:
            d = json.load(f)
        p = d[LOAD]
        return d["corner"], {k: float(p[k]) for k in ("gm1", "gmn", "iu")}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SystemExit(f"model.mc: {path}: {e}")


def lsb_at(p, tt):
    """1.2 mV a code at tt, as the regulator bench has it; elsewhere scaled by the dac's unit
    current over gm1, the ratio that sets it (4 iu / gm1 at vout)."""
    return LSB_TT * (p["iu"] / p["gm1"]) / (tt["iu"] / tt["gm1"])


def main(argv=None):
    ap = argparse.ArgumentParser(description="VOUT's error after trim, over fixed-seed samples")
    ap.add_argument("params", nargs="+", help="model.json of the model bench, one a corner")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    args = ap.parse_args(argv)
    corners = dict(read(p) for p in args.params)
    if "tt" not in corners:
        raise SystemExit("model.mc: the tt corner is needed for the dac's step")
    for name, p in corners.items():
        lsb = lsb_at(p, corners["tt"])
        rng = np.random.default_rng(SEED)
        err, tr, div, vos = trim.vout_error(rng, args.samples, p["gm1"], p["gmn"], lsb)
        print(f"{name} (model, {args.samples} samples, seed {SEED}):")
        for k, v in (("lsb_vout_mv", lsb * 1e3),
                     ("offset_3sigma_mv", trim.three_sigma(vos) * 1e3),
                     ("trim_worst_mv", trim.worst(tr) * 1e3),
                     ("trim_3sigma_mv", trim.three_sigma(tr) * 1e3),
                     ("divider_worst_mv", trim.worst(div) * 1e3),
                     ("divider_3sigma_mv", trim.three_sigma(div) * 1e3),
                     ("vout_err_mean_mv", float(np.mean(err)) * 1e3),
                     ("vout_err_worst_mv", trim.worst(err) * 1e3),
                     ("vout_err_3sigma_mv", trim.three_sigma(err) * 1e3)):
            print(f"  {k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
