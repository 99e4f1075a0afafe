# ==============================================================================
# datasheet_tables.py   datasheet tables from signoff run folders
# ==============================================================================

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/docmixfe.toml"
BAND_EDGES = (2.0e9, 3.7e9)
MODEL_BENCHES = ("model", "iip2")
LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE_LINE = re.compile(r"^measurement failed: (.*)$")
SETTING = re.compile(r"_([a-z][a-z0-9_]*?)_([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(?=_|$)")
MARKERS = ("begin", "end")
SOURCE_OHM = 50.0
# common-mode rejection of a following stage, for the budget column
NEXT_STAGE_CMRR_DB = 40.0

# ---- roles -------------------------------------------------------------------
#         role            bench        option            what it holds
ROLES = {"signoff":      ("lo_leak",   "--signoff",      "LO leakage and mismatch draws"),
         "conv":         ("conv",      "--conv",         "conversion gain sweep"),
         "s11":          ("s11",       "--s11",          "input match sweep"),
         "noise":        ("noise",     "--noise",        "noise estimate"),
         "startup":      ("startup",   "--startup",      "power-up and operating point"),
         "cmfb":         ("cmfb_loop", "--cmfb",         "common-mode loop"),
         "balun":        ("balun",     "--balun",        "LO balun"),
         "model":        ("model",     "--model",        "model against transistors"),
         "iip2_nominal": ("iip2",      "--iip2-nominal", "model IIP2, nominal"),
         "iip2_draws":   ("iip2",      "--iip2-draws",   "model IIP2, 100 mismatch draws"),
         "twotone":      ("twotone",   "--twotone",      "transistor two-tone records")}


class DatasheetError(Exception):
    pass


class Missing(DatasheetError):
    """A folder, run or figure that a table needs is not there."""

    def __init__(self, role, reason):
        super().__init__(reason)
        self.role = role


# ==============================================================================
# Run folders
# ==============================================================================

class Run:
    def __init__(self, bench, name, folder, corner, settings, sample, figures, failure, view):
        self.bench = bench
        self.name = name
        self.folder = folder
        self.corner = corner
        self.settings = settings
        self.sample = sample
        self.figures = figures
        self.failure = failure
        self.view = view

    @property
    def frf(self):
        return self.settings.get("frf")


def read_figures(folder):
    """name = number lines of a run's logs, and the post script's failure line if any."""
    figures, failure, found = {}, None, False
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                failed = FAILURE_LINE.match(line.strip())
                if failed:
                    failure = failed[1]
                    continue
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                name, value = match[1], float(match[2])
                if name in figures and figures[name] != value:
                    raise DatasheetError(f"{folder}: {name} is printed as {figures[name]:g} "
                                         f"and as {value:g}")
                figures[name] = value
    if not found:
        raise DatasheetError(f"{folder} holds no run.log, post.log or command.log")
    return figures, failure


