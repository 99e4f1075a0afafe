# ==============================================================================
# fit.py   model terms fitted from block simulations
# ==============================================================================

import glob
import os
import re
import resource
import subprocess

import numpy as np

from meas import rawfile, spectrum
from meas.runfiles import RunError, parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
OSDI = os.path.join(ROOT, "build", "model", "docmixfe.osdi")

F_IF = 20e6
SOURCE_OHM = 50.0

# ---- bench settings ----------------------------------------------------------
# The idle pair is held above any LO peak, where its gm is under 0.1 % of the
# conducting pair's. The held grid brackets the LO-on levels of every corner.
START_HOLD = -0.2
IDLE_HOLD = 0.35
GRID = (-0.34, -0.26, -0.18, -0.10)
GATE_STEP = 0.004
SOURCE_STEP = 0.01
SWEEP_SPAN = 0.04
SWEEP_GRAIN = 0.008
LO_SETTLE = 20e-9
LO_RECORD = 40e-9
LO_POINTS = 64

# ---- noise split ---------------------------------------------------------------
# The RF part counts every device of the front end at the quad gates. The IF
# part counts the quad and what follows it only, because with the LO held the
# gate-side noise would reach the IF, which a switching quad prevents.
RF_NOISE_GROUPS = ("xdut",)
IF_NOISE_GROUPS = ("xdut.xmixer", "xdut.xcmfb", "xdut.xcomp", "xdut.xbuffer")

# ---- fit bounds --------------------------------------------------------------
SOURCE_RESIDUAL = 0.02       # rms of the LO pin current fit, share of its peak
SOURCE_WORST = 0.06          # worst point of the same fit
SWITCHING_RESIDUAL = 0.02    # rms of the switching shape fit, share of the peak gm
SWITCHING_WORST = 0.06
POLYNOMIAL_RESIDUAL = 1e-3   # rms of the quad polynomial, share of its swing
COMMON_RESIDUAL = 5e-3       # the same for the common-mode current, which has a fourth order
GRID_MARGIN = 0.02           # a held level further outside the grid fails
FIT_ITERATIONS = 200
QUAD_CLIP = 1.0

ERROR_PATTERNS = ("Error", "error:", "doAnalyses", "Timestep too small",
                  "simulation(s) aborted")


class FitError(Exception):
    pass


# CPU seconds of every ngspice run, by deck name
CPU = {}


# ---- decks and runs ----------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def render(template, folder, name, **values):
    """Deck from a template in model/decks, @KEY@ placeholders filled."""
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    values.setdefault("ROOT", ROOT)
    values.setdefault("OSDI", OSDI)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"{template} leaves {', '.join(sorted(set(left)))} unfilled")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def kit_init(folder, header):
    """.spiceinit that loads the kit's device models named by the header."""
    with open(header) as handle:
        text = handle.read()
    found = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", text, re.MULTILINE)
    if not found:
        raise FitError(f"{header} names no cornerMOSlv.lib, so the kit's models are unknown")
    osdi = sorted(glob.glob(os.path.join(os.path.dirname(found.group(1)), "osdi", "*.osdi")))
    if not osdi:
        raise FitError(f"no OSDI device models beside {found.group(1)}")
    lines = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, plain=False):
    """Runs one ngspice deck in its folder; any error in the log fails."""
    folder, name = os.path.split(deck)
    log = os.path.splitext(deck)[0] + ".log"
    command = ["ngspice", "-b"] + (["-n"] if plain else []) + [name]
    before = cpu_seconds()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise FitError(f"cannot run ngspice: {error.strerror}") from error
    CPU[name] = CPU.get(name, 0.0) + cpu_seconds() - before
    with open(log, errors="replace") as handle:
        text = handle.read()
    for pattern in ERROR_PATTERNS:
        if pattern in text:
            line = next(line for line in text.splitlines() if pattern in line)
            raise FitError(f"{name} failed: {line.strip()} (log {log})")
    if result.returncode != 0:
        raise FitError(f"{name} exited with {result.returncode} (log {log})")
    return log


def read(folder, name):
    try:
        return rawfile.read(os.path.join(folder, name))
    except rawfile.RawFileError as error:
        raise FitError(str(error)) from error


def read_one(folder, name):
    plots = read(folder, name)
    if len(plots) != 1:
        raise FitError(f"{name} holds {len(plots)} plots, not one")
    return plots[0]


def nodeset(folder, listing="operating.txt", name="nodeset.inc"):
    """.nodeset lines from an operating-point listing, for fast later runs."""
    path = os.path.join(folder, listing)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from error
    sets = []
    for line in lines:
        if "=" not in line:
            continue
        node, value = (part.strip() for part in line.split("=", 1))
        if "#" in node or "(" in node:
            continue
        try:
            sets.append(f".nodeset v({node})={float(value):.9g}")
        except ValueError as error:
            raise FitError(f"unparsed operating point line in {path}: {line!r}") from error
    if len(sets) < 20:
        raise FitError(f"{path} lists only {len(sets)} nodes")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(sets) + "\n")


def model_card(terms, name="docmixfe_model"):
    """.model line of docmixfe_va; the supply the terms hold is no model parameter."""
    lines = [f".model {name} docmixfe_va"]
    lines += [f"+ {key}={value:.9g}" for key, value in sorted(terms.items()) if key != "vdd_model"]
    return "\n".join(lines)


def write_terms(terms, path):
    with open(path, "w") as handle:
        for key, value in sorted(terms.items()):
            handle.write(f"{key} = {value:.9g}\n")


def read_terms(path):
    """name = value lines of model terms, SI units."""
    try:
        return parameters(path)
    except RunError as error:
        raise FitError(str(error)) from error


# ---- least squares -------------------------------------------------------------

