# ==============================================================================
# test_startup.py   start-up record cases with known answers
# ==============================================================================

import os
import sys

import numpy as np
import pytest

from meas import rawfile, runfiles, startup

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
from make_cases import write_raw  # noqa: E402

RAMP, STOP = 1e-6, 5e-6
FAST_RAMP, FAST_STOP = 20e-9, 3e-6
S2D_MA = 3.5e-3


def stack_levels(worse_side="b"):
    """Every unit: pair 0.25 V on one side and 0.30 V on the other, cascode 0.20 and 0.35 V."""
    levels = {"drain_p": 0.70, "drain_n": 0.80}
    for unit in range(1, 5):
        levels[f"tail{unit}"] = 0.20
        if worse_side == "b":
            levels[f"drain_a{unit}"] = 0.45
            levels[f"drain_b{unit}"] = 0.50
        else:
            levels[f"drain_a{unit}"] = 0.60
            levels[f"drain_b{unit}"] = 0.45
    return levels


def test_stack_takes_the_lower_side_in_either_order():
    pair, cascode = startup.s2d_stack(stack_levels("b"))
    assert pair == pytest.approx([0.25] * 4)
    assert cascode == pytest.approx([0.20] * 4)
    # A side now holds the smaller cascode (0.80 - 0.60) and the larger pair.
    pair, cascode = startup.s2d_stack(stack_levels("a"))
    assert pair == pytest.approx([0.25] * 4)
    assert cascode == pytest.approx([0.20] * 4)


def test_stack_reads_each_unit():
    levels = stack_levels("b")
    levels["tail3"] = 0.35
    pair, cascode = startup.s2d_stack(levels)
    assert pair == pytest.approx([0.25, 0.25, 0.10, 0.25])
    assert cascode == pytest.approx([0.20] * 4)


def test_stack_with_a_missing_node_fails():
    levels = stack_levels()
    del levels["drain_b2"]
    with pytest.raises(runfiles.RunError, match="drain_b2"):
        startup.s2d_stack(levels)


def reference_trace(time, ramp_end, tau, level):
    """A level that rises with time constant tau once the ramp has ended."""
    return level * (1 - np.exp(-np.clip(time - ramp_end, 0, None) / tau)) * (time > ramp_end)