def parse_run_name(name, corners):
    """Corner, deck settings and sample of a run folder such as slow_hot_frf_2.0e9_sample_10001."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            break
    else:
        raise DatasheetError(f"run folder {name} names no corner of {', '.join(corners)}")
    settings, sample, consumed = {}, None, 0
    for match in SETTING.finditer(rest):
        if match.start() != consumed:
            break
        consumed = match.end()
        if match[1] == "sample":
            sample = int(float(match[2]))
        else:
            settings[match[1]] = float(match[2])
    if consumed != len(rest):
        raise DatasheetError(f"unparsed run folder name {name}")
    return corner, settings, sample


def netlist_view(bench, folder):
    """model for the command benches of the model, else the view of the mixer core."""
    if bench in MODEL_BENCHES:
        return "model"
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            head = [next(handle, "") for _ in range(40)]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    if any(re.match(r"^\*\s*mixer, extracted", line) for line in head):
        return "extracted"
    return "schematic"


def read_bench(role, folder, bench, corners):
    """Every run of one bench in a signoff spec folder."""
    if not os.path.isdir(folder):
        raise Missing(role, f"{role}: no run folder {folder}")
    bench_folder = os.path.join(folder, bench)
    if not os.path.isdir(bench_folder):
        raise Missing(role, f"{role}: {folder} holds no {bench} runs")
    runs = []
    for name in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, name)
        if not os.path.isdir(path):
            continue
        corner, settings, sample = parse_run_name(name, corners)
        figures, failure = read_figures(path)
        runs.append(Run(bench, name, path, corner, settings, sample, figures, failure,
                        netlist_view(bench, path)))
    if not runs:
        raise Missing(role, f"{role}: {bench_folder} holds no run")
    return runs


def read_values_csv(role, folder):
    """Rows of a spec folder's values.csv, keyed by the names of its header.

    signoff writes the file when every run of the command has ended, so a
    folder without it holds an interrupted run. It holds the row figures only,
    so the tables read every figure from the runs' own logs.
    """
    path = os.path.join(folder, "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = [cells for cells in csv.reader(handle) if cells]
    except OSError as error:
        raise Missing(role, f"{role}: cannot read {path}: {error.strerror}") from error
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0]
    for column in ("row", "where", "value"):
        if column not in header:
            raise DatasheetError(f"{path} has no {column} column")
    rows = []
    for cells in lines[1:]:
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unparsed line {','.join(cells)!r}")
        rows.append(dict(zip(header, cells)))
    return rows


class Source:
    """One role's run folder, read once and looked up by corner and band edge."""

    def __init__(self, key, role, folder, corners):
        self.key = key
        self.role = role
        self.folder = folder
        self.corners = corners
        self.bench = ROLES[role][0]
        self.runs = read_bench(role, folder, self.bench, corners)
        self.rows = read_values_csv(role, folder)
        self.other = {}

    def bench_runs(self, bench):
        """Runs of another bench in the same folder, read when first asked for."""
        if bench == self.bench:
            return self.runs
        if bench not in self.other:
            self.other[bench] = read_bench(self.role, self.folder, bench, self.corners)
        return self.other[bench]

    def runs_at(self, corner, frf=None, samples=False):
        chosen = [run for run in self.runs if run.corner == corner
                  and (run.sample is not None) == samples
                  and (frf is None or (run.frf is not None and math.isclose(run.frf, frf)))]
        if not chosen:
            where = corner + (f", {frf / 1e9:.1f} GHz" if frf is not None else "")
            kind = "mismatch draws" if samples else "nominal run"
            raise Missing(self.role, f"{self.role}: {self.folder} has no {self.bench} {kind} at {where}")
        return chosen

    def run(self, corner, frf=None):
        chosen = self.runs_at(corner, frf)
        if len(chosen) > 1:
            raise DatasheetError(f"{self.folder}: {len(chosen)} {self.bench} runs at {corner}, "
                                 "so the band edge must be named")
        return chosen[0]

    def value(self, corner, name, frf=None):
        run = self.run(corner, frf)
        if name not in run.figures:
            reason = f"; the post script says: {run.failure}" if run.failure else ""
            raise Missing(self.role, f"{self.role}: {run.folder} prints no {name}{reason}")
        return run.figures[name], run

    def names(self, corner, pattern, frf=None):
        run = self.run(corner, frf)
        return sorted(name for name in run.figures if re.match(pattern, name)), run


# ==============================================================================
# Configuration and limits
# ==============================================================================

