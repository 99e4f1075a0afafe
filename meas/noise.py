# ==============================================================================
# noise.py   DSB noise figure estimate from held-phase .noise runs
# ==============================================================================

import os

import numpy as np

from meas.runfiles import RunError, figure, main_guard, need, parameters, run_folder

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0
PHASES = ("phase_p", "phase_n")


def dsb_factor(rf_input_noise, if_output_noise, rf_gain, if_gain, kelvin):
    """DSB noise factor of a switching quad, held-phase estimate.

    rf_input_noise is the EMF-referred noise density (V/rtHz) at frf with the
    quad gates as output, if_output_noise the IF output density (V/rtHz) at the
    IF, rf_gain the gain from half the EMF to the quad gates and if_gain the
    held-phase gain from the quad gates to the IF output. The source noise of
    both sidebands reaches the IF through a conversion gain of 2/pi.
    """
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    rf_factor = 1 + (rf_input_noise ** 2 - source) / reference
    conversion = rf_gain * if_gain * 2 / np.pi
    if conversion <= 0:
        raise RunError("conversion gain estimate is not positive")
    if_part = if_output_noise ** 2 / (2 * (reference / 4) * conversion ** 2)
    return rf_factor + if_part, rf_factor, 20 * np.log10(conversion)


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "noise.par"))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise RunError("SIGNOFF_TEMP is not set, so the source noise temperature is unknown")
    kelvin = float(temp) + 273.15
    factors = []
    for phase in PHASES:
        rf_noise, if_noise, rf_gain, if_gain = need(
            values, f"{phase}_rf_input_noise", f"{phase}_if_output_noise",
            f"{phase}_rf_gain", f"{phase}_if_gain")
        factor, rf_factor, conversion_db = dsb_factor(rf_noise, if_noise, rf_gain, if_gain, kelvin)
        factors.append(factor)
        figure(f"nf_{phase}_db", 10 * np.log10(factor), 3)
        figure(f"nf_rf_{phase}_db", 10 * np.log10(rf_factor), 3)
        figure(f"cg_estimate_{phase}_db", conversion_db, 3)
    figure("nf_dsb_db", 10 * np.log10(np.mean(factors)), 3)


if __name__ == "__main__":
    main_guard(main)