def startup_record(folder, stop=STOP, vbg_tau=0.2e-6, fast_current_end=S2D_MA, fast_tau=0.1e-6):
    time = np.arange(0, stop + 1e-12, 5e-9)
    ramp = np.clip(time / RAMP, 0, 1)
    settled = lambda level: level * ramp
    vbg = reference_trace(time, RAMP, vbg_tau, 0.5)
    nodes = {
        "v(vdd)": settled(1.2), "v(ifp)": settled(0.54), "v(ifn)": settled(0.54),
        "v(xdut.xlna.gate)": settled(0.53), "v(xdut.lna_out)": settled(0.53),
        "v(xdut.xbuffer.gp)": settled(0.54), "v(xdut.xbuffer.gn)": settled(0.54),
        "v(xdut.mixp)": settled(0.6), "v(xdut.mixn)": settled(0.6), "v(xdut.xcmfb.vcmref)": settled(0.6),
        "v(xdut.vbn)": settled(0.51), "v(xdut.vgq)": settled(0.33), "v(gp)": settled(0.33),
        "v(gn)": settled(0.33), "i(vsupply)": settled(-8e-3), "i(vs2d)": reference_trace(time, RAMP, vbg_tau, S2D_MA),
        "v(xdut.xs2d.vbg)": vbg, "v(xdut.xs2d.cascode)": settled(1.19),
    }
    for name, value in stack_levels().items():
        nodes[f"v(xdut.xs2d.{name})"] = settled(value)
    names = ["time"] + list(nodes)
    write_raw(str(folder / "startup.raw"), names, [time] + list(nodes.values()))

    fast_time = np.arange(0, FAST_STOP + 1e-12, 1e-9)
    fast = {
        "v(vdd)": 1.2 * np.clip(fast_time / FAST_RAMP, 0, 1),
        "v(xdut.xs2d.vbg)": reference_trace(fast_time, FAST_RAMP, fast_tau, 0.5 * fast_current_end / S2D_MA),
        "i(vs2d)": reference_trace(fast_time, FAST_RAMP, fast_tau, fast_current_end),
    }
    write_raw(str(folder / "startup_fast.raw"), ["time"] + list(fast), [fast_time] + list(fast.values()))
    (folder / "startup.par").write_text(
        f"tramp = {RAMP}\ntstop = {STOP}\ntramp_fast = {FAST_RAMP}\ntstop_fast = {FAST_STOP}\n"
        f"vbg_op = 0.5\nis2d_op = {S2D_MA}\nvbg_fast_op = 0.5\nis2d_fast_op = {S2D_MA}\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    startup.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def test_main_prints_the_stack_and_the_bias_settling(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["s2d_pair_vds_min_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["s2d_cascode_vds_min_v"] == pytest.approx(0.20, abs=1e-4)
    assert figures["s2d_pair3_vds_v"] == pytest.approx(0.25, abs=1e-4)
    # 0.5 V settling to within 5 mV with a 0.2 us time constant
    assert figures["s2d_settle_us"] == pytest.approx(0.2 * np.log(0.5 / 5e-3), rel=0.03)
    for name in ("lna_settle_us", "buffer_settle_us", "cm_settle_us"):
        assert figures[name] == pytest.approx(0.0, abs=0.01)


def test_reference_start_is_the_later_of_the_ramps(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path, vbg_tau=0.2e-6, fast_tau=0.3e-6)
    figures = run_main(tmp_path, monkeypatch, capsys)
    # 5 mV of 0.5 V is a tighter band than 2 % of the current: tau ln(100)
    assert figures["s2d_start_ramp_us"] == pytest.approx(0.2 * np.log(100), rel=0.03)
    assert figures["s2d_start_fast_us"] == pytest.approx(0.3 * np.log(100), rel=0.03)
    assert figures["s2d_start_us"] == pytest.approx(0.3 * np.log(100), rel=0.03)


def test_dead_reference_reads_the_whole_run(tmp_path, monkeypatch, capsys):
    # the fast ramp ends with a tenth of the operating-point current
    startup_record(tmp_path, fast_current_end=0.1 * S2D_MA)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["s2d_start_fast_us"] == pytest.approx(FAST_STOP * 1e6)
    assert figures["s2d_start_us"] == pytest.approx(FAST_STOP * 1e6)
    assert figures["s2d_start_ramp_us"] < 1.0


def test_reference_start_rule():
    time = np.arange(0, 3e-6, 1e-9)
    vbg = reference_trace(time, 20e-9, 50e-9, 0.2)
    current = reference_trace(time, 20e-9, 50e-9, 3e-3)
    # here 2 % of the current is the tighter band: tau ln(50)
    settled = startup.reference_start(time, vbg, current, 20e-9, 0.2, 3e-3)
    assert settled == pytest.approx(50e-9 * np.log(50), rel=0.05)
    # vbg 30 mV off its operating point, or an operating point with no current
    assert startup.reference_start(time, vbg, current, 20e-9, 0.23, 3e-3) == pytest.approx(time[-1])
    assert startup.reference_start(time, 0 * vbg, 0 * current, 20e-9, 0.0, 0.0) == pytest.approx(time[-1])
    assert startup.reference_start(time, vbg, current, 20e-9, 0.2, 3.3e-3) == pytest.approx(time[-1])


def test_main_with_a_truncated_record_fails(tmp_path, monkeypatch):
    startup_record(tmp_path, stop=3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(runfiles.RunError, match="stops"):
        startup.main()


def test_main_without_the_fast_record_fails(tmp_path, monkeypatch):
    startup_record(tmp_path)
    os.remove(tmp_path / "startup_fast.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        startup.main()


def test_main_without_a_record_fails(tmp_path, monkeypatch):
    startup_record(tmp_path)
    os.remove(tmp_path / "startup.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        startup.main()


def test_main_without_the_stack_nodes_fails(tmp_path, monkeypatch):
    startup_record(tmp_path)
    plot = rawfile.read_one(str(tmp_path / "startup.raw"))
    keep = [name for name in plot.names if "drain_b4" not in name]
    write_raw(str(tmp_path / "startup.raw"), keep, [plot.scale] + [plot[name] for name in keep[1:]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError, match="drain_b4"):
        startup.main()