def load_config(path):
    """The configuration with its included files, rows and corners added up."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "corner": []}
    include = config.get("include")
    if include:
        parent = load_config(os.path.join(ROOT, include))
        merged["spec"] += parent["spec"]
        merged["corner"] += parent["corner"]
    merged["spec"] += config.get("spec", [])
    merged["corner"] += config.get("corner", [])
    return merged


def row_limit(row, corner_count):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    if row.get("corners") and len(row["corners"]) < corner_count:
        text += " at " + ", ".join(row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    return text


def limit_text(config, figure, samples=False):
    """The rows that judge one figure, nominal or mismatch, as words."""
    parts = [row_limit(row, len(config["corner"])) for row in config["spec"]
             if row.get("figure") == figure and bool(row.get("samples")) == samples]
    return ", ".join(parts) if parts else "none"


# ==============================================================================
# Formatting
# ==============================================================================

def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def plain(value, digits=2):
    return f"{value:.{digits}f}"


def simple_table(header, rows):
    """reStructuredText simple table, columns padded to their widest cell."""
    for row in rows:
        if not row[0]:
            raise DatasheetError("a table row has an empty first cell")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def marked(sheet, role, header, rows):
    """A table whose every row names the view and the run of its figures."""
    return simple_table(header + ["View", "Run"],
                        [row + [sheet.view(role), sheet.key(role)] for row in rows])


class Sheet:
    """Sources, pending roles and the cells that could not be read."""

    def __init__(self, config, corners, pending):
        self.config = config
        self.corners = corners
        self.pending = set(pending)
        self.sources = {}
        self.unread = []

    def add(self, role, folder):
        try:
            self.sources[role] = Source(self.key(role), role, folder, self.corners)
        except Missing as error:
            if role not in self.pending:
                raise
            self.unread.append(str(error))

    def source(self, role):
        if role not in self.sources:
            raise Missing(role, "")
        return self.sources[role]

    def cell(self, function):
        """A formatted value, or 'not measured' where a pending role lacks it."""
        try:
            return function()
        except Missing as error:
            if error.role not in self.pending:
                raise
            reason = str(error)
            if reason and reason not in self.unread:
                self.unread.append(reason)
            return "not measured"

    @staticmethod
    def key(role):
        return ROLES[role][1].lstrip("-")

    def view(self, role):
        if role not in self.sources:
            return "model" if ROLES[role][0] in MODEL_BENCHES else "not measured"
        views = sorted({run.view for run in self.sources[role].runs})
        return " and ".join(views)


# ==============================================================================
# Tables
# ==============================================================================

def corner_row(sheet, label, unit, role, figure, frf, form, limit=None):
    cells = [sheet.cell(lambda corner=corner: form(sheet.source(role).value(corner, figure, frf)[0]))
             for corner in sheet.corners]
    bench = ROLES[role][0]
    limit = limit if limit is not None else limit_text(sheet.config, f"{bench}.{figure}")
    return [label, unit] + cells + [limit, sheet.view(role), sheet.key(role)]


def yield_cell(sheet, corner, frf):
    draws = sheet.source("iip2_draws").runs_at(corner, frf, samples=True)
    flags = []
    for run in draws:
        if "iip2_ok" not in run.figures:
            raise DatasheetError(f"{run.folder} prints no iip2_ok")
        flags.append(run.figures["iip2_ok"])
    return f"{statistics.fmean(flags):.2f} of {len(flags)}"


def twotone_cell(sheet, corner, frf):
    """Transistor IIP2, or the slope check that stopped it, with both levels' values."""
    run = sheet.source("twotone").run(corner, frf)
    if "iip2_dbm" in run.figures:
        return signed(run.figures["iip2_dbm"])
    levels = [run.figures.get(f"iip2_{name}_dbm") for name in "ab"]
    if run.failure and re.search(r"IM[23] grows", run.failure) and None not in levels:
        slope = re.search(r"(IM[23]) grows (-?[0-9.]+)", run.failure)
        return (f"fails {slope[1]} slope {slope[2]} "
                f"({signed(levels[0])} / {signed(levels[1])})")
    raise DatasheetError(f"{run.folder} prints no iip2_dbm"
                         + (f"; the post script says: {run.failure}" if run.failure else ""))


def electrical_table(sheet, frf):
    def form2(value):
        return plain(value, 2)

    rows = [
        corner_row(sheet, "Conversion gain, high range", "dB", "conv", "cg_hi_db", frf, form2),
        corner_row(sheet, "Conversion gain, low range", "dB", "conv", "cg_lo_db", frf, form2),
        corner_row(sheet, "Gain step", "dB", "conv", "gain_step_db", frf, form2),
        corner_row(sheet, "LO-to-RF isolation", "dB", "signoff", "iso_db", frf,
                   lambda value: plain(value, 1)),
        corner_row(sheet, "Power, high range, LO on", "mW", "conv", "power_mw", frf, form2),
    ]

    row = ["IIP2 yield, +25 dBm or better", "share"]
    row += [sheet.cell(lambda corner=corner: yield_cell(sheet, corner, frf)) for corner in sheet.corners]
    row += [limit_text(sheet.config, "iip2.iip2_ok", samples=True), sheet.view("iip2_draws"),
            sheet.key("iip2_draws")]
    rows.append(row)

    rows.append(corner_row(sheet, "IIP2 nominal, model", "dBm", "iip2_nominal", "iip2_dbm",
                           frf, signed))
    row = ["IIP2 nominal, transistors", "dBm"]
    row += [sheet.cell(lambda corner=corner: twotone_cell(sheet, corner, frf)) for corner in sheet.corners]
    row += [limit_text(sheet.config, "twotone.iip2_dbm"), sheet.view("twotone"), sheet.key("twotone")]
    rows.append(row)

    rows += [
        corner_row(sheet, "IIP3, low range", "dBm", "model", "iip3_lo_dbm", frf, signed),
        corner_row(sheet, "Model gain error, high range", "dB", "model", "cg_err_hi_db", frf, form2),
        corner_row(sheet, "Model gain error, low range", "dB", "model", "cg_err_lo_db", frf, form2),
        corner_row(sheet, "DSB noise figure, estimate", "dB", "noise", "nf_dsb_db", frf, form2),
    ]
    header = ["Figure", "Unit"] + list(sheet.corners) + ["Limit", "View", "Run"]
    return simple_table(header, rows)


