# ==============================================================================
# bench.py   model fit and model against transistors, one corner and frf
# ==============================================================================

import os
import sys

# One thread for numpy: idle pool threads spun on a loaded machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from meas import spectrum
from meas.runfiles import figure, run_folder
from model import fit, record

SETTLE = 100e-9
WINDOW = 50e-9
TSTOP = 200e-9
EMF = 2 * np.sqrt(100 * 1e-3 * 10 ** (-40 / 10))
DEFAULT_FRF = 3.7e9
IIP3_LOW_LEVELS = (-35.0, -25.0)
NOMINAL_LEVELS = record.LEVELS


class BenchError(Exception):
    pass


def environment():
    folder = run_folder()
    values = {"folder": folder}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        values[key] = value
    frf = os.environ.get("SIGNOFF_FRF") or str(DEFAULT_FRF)
    try:
        values["frf"] = float(frf)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_FRF {frf!r} is not a number") from error
    return values


# ---- conversion runs ---------------------------------------------------------

def conversion_deck(folder, frf, name, includes, dut, options="", preload=""):
    return fit.render("conversion.sp", folder, f"{name}.sp", INCLUDES=includes, FRF=f"{frf:.9g}",
                      DUT=dut, OPTIONS=options, PRELOAD=preload,
                      SAVE="v(ifp) v(ifn) v(lop) v(lon) i(vtap)", TSTOP=f"{TSTOP:.6g}", NAME=name)


# Both conversion runs take the conversion testbench's steps: trapezoidal,
# held at tmax.
OPTIONS = ".options method=trap reltol=1e-4 trtol=1e4"


def transistors(header, netlist, folder, frf):
    """Transistor conversion run of both ranges."""
    os.makedirs(folder, exist_ok=True)
    fit.kit_init(folder, header)
    includes = "\n".join([f".include {header}", f".include {netlist}",
                          f".include {fit.ROOT}/circuit/docmixfe.sp"])
    deck = conversion_deck(folder, frf, "transistors", includes,
                           "Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe",
                           options=OPTIONS)
    fit.run(deck)


def model_conversion(terms, folder, frf, vdd):
    os.makedirs(folder, exist_ok=True)
    deck = conversion_deck(folder, frf, "model", f".param vdd = {vdd}",
                           "Nmodel  rfin lop lon ifp ifn gain iref vdd 0        docmixfe_model\n"
                           + record.card(terms),
                           options=OPTIONS,
                           preload=f"pre_osdi {fit.OSDI}")
    fit.run(deck, plain=True)


def conversion_figures(path, frf):
    """Gain over half the EMF, LO swing and phase at the pins, quad current."""
    plot = fit.read_one(*os.path.split(path))
    time = plot.scale.real
    if time[-1] < TSTOP * (1 - 1e-9):
        raise BenchError(f"{path} stops at {time[-1]:g} s, not at {TSTOP:g} s")
    f_lo = frf - fit.F_IF
    output = (plot["v(ifp)"] - plot["v(ifn)"]).real
    amplitude, change = spectrum.settled_tone(time, output, fit.F_IF, SETTLE, WINDOW)
    last = TSTOP - WINDOW
    lop = spectrum.tone(time, plot["v(lop)"].real, f_lo, last, WINDOW)
    lon = spectrum.tone(time, plot["v(lon)"].real, f_lo, last, WINDOW)
    _, tap = spectrum.resample(time, plot["i(vtap)"].real, last, TSTOP, 8192)
    return {
        "cg_db": spectrum.db(amplitude / (EMF / 2)),
        "window_change_db": change,
        "lo_peak_p_v": abs(lop),
        "lo_peak_n_v": abs(lon),
        "lo_phase_deg": float(np.degrees(np.angle(lop / lon))),
        "quad_ma": 1e3 * float(np.mean(tap)),
    }


# ---- main --------------------------------------------------------------------

