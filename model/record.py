# ==============================================================================
# record.py   two-tone and compression records of the model
# ==============================================================================

import os

import numpy as np

from meas import spectrum
from meas import twotone as intercepts
from model import fit

F_IF = 20e6
SETTLE = 50e-9
WINDOW = 200e-9
GRID = 5e6
HIGHEST = 200e6
# At fast_cold and 3.7 GHz the nominal IM2 at -45 dBm sat at the record's
# floor (IM2 slope 1.59 between -45 and -35 dBm); from -40 dBm up it grows
# 2 dB/dB, and every other point reads the same IIP2 within 0.1 dB.
LEVELS = (-40.0, -30.0)
TONES = (15e6, 35e6)
IM2 = 20e6
IM3 = (5e6, 55e6)
STEP_FRACTION = 20           # steps a RF period, held fixed
SWEEP_LEVELS = tuple(range(-40, 1, 2))
SWEEP_SETTLE = 50e-9
SWEEP_WINDOW = 50e-9


class RecordError(Exception):
    pass


def supply(parameters):
    value = parameters.get("vdd_model")
    if value is None:
        raise RecordError("parameters lack vdd_model, the supply the terms were fitted at")
    return value


def card(parameters):
    return fit.model_card(parameters)


def level_of(gain_range):
    if gain_range not in ("high", "low"):
        raise RecordError(f"gain range is high or low, not {gain_range!r}")
    return 1 if gain_range == "high" else 0


def if_lines(time, values, stop):
    """Every 5 MHz line up to 200 MHz over the window that ends the record.

    The record filter of the deck has taken the LO products out, so the
    record is fitted as it is. An average over the LO period would spread
    the strong IF lines into the weak ones through its interpolation.
    """
    freqs = list(GRID * np.arange(1, int(round(HIGHEST / GRID)) + 1))
    return spectrum.fit_tones(time, values, freqs, stop - WINDOW, stop, drift_order=1)


def level(pin, lines):
    """Output levels in dBV of one record, as intercepts.extrapolate takes them."""
    return {
        "pin": pin,
        "fundamentals": [(freq, spectrum.db(lines[freq])) for freq in TONES],
        "im2": spectrum.db(lines[IM2]),
        "im3": [(freq, spectrum.db(lines[freq])) for freq in IM3],
    }


def twotone(parameters, folder, frf, gain_range="high", levels=LEVELS):
    """IIP2 and IIP3 of the model from two tone levels in one plain ngspice run.

    parameters holds the docmixfe_va parameters and vdd_model. Returns
    iip2_dbm, iip3_dbm, im2_slope, im3_slope, fundamental_slope and slope_ok,
    which holds when both products pass meas/twotone.py's check; im2_ok and
    im3_ok give each product's check alone. When a slope fails the intercepts
    are still given, with the reason in slope_error.
    """
    os.makedirs(folder, exist_ok=True)
    f_lo = frf - F_IF
    stop = SETTLE + WINDOW
    runs = []
    for index, pin in enumerate(levels):
        runs += [f"alterparam ptone = {pin}", "reset", "save v(probe_out)",
                 f"tran 1p {stop:.9g} 0 $&tmax_c", f"write twotone_{index}.raw"]
    deck = fit.render("twotone.sp", folder, "twotone.sp", VDD=supply(parameters),
                      FLO=f"{f_lo:.9g}", LEVEL=level_of(gain_range),
                      TMAX=f"{1 / (STEP_FRACTION * frf):.6g}", MODEL=card(parameters),
                      RUNS="\n".join(runs))
    fit.run(deck, plain=True)

    measured = []
    for index, pin in enumerate(levels):
        plot = fit.read_one(folder, f"twotone_{index}.raw")
        time = plot.scale.real
        if time[-1] < stop * (1 - 1e-9):
            raise RecordError(f"twotone_{index}.raw stops at {time[-1]:g} s, not at {stop:g} s")
        lines = if_lines(time, plot["v(probe_out)"].real, stop)
        measured.append(level(pin, lines))

    result = {"levels": measured}
    try:
        found = intercepts.extrapolate(measured)
        result["slope_ok"] = True
    except intercepts.SlopeError as error:
        found = _unchecked(measured)
        result["slope_ok"] = False
        result["slope_error"] = str(error)
    limit = intercepts.SLOPE_TOLERANCE
    result["im2_ok"] = abs(found["im2_slope"] - 2.0) <= limit
    result["im3_ok"] = all(abs(slope - 3.0) <= limit for slope in found["im3_slopes"])
    result.update({
        "iip2_dbm": found["iip2"],
        "iip3_dbm": found["iip3"],
        "im2_slope": found["im2_slope"],
        "im3_slope": float(np.mean(found["im3_slopes"])),
        "fundamental_slope": found["fundamental_slope"],
        "iip2_levels": found["iip2_levels"],
        "iip3_levels": found["iip3_levels"],
    })
    return result


