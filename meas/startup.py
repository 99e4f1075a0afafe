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

# S2D reference: settled levels must lie this close to the operating point
VBG_WINDOW = 20e-3
CURRENT_WINDOW = 0.05
CURRENT_BAND = 0.02
DEAD_CURRENT = 1e-3


def final_value(time, values):
    stop = time[-1]
    keep = time >= stop - FINAL_SPAN
    return float(np.mean(values[keep]))


def settle_time(time, values, ramp_end, band=BAND):
    """Time after ramp_end at which values last leave a band (5 mV) round their final value.

    A node still outside the band within the last 0.2 us never settles and
    reads the whole run length.
    """
    stop = time[-1]
    final = final_value(time, values)
    outside = np.nonzero((time >= ramp_end) & (np.abs(values - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = time[min(outside[-1] + 1, time.size - 1)]
    if last >= stop - FINAL_SPAN:
        return stop
    return float(last - ramp_end)


def worst_settle(time, nodes, ramp_end):
    return max(settle_time(time, values, ramp_end) for values in nodes)


def reference_start(time, vbg, current, ramp_end, vbg_op, current_op):
    """Start-up time of the S2D constant-gm reference after the supply ramp.

    The reference has a second, dead state with no current, where every node
    sits still. So the run reads its whole length unless vbg ends within
    20 mV and the S2D supply current within 5 % of their operating-point
    values, and an operating point with under 1 mA in the S2D counts as dead
    too. Otherwise it is the later of vbg settling within 5 mV and the
    current within 2 % of their final values.
    """
    stop = time[-1]
    if current_op < DEAD_CURRENT:
        return stop
    if abs(final_value(time, vbg) - vbg_op) > VBG_WINDOW:
        return stop
    if abs(final_value(time, current) - current_op) > CURRENT_WINDOW * current_op:
        return stop
    return max(settle_time(time, vbg, ramp_end),
               settle_time(time, current, ramp_end, CURRENT_BAND * current_op))


def s2d_stack(levels, units=4):
    """Pair and cascode Vds of each S2D unit in the high range, the lower side of each.

    levels maps the S2D node names (tail1, drain_a1, drain_b1, ..., drain_p,
    drain_n) to their settled voltages. In the high range every unit's A
    cascode feeds drain_n and its B cascode drain_p.
    """
    missing = [name for name in ("drain_p", "drain_n") if name not in levels]
    missing += [f"{side}{unit}" for unit in range(1, units + 1)
                for side in ("tail", "drain_a", "drain_b") if f"{side}{unit}" not in levels]
    if missing:
        raise RunError(f"S2D stack lacks {', '.join(missing)}")
    pair = []
    cascode = []
    for unit in range(1, units + 1):
        tail = levels[f"tail{unit}"]
        drain_a = levels[f"drain_a{unit}"]
        drain_b = levels[f"drain_b{unit}"]
        pair.append(min(drain_a - tail, drain_b - tail))
        cascode.append(min(levels["drain_n"] - drain_a, levels["drain_p"] - drain_b))
    return pair, cascode


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "startup.par"))
    ramp_end, stop, fast_ramp_end, fast_stop = need(values, "tramp", "tstop", "tramp_fast", "tstop_fast")
    vbg_op, current_op, vbg_fast_op, current_fast_op = need(
        values, "vbg_op", "is2d_op", "vbg_fast_op", "is2d_fast_op")
    plot = rawfile.read_one(os.path.join(folder, "startup.raw"))
    time = plot.scale
    if time[-1] < stop * (1 - 1e-6):
        raise RunError(f"startup record stops at {time[-1]:g} s, not {stop:g} s")

    lna = [plot["v(xdut.xlna.gate)"], plot["v(xdut.lna_out)"]]
    buffer = [plot["v(xdut.xbuffer.gp)"], plot["v(xdut.xbuffer.gn)"],
              plot["v(ifp)"], plot["v(ifn)"]]
    common = (plot["v(xdut.mixp)"] + plot["v(xdut.mixn)"]) / 2
    reference = final_value(time, plot["v(xdut.xcmfb.vcmref)"])

    s2d_nodes = ["vbg", "cascode", "drain_p", "drain_n"] + [f"tail{unit}" for unit in range(1, 5)]
    s2d = [plot[f"v(xdut.xs2d.{name})"] for name in s2d_nodes]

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
                 "ifp", "ifn", "xdut.vbn", "xdut.vgq", "gp", "gn"):
        label = name.replace("xdut.", "").replace(".", "_")
        figure(f"op_{label}_v", final_value(time, plot[f"v({name})"]))
    figure("s2d_settle_us", 1e6 * worst_settle(time, s2d, ramp_end), 3)

    # S2D stack, high range
    names = s2d_nodes + [f"{side}{unit}" for unit in range(1, 5) for side in ("drain_a", "drain_b")]
    levels = {name: final_value(time, plot[f"v(xdut.xs2d.{name})"]) for name in names}
    for name in ("vbg", "cascode", "drain_p", "drain_n"):
        figure(f"op_s2d_{name}_v", levels[name])
    pair, cascode = s2d_stack(levels)
    for unit in range(1, 5):
        figure(f"s2d_tail{unit}_vds_v", levels[f"tail{unit}"])
        figure(f"s2d_pair{unit}_vds_v", pair[unit - 1])
        figure(f"s2d_cascode{unit}_vds_v", cascode[unit - 1])
    figure("s2d_pair_vds_min_v", min(pair))
    figure("s2d_cascode_vds_min_v", min(cascode))
    figure("idd_ma", -1e3 * final_value(time, plot["i(vsupply)"]), 3)

    # S2D reference start-up, on the 1 us ramp in the high range and on a
    # 20 ns ramp in the low range
    ramp = reference_start(time, plot["v(xdut.xs2d.vbg)"], plot["i(vs2d)"],
                           ramp_end, vbg_op, current_op)
    fast = rawfile.read_one(os.path.join(folder, "startup_fast.raw"))
    if fast.scale[-1] < fast_stop * (1 - 1e-6):
        raise RunError(f"fast startup record stops at {fast.scale[-1]:g} s, not {fast_stop:g} s")
    quick = reference_start(fast.scale, fast["v(xdut.xs2d.vbg)"], fast["i(vs2d)"],
                            fast_ramp_end, vbg_fast_op, current_fast_op)
    figure("s2d_current_op_ma", 1e3 * current_op, 3)
    figure("s2d_current_end_ma", 1e3 * final_value(time, plot["i(vs2d)"]), 3)
    figure("s2d_current_fast_end_ma", 1e3 * final_value(fast.scale, fast["i(vs2d)"]), 3)
    figure("s2d_start_ramp_us", 1e6 * ramp, 3)
    figure("s2d_start_fast_us", 1e6 * quick, 3)
    figure("s2d_start_us", 1e6 * max(ramp, quick), 3)


if __name__ == "__main__":
    main_guard(main)
