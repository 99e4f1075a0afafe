# ==============================================================================
# test_datasheet.py   datasheet tables and plots on synthetic run folders
# ==============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import datasheet_tables as tables  # noqa: E402
import plot_compression  # noqa: E402
import plot_gain_freq  # noqa: E402
import plot_iip2_hist  # noqa: E402
import plot_s11  # noqa: E402
from make_cases import write_raw  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
EDGES = [2.0e9, 3.7e9]
EXTRACTED = "* The cells of bench x\n* mixer, extracted by the project\n.subckt mixer a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* mixer\n.subckt mixer a b\n.ends\n"
FAILED_SLOPE = "IM2 grows 3.54 dB/dB, not 2, so it is a floor or a higher order"
APPLIED = {"tt": ("tt", "typ", 27, 1.2), "slow_hot": ("ss", "wcs", 85, 1.08),
           "slow_cold": ("ss", "wcs", -40, 1.08), "fast_cold": ("ff", "bcs", -40, 1.32)}


# ---- synthetic run folders -----------------------------------------------------

def write_run(spec, bench, name, figures, log="run.log", cells=EXTRACTED, extra=""):
    folder = os.path.join(spec, bench, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, log), "a") as handle:
        handle.write("Note: ngspice chatter = that is no figure\n")
        for figure, value in figures.items():
            handle.write(f"{figure} = {value}\n")
        handle.write(extra)
    if cells is not None:
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)
    return folder