def least_squares(residual, start, iterations=FIT_ITERATIONS):
    """Levenberg-Marquardt with a numerical Jacobian; returns the parameters."""
    values = np.asarray(start, dtype=float)
    errors = residual(values)
    cost = float(np.sum(errors ** 2))
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, values.size))
        for index in range(values.size):
            step = 1e-6 * max(abs(values[index]), 1e-6)
            moved = values.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        improved = False
        for _ in range(20):
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = values + change
            trial_errors = residual(trial)
            trial_cost = float(np.sum(trial_errors ** 2))
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            return values
        converged = cost - trial_cost < 1e-12 * cost
        values, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged:
            return values
    raise FitError(f"least-squares fit did not converge in {iterations} iterations")


def softplus(x):
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def source_current(voltage, ispec, vp, slope):
    """Quad source current of one pair at its LO pin, EKV form."""
    return ispec * softplus((vp - voltage) / slope) ** 2


def switching_shape(voltage, vp, slope):
    """Derivative of the EKV current over its factor 2, as docmixfe.va has it."""
    x = (vp - voltage) / slope
    return softplus(x) * 0.5 * (1 + np.tanh(0.5 * x))


def squaring_shape(voltage, vp, slope):
    """Second derivative of the EKV current over its factor 2, as docmixfe.va has it."""
    x = (vp - voltage) / slope
    half = 0.5 * (1 + np.tanh(0.5 * x))
    return half * half + softplus(x) * half * (1 - half)


def fit_source_current(voltage, current, low=-0.35, high=0.35):
    """ispec, vp and slope of the LO pin current over the LO swing."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(inside) < 10:
        raise FitError("source current sweep has fewer than 10 points in the LO swing")
    voltage, current = voltage[inside], current[inside]
    peak = float(np.max(np.abs(current)))
    if peak <= 0 or current[np.argmin(voltage)] <= current[np.argmax(voltage)]:
        raise FitError("source current does not rise as the source is pulled low")

    # start from the strong-inversion line of sqrt(I)
    strong = current > 0.25 * peak
    if np.count_nonzero(strong) < 3:
        raise FitError("source current sweep has no strong-inversion points")
    rise, offset = np.polyfit(voltage[strong], np.sqrt(current[strong]), 1)
    if rise >= 0:
        raise FitError("sqrt of the source current does not fall with the source voltage")
    vp = -offset / rise
    slope = 0.05
    ispec = (rise * slope) ** 2
    start = [np.log(ispec), vp, np.log(slope)]

    def residual(values):
        return (source_current(voltage, np.exp(values[0]), values[1], np.exp(values[2])) - current) / peak

    found = least_squares(residual, start)
    errors = residual(found)
    rms, worst = float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors)))
    if rms > SOURCE_RESIDUAL or worst > SOURCE_WORST:
        raise FitError(f"LO pin current fit leaves {100 * rms:.2f} % rms and {100 * worst:.2f} % "
                       f"worst of its peak (bounds {100 * SOURCE_RESIDUAL:.1f} and "
                       f"{100 * SOURCE_WORST:.1f} %)")
    return {"lo_ispec": float(np.exp(found[0])), "lo_vp": float(found[1]),
            "lo_slope": float(np.exp(found[2])), "rms": rms, "worst": worst}


def fit_switching(voltage, gm, low=-0.4, high=0.35):
    """vp and slope of the pair gm against its source voltage, scale free."""
    voltage = np.asarray(voltage, dtype=float)
    gm = np.asarray(gm, dtype=float)
    inside = (voltage >= low) & (voltage <= high)
    voltage, gm = voltage[inside], gm[inside]
    if voltage.size < 10:
        raise FitError("gm sweep has fewer than 10 points")
    peak = float(np.max(np.abs(gm)))
    if peak <= 0 or gm[np.argmin(voltage)] <= max(gm[np.argmax(voltage)], 0):
        raise FitError("pair gm does not rise as its source is pulled low")

    strong = gm > 0.3 * peak
    if np.count_nonzero(strong) < 3:
        raise FitError("gm sweep has no strong-inversion points")
    rise, offset = np.polyfit(voltage[strong], gm[strong], 1)
    if rise >= 0:
        raise FitError("pair gm does not fall with its source voltage")
    vp = -offset / rise
    slope = 0.05
    start = [np.log(-rise * slope), vp, np.log(slope)]

    def residual(values):
        return (np.exp(values[0]) * switching_shape(voltage, values[1], np.exp(values[2])) - gm) / peak

    found = least_squares(residual, start)
    errors = residual(found)
    rms, worst = float(np.sqrt(np.mean(errors ** 2))), float(np.max(np.abs(errors)))
    if rms > SWITCHING_RESIDUAL or worst > SWITCHING_WORST:
        raise FitError(f"switching shape fit leaves {100 * rms:.2f} % rms and {100 * worst:.2f} % "
                       f"worst of the peak gm (bounds {100 * SWITCHING_RESIDUAL:.1f} and "
                       f"{100 * SWITCHING_WORST:.1f} %)")
    return {"sw_vp": float(found[1]), "sw_slope": float(np.exp(found[2])), "rms": rms, "worst": worst}


def quad_polynomial(vd, current, order=3, bound=POLYNOMIAL_RESIDUAL):
    """Coefficients gm, k2, k3 of a current in the gate differential voltage."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.size < order + 3 or vd.size != current.size:
        raise FitError("quad sweep is too short for its polynomial")
    coefficients = np.polyfit(vd, current, order)
    fitted = np.polyval(coefficients, vd)
    scale = float(np.ptp(fitted))
    if scale <= 0:
        raise FitError("quad current does not move with the gate voltage")
    rms = float(np.sqrt(np.mean((fitted - current) ** 2)) / scale)
    if rms > bound:
        raise FitError(f"quad polynomial leaves {rms:.2e} of its swing rms (bound {bound:.0e})")
    ascending = coefficients[::-1]
    return {"gm": float(ascending[1]), "k2": float(ascending[2]),
            "k3": float(ascending[3]) if order >= 3 else 0.0}


