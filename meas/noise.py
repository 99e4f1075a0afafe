# ==============================================================================
# noise.py   DSB noise figure estimate from held-phase .noise runs
# ==============================================================================

import os
import re

import numpy as np

from meas.runfiles import RunError, figure, main_guard, need, parameters, run_folder

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0
PHASES = ("phase_p", "phase_n")

# With the LO held, a 20 MHz voltage at the quad gates reaches the IF, where
# the switching quad would move it to the LO's odd harmonics. The IF part of
# the estimate therefore counts only these blocks, at and after the quad.
IF_BLOCKS = ("quad_load", "cmfb", "cm_comp", "buffer", "if_load")

BLOCK_OF_INSTANCE = {
    "xlna": "lna",
    "xs2d": "s2d",
    "xpeakp": "s2d",
    "xpeakn": "s2d",
    "xmixer": "quad_load",
    "xcmfb": "cmfb",
    "xcomp": "cm_comp",
    "xbuffer": "buffer",
    "xbias": "bias",
}
BLOCKS = ("source", "lna", "s2d", "quad_load", "cmfb", "cm_comp", "buffer", "if_load", "bias", "bench")
SUM_TOLERANCE = 0.01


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
    conversion = conversion_gain(rf_gain, if_gain)
    if_part = if_output_noise ** 2 / (2 * (reference / 4) * conversion ** 2)
    return rf_factor + if_part, rf_factor, 20 * np.log10(conversion)


def conversion_gain(rf_gain, if_gain):
    conversion = rf_gain * if_gain * 2 / np.pi
    if conversion <= 0:
        raise RunError("conversion gain estimate is not positive")
    return conversion


# ---- per-device noise summary -------------------------------------------------

def read_summary(path):
    """name = value lines of ngspice's 'print all' in a one-point noise plot."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read noise summary {path}: {error.strerror}") from error
    for line in lines:
        if not line.strip():
            continue
        if "=" not in line:
            raise RunError(f"unparsed noise summary line in {path}: {line!r}")
        name, value = line.split("=", 1)
        try:
            values.setdefault(name.strip(), float(value))
        except ValueError as error:
            raise RunError(f"unparsed noise summary value in {path}: {line!r}") from error
    if "onoise_spectrum" not in values:
        raise RunError(f"{path} holds no onoise_spectrum")
    return values


def device_totals(values):
    """Each device's output noise density (V/rtHz), its parts left out.

    ngspice names a device's parts as the device's own vector with a suffix
    (_idid, _flicker, _thermal and so on), so a name that extends another by
    an underscore is a part. The squares of the totals must add up to the
    output density, which catches a naming this rule misreads.
    """
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        stem = name
        part = False
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in present:
                part = True
                break
        if not part:
            totals[name] = values[name]
    summed = np.sqrt(sum(value ** 2 for value in totals.values()))
    spectrum = values["onoise_spectrum"]
    if spectrum <= 0 or abs(summed / spectrum - 1) > SUM_TOLERANCE:
        raise RunError(f"device totals add to {summed:.4g} V/rtHz against onoise_spectrum "
                       f"{spectrum:.4g} V/rtHz")
    return totals


def block_of(name):
    """Block of a noise vector, from the instance path of its device."""
    path = name[len("onoise_"):]
    if path == "rrf":
        return "source"
    match = re.search(r"\.xdut\.(x\w+)\.", path)
    if match:
        block = BLOCK_OF_INSTANCE.get(match.group(1))
        if block is None:
            raise RunError(f"noise vector {name} lies in no known block")
        return block
    if ".xload." in path:
        return "if_load"
    return "bench"


def block_powers(totals):
    powers = dict.fromkeys(BLOCKS, 0.0)
    for name, value in totals.items():
        powers[block_of(name)] += value ** 2
    return powers


def phase_budget(rf_values, if_values, rf_gain, if_gain, kelvin):
    """Noise factor of one held phase, split by block.

    The RF part counts every device at frf, referred to the input, and the IF
    part counts the quad and what follows it. Both are in units of the
    reference source noise, so the parts add up to the noise factor; the
    source's own share is 1.
    """
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    rf_totals = device_totals(rf_values)
    if_totals = device_totals(if_values)
    transfer = (rf_values["onoise_spectrum"] / rf_values["inoise_spectrum"]) ** 2
    conversion = conversion_gain(rf_gain, if_gain)

    rf_powers = block_powers(rf_totals)
    if_powers = block_powers(if_totals)
    parts = {block: rf_powers[block] / transfer / reference for block in BLOCKS}
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHM
    parts["source"] = 1 + (rf_powers["source"] / transfer - source) / reference
    for block in IF_BLOCKS:
        parts[block] += if_powers[block] / (2 * (reference / 4) * conversion ** 2)
    every_if = sum(if_powers.values()) / (2 * (reference / 4) * conversion ** 2)
    rf_factor = sum(rf_powers.values()) / transfer / reference - source / reference + 1
    return parts, rf_factor, every_if


def main():
    folder = run_folder()
    values = parameters(os.path.join(folder, "noise.par"))
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise RunError("SIGNOFF_TEMP is not set, so the source noise temperature is unknown")
    kelvin = float(temp) + 273.15

    budgets = []
    factors_all_if = []
    for phase in PHASES:
        rf_gain, if_gain = need(values, f"{phase}_rf_gain", f"{phase}_if_gain")
        rf_values = read_summary(os.path.join(folder, f"{phase}_rf_devices.txt"))
        if_values = read_summary(os.path.join(folder, f"{phase}_if_devices.txt"))
        parts, rf_factor, every_if = phase_budget(rf_values, if_values, rf_gain, if_gain, kelvin)
        factor = sum(parts.values())
        budgets.append(parts)
        factors_all_if.append(rf_factor + every_if)
        figure(f"nf_{phase}_db", 10 * np.log10(factor), 3)
        figure(f"nf_rf_{phase}_db", 10 * np.log10(rf_factor), 3)
        figure(f"cg_estimate_{phase}_db", 20 * np.log10(conversion_gain(rf_gain, if_gain)), 3)

    mean = {block: np.mean([parts[block] for parts in budgets]) for block in BLOCKS}
    total = sum(mean.values())
    figure("nf_dsb_db", 10 * np.log10(total), 3)
    for block in BLOCKS:
        figure(f"nf_share_{block}_pct", 100 * mean[block] / total, 2)

    # the earlier count, with every IF-side source at the IF, for comparison
    figure("nf_dsb_every_if_source_db", 10 * np.log10(np.mean(factors_all_if)), 3)


if __name__ == "__main__":
    main_guard(main)