def band_table(sheet):
    limit = limit_text(sheet.config, "s11.s11_db")
    rows = [corner_row(sheet, "S11, high range, worst", "dB", "s11", "s11_hi_db", None,
                       lambda value: plain(value, 2), limit),
            corner_row(sheet, "S11, low range, worst", "dB", "s11", "s11_lo_db", None,
                       lambda value: plain(value, 2), limit),
            corner_row(sheet, "Re(Zin) at 3.7 GHz, high range", "ohm", "s11", "rezin_3g7_ohm", None,
                       lambda value: plain(value, 1))]
    header = ["Figure", "Unit"] + list(sheet.corners) + ["Limit", "View", "Run"]
    return simple_table(header, rows)


MISMATCH_LABELS = {"conv.cg_hi_db": "Conversion gain, high range",
                   "lo_leak.iso_db": "LO-to-RF isolation"}


def draw_cells(sheet, bench, figure, corner, frf, samples):
    source = sheet.source("signoff")
    runs = [run for run in source.bench_runs(bench) if run.corner == corner and run.sample is not None
            and (frf is None or (run.frf is not None and math.isclose(run.frf, frf)))]
    values = []
    for run in runs:
        if figure not in run.figures:
            raise DatasheetError(f"{run.folder} prints no {figure}")
        values.append(run.figures[figure])
    if len(values) != samples:
        raise Missing("signoff", f"signoff: {len(values)} of {samples} {bench} draws at {corner} "
                      f"in {source.folder}")
    return [str(len(values)), plain(min(values)), plain(statistics.median(values))]


def mismatch_table(sheet):
    """Least and median of the sign-off's mismatch draws of conv and lo_leak."""
    rows = []
    for row in sheet.config["spec"]:
        if not row.get("samples") or row.get("statistic") or row["figure"] not in MISMATCH_LABELS:
            continue
        bench, figure = row["figure"].split(".")
        frequencies = [float(value) for value in row.get("at", {}).get("frf", [])] or [None]
        for corner in row.get("corners", sheet.corners):
            for frf in frequencies:
                values = sheet.cell(lambda corner=corner, frf=frf: draw_cells(
                    sheet, bench, figure, corner, frf, row["samples"]))
                if isinstance(values, str):
                    values = [values] * 3
                edge = f"{frf / 1e9:.1f} GHz" if frf is not None else "band"
                rows.append([MISMATCH_LABELS[row["figure"]], corner, edge] + values
                            + [row_limit(row, len(sheet.corners)), sheet.view("signoff"),
                               sheet.key("signoff")])
    header = ["Figure", "Corner", "frf", "Draws", "Least", "Median", "Limit", "View", "Run"]
    return simple_table(header, rows)


def balun_table(sheet):
    rows = []
    for corner in sheet.corners:
        for frf in BAND_EDGES:
            band = f"f{frf / 1e6:.0f}"

            def figure(name, digits, corner=corner, band=band):
                return sheet.cell(lambda: plain(
                    sheet.source("balun").value(corner, name.format(band=band))[0], digits))

            rows.append([corner, f"{frf / 1e9:.1f} GHz",
                         figure("bal_amp_{band}_db", 2), figure("bal_phase_{band}_deg", 2),
                         figure("lo_peak_lop_{band}_v", 3), figure("lo_peak_lon_{band}_v", 3),
                         figure("quad_current_{band}_ma", 2)])
    header = ["Corner", "frf", "Amplitude (dB)", "Phase (deg)", "LOP peak (V)", "LON peak (V)",
              "Quad current (mA)"]
    return marked(sheet, "balun", header, rows)


