# ==============================================================================
# startup.py   settle times and operating point after power-up
# ==============================================================================

import os

import numpy as np

from meas import rawfile
from meas.runfiles import RunError, figure, main_guard, need, parameters, run_folder

BAND = 5e-3
CM_OFFSET = 50e-3
FINAL_SPAN = 0.2e-6


def final_value(time, values):
    stop = time[-1]
    keep = time >= stop - FINAL_SPAN
    return float(np.mean(values[keep]))


def settle_time(time, values, ramp_end):
    """Time after ramp_end at which values last leave a 5 mV band round their final value.

    A node still outside the band within the last 0.2 us never settles and
    reads the whole run length.
    """
    stop = time[-1]
    final = final_value(time, values)
    outside = np.nonzero((time >= ramp_end) & (np.abs(values - final) > BAND))[0]
    if outside.size == 0:
        return 0.0
    last = time[min(outside[-1] + 1, time.size - 1)]
    if last >= stop - FINAL_SPAN:
        return stop
    return float(last - ramp_end)


def worst_settle(time, nodes, ramp_end):
    return max(settle_time(time, values, ramp_end) for values in nodes)


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "startup.par"))
    ramp_end, stop = need(values, "tramp", "tstop")
    plot = rawfile.read_one(os.path.join(folder, "startup.raw"))
    time = plot.scale
    if time[-1] < stop * (1 - 1e-6):
        raise RunError(f"startup record stops at {time[-1]:g} s, not {stop:g} s")

    lna = [plot["v(xdut.xlna.gate)"], plot["v(xdut.lna_out)"]]
    buffer = [plot["v(xdut.xbuffer.gp)"], plot["v(xdut.xbuffer.gn)"],
              plot["v(ifp)"], plot["v(ifn)"]]
    common = (plot["v(xdut.mixp)"] + plot["v(xdut.mixn)"]) / 2
    reference = final_value(time, plot["v(xdut.xcmfb.vcmref)"])

    figure("lna_settle_us", 1e6 * worst_settle(time, lna, ramp_end), 3)
    figure("buffer_settle_us", 1e6 * worst_settle(time, buffer, ramp_end), 3)
    cm_final = final_value(time, common)
    if abs(cm_final - reference) > CM_OFFSET:
        figure("cm_settle_us", 1e6 * stop, 3)
    else:
        figure("cm_settle_us", 1e6 * settle_time(time, common, ramp_end), 3)

    # operating point at the end of the run
    figure("cm_final_v", cm_final)
    figure("vcmref_v", reference)
    for name in ("xdut.xlna.gate", "xdut.lna_out", "xdut.xbuffer.gp", "xdut.xbuffer.gn",
                 "ifp", "ifn", "xdut.vbn", "xdut.vgq", "xdut.gp", "xdut.gn"):
        label = name.replace("xdut.", "").replace(".", "_")
        figure(f"op_{label}_v", final_value(time, plot[f"v({name})"]))
    for unit in range(1, 5):
        figure(f"s2d_tail{unit}_vds_v", final_value(time, plot[f"v(xdut.xs2d.tail{unit})"]))
    figure("idd_ma", -1e3 * final_value(time, plot["i(vsupply)"]), 3)


if __name__ == "__main__":
    main_guard(main)