def write_values(spec, lines=()):
    os.makedirs(spec, exist_ok=True)
    with open(os.path.join(spec, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for line in lines:
            handle.write(line + "\n")


def edge_name(corner, frf):
    return f"{corner}_frf_{frf:.1f}"


def known(corner, frf=None, offset=0.0):
    """A value unique to each corner and band edge."""
    value = 20.0 + 1.1 * CORNERS.index(corner) + offset
    return round(value + (frf / 1e9 if frf else 0.0), 4)


def write_folders(root, draws=(22.0, 21.4)):
    spec = {role: os.path.join(root, role, "spec") for role in tables.ROLES}
    for folder in spec.values():
        write_values(folder)

    for corner in CORNERS:
        write_run(spec["s11"], "s11", corner, {"s11_db": -12.5, "s11_hi_db": -12.5, "s11_lo_db": -13.0,
                                               "rezin_3g7_ohm": 48.0})
        folder = write_run(spec["startup"], "startup", corner,
                           {"lna_settle_us": 0.0, "buffer_settle_us": 0.25, "cm_settle_us": 0.0,
                            "op_lna_out_v": known(corner) / 40, "op_ifp_v": 0.6, "idd_ma": 9.0})
        mos, passive, temp, vdd = APPLIED[corner]
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(f"* run at {corner}\n.lib /kit/cornerMOSlv.lib mos_{mos}\n"
                         f".lib /kit/cornerRES.lib res_{passive}\n.lib /kit/cornerCAP.lib cap_{passive}\n"
                         f".temp {temp}\n.param vdd={vdd}\n")
        states = {}
        for state in ("off", "phase_p", "phase_n"):
            states.update({f"pm_{state}_deg": 70.0, f"unity_{state}_mhz": 30.0,
                           f"loop_20m_{state}_db": 5.0, f"cm_suppression_{state}_db": 6.0})
        states["pm_phase_n_deg"] = known(corner, offset=50.0)
        write_run(spec["cmfb"], "cmfb_loop", corner, states)
        balun = {}
        for band in ("f2000", "f3700"):
            balun.update({f"bal_amp_{band}_db": 1.5, f"bal_phase_{band}_deg": -2.0,
                          f"lo_peak_lop_{band}_v": 0.33, f"lo_peak_lon_{band}_v": 0.27,
                          f"quad_current_{band}_ma": 1.1})
        write_run(spec["balun"], "balun", corner, balun)

        for frf in EDGES:
            name = edge_name(corner, frf)
            write_run(spec["conv"], "conv", name, {"frf": frf}, extra="")
            write_run(spec["conv"], "conv", name,
                      {"cg_hi_db": known(corner, frf), "cg_lo_db": known(corner, frf, -12.0),
                       "gain_step_db": 12.0, "power_mw": 10.5}, log="post.log")
            write_run(spec["signoff"], "lo_leak", name, {"iso_db": 90.0 + CORNERS.index(corner)},
                      log="post.log")
            write_run(spec["model"], "model", name,
                      {"cg_err_hi_db": 0.3, "cg_err_lo_db": 0.4, "iip3_lo_dbm": -8.0},
                      log="command.log", cells=None)
            write_run(spec["iip2_nominal"], "iip2", name, {"iip2_dbm": 40.0, "iip2_ok": 1},
                      log="command.log", cells=None)
            for sample in range(10001, 10005):
                flag = 0 if (corner, sample) == ("slow_hot", 10001) else 1
                write_run(spec["iip2_draws"], "iip2", f"{name}_sample_{sample}",
                          {"iip2_dbm": 24.0 if flag == 0 else 35.0, "iip2_ok": flag},
                          log="command.log", cells=None)
            folder = os.path.join(spec["noise"], "noise", name)
            figures = {"nf_dsb_db": known(corner, frf, -10.0)}
            if corner == "tt":
                figures.update({"nf_share_lna_pct": 30.0, "nf_share_buffer_pct": 70.0})
            write_run(spec["noise"], "noise", name, figures, log="post.log")
            twotone = {"if_cm_a_mv": 11.7, "if_cm_b_mv": 15.0, "mix_cm_b_mv": 0.5,
                       "cg_a_db": 29.0, "cg_b_db": 28.9}
            if (corner, frf) == ("tt", 3.7e9):
                twotone.update({"iip2_a_dbm": 74.19, "iip2_b_dbm": 58.67})
                extra = f"measurement failed: {FAILED_SLOPE}\n"
            else:
                twotone.update({"iip2_dbm": known(corner, frf, 20.0)})
                extra = ""
            folder = write_run(spec["twotone"], "twotone", name, twotone, log="post.log", extra=extra)
            with open(os.path.join(folder, "twotone.par"), "w") as handle:
                handle.write("ptone_a_dbm = -45\nptone_b_dbm = -35\n")

    # mismatch draws of the sign-off, least first in one band edge and last in the other
    for frf, values in zip(EDGES, (list(draws), list(reversed(draws)))):
        for sample in range(10001, 10021):
            value = values[0] if sample == 10001 else values[1] if sample == 10020 else 23.0
            name = f"{edge_name('slow_hot', frf)}_sample_{sample}"
            write_run(spec["signoff"], "conv", name, {"cg_hi_db": value}, log="post.log")
            write_run(spec["signoff"], "lo_leak", name, {"iso_db": 92.0}, log="post.log")
    return spec


def arguments(spec, output, *extra):
    argv = []
    for role, (_, option, _) in tables.ROLES.items():
        argv += [option, spec[role]]
    return argv + ["--output", str(output), "--commit", "0123abc"] + list(extra)


def table(text, name):
    """Cells of one generated simple table, by header name."""
    start = text.index(f".. {name} begin")
    stop = text.index(f".. {name} end")
    lines = [line for line in text[start:stop].splitlines()[1:] if line.strip()]
    rule = lines[0]
    spans, column = [], 0
    for width in (len(part) for part in rule.split("  ") if part):
        column = rule.index("=" * width, column)
        spans.append((column, column + width))
        column += width
    def cells(line):
        return [line[begin:(end if index < len(spans) - 1 else None)].strip()
                for index, (begin, end) in enumerate(spans)]
    header = cells(lines[1])
    return [dict(zip(header, cells(line))) for line in lines[3:-1]]


def row(rows, first, value):
    chosen = [item for item in rows if list(item.values())[0] == first]
    assert chosen, f"no row {first}"
    return chosen[value] if isinstance(value, int) else chosen[0][value]


@pytest.fixture()
def sheet(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    output = tmp_path / "tables.rst"
    assert tables.main(arguments(spec, output)) == 0
    return spec, output.read_text()


# ---- cells --------------------------------------------------------------------

def test_first_line_names_generator_folders_and_commit(sheet):
    spec, text = sheet
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by scripts/datasheet_tables.py")
    assert "0123abc" in first
    assert spec["twotone"] in first or os.path.relpath(spec["twotone"], tables.ROOT) in first


def test_each_value_lands_in_its_corner_and_band_edge(sheet):
    _, text = sheet
    for frf in EDGES:
        rows = table(text, f"electrical-{frf / 1e9:.1f}")
        for corner in CORNERS:
            assert row(rows, "Conversion gain, high range", corner) == f"{known(corner, frf):.2f}"
            assert row(rows, "Conversion gain, low range", corner) == f"{known(corner, frf, -12.0):.2f}"
            assert row(rows, "DSB noise figure, estimate", corner) == f"{known(corner, frf, -10.0):.2f}"
        assert row(rows, "LO-to-RF isolation", "slow_cold") == "92.0"
    cmfb = table(text, "cmfb")
    assert row(cmfb, "fast_cold", "Phase margin (deg)") == f"70.0 / 70.0 / {known('fast_cold', offset=50.0):.1f}"


def test_views_and_runs_are_marked(sheet):
    _, text = sheet
    rows = table(text, "electrical-2.0")
    assert row(rows, "Conversion gain, high range", "View") == "extracted"
    assert row(rows, "Conversion gain, high range", "Run") == "conv"
    assert row(rows, "IIP3, low range", "View") == "model"
    assert row(rows, "IIP2 nominal, model", "View") == "model"
    assert row(rows, "IIP2 nominal, transistors", "View") == "extracted"
    assert row(rows, "Conversion gain, high range", "Limit") == "at least 24 at tt, at least 21"
    for name in ("balun", "electrical-3.7", "band", "mismatch", "cmfb", "operating-point", "noise",
                 "common-mode"):
        assert all(item["View"] in ("extracted", "model") and item["Run"] for item in table(text, name))


def test_schematic_core_is_marked_schematic(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    for corner in CORNERS:
        with open(os.path.join(spec["s11"], "s11", corner, "cells.spice"), "w") as handle:
            handle.write(SCHEMATIC)
    output = tmp_path / "tables.rst"
    tables.main(arguments(spec, output))
    assert row(table(output.read_text(), "band"), "S11, high range, worst", "View") == "schematic"


def test_failed_slope_check_is_stated_with_both_levels(sheet):
    _, text = sheet
    rows = table(text, "electrical-3.7")
    assert row(rows, "IIP2 nominal, transistors", "tt") == "fails IM2 slope 3.54 (+74.19 / +58.67)"
    assert row(rows, "IIP2 nominal, transistors", "slow_hot") == f"{known('slow_hot', 3.7e9, 20.0):+.2f}"


def test_yield_counts_the_failing_draw(sheet):
    _, text = sheet
    rows = table(text, "electrical-2.0")
    assert row(rows, "IIP2 yield, +25 dBm or better", "slow_hot") == "0.75 of 4"
    assert row(rows, "IIP2 yield, +25 dBm or better", "tt") == "1.00 of 4"


def test_noise_shares_and_common_mode(sheet):
    _, text = sheet
    shares = table(text, "noise")
    assert row(shares, "IF buffer", "share at 3.7 GHz (%)") == "70.0"
    assert row(shares, "sum", "share at 2.0 GHz (%)") == "100.0"
    common = table(text, "common-mode")
    assert row(common, "slow_cold", "IF common mode a (mV)") == "11.70"
    assert row(common, "slow_cold", "Tone b (dBm)") == "-35"


def test_corners_come_from_the_decks(sheet):
    _, text = sheet
    corners = table(text, "corners")
    assert row(corners, "slow_hot", "MOS") == "ss"
    assert row(corners, "slow_hot", "rsil") == "wcs"
    assert row(corners, "fast_cold", "VDD (V)") == "1.32"
    assert row(corners, "slow_cold", "Temperature (C)") == "-40"


def test_next_stage_iip2_of_a_known_common_mode():
    # -30 dBm tones, a 170 mV IF tone and 15 mV of common mode: about +31 dBm after 40 dB
    half_emf = np.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    gain = 20 * np.log10(0.170 / half_emf)
    assert tables.next_stage_iip2(-30, gain, 15.0) == pytest.approx(31.09, abs=0.01)
    assert tables.next_stage_iip2(-30, gain, 7.5) == pytest.approx(37.11, abs=0.01)
    with pytest.raises(tables.DatasheetError, match="not positive"):
        tables.next_stage_iip2(-30, gain, 0.0)


@pytest.mark.parametrize("draws", [(22.0, 21.4), (21.4, 22.0)])
def test_mismatch_table_takes_the_least_draw_in_either_order(tmp_path, draws):
    spec = write_folders(str(tmp_path / "runs"), draws=draws)
    output = tmp_path / "tables.rst"
    assert tables.main(arguments(spec, output)) == 0
    rows = [item for item in table(output.read_text(), "mismatch")
            if item["Figure"] == "Conversion gain, high range"]
    assert [item["Least"] for item in rows] == ["21.40", "21.40"]
    assert [item["Draws"] for item in rows] == ["20", "20"]


# ---- failures -----------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    spec["noise"] = str(tmp_path / "nowhere")
    with pytest.raises(tables.DatasheetError, match="noise: no run folder"):
        tables.main(arguments(spec, tmp_path / "tables.rst"))


def test_pending_folder_reads_not_measured_and_still_fails(tmp_path, capsys):
    spec = write_folders(str(tmp_path / "runs"))
    spec["model"] = str(tmp_path / "nowhere")
    output = tmp_path / "tables.rst"
    assert tables.main(arguments(spec, output, "--pending", "model")) == 1
    rows = table(output.read_text(), "electrical-3.7")
    assert row(rows, "Model gain error, high range", "tt") == "not measured"
    assert row(rows, "Conversion gain, high range", "tt") == f"{known('tt', 3.7e9):.2f}"
    assert "model: no run folder" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    with open(os.path.join(spec["conv"], "values.csv"), "w") as handle:
        handle.write("row,where,unit,netlist\n")
    with pytest.raises(tables.DatasheetError, match="no value column"):
        tables.main(arguments(spec, tmp_path / "tables.rst"))


def test_missing_value_fails(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    log = os.path.join(spec["conv"], "conv", edge_name("slow_cold", 2.0e9), "post.log")
    with open(log) as handle:
        text = handle.read()
    with open(log, "w") as handle:
        handle.write(text.replace("cg_lo_db", "cg_lo_missing"))
    with pytest.raises(tables.DatasheetError, match="prints no cg_lo_db"):
        tables.main(arguments(spec, tmp_path / "tables.rst"))


def test_missing_value_of_a_pending_role_still_reads_not_measured(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    for frf in EDGES:
        log = os.path.join(spec["noise"], "noise", edge_name("tt", frf), "post.log")
        with open(log, "w") as handle:
            handle.write("nf_dsb_db = 13.9\n")
    output = tmp_path / "tables.rst"
    assert tables.main(arguments(spec, output, "--pending", "noise")) == 1
    assert row(table(output.read_text(), "noise"), "every block", "share (%)") == "not measured"


def test_post_failure_without_slope_reason_fails(tmp_path):
    spec = write_folders(str(tmp_path / "runs"))
    log = os.path.join(spec["twotone"], "twotone", edge_name("tt", 3.7e9), "post.log")
    with open(log) as handle:
        text = handle.read()
    with open(log, "w") as handle:
        handle.write(text.replace(FAILED_SLOPE, "twotone_a.raw is truncated"))
    with pytest.raises(tables.DatasheetError, match="truncated"):
        tables.main(arguments(spec, tmp_path / "tables.rst"))


def test_conflicting_figure_fails(tmp_path):
    folder = write_run(str(tmp_path), "conv", "tt", {"cg_hi_db": 28.0})
    write_run(str(tmp_path), "conv", "tt", {"cg_hi_db": 27.0}, log="post.log")
    with pytest.raises(tables.DatasheetError, match="printed as 28 and as 27"):
        tables.read_figures(folder)


def test_run_names():
    assert tables.parse_run_name("slow_hot_frf_2000000000.0_sample_10001", CORNERS) == \
        ("slow_hot", {"frf": 2.0e9}, 10001)
    assert tables.parse_run_name("tt_frf_3.7e9", CORNERS) == ("tt", {"frf": 3.7e9}, None)
    assert tables.parse_run_name("fast_cold", CORNERS) == ("fast_cold", {}, None)
    with pytest.raises(tables.DatasheetError, match="names no corner"):
        tables.parse_run_name("nokit_frf_2.0e9", CORNERS)
    with pytest.raises(tables.DatasheetError, match="unparsed"):
        tables.parse_run_name("tt_frf_two", CORNERS)


# ---- plots --------------------------------------------------------------------

def draws_of(share_ok, low):
    """Ten draws, share_ok of them passing, the lowest printed value low."""
    passing = int(round(10 * share_ok))
    return [(1, 30.0 + index) for index in range(passing)] + \
           [(0, low + index) for index in range(10 - passing)] + [(1, low)]


@pytest.mark.parametrize("order", [0, 1])
def test_iip2_plot_picks_the_lowest_yield_in_either_order(order):
    first, second = ("slow_hot", 3.7e9), ("fast_cold", 2.0e9)
    groups = {first: draws_of(0.9, 20.0), second: draws_of(0.7, 22.0)}
    if order:
        groups = dict(reversed(list(groups.items())))
    assert plot_iip2_hist.worst_point(groups) == second


@pytest.mark.parametrize("order", [0, 1])
def test_iip2_plot_breaks_a_yield_tie_on_the_fifth_percentile(order):
    first, second = ("tt", 2.0e9), ("slow_cold", 3.7e9)
    groups = {first: draws_of(0.8, 23.0), second: draws_of(0.8, 18.0)}
    if order:
        groups = dict(reversed(list(groups.items())))
    assert plot_iip2_hist.worst_point(groups) == second


def test_iip2_draw_without_flag_fails(tmp_path):
    write_run(str(tmp_path), "iip2", "tt_frf_2.0e9_sample_10001", {"iip2_dbm": 30.0},
              log="command.log", cells=None)
    with pytest.raises(tables.DatasheetError, match="prints no iip2_ok"):
        plot_iip2_hist.draw_groups(str(tmp_path), CORNERS)


def test_compression_point_of_a_known_curve():
    pin = np.arange(-60.0, 0.0, 0.05)
    # gain falls as 10 log(1 + x), x = 10^((pin - p0)/10), so 1 dB lies 5.87 dB under p0
    pout = pin + 28.0 - 10 * np.log10(1 + 10 ** ((pin + 20.0) / 10))
    pin_1db, pout_1db, small = plot_compression.compression_point(pin, pout)
    assert small == pytest.approx(28.0, abs=0.01)
    assert pin_1db == pytest.approx(-20.0 + 10 * np.log10(10 ** 0.1 - 1), abs=0.03)
    assert pout_1db == pytest.approx(pin_1db + 27.0, abs=0.01)


def test_curve_without_compression_fails():
    pin = np.arange(-60.0, -30.0, 1.0)
    with pytest.raises(tables.DatasheetError, match="falls only"):
        plot_compression.compression_point(pin, pin + 20.0)


def test_curve_sorts_input():
    pin, pout = plot_compression.curve({"input_dbm": [-30, -50, -40, -60, -20, -10],
                                        "output_dbm": [-11, -30, -20, -40, -2, 5]})
    assert list(pin) == [-60, -50, -40, -30, -20, -10]
    assert list(pout) == [-40, -30, -20, -11, -2, 5]
    with pytest.raises(tables.DatasheetError, match="no output_dbm"):
        plot_compression.curve({"input_dbm": [1, 2, 3, 4, 5]})


def test_disagreeing_model_point_fails():
    pin = np.arange(-60.0, 0.0, 0.5)
    pout = pin + 28.0 - 10 * np.log10(1 + 10 ** ((pin + 20.0) / 10))
    result = {"p1db_dbm": -25.87}
    assert plot_compression.checked_point(result, pin, pout)[0] == pytest.approx(-25.87, abs=0.05)
    with pytest.raises(tables.DatasheetError, match="in the model's record"):
        plot_compression.checked_point({"p1db_dbm": -24.0}, pin, pout)


def test_compression_plot_with_a_stand_in_model(tmp_path, monkeypatch):
    calls = []

    def compression(parameters, folder, frf, gain_range):
        calls.append((parameters["gain_hi"], frf, gain_range))
        gain = parameters["gain_hi"] if gain_range == "high" else parameters["gain_hi"] - 12
        pin = np.arange(-60.0, 0.0, 1.0)
        return {"input_dbm": pin, "output_dbm": pin + gain - 10 * np.log10(1 + 10 ** ((pin + 25) / 10)),
                "gain_db": gain, "p1db_dbm": None}

    stand_in = type(sys)("model.record")
    stand_in.compression = compression
    package = type(sys)("model")
    package.record = stand_in
    monkeypatch.setitem(sys.modules, "model", package)
    monkeypatch.setitem(sys.modules, "model.record", stand_in)
    spec = tmp_path / "model" / "spec"
    write_values(str(spec))
    for corner in CORNERS:
        for frf in EDGES:
            folder = write_run(str(spec), "model", edge_name(corner, frf), {"cg_err_hi_db": 0.2},
                               log="command.log", cells=None)
            with open(os.path.join(folder, "terms.txt"), "w") as handle:
                handle.write(f"gain_hi = {28.5 if (corner, frf) == ('tt', 3.7e9) else 20.0}\nrin = 50\n")
    output = tmp_path / "compression.png"
    plot_compression.main(["--model", str(spec), "--work", str(tmp_path / "work"),
                           "--output", str(output)])
    assert output.stat().st_size > 1000
    assert calls == [(28.5, 3.7e9, "high"), (28.5, 3.7e9, "low")]


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain_hi = 28.5\ngain_lo twelve\n")
    with pytest.raises(tables.DatasheetError, match="unparsed parameter line"):
        plot_compression.read_parameters(str(path))


def test_gain_curves_follow_frequency(tmp_path):
    spec = str(tmp_path)
    for corner in CORNERS:
        for frf in (3.7e9, 2.0e9, 2.8e9):
            write_run(spec, "conv", edge_name(corner, frf),
                      {"cg_hi_db": known(corner, frf), "cg_lo_db": known(corner, frf, -12.0)},
                      log="post.log")
    curves, views = plot_gain_freq.gain_curves(spec, CORNERS)
    assert curves[("slow_hot", "cg_hi_db")] == [(frf, known("slow_hot", frf)) for frf in (2.0e9, 2.8e9, 3.7e9)]
    assert views == ["extracted"]


def test_gain_curve_with_one_point_fails(tmp_path):
    spec = str(tmp_path)
    for corner in CORNERS:
        write_run(spec, "conv", edge_name(corner, 2.0e9), {"cg_hi_db": 20.0, "cg_lo_db": 8.0},
                  log="post.log")
    with pytest.raises(tables.DatasheetError, match="two or more"):
        plot_gain_freq.gain_curves(spec, CORNERS)


def test_s11_curves_read_both_ranges(tmp_path):
    spec = str(tmp_path)
    freq = np.linspace(2.0e9, 3.7e9, 35)
    for corner in CORNERS:
        folder = write_run(spec, "s11", corner, {"s11_db": -12.0})
        write_raw(os.path.join(folder, "s11_high.raw"), ["frequency", "s11_curve"],
                  [freq + 0j, -15.0 + 2.0 * (freq - 2.0e9) / 1.7e9 + 0j], plotname="AC Analysis")
        if corner != "fast_cold":
            write_raw(os.path.join(folder, "s11_low.raw"), ["frequency", "s11_curve"],
                      [freq + 0j, np.full(freq.size, -14.0) + 0j], plotname="AC Analysis")
    with pytest.raises(tables.DatasheetError, match="s11_low.raw"):
        plot_s11.s11_curves(spec, CORNERS)
    write_raw(os.path.join(spec, "s11", "fast_cold", "s11_low.raw"), ["frequency", "s11_curve"],
              [freq + 0j, np.full(freq.size, -14.0) + 0j], plotname="AC Analysis")
    curves, _ = plot_s11.s11_curves(spec, CORNERS)
    freq_read, level = curves[("tt", "s11_high.raw")]
    assert level[-1] == pytest.approx(-13.0)
    assert freq_read[0] == pytest.approx(2.0e9)