def cmfb_table(sheet):
    rows = []
    states = ("off", "phase_p", "phase_n")
    for corner in sheet.corners:
        def triple(pattern, digits=1, corner=corner):
            def read():
                source = sheet.source("cmfb")
                return " / ".join(plain(source.value(corner, pattern.format(state=state))[0], digits)
                                  for state in states)
            return sheet.cell(read)

        rows.append([corner, triple("pm_{state}_deg"), triple("unity_{state}_mhz"),
                     triple("loop_20m_{state}_db"), triple("cm_suppression_{state}_db")])
    header = ["Corner", "Phase margin (deg)", "Unity gain (MHz)", "Loop gain at 20 MHz (dB)",
              "Suppression at 20 MHz (dB)"]
    return marked(sheet, "cmfb", header, rows)


OPERATING_POINT = {
    "op_xlna_gate_v":       "LNA inverter gates",
    "op_lna_out_v":         "LNA output",
    "op_xbuffer_gp_v":      "Buffer input, P side",
    "op_xbuffer_gn_v":      "Buffer input, N side",
    "op_ifp_v":             "IFP",
    "op_ifn_v":             "IFN",
    "op_vbn_v":             "Reference (vbn)",
    "op_vgq_v":             "Quad gate bias (VGQ)",
    "op_gp_v":              "Quad gate, P side",
    "op_gn_v":              "Quad gate, N side",
    "op_s2d_vbg_v":         "S2D replica gate",
    "op_s2d_cascode_v":     "S2D cascode gate",
    "op_s2d_drain_p_v":     "S2D output, P side",
    "op_s2d_drain_n_v":     "S2D output, N side",
    "cm_final_v":           "Mixer output common mode",
    "vcmref_v":             "VCMREF",
    "s2d_pair_vds_min_v":   "S2D pair Vds, least",
    "s2d_cascode_vds_min_v": "S2D cascode Vds, least",
}
SETTLING = {"lna_settle_us":     "Settling after the ramp, LNA",
            "buffer_settle_us":  "Settling after the ramp, buffer",
            "cm_settle_us":      "Settling after the ramp, mixer output common mode",
            "s2d_settle_us":     "Settling after the ramp, S2D",
            "s2d_start_ramp_us": "S2D reference start-up, 1 us ramp",
            "s2d_start_fast_us": "S2D reference start-up, 20 ns ramp, low range",
            "s2d_start_us":      "S2D reference start-up, worse ramp"}


def startup_names(sheet):
    """Operating-point and start-up figures printed at every corner, in a fixed order."""
    source = sheet.source("startup")
    present = set()
    for corner in sheet.corners:
        present |= set(source.run(corner).figures)
    levels = [name for name in OPERATING_POINT if name in present]
    levels += sorted(name for name in present if name.startswith("op_") and name not in OPERATING_POINT)
    times = [name for name in SETTLING if name in present]
    times += sorted(name for name in present if name.endswith("_us") and name not in SETTLING)
    return levels, times, "idd_ma" in present


def operating_point_table(sheet):
    def rows_of():
        levels, times, current = startup_names(sheet)
        source = sheet.source("startup")
        rows = []
        for name in levels:
            label = OPERATING_POINT.get(name, name)
            rows.append([label, "V"] + [plain(source.value(corner, name)[0], 3) for corner in sheet.corners])
        if current:
            rows.append(["Supply current, LO off", "mA"]
                        + [plain(source.value(corner, "idd_ma")[0], 3) for corner in sheet.corners])
        for name in times:
            label = SETTLING.get(name, f"Start-up, {name}")
            rows.append([label, "us"] + [plain(source.value(corner, name)[0], 3) for corner in sheet.corners])
        return rows

    rows = sheet.cell(rows_of)
    if isinstance(rows, str):
        rows = [["Operating point", "V"] + [rows] * len(sheet.corners)]
    header = ["Node or figure", "Unit"] + list(sheet.corners)
    return marked(sheet, "startup", header, rows)


NOISE_BLOCKS = {"source":    "RF source (50 ohm)",
                "lna":       "LNA",
                "s2d":       "S2D",
                "quad_load": "quad and PMOS load",
                "cmfb":      "CMFB sense and error amplifier",
                "cm_comp":   "common-mode compensation",
                "buffer":    "IF buffer",
                "if_load":   "IF load",
                "bias":      "bias tree",
                "bench":     "testbench parts"}