# ---- operating point ------------------------------------------------------------

def operating(header, netlist, folder):
    """Operating point with phase P held, and the nodeset it gives."""
    deck = render("operating.sp", folder, "operating.sp", HEADER=header, NETLIST=netlist,
                  START=START_HOLD, IDLE=IDLE_HOLD)
    run(deck)
    nodeset(folder)
    try:
        return parameters(os.path.join(folder, "operating.par"))
    except RunError as error:
        raise FitError(str(error)) from error


# ---- LO drive of the model -----------------------------------------------------

def lo_drive(terms, folder, frf, vdd, name="model_lo"):
    """LO peaks, pin phase difference and pair currents of the model on the balun."""
    f_lo = frf - F_IF
    deck = render("model_lo.sp", folder, f"{name}.sp", VDD=vdd, FLO=f"{f_lo:.9g}",
                  TSTOP=f"{LO_SETTLE + LO_RECORD:.6g}", TMAX=f"{1 / (40 * f_lo):.6g}",
                  RAW=f"{name}.raw", MODEL=model_card(terms))
    run(deck, plain=True)
    plot = read_one(folder, f"{name}.raw")
    time = plot.scale.real
    cycles = int(LO_RECORD * f_lo * 0.999)
    stop = time[-1]
    start = stop - cycles / f_lo
    drive = {}
    for side in "pn":
        grid, values = spectrum.resample(time, plot[f"v(lo{side})"].real, start, stop, LO_POINTS * cycles)
        drive[f"peak_{side}"] = float(np.max(values))
        drive[f"average_{side}"] = float(np.mean(source_current(
            values, terms["lo_ispec"], terms["lo_vp"], terms["lo_slope"])))
        drive[f"phasor_{side}"] = complex(2 * np.mean(values * np.exp(-2j * np.pi * f_lo * (grid - start))))
        drive[f"wave_{side}"] = values
    drive["phase_deg"] = float(np.degrees(np.angle(drive["phasor_p"] / drive["phasor_n"])))
    drive["quad_a"] = drive["average_p"] + drive["average_n"]
    return drive