def _unchecked(measured):
    low, high = sorted(measured, key=lambda item: item["pin"])
    span = high["pin"] - low["pin"]
    per_level = [(intercepts.iip2(item["pin"], item["fundamentals"], item["im2"]),
                  intercepts.iip3(item["pin"], item["fundamentals"], item["im3"])) for item in (low, high)]
    weakest = [min(value for _, value in item["fundamentals"]) for item in (low, high)]
    sides = [[value for _, value in sorted(item["im3"])] for item in (low, high)]
    return {
        "iip2": float(np.mean([item[0] for item in per_level])),
        "iip3": float(np.mean([item[1] for item in per_level])),
        "im2_slope": (high["im2"] - low["im2"]) / span,
        "im3_slopes": [(b - a) / span for a, b in zip(sides[0], sides[1])],
        "fundamental_slope": (weakest[1] - weakest[0]) / span,
        "iip2_levels": [item[0] for item in per_level],
        "iip3_levels": [item[1] for item in per_level],
    }


def compression(parameters, folder, frf, gain_range="high", levels=SWEEP_LEVELS):
    """Output against input power of the model, one tone at frf.

    Returns input_dbm and output_dbm (IF power into the 1 kohm differential
    load), the small-signal gain_db and the input 1 dB compression point
    p1db_dbm, or None where the sweep does not reach it.
    """
    os.makedirs(folder, exist_ok=True)
    stop = SWEEP_SETTLE + SWEEP_WINDOW
    runs = []
    for index, pin in enumerate(levels):
        runs += [f"alterparam ptone = {pin}", "reset", "save v(ifp) v(ifn)",
                 f"tran 1p {stop:.6g} 0 $&tmax_c", f"write sweep_{index}.raw"]
    deck = fit.render("sweep.sp", folder, "sweep.sp", VDD=supply(parameters), FRF=f"{frf:.9g}",
                      LEVEL=level_of(gain_range), TMAX=f"{1 / (STEP_FRACTION * frf):.6g}",
                      MODEL=card(parameters), RUNS="\n".join(runs))
    fit.run(deck, plain=True)

    output = []
    for index, pin in enumerate(levels):
        plot = fit.read_one(folder, f"sweep_{index}.raw")
        time = plot.scale.real
        amplitude = abs(spectrum.tone(time, (plot["v(ifp)"] - plot["v(ifn)"]).real, F_IF,
                                      SWEEP_SETTLE, SWEEP_WINDOW))
        output.append(intercepts.dbm(amplitude, 1000.0))
    levels = np.asarray(levels, dtype=float)
    output = np.asarray(output)
    gain = output - levels
    small = float(gain[0])
    below = np.nonzero(gain <= small - 1.0)[0]
    p1db = None
    if below.size:
        index = below[0]
        if index > 0:
            fraction = (small - 1.0 - gain[index - 1]) / (gain[index] - gain[index - 1])
            p1db = float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
    return {"input_dbm": levels.tolist(), "output_dbm": output.tolist(),
            "gain_db": small, "p1db_dbm": p1db}