def noise_table(sheet):
    """Per-block shares of the noise estimate at tt, at each band edge the run holds."""
    def rows_of():
        source = sheet.source("noise")
        columns = sorted({run.frf for run in source.runs if run.corner == "tt" and run.sample is None},
                         key=lambda frf: -1 if frf is None else frf)
        shares = {}
        for frf in columns:
            names, run = source.names("tt", r"^nf_share_.+_pct$", frf)
            if not names:
                raise Missing("noise", f"noise: {run.folder} prints no nf_share_<block>_pct figure")
            shares[frf] = {name[len("nf_share_"):-len("_pct")]: run.figures[name] for name in names}
        blocks = sorted(set().union(*[set(table) for table in shares.values()]),
                        key=lambda block: -shares[columns[-1]].get(block, 0.0))
        rows = []
        for block in blocks:
            row = [NOISE_BLOCKS.get(block, block)]
            for frf in columns:
                if block not in shares[frf]:
                    raise DatasheetError(f"noise: no share of {block} at {frf:g} Hz")
                row.append(plain(shares[frf][block], 1))
            rows.append(row)
        total = ["sum"] + [plain(sum(shares[frf].values()), 1) for frf in columns]
        header = ["Block"] + [("share at %.1f GHz (%%)" % (frf / 1e9)) if frf else "share (%)"
                              for frf in columns]
        return marked(sheet, "noise", header, rows + [total])

    table = sheet.cell(rows_of)
    if isinstance(table, str):
        return marked(sheet, "noise", ["Block", "share (%)"], [["every block", table]])
    return table


def applied_corner(run):
    """Device sections, temperature and supply of a run as its deck applied them."""
    path = os.path.join(run.folder, "run.sp")
    try:
        with open(path) as handle:
            head = [next(handle, "") for _ in range(40)]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    patterns = {"mos": r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)", "res": r"^\.lib \S*cornerRES\.lib res_(\w+)",
                "cap": r"^\.lib \S*cornerCAP\.lib cap_(\w+)", "temp": r"^\.temp (\S+)",
                "vdd": r"^\.param vdd=(\S+)"}
    for line in head:
        for name, pattern in patterns.items():
            match = re.match(pattern, line.strip())
            if match:
                found[name] = match[1]
    missing = [name for name in patterns if name not in found]
    if missing:
        raise DatasheetError(f"{path} sets no {', '.join(missing)}")
    return found


def corners_table(sheet):
    """The corners as the startup decks applied them."""
    rows = []
    for corner in sheet.corners:
        def read(corner=corner):
            applied = applied_corner(sheet.source("startup").run(corner))
            return [applied["mos"], plain(float(applied["vdd"]), 2), f"{float(applied['temp']):g}",
                    applied["res"], applied["cap"]]
        cells = sheet.cell(read)
        rows.append([corner] + (cells if isinstance(cells, list) else [cells] * 5))
    header = ["Corner", "MOS", "VDD (V)", "Temperature (C)", "rsil", "cap_cmim"]
    return simple_table(header + ["Run"], [row + [sheet.key("startup")] for row in rows])


def next_stage_iip2(tone_dbm, gain_db, common_mode_mv):
    """IIP2 of the IF common mode once a following stage has rejected it by NEXT_STAGE_CMRR_DB.

    The IF tone is the gain times half the EMF of one tone, and the product
    left after rejection is the common-mode line less the rejection.
    """
    half_emf = math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (tone_dbm / 10))
    tone = half_emf * 10 ** (gain_db / 20)
    if common_mode_mv <= 0:
        raise DatasheetError(f"IF common mode of {common_mode_mv:g} mV is not positive")
    return tone_dbm + 20 * math.log10(tone / (1e-3 * common_mode_mv)) + NEXT_STAGE_CMRR_DB


def common_mode_table(sheet):
    rows = []
    for corner in sheet.corners:
        for frf in BAND_EDGES:
            def read(corner=corner, frf=frf):
                source = sheet.source("twotone")
                run = source.run(corner, frf)
                path = os.path.join(run.folder, "twotone.par")
                cells, budget = [], []
                for name in "ab":
                    tone = parameter(path, f"ptone_{name}_dbm")
                    common = source.value(corner, f"if_cm_{name}_mv", frf)[0]
                    gain = source.value(corner, f"cg_{name}_db", frf)[0]
                    cells += [plain(tone, 0), plain(common, 2)]
                    budget.append(signed(next_stage_iip2(tone, gain, common), 1))
                mixer = source.value(corner, "mix_cm_b_mv", frf)[0]
                return cells + [plain(mixer, 2), " / ".join(budget)]

            cells = sheet.cell(read)
            rows.append([corner, f"{frf / 1e9:.1f} GHz"]
                        + (cells if isinstance(cells, list) else [cells] * 6))
    header = ["Corner", "frf", "Tone a (dBm)", "IF common mode a (mV)", "Tone b (dBm)",
              "IF common mode b (mV)", "Mixer output common mode b (mV)",
              f"IIP2 after {NEXT_STAGE_CMRR_DB:g} dB rejection, a / b (dBm)"]
    return marked(sheet, "twotone", header, rows)