def on_level(target, other, terms):
    """Pin voltage where the held pair and the idle pair draw target together."""
    def total(voltage):
        return (source_current(voltage, terms["lo_ispec"], terms["lo_vp"], terms["lo_slope"])
                + source_current(other, terms["lo_ispec"], terms["lo_vp"], terms["lo_slope"]))
    low, high = -0.6, 0.6
    if not total(low) > target > total(high):
        raise FitError(f"no held level draws {1e3 * target:.3f} mA")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if total(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def held_levels(drive, terms):
    """Held levels as the common-mode loop bench sets them, at the LO pins.

    Each phase holds the idle pin at its own LO peak and the conducting pin
    where the two pairs draw twice that side's LO-averaged current.
    """
    return {
        "p": on_level(2 * drive["average_p"], drive["peak_n"], terms),
        "n": on_level(2 * drive["average_n"], drive["peak_p"], terms),
    }


# ---- held-phase runs -----------------------------------------------------------

def hold(side, level):
    idle = "n" if side == "p" else "p"
    return [f"alter vhold_{side} dc = {level:.6f}", f"alter vhold_{idle} dc = $&idle_c"]


def source_runs(sides):
    lines = []
    for side in sides:
        idle = "n" if side == "p" else "p"
        lines += [f"alter vhold_{idle} dc = $&idle_c",
                  f"dc vhold_{side} -0.4 0.4 $&source_c vdiff -$&step_c $&step_c $&pair_c",
                  f"write held_source_{side}.raw"]
    return "\n".join(lines)


def sweep_runs(full):
    """Gate sweeps at every held level and the nested gate and source sweep."""
    if not full:
        return "* gate sweeps are left to the full set"
    lines = []
    for side in "pn":
        for index, level in enumerate(GRID):
            lines += hold(side, level)
            lines += ["dc vdiff -$&span_c $&span_c $&step_c", f"write held_sweep_{side}{index}.raw"]
        lines += hold(side, 0) + [
            f"dc vdiff -$&span_c $&span_c $&grain_c vhold_{side} -0.4 0.4 0.02",
            f"write held_nested_{side}.raw"]
    return "\n".join(lines)


def phases(full):
    """Held phases of a run set. The quick set holds phase P alone and reads
    phase N's figures from it at phase N's level, since the two pairs mirror
    each other."""
    return "pn" if full else "p"


def held_runs(full):
    """Control lines for every held state of the grid.

    The quick set leaves out the common-mode run, which a draw measures
    itself, and the noise runs.
    """
    lines = []
    centre = len(GRID) // 2
    for side in phases(full):
        for index, level in enumerate(GRID):
            tag = f"{side}{index}"
            lines += [f"* phase {side}, held at {level:.3f} V"] + hold(side, level)
            if side == "p":
                lines += ["alter vrf ac = 1",
                          "ac lin 1 $&f_rf_c $&f_rf_c",
                          f"write held_rf_hi_{tag}.raw",
                          "alter vgain dc = 0",
                          "ac lin 1 $&f_rf_c $&f_rf_c",
                          f"write held_rf_lo_{tag}.raw",
                          "alter vgain dc = $&vdd_c",
                          "alter vrf ac = 0"]
            lines += ["alter imix_p ac = 1",
                      "alter imix_n ac = -1",
                      "ac lin 1 $&f_if_c $&f_if_c",
                      f"write held_diff_{tag}.raw"]
            if full:
                lines += ["alter imix_n ac = 1",
                          "ac lin 1 $&f_if_c $&f_if_c",
                          f"write held_cm_{tag}.raw"]
            lines += ["alter imix_p ac = 0",
                      "alter imix_n ac = 0",
                      "alter iout_p ac = 1",
                      "alter iout_n ac = -1",
                      "alter icopy_p ac = 1",
                      "alter icopy_n ac = -1",
                      "ac lin 1 $&f_if_c $&f_if_c",
                      f"write held_out_{tag}.raw",
                      "alter iout_p ac = 0",
                      "alter iout_n ac = 0",
                      "alter icopy_p ac = 0",
                      "alter icopy_n ac = 0"]
            if side == "p" and index == centre:
                lines += ["alter vhold_p ac = 1",
                          "alter vhold_n ac = -1",
                          "ac lin 1 $&f_lo_c $&f_lo_c",
                          "write held_lo.raw",
                          "alter vhold_p ac = 0",
                          "alter vhold_n ac = 0"]
            lines.append("")
    if full:
        lines.append("save all")
        for side in "pn":
            for index, level in enumerate(GRID):
                tag = f"{side}{index}"
                lines += hold(side, level)
                lines += ["noise v(xdut.gp, xdut.gn) vrf lin 1 $&f_rf_c $&f_rf_c 1",
                          f"print all > held_noise_rf_{tag}.txt",
                          "noise v(ifp, ifn) vrf lin 1 $&f_if_c $&f_if_c 1",
                          f"print all > held_noise_if_{tag}.txt"]
    return "\n".join(lines)


def value(plot, name):
    vector = plot[name]
    if vector.size != 1:
        raise FitError(f"{name} has {vector.size} points, not one")
    return complex(vector[0])


def held_state(folder, tag, full):
    """Small-signal figures of one held state."""
    state = {}
    if tag.startswith("p"):
        rf = read_one(folder, f"held_rf_hi_{tag}.raw")
        rfin = value(rf, "v(rfin)")
        gate_p, gate_n = value(rf, "v(xdut.gp)"), value(rf, "v(xdut.gn)")
        state["y_in"] = (1 - rfin) / (SOURCE_OHM * rfin)
        state["gain_hi"] = (gate_p - gate_n) / rfin
        state["emf_to_gates"] = gate_p - gate_n
        state["gate_ratio"] = gate_p / gate_n
        low = read_one(folder, f"held_rf_lo_{tag}.raw")
        state["gain_lo"] = (value(low, "v(xdut.gp)") - value(low, "v(xdut.gn)")) / value(low, "v(rfin)")

    diff = read_one(folder, f"held_diff_{tag}.raw")
    state["z_mix"] = value(diff, "v(xdut.mixp)") - value(diff, "v(xdut.mixn)")
    state["diff_ohm"] = value(diff, "v(ifp)") - value(diff, "v(ifn)")
    if full:
        common = read_one(folder, f"held_cm_{tag}.raw")
        state["cm_to_diff"] = value(common, "v(ifp)") - value(common, "v(ifn)")
    out = read_one(folder, f"held_out_{tag}.raw")
    state["z_out_loaded"] = value(out, "v(ifp)") - value(out, "v(ifn)")
    state["z_load"] = value(out, "v(copy_p)") - value(out, "v(copy_n)")
    return state


def lo_capacitance(folder, f_lo):
    """Mean capacitance of the two LO pins, one pair held on and one off."""
    plot = read_one(folder, "held_lo.raw")
    omega = 2 * np.pi * f_lo
    # ngspice counts a source's current into its positive terminal
    on = (-value(plot, "i(vhold_p)") / 1.0).imag / omega
    off = (-value(plot, "i(vhold_n)") / -1.0).imag / omega
    if on <= 0 or off <= 0:
        raise FitError(f"LO pin capacitance {on:.4g} F (on) and {off:.4g} F (off) is not positive")
    return 0.5 * (on + off)


def source_sweeps(folder, full):
    sides = {}
    for side in phases(full):
        plot = read_one(folder, f"held_source_{side}.raw")
        source = plot[f"i(vhold_{side})"].real
        drain = -(plot["i(vout_p)"].real - plot["i(vout_n)"].real)
        voltage = plot.scale.real
        half = voltage.size // 2
        if voltage.size % 2 or not np.allclose(voltage[:half], voltage[half:]):
            raise FitError(f"held_source_{side}.raw does not hold one source sweep at two gate voltages")
        sides[side] = {
            "voltage": voltage[:half],
            "current": 0.5 * (source[:half] + source[half:]),
            "gm": (drain[half:] - drain[:half]) / (2 * GATE_STEP),
        }
    # phase N's gm is negative by the i_ifp - i_ifn convention, and turns
    # positive here, so both sides fit one switching shape
    if "n" in sides:
        sides["n"]["gm"] = -sides["n"]["gm"]
    else:
        sides["n"] = sides["p"]
    return sides


def lo_terms(sides):
    voltage = sides["p"]["voltage"]
    if not np.allclose(voltage, sides["n"]["voltage"]):
        raise FitError("the two source sweeps use different grids")
    current = 0.5 * (sides["p"]["current"] + sides["n"]["current"])
    gm = 0.5 * (sides["p"]["gm"] + sides["n"]["gm"])
    return fit_source_current(voltage, current), fit_switching(voltage, gm)


def sweep_state(folder, tag):
    plot = read_one(folder, f"held_sweep_{tag}.raw")
    vd = plot.scale.real
    current_p = -plot["i(vout_p)"].real
    current_n = -plot["i(vout_n)"].real
    diff = quad_polynomial(vd, current_p - current_n)
    common = quad_polynomial(vd, 0.5 * (current_p + current_n), bound=COMMON_RESIDUAL)
    return {"gm": diff["gm"], "k2": diff["k2"], "k3": diff["k3"], "k2_cm": common["k2"]}


def nested_sweep(folder, side):
    """gm and k3 of one pair against its source voltage."""
    plot = read_one(folder, f"held_nested_{side}.raw")
    vd = plot.scale.real
    count = int(round(2 * SWEEP_SPAN / SWEEP_GRAIN)) + 1
    if vd.size % count:
        raise FitError(f"held_nested_{side}.raw does not hold whole gate sweeps")
    rows = vd.size // count
    sources = -0.4 + 0.02 * np.arange(rows)
    current = -(plot["i(vout_p)"].real - plot["i(vout_n)"].real)
    gm, k3 = [], []
    for row in range(rows):
        cut = slice(row * count, (row + 1) * count)
        coefficients = np.polyfit(vd[cut], current[cut], 3)
        gm.append(coefficients[2])
        k3.append(coefficients[0])
    return sources, np.array(gm), np.array(k3)


def noise_listing(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from error
    for line in lines:
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            values.setdefault(name, float(text))
        except ValueError as error:
            raise FitError(f"unparsed noise line in {path}: {line!r}") from error
    if "onoise_spectrum" not in values:
        raise FitError(f"{path} holds no onoise_spectrum")
    return values


def device_noise(values, groups):
    """Output noise density (V/rtHz) of the devices under the given instance paths."""
    names = [key[len("onoise_"):] for key in values
             if key.startswith("onoise_") and key != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)]
    total = sum(values["onoise_" + name] ** 2 for name in totals)
    if abs(np.sqrt(total) - values["onoise_spectrum"]) > 1e-3 * values["onoise_spectrum"]:
        raise FitError("device noise contributions do not add up to the output noise")
    chosen = sum(values["onoise_" + name] ** 2 for name in totals
                 if any(f".{group}." in f".{name}." for group in groups))
    return float(np.sqrt(chosen))


def noise_state(folder, tag):
    rf = noise_listing(os.path.join(folder, f"held_noise_rf_{tag}.txt"))
    intermediate = noise_listing(os.path.join(folder, f"held_noise_if_{tag}.txt"))
    return {"rf": device_noise(rf, RF_NOISE_GROUPS), "if": device_noise(intermediate, IF_NOISE_GROUPS)}


def interpolate(values, level):
    """Quadratic through the three held levels nearest to level."""
    if level < GRID[0] - GRID_MARGIN or level > GRID[-1] + GRID_MARGIN:
        raise FitError(f"held level {level:.4f} V lies outside the grid {GRID[0]} to {GRID[-1]} V")
    nearest = np.argsort(np.abs(np.asarray(GRID) - level))[:3]
    grid = np.asarray(GRID)[nearest]
    values = np.asarray(values)[nearest]
    real = np.polyval(np.polyfit(grid, values.real, 2), level)
    if np.iscomplexobj(values):
        return complex(real, np.polyval(np.polyfit(grid, values.imag, 2), level))
    return float(real)


def held(header, netlist, folder, frf, levels, full):
    deck = render("held.sp", folder, "held.sp", HEADER=header, NETLIST=netlist,
                  FRF=f"{frf:.9g}", IDLE=IDLE_HOLD, STEP=GATE_STEP, SPAN=SWEEP_SPAN,
                  GRAIN=SWEEP_GRAIN, MIX_P=f"{levels['mix_p']:.9g}", MIX_N=f"{levels['mix_n']:.9g}",
                  SOURCE_STEP=SOURCE_STEP if full else 2 * SOURCE_STEP,
                  SOURCE_RUNS=source_runs(phases(full)), SWEEP_RUNS=sweep_runs(full),
                  HELD_RUNS=held_runs(full))
    run(deck)
    states = {side: [held_state(folder, f"{side}{index}", full) for index in range(len(GRID))]
              for side in phases(full)}
    states.setdefault("n", states["p"])
    sweeps = noise = None
    if full:
        sweeps = {side: [sweep_state(folder, f"{side}{index}") for index in range(len(GRID))]
                  for side in "pn"}
        noise = {side: [noise_state(folder, f"{side}{index}") for index in range(len(GRID))]
                 for side in "pn"}
    return states, sweeps, noise


def at_level(states, level, key):
    return interpolate([state[key] for state in states], level)


# ---- terms from the held states ------------------------------------------------

def input_terms(y_in, frf):
    omega = 2 * np.pi * frf
    if y_in.real <= 0:
        raise FitError(f"input conductance {y_in.real:.4g} S is not positive")
    if y_in.imag >= 0:
        return {"in_g": y_in.real, "in_c": y_in.imag / omega, "in_l": 0.0}
    return {"in_g": y_in.real, "in_c": 0.0, "in_l": -1 / (omega * y_in.imag)}


def output_terms(z_mix, diff_ohm, z_out_loaded, z_load):
    omega = 2 * np.pi * F_IF
    y_mix = 1 / z_mix
    if y_mix.real <= 0 or y_mix.imag <= 0:
        raise FitError(f"mixer output admittance {y_mix:.4g} S is not a conductance with a capacitance")
    y_out = 1 / z_out_loaded - 1 / z_load
    if y_out.real <= 0:
        raise FitError(f"buffer output conductance {y_out.real:.4g} S is not positive")
    loaded = diff_ohm / z_mix
    share = y_out * z_out_loaded
    return {
        "mix_g": y_mix.real, "mix_c": y_mix.imag / omega,
        "out_g": 2 * y_out.real, "out_c": 2 * y_out.imag / omega,
        "buf_gain": float(np.sign(loaded.real)) * abs(loaded),
        "buf_open": 1 / abs(share),
        "buf_phase_error_deg": float(np.degrees(np.angle(loaded / (np.sign(loaded.real) * share)))),
    }


def imbalance(gate_ratio):
    amplitude = abs(gate_ratio) - 1
    phase = float(np.angle(gate_ratio) - np.pi)
    phase = (phase + np.pi) % (2 * np.pi) - np.pi
    if phase <= -np.pi:
        phase += 2 * np.pi
    return float(amplitude), phase


def lo_terms_of(sweep, lo_c, frf, vdd):
    """LO pin load and switching terms from one pair's pin sweep.

    sweep holds the pin voltage, the pair current and the pair gm, phase N's
    gm turned positive, so both sides fit one switching shape.
    """
    source = fit_source_current(sweep["voltage"], sweep["current"])
    switching = fit_switching(sweep["voltage"], sweep["gm"])
    terms = {"f_rf": frf, "f_if": F_IF, "vdd_model": vdd, "lo_c": lo_c}
    terms.update({key: source[key] for key in ("lo_ispec", "lo_vp", "lo_slope")})
    terms.update({key: switching[key] for key in ("sw_vp", "sw_slope")})
    return terms, {"source_fit_rms": source["rms"], "switching_fit_rms": switching["rms"]}


def quick_set(lo_terms, on, small, levels, vdd):
    """Nominal terms of a draw's own kit run, at its held levels.

    small holds the phase P input admittance and gate gain, the gate ratio,
    the mixer output, IF transfer and loaded output impedances as means of
    the two phases, the load's own impedance and each phase's quad gm.
    """
    terms = dict(lo_terms)
    terms["quad_on_p"], terms["quad_on_n"] = on["p"], on["n"]
    terms.update(input_terms(small["y_in"], terms["f_rf"]))
    terms["rf_gain_hi"] = abs(small["gain_hi"])
    terms["s2d_imb_amp"], terms["s2d_imb_phase"] = imbalance(small["gate_ratio"])
    terms["quad_gm_p"], terms["quad_gm_n"] = small["gm_p"], small["gm_n"]
    if terms["quad_gm_p"] <= 0 or terms["quad_gm_n"] >= 0:
        raise FitError("held-phase quad gm has the wrong sign "
                       f"(phase P {terms['quad_gm_p']:.4g}, phase N {terms['quad_gm_n']:.4g} A/V)")
    terms["diff_ohm_re"], terms["diff_ohm_im"] = small["diff_ohm"].real, small["diff_ohm"].imag
    output = output_terms(small["z_mix"], small["diff_ohm"], small["z_out_loaded"], small["z_load"])
    output.pop("buf_phase_error_deg")
    terms.update(output)
    terms["if_dc"] = 0.5 * (levels["if_p"] + levels["if_n"])
    terms["iref_g"] = 50e-6 / levels["iref_v"]
    terms["vdd_g"] = -levels["supply_a"] / vdd
    return terms


def quick_terms(header, netlist, folder, frf, corner, full=False, details=None):
    """Nominal model terms for a two-tone record, from AC and DC runs only.

    Returns a dict of docmixfe_va parameters and vdd_model, the supply they
    hold at. The held levels quad_on_p and quad_on_n are the LO pin voltages
    where quad_gm_p and quad_gm_n hold.

    The quick set comes from the one kit run of model/draw.py, which also
    measures a draw's second-order terms at the same held levels; it holds
    the high range only (rf_gain_lo is left to the full set) and leaves out
    compression and noise. full runs the held-level grid instead and adds
    the low range, compression inputs, noise and the nominal second-order
    terms. details, when a dict, receives the intermediate figures.
    """
    if not full:
        from model import draw
        _, terms, found = draw.measure_all(header, netlist, folder, frf)
        if details is not None:
            details.update(found)
        return terms
    return full_terms(header, netlist, folder, frf, corner, details)


def full_terms(header, netlist, folder, frf, corner, details=None):
    """Full nominal terms from the held-level grid, as the model bench fits them."""
    os.makedirs(folder, exist_ok=True)
    kit_init(folder, header)
    details = {} if details is None else details
    vdd = vdd_of(header)
    details["corner"] = corner

    levels = operating(header, netlist, folder)
    states, sweeps, noise = held(header, netlist, folder, frf, levels, True)

    # LO pin load and switching
    sides = source_sweeps(folder, True)
    source, switching = lo_terms(sides)
    terms = {"f_rf": frf, "f_if": F_IF, "vdd_model": vdd}
    terms.update({key: source[key] for key in ("lo_ispec", "lo_vp", "lo_slope")})
    terms.update({key: switching[key] for key in ("sw_vp", "sw_slope")})
    terms["lo_c"] = lo_capacitance(folder, frf - F_IF)
    details["source_fit_rms"] = source["rms"]
    details["switching_fit_rms"] = switching["rms"]

    drive = lo_drive(terms, folder, frf, vdd)
    on = held_levels(drive, terms)
    terms["quad_on_p"], terms["quad_on_n"] = on["p"], on["n"]
    details["drive"] = drive

    # RF path
    def rf(key):
        return at_level(states["p"], on["p"], key)
    terms.update(input_terms(rf("y_in"), frf))
    terms["rf_gain_hi"] = abs(rf("gain_hi"))
    terms["rf_gain_lo"] = abs(rf("gain_lo"))
    terms["s2d_imb_amp"], terms["s2d_imb_phase"] = imbalance(rf("gate_ratio"))
    details["emf_to_gates"] = rf("emf_to_gates")

    # quad at the held levels
    for key in ("gm", "k2", "k3", "k2_cm"):
        for side in "pn":
            details[f"{key}_{side}"] = interpolate([item[key] for item in sweeps[side]], on[side])
    terms["quad_gm_p"], terms["quad_gm_n"] = details["gm_p"], details["gm_n"]
    terms["quad_k2_p"], terms["quad_k2_n"] = details["k2_p"], details["k2_n"]
    terms["quad_k2_cm"] = 0.5 * (details["k2_cm_p"] + details["k2_cm_n"])
    if terms["quad_gm_p"] <= 0 or terms["quad_gm_n"] >= 0:
        raise FitError("held-phase quad gm has the wrong sign "
                       f"(phase P {terms['quad_gm_p']:.4g}, phase N {terms['quad_gm_n']:.4g} A/V)")

    # mixer output, common-mode path and buffer, mean of the two phases
    keys = ["z_mix", "diff_ohm", "z_out_loaded", "z_load", "cm_to_diff"]
    averaged = {key: 0.5 * (at_level(states["p"], on["p"], key) + at_level(states["n"], on["n"], key))
                for key in keys}
    terms["diff_ohm_re"], terms["diff_ohm_im"] = averaged["diff_ohm"].real, averaged["diff_ohm"].imag
    terms["cm_to_diff_re"] = averaged["cm_to_diff"].real
    terms["cm_to_diff_im"] = averaged["cm_to_diff"].imag
    output = output_terms(averaged["z_mix"], averaged["diff_ohm"], averaged["z_out_loaded"],
                          averaged["z_load"])
    details["buf_phase_error_deg"] = output.pop("buf_phase_error_deg")
    terms.update(output)

    # DC levels and bias
    terms["if_dc"] = 0.5 * (levels["if_p"] + levels["if_n"])
    terms["iref_g"] = 50e-6 / levels["iref_v"]
    terms["vdd_g"] = -levels["supply_a"] / vdd
    details["levels"] = levels

    terms["quad_c3"] = conversion_c3(folder, drive)
    rf_noise = np.mean([interpolate([item["rf"] for item in noise[side]], on[side]) for side in "pn"])
    if_noise = np.mean([interpolate([item["if"] for item in noise[side]], on[side]) for side in "pn"])
    terms["rf_noise"] = float(rf_noise)
    terms["if_noise"] = float(if_noise / abs(averaged["diff_ohm"]))
    details["rf_noise_v"] = float(rf_noise)
    details["if_noise_v"] = float(if_noise)
    return terms


def conversion_c3(folder, drive):
    """Third-order coefficient of the quad, relative, as the LO weights it.

    The IF fundamental and IM3 come from the first LO harmonic of the pair gm
    and k3 along the LO waveform, so c3 is the ratio of the two, less the
    cubic of the model's clip.
    """
    harmonic = {"gm": 0j, "k3": 0j}
    for side in "pn":
        sources, gm, k3 = nested_sweep(folder, side)
        wave = drive[f"wave_{side}"]
        if wave.min() < sources[0] or wave.max() > sources[-1]:
            raise FitError(f"LO swing {wave.min():.3f} to {wave.max():.3f} V leaves the nested sweep")
        phase = np.exp(-2j * np.pi * np.arange(wave.size) / LO_POINTS)
        harmonic["gm"] += np.mean(np.interp(wave, sources, gm) * phase)
        harmonic["k3"] += np.mean(np.interp(wave, sources, k3) * phase)
    if abs(harmonic["gm"]) <= 0:
        raise FitError("the quad gm has no first LO harmonic")
    ratio = harmonic["k3"] / harmonic["gm"]
    return float(ratio.real) + 1 / (3 * QUAD_CLIP ** 2)


def vdd_of(header):
    with open(header) as handle:
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE)
    if not found:
        raise FitError(f"{header} sets no vdd")
    return float(found.group(1))


