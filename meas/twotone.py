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
