# ==============================================================================
# twotone.py   two-tone intercepts by extrapolation
# ==============================================================================

import numpy as np


def dbm(peak_volts, resistance=50.0):
    power = peak_volts ** 2 / (2 * resistance)
    if power <= 0:
        raise ValueError("power must be positive")
    return 10 * np.log10(power / 1e-3)


def tone_plan(f_lo):
    """Two-tone frequencies on the 5 MHz grid and where their products land."""
    low, high = f_lo + 15e6, f_lo + 35e6
    return {"tones": (low, high), "im2": high - low,
            "im3": (2 * (low - f_lo) - (high - f_lo), 2 * (high - f_lo) - (low - f_lo))}


def iip2(pin_dbm, fundamentals_dbm, im2_dbm):
    """Input IIP2 in dBm, from the weaker output fundamental.

    fundamentals_dbm holds (frequency, output dBm) pairs in any order.
    """
    weakest = min(level for _, level in fundamentals_dbm)
    return pin_dbm + weakest - im2_dbm


def iip3(pin_dbm, fundamentals_dbm, im3_dbm):
    """Input IIP3 in dBm, the worse of the two sides.

    Both arguments hold (frequency, output dBm) pairs in any order. Each IM3
    product is paired with the fundamental next to it, so the lower product
    (2 f1 - f2) goes with f1 and the upper one with f2.
    """
    low, high = sorted(fundamentals_dbm, key=lambda item: item[0])
    lower_im3, upper_im3 = sorted(im3_dbm, key=lambda item: item[0])
    sides = [pin_dbm + (low[1] - lower_im3[1]) / 2,
             pin_dbm + (high[1] - upper_im3[1]) / 2]
    return min(sides)


# ---- extrapolation from two tone levels --------------------------------------

SLOPE_TOLERANCE = 0.3


class SlopeError(Exception):
    pass


def _slope(low, high, low_pin, high_pin):
    return (high - low) / (high_pin - low_pin)


def extrapolate(levels):
    """IIP2 and IIP3 in dBm from two tone levels, with the product slopes checked.

    levels holds two dicts in any order, each with pin (dBm a tone at the
    source), fundamentals and im3 as (frequency, output dB) pairs and im2 as
    output dB, all outputs in one unit. Each intercept is the mean of the two
    levels' values, which is the line of ideal slope through both points. A
    product that does not grow 2 dB/dB (IM2) or 3 dB/dB (IM3, each side) within
    SLOPE_TOLERANCE is a floor or a higher order, so it raises SlopeError.
    """
    if len(levels) != 2:
        raise ValueError(f"two tone levels are needed, not {len(levels)}")
    low, high = sorted(levels, key=lambda level: level["pin"])
    if high["pin"] - low["pin"] < 3.0:
        raise ValueError("the two tone levels must lie at least 3 dB apart")

    def weakest(level):
        return min(value for _, value in level["fundamentals"])

    def sides(level):
        return [value for _, value in sorted(level["im3"], key=lambda item: item[0])]

    result = {
        "fundamental_slope": _slope(weakest(low), weakest(high), low["pin"], high["pin"]),
        "im2_slope": _slope(low["im2"], high["im2"], low["pin"], high["pin"]),
        "im3_slopes": [_slope(a, b, low["pin"], high["pin"]) for a, b in zip(sides(low), sides(high))],
    }
    per_level = [(iip2(level["pin"], level["fundamentals"], level["im2"]),
                  iip3(level["pin"], level["fundamentals"], level["im3"])) for level in (low, high)]
    result["iip2_levels"] = [value[0] for value in per_level]
    result["iip3_levels"] = [value[1] for value in per_level]
    result["iip2"] = float(np.mean(result["iip2_levels"]))
    result["iip3"] = float(np.mean(result["iip3_levels"]))

    if abs(result["im2_slope"] - 2.0) > SLOPE_TOLERANCE:
        raise SlopeError(f"IM2 grows {result['im2_slope']:.2f} dB/dB, not 2, so it is a floor "
                         f"or a higher order (IIP2 would read {result['iip2']:.1f} dBm)")
    for slope in result["im3_slopes"]:
        if abs(slope - 3.0) > SLOPE_TOLERANCE:
            raise SlopeError(f"IM3 grows {slope:.2f} dB/dB, not 3, so it is a floor "
                             f"or a higher order (IIP3 would read {result['iip3']:.1f} dBm)")
    return result