def parameter(path, name):
    try:
        with open(path) as handle:
            for line in handle:
                if "=" in line and line.split("=", 1)[0].strip() == name:
                    return float(line.split("=", 1)[1])
    except OSError as error:
        raise Missing("twotone", f"twotone: cannot read {path}: {error.strerror}") from error
    raise Missing("twotone", f"twotone: {path} has no {name}")


def runs_table(sheet, folders):
    rows = []
    for role, folder in folders.items():
        source = sheet.sources.get(role)
        if source is None:
            rows.append([sheet.key(role), ROLES[role][0], ROLES[role][2], os.path.relpath(folder, ROOT),
                         "not measured"])
            continue
        corners = sorted({run.corner for run in source.runs}, key=sheet.corners.index)
        draws = sum(run.sample is not None for run in source.runs)
        count = f"{len(source.runs)}" + (f" ({draws} draws)" if draws else "")
        rows.append([source.key, source.bench, ROLES[role][2], os.path.relpath(folder, ROOT),
                     f"{count}: " + ", ".join(corners)])
    header = ["Run", "Bench", "Content", "Folder", "Runs and corners"]
    return simple_table(header, rows)


# ==============================================================================
# Output
# ==============================================================================

def section(name, lines):
    return [f".. {name} {MARKERS[0]}", ""] + lines + ["", f".. {name} {MARKERS[1]}", ""]


def tree_commit():
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit of {ROOT}: {error}") from error
    return head + (" with local changes" if changes else "")


def render(sheet, folders, commit):
    lines = []
    lines += section("runs", runs_table(sheet, folders))
    lines += section("corners", corners_table(sheet))
    lines += section("balun", balun_table(sheet))
    for frf in BAND_EDGES:
        lines += section(f"electrical-{frf / 1e9:.1f}", electrical_table(sheet, frf))
    lines += section("band", band_table(sheet))
    lines += section("mismatch", mismatch_table(sheet))
    lines += section("cmfb", cmfb_table(sheet))
    lines += section("operating-point", operating_point_table(sheet))
    lines += section("noise", noise_table(sheet))
    lines += section("common-mode", common_mode_table(sheet))
    used = ", ".join(f"{sheet.key(role)} {os.path.relpath(folder, ROOT)}" for role, folder in folders.items())
    first = (f".. Generated by scripts/datasheet_tables.py from {used}, "
             f"commit {commit}. Do not edit.")
    return "\n".join([first, ""] + lines).rstrip("\n") + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="datasheet tables from signoff run folders")
    for role, (bench, option, content) in ROLES.items():
        parser.add_argument(option, dest=role, required=True, help=f"spec folder: {content}")
    parser.add_argument("--output", required=True)
    parser.add_argument("--commit", help="commit of the tree; read with git when left out")
    parser.add_argument("--config", default=os.path.join(ROOT, CONFIG))
    parser.add_argument("--pending", default="",
                        help="roles, with commas, whose missing figures read 'not measured'; "
                             "the script still exits non-zero")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    pending = [role for role in options.pending.split(",") if role]
    unknown = [role for role in pending if role not in ROLES]
    if unknown:
        raise DatasheetError(f"unknown pending role {', '.join(unknown)}")
    config = load_config(options.config)
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise DatasheetError(f"{options.config} names no corner")
    commit = options.commit or tree_commit()

    sheet = Sheet(config, corners, pending)
    folders = {}
    for role in ROLES:
        folder = os.path.abspath(getattr(options, role))
        folders[role] = folder
        sheet.add(role, folder)

    text = render(sheet, folders, commit)
    os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
    with open(options.output, "w") as handle:
        handle.write(text)
    if sheet.unread:
        for reason in sheet.unread:
            print(f"not measured: {reason}", file=sys.stderr)
        print(f"datasheet tables: {len(sheet.unread)} parts not measured, {options.output} is incomplete",
              file=sys.stderr)
        return 1
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        sys.exit(1)
