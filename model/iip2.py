# ==============================================================================
# iip2.py   model IIP2 of one mismatch draw
# ==============================================================================

import argparse
import math
import os
import sys

# One BLAS thread for the fits of a draw, which are small: on a shared machine
# the idle threads of a larger pool spin for many times the CPU of the fits.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from meas.runfiles import RunError, run_folder  # noqa: E402
from model import draw, fit, record  # noqa: E402

IIP2_LIMIT_DBM = 25.0
DEFAULT_FRF = 3.7e9

# ---- contributors --------------------------------------------------------------
# Each contributor's figure comes from a record with every other second-order
# term of the model set to zero. The S2D imbalance path is the common-mode
# cross term of the quad, so it keeps quad_k2_cm with the common-mode path cut.
ZERO_IMBALANCE = {"s2d_imb_amp": 0.0, "s2d_imb_phase": 0.0}
ZERO_QUAD = {"quad_k2_p": 0.0, "quad_k2_n": 0.0}
ZERO_COMMON = {"quad_k2_cm": 0.0}
ZERO_PATH = {"cm_to_diff_re": 0.0, "cm_to_diff_im": 0.0}
ZERO_BUFFER = {"buf_k2": 0.0, "buf_k2_q": 0.0}
CONTRIBUTORS = {
    "quad": {**ZERO_IMBALANCE, **ZERO_COMMON, **ZERO_BUFFER},
    "s2d_lo": {**ZERO_QUAD, **ZERO_PATH, **ZERO_BUFFER},
    "cm": {**ZERO_IMBALANCE, **ZERO_QUAD, **ZERO_BUFFER},
    "buffer": {**ZERO_IMBALANCE, **ZERO_QUAD, **ZERO_COMMON},
}


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def need_file(name):
    path = os.environ.get(name, "")
    if not path or not os.path.isfile(path):
        raise RunError(f"{name} names no file ({path!r})")
    return os.path.abspath(path)


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--contributors", action="store_true",
                        help="also run the record once for each IM2 contributor alone")
    options = parser.parse_args()

    folder = run_folder()
    header = need_file("SIGNOFF_HEADER")
    netlist = need_file("SIGNOFF_NETLIST")
    frf = float(os.environ.get("SIGNOFF_FRF") or DEFAULT_FRF)

    # ---- terms
    stages = [("start", cpu_seconds())]
    draw_terms, nominal, details = draw.measure_all(header, netlist, folder, frf)
    stages.append(("kit run and model LO", cpu_seconds()))
    parameters = dict(nominal)
    parameters.update(draw_terms)
    draw.write_terms(os.path.join(folder, "draw_terms.txt"), draw_terms)
    draw.write_terms(os.path.join(folder, "model_terms.txt"), parameters)

    # ---- record
    result = record.twotone(parameters, os.path.join(folder, "record"), frf)
    stages.append(("record", cpu_seconds()))
    for key in ("iip2_dbm", "iip3_dbm", "im2_slope", "im3_slope"):
        if key not in result or not math.isfinite(result[key]):
            raise RunError(f"the model record gave no {key}")

    contributions = {}
    if options.contributors:
        for name, zeros in CONTRIBUTORS.items():
            alone = dict(parameters)
            alone.update(zeros)
            found = record.twotone(alone, os.path.join(folder, f"record_{name}"), frf)
            contributions[name] = found
        stages.append(("contributors", cpu_seconds()))

    # ---- figures
    # The IIP2 is a figure only where its IM2 slope passes, so a draw whose
    # record fails the check has no iip2_dbm and counts as a miss.
    for name in sorted(parameters):
        show(name, parameters[name])
    for name in ("gate_gain", "pin_p", "pin_n", "lo_peak_p", "lo_peak_n", "quad_k2_held_p",
                 "quad_k2_held_n", "buf_k2_dc"):
        show(name, details[name])
    for key in ("iip3_dbm", "im2_slope", "im3_slope"):
        show(key, result[key])
    if result["im2_ok"]:
        show("iip2_dbm", result["iip2_dbm"])
    else:
        print(f"no IIP2 for this draw: IM2 grows {result['im2_slope']:.2f} dB/dB, not 2 "
              f"(levels read {result['iip2_levels'][0]:+.1f} and {result['iip2_levels'][1]:+.1f} dBm)",
              file=sys.stderr)
    for name, found in contributions.items():
        if found["im2_ok"]:
            show(f"iip2_{name}_dbm", found["iip2_dbm"])
        else:
            print(f"{name} alone: IM2 grows {found['im2_slope']:.2f} dB/dB, so it has no IIP2 "
                  f"(levels read {found['iip2_levels'][0]:+.1f} and "
                  f"{found['iip2_levels'][1]:+.1f} dBm)", file=sys.stderr)
    show("iip2_ok", 1 if result["im2_ok"] and result["iip2_dbm"] >= IIP2_LIMIT_DBM else 0)
    show("cpu_s", cpu_seconds())
    spent = ", ".join(f"{name} {end - start:.2f} s"
                      for (_, start), (name, end) in zip(stages, stages[1:]))
    print(f"CPU by stage: {spent}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RunError, draw.DrawError, fit.FitError, record.RecordError, OSError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