# ---- compression -----------------------------------------------------------------

COMPRESSION_DBM = (-40.0, -20.0, -15.0, -10.0)
BUFFER_TONES = (0.01, 0.06, 0.12, 0.2)
BUFFER_LINES = {15e6: 3, 35e6: 7, 5e6: 1, 55e6: 11}
BUFFER_SETTLE = 200e-9
BUFFER_WINDOW = 200e-9
COMPRESSION_RESIDUAL = 0.1   # rms of the compression fit in dB
TWO_TONE_RESIDUAL = 1.0     # rms of the buffer's two-tone fit in dB, IM3 lines included
RF_CYCLES = 6


def emf_of(dbm):
    return 2 * np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def saturating(x, sat, c3):
    return sat * np.tanh((x + c3 * x ** 3) / sat)


def describing(amplitude, sat, c3, points=256):
    """Fundamental amplitude of the saturating polynomial driven by a cosine."""
    angle = 2 * np.pi * (np.arange(points) + 0.5) / points
    wave = saturating(amplitude * np.cos(angle), sat, c3)
    return 2 * np.mean(wave * np.cos(angle))


def fit_compression(linear, measured):
    """sat and c3 that give the measured fundamental for each linear amplitude."""
    linear = np.asarray(linear, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if linear.size < 2 or np.any(linear <= 0) or np.any(measured <= 0):
        raise FitError("compression fit needs two or more positive amplitudes")
    ratio_db = 20 * np.log10(measured / linear)

    def residual(values):
        sat, c3 = np.exp(np.clip(values[0], -30, 30)), values[1]
        model = np.array([describing(x, sat, c3) for x in linear])
        return 20 * np.log10(np.maximum(model, 1e-30) / linear) - ratio_db

    best = None
    for sat in (0.5, 1.0, 2.0):
        start = [np.log(sat * linear.max()), 0.0]
        try:
            found = least_squares(residual, start)
        except FitError:
            continue
        cost = float(np.sum(residual(found) ** 2))
        if best is None or cost < best[1]:
            best = (found, cost)
    if best is None:
        raise FitError("compression fit did not converge from any start")
    rms = float(np.sqrt(best[1] / linear.size))
    if rms > COMPRESSION_RESIDUAL:
        raise FitError(f"compression fit leaves {rms:.3f} dB rms (bound {COMPRESSION_RESIDUAL} dB)")
    return {"sat": float(np.exp(best[0][0])), "c3": float(best[0][1]), "rms": rms}


def rf_compression(header, netlist, folder, frf, on_p, vdd):
    """Gate amplitude at rising tone levels in both ranges, phase P held."""
    tstop = (RF_CYCLES + 5) / frf
    runs = []
    for gain_range, level in (("hi", vdd), ("lo", 0.0)):
        for index, dbm in enumerate(COMPRESSION_DBM):
            runs += [f"alterparam tone = {emf_of(dbm):.9g}", "reset",
                     f"alter vhold_p dc = {on_p:.6f}", f"alter vhold_n dc = {IDLE_HOLD}",
                     "alter rrf = 1e12", "alter rtone = 50", f"alter vgain dc = {level}",
                     f"tran 1p {tstop:.6g} 0 $&tmax_c", f"write compression_{gain_range}_{index}.raw"]
    deck = render("compression.sp", folder, "compression.sp", HEADER=header, NETLIST=netlist,
                  FRF=f"{frf:.9g}", TONE_RUNS="\n".join(runs))
    run(deck)
    window = RF_CYCLES / frf
    result = {}
    for gain_range in ("hi", "lo"):
        amplitudes = []
        for index, dbm in enumerate(COMPRESSION_DBM):
            plot = read_one(folder, f"compression_{gain_range}_{index}.raw")
            time = plot.scale.real
            gates = (plot["v(xdut.gp)"] - plot["v(xdut.gn)"]).real
            amplitudes.append(abs(spectrum.tone(time, gates, frf, time[-1] - window, window)))
        emf = np.array([emf_of(dbm) for dbm in COMPRESSION_DBM])
        gain = amplitudes[0] / emf[0]
        linear = gain * emf[1:]
        result[gain_range] = fit_compression(linear, np.array(amplitudes[1:]))
        result[gain_range]["small_gain"] = float(gain)
    return result


def two_tone_lines(sat, c3, low, high, points=256):
    """Output lines of the saturating polynomial for two tones of linear
    amplitude low (15 MHz) and high (35 MHz), on the 5 MHz grid."""
    phase = 2 * np.pi * np.arange(points) / points
    wave = saturating(low * np.cos(3 * phase) + high * np.cos(7 * phase), sat, c3)
    spectrum_ = 2 * np.fft.rfft(wave) / points
    return {freq: abs(spectrum_[index]) for freq, index in BUFFER_LINES.items()}


def fit_two_tone(linear, measured):
    """sat and c3 from two-tone records of a stage.

    linear holds (low, high) linear output amplitudes a record, measured the
    output lines of the same record by frequency. Every line enters in dB, so
    the IM3 products weigh as much as the compressed tones.
    """
    if len(linear) != len(measured) or len(linear) < 2:
        raise FitError("two-tone fit needs two or more records")
    largest = max(max(pair) for pair in linear)

    def residual(values):
        sat, c3 = np.exp(np.clip(values[0], -30, 30)), values[1]
        errors = []
        for (low, high), lines in zip(linear, measured):
            model = two_tone_lines(sat, c3, low, high)
            for freq in BUFFER_LINES:
                errors.append(20 * np.log10(max(model[freq], 1e-30) / lines[freq]))
        return np.array(errors)

    best = None
    for sat in (0.5, 1.0, 2.0):
        for c3 in (-1.0, 0.0, 1.0):
            try:
                found = least_squares(residual, [np.log(sat * largest), c3 / largest ** 2])
            except FitError:
                continue
            cost = float(np.sum(residual(found) ** 2))
            if best is None or cost < best[1]:
                best = (found, cost)
    if best is None:
        raise FitError("two-tone fit did not converge from any start")
    rms = float(np.sqrt(best[1] / (len(linear) * len(BUFFER_LINES))))
    if rms > TWO_TONE_RESIDUAL:
        raise FitError(f"two-tone fit leaves {rms:.3f} dB rms (bound {TWO_TONE_RESIDUAL} dB)")
    return {"sat": float(np.exp(best[0][0])), "c3": float(best[0][1]), "rms": rms}


def buffer_compression(header, netlist, folder, vcm):
    """Buffer alone into the IF load, two tones at rising levels.

    The lowest level gives the linear gain at each tone; the others give the
    compressed tones and the IM3 products that the saturating polynomial must
    follow.
    """
    tstop = BUFFER_SETTLE + BUFFER_WINDOW
    runs = []
    for index, tone in enumerate(BUFFER_TONES):
        runs += [f"alterparam tone = {tone}", "reset",
                 f"tran 0.1n {tstop:.6g} 0 0.25n", f"write buffer_{index}.raw"]
    deck = render("buffer.sp", folder, "buffer.sp", HEADER=header, NETLIST=netlist,
                  VCM=f"{vcm:.9g}", TONE_RUNS="\n".join(runs))
    run(deck)
    grid = [5e6 * k for k in range(1, 41)]
    inputs, outputs = [], []
    for index in range(len(BUFFER_TONES)):
        plot = read_one(folder, f"buffer_{index}.raw")
        time = plot.scale.real
        inputs.append(spectrum.fit_tones(time, (plot["v(inp)"] - plot["v(inn)"]).real, grid,
                                         BUFFER_SETTLE, tstop, drift_order=1))
        outputs.append(spectrum.fit_tones(time, (plot["v(ifp)"] - plot["v(ifn)"]).real, grid,
                                          BUFFER_SETTLE, tstop, drift_order=1))
    gains = {freq: outputs[0][freq] / inputs[0][freq] for freq in (15e6, 35e6)}
    linear = [(abs(gains[15e6] * item[15e6]), abs(gains[35e6] * item[35e6])) for item in inputs[1:]]
    measured = [{freq: abs(item[freq]) for freq in BUFFER_LINES} for item in outputs[1:]]
    found = fit_two_tone(linear, measured)
    found["small_gain"] = float(abs(gains[15e6]))
    return found


def compression_terms(header, netlist, folder, frf, terms, details):
    vdd = vdd_of(header)
    rf = rf_compression(header, netlist, folder, frf, terms["quad_on_p"], vdd)
    buffer = buffer_compression(header, netlist, folder, 0.5 * (details["levels"]["mix_p"]
                                                                + details["levels"]["mix_n"]))
    details["rf_compression"] = rf
    details["buffer_compression"] = buffer
    return {"rf_sat_hi": rf["hi"]["sat"], "rf_c3_hi": rf["hi"]["c3"],
            "rf_sat_lo": rf["lo"]["sat"], "rf_c3_lo": rf["lo"]["c3"],
            "buf_sat": buffer["sat"], "buf_c3": buffer["c3"]}