def main():
    values = environment()
    folder = values["folder"]
    header, netlist = values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]
    frf = values["frf"]
    vdd = fit.vdd_of(header)
    cpu = {}

    # ---- fits ---------------------------------------------------------------------
    # One ngspice runs at a time. The fits come first, so a fit that fails
    # stops the run before the long transistor transient.
    before = fit.cpu_seconds()
    details = {}
    fit_folder = os.path.join(folder, "fit")
    terms = fit.quick_terms(header, netlist, fit_folder, frf, values["SIGNOFF_CORNER"],
                            full=True, details=details)
    terms.update(fit.compression_terms(header, netlist, fit_folder, frf, terms, details))
    fit.write_terms(terms, os.path.join(folder, "terms.txt"))
    cpu["fit"] = fit.cpu_seconds() - before

    # ---- model records ------------------------------------------------------------
    before = fit.cpu_seconds()
    model_folder = os.path.join(folder, "model")
    model_conversion(terms, model_folder, frf, vdd)
    nominal = record.twotone(terms, os.path.join(folder, "iip2"), frf, "high", NOMINAL_LEVELS)
    low = record.twotone(terms, os.path.join(folder, "iip3_lo"), frf, "low", IIP3_LOW_LEVELS)
    cpu["model"] = fit.cpu_seconds() - before

    # ---- transistors --------------------------------------------------------------
    before = fit.cpu_seconds()
    transistor_folder = os.path.join(folder, "transistors")
    transistors(header, netlist, transistor_folder, frf)
    cpu["transistors"] = fit.cpu_seconds() - before

    models = {gain_range: conversion_figures(os.path.join(model_folder, f"model_{gain_range}.raw"), frf)
              for gain_range in ("hi", "lo")}
    measured = {gain_range: conversion_figures(
        os.path.join(transistor_folder, f"transistors_{gain_range}.raw"), frf)
        for gain_range in ("hi", "lo")}

    # ---- figures ------------------------------------------------------------------
    figure("cg_err_hi_db", abs(models["hi"]["cg_db"] - measured["hi"]["cg_db"]))
    figure("cg_err_lo_db", abs(models["lo"]["cg_db"] - measured["lo"]["cg_db"]))
    for gain_range in ("hi", "lo"):
        figure(f"model_cg_{gain_range}_db", models[gain_range]["cg_db"])
        figure(f"tr_cg_{gain_range}_db", measured[gain_range]["cg_db"])
    for name in ("lo_peak_p_v", "lo_peak_n_v", "lo_phase_deg", "quad_ma"):
        figure(f"model_{name}", models["hi"][name])
        figure(f"tr_{name}", measured["hi"][name])

    print("The noise densities below are held-phase .noise estimates, as the model carries them.")
    figure("model_rf_noise_estimate_nv", 1e9 * terms["rf_noise"])
    figure("model_if_noise_estimate_nv", 1e9 * details["if_noise_v"])

    # Each intercept needs its own product's slope. No row judges the nominal
    # IIP2 here, so a nominal IM2 that the record cannot reach is reported
    # and leaves the figure out rather than failing the run.
    figure("iip3_lo_im3_slope", low["im3_slope"], 3)
    figure("iip2_im2_slope", nominal["im2_slope"], 3)
    figure("iip2_im3_slope", nominal["im3_slope"], 3)
    figure("model_iip3_hi_dbm", nominal["iip3_dbm"], 2)
    if not low["im3_ok"]:
        raise BenchError(f"low-range IM3 grows {low['im3_slope']:.2f} dB/dB, not 3, so the model "
                         "record gives no IIP3")
    figure("iip3_lo_dbm", low["iip3_dbm"], 2)
    if nominal["im2_ok"]:
        figure("iip2_dbm", nominal["iip2_dbm"], 2)
    else:
        note = (f"Nominal IM2 grows {nominal['im2_slope']:.2f} dB/dB, not 2, so the model gives no "
                f"nominal IIP2; the two levels read {nominal['iip2_levels'][0]:+.1f} and "
                f"{nominal['iip2_levels'][1]:+.1f} dBm.")
        print(note)
        print(note, file=sys.stderr)

    for name, seconds in cpu.items():
        figure(f"cpu_{name}_s", seconds, 1)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
