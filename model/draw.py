# ==============================================================================
# draw.py   per-draw second-order terms on transistors
# ==============================================================================

import cmath
import math
import os
import subprocess

import numpy as np

from meas import rawfile
from meas.runfiles import RunError, parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TERMS = ("s2d_imb_amp", "s2d_imb_phase",
         "quad_gm_p", "quad_gm_n", "quad_k2_p", "quad_k2_n", "quad_k2_cm",
         "cm_to_diff_re", "cm_to_diff_im", "diff_ohm_re", "diff_ohm_im",
         "buf_k2")

F_IF = 20e6
QUAD_SPAN = 0.04
BUFFER_SPAN = 0.06
LOG_ERRORS = ("Error", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted")


class DrawError(Exception):
    pass


# ---- held LO levels ----------------------------------------------------------
# LO peaks at LOP and LON (V), the -3 dBm LO through the worst-case balun
# into the whole circuit with the extracted core, no mismatch (the 100 ns LO
# run of cmfb_loop). The idle pin of a held phase sits at its own peak.
LO_PEAK = {
    "tt":        {2.0e9: (0.2827, 0.2237), 3.7e9: (0.3303, 0.2581)},
    "slow_hot":  {2.0e9: (0.2931, 0.2340), 3.7e9: (0.3483, 0.2734)},
    "slow_cold": {2.0e9: (0.2748, 0.2162), 3.7e9: (0.3180, 0.2472)},
    "fast_cold": {2.0e9: (0.2690, 0.2107), 3.7e9: (0.3090, 0.2387)},
}

# The conducting side's pin is held at this share of its own LO peak, below
# VSS. It is the pin level at which a DC hold through 100 ohm draws twice the
# side's LO-averaged current, read against 100 ns LO transients through the
# balun at the four corners: LON keeps -0.75 within 1 %, LOP moves with frf.
SOURCE_SHARE = {2.0e9: (-0.668, -0.755), 3.7e9: (-0.634, -0.749)}


def _band_point(table, frf):
    low, high = sorted(table)
    if not 0.99 * low <= frf <= 1.01 * high:
        raise DrawError(f"frf {frf:.4g} Hz lies outside the held-level rule "
                        f"({low:.3g} to {high:.3g} Hz)")
    weight = (frf - low) / (high - low)
    return tuple((1 - weight) * a + weight * b for a, b in zip(table[low], table[high]))


def held_levels(corner, frf):
    """Pin level of the conducting side and of the idle side, per phase."""
    if corner not in LO_PEAK:
        raise DrawError(f"no LO peak for corner {corner!r} (has {', '.join(LO_PEAK)})")
    peak_p, peak_n = _band_point(LO_PEAK[corner], frf)
    share_p, share_n = _band_point(SOURCE_SHARE, frf)
    return {"p": {"on": share_p * peak_p, "idle": peak_n},
            "n": {"on": share_n * peak_n, "idle": peak_p}}


# ---- fits and readings -------------------------------------------------------

def fit_polynomial(x, y, order, bound):
    """Least-squares coefficients c0..c_order, lowest first.

    The fit fails when its RMS residual exceeds bound times the RMS of y about
    its mean, so a curve the order cannot follow never yields a coefficient.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < order + 3:
        raise DrawError(f"fit of order {order} needs at least {order + 3} points, has {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DrawError("fit data hold a value that is not finite")
    scale = np.max(np.abs(x))
    if scale == 0:
        raise DrawError("fit abscissa has no span")
    basis = np.vander(x / scale, order + 1, increasing=True)
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ solution
    spread = np.sqrt(np.mean((y - np.mean(y)) ** 2))
    rms = np.sqrt(np.mean(residual ** 2))
    if rms > bound * spread:
        raise DrawError(f"polynomial of order {order} leaves an RMS residual of {rms:.3g}, "
                        f"over {bound:g} of the data's {spread:.3g}")
    return solution / scale ** np.arange(order + 1)


def imbalance(gate_p, gate_n):
    """Amplitude and phase imbalance of gp against gn, which should be opposite."""
    if gate_n == 0 or gate_p == 0:
        raise DrawError("a quad gate has no RF signal")
    ratio = gate_p / gate_n
    phase = cmath.phase(-ratio)
    if phase <= -math.pi:
        phase += 2 * math.pi
    return abs(ratio) - 1, phase


# ---- deck --------------------------------------------------------------------
# One ngspice run holds each LO phase in turn, the LO pins set by DC sources.
# An S-parameter analysis gives every small-signal transfer of a phase from
# one operating point. One DC sweep then drives the quad gates and the buffer
# gates together while the mixer outputs are held, phase P first, then across
# to phase N, because the crossing costs fewer Newton iterations than the
# operating point a second sweep would start from. Bench resistors of 1e12 ohm
# are switched to 1 mohm by alter to hold or drive a node in the sweep only.

# Port 1 is the RF source. Each other port meets its node through 1 F, so it
# carries no DC, and its minus side is VSS or the paired node. The analysis
# inverts a dense matrix per frequency at a cost that grows steeply with the
# port count (12 ms at six ports, 56 ms at seven), so the IF output is one
# differential port and the buffer gates have none.
PORTS = (("rfin", "rfin", "0"), ("gate_p", "xdut.gp", "0"), ("gate_n", "xdut.gn", "0"),
         ("mix_p", "xdut.mixp", "0"), ("mix_n", "xdut.mixn", "0"), ("out", "ifp", "ifn"))
PORT = {name: index + 1 for index, (name, _, _) in enumerate(PORTS)}
PORT_FARAD = 1.0

# The sweep runs a time-like variable over 0 to 3: phase P from 0 to 1, the
# crossing from 1 to 2, phase N from 2 to 3.
SWEEP_POINTS = 17
SWEEP_STEP = 1.0 / (SWEEP_POINTS - 1)
PHASE_SPAN = {"p": (0.0, 1.0), "n": (2.0, 3.0)}
SWEEP_END = 3.0
SMALL_SIGNAL_TIME = {"p": 0.0, "n": 3.0}

DECK = """docmixfe per-draw second-order terms
.include {header}
.include {netlist}
.include {root}/circuit/docmixfe.sp
.include {root}/bench/lib/if_load.sp

* ---- supply, bias and range --------------------------------------------------
Vsupply vdd        0        {{vdd}}
Iref    vdd        iref     50u
Vgain   gain_drive 0        {{vdd}}
Rgain   gain_drive gain     1k

* ---- RF source, port 1 -----------------------------------------------------------
Vrf     rfin       0        dc 0 ac 0 portnum 1 z0 50

* ---- observation and injection ports ------------------------------------------
{ports}
* ---- sweep variable, LO pins held in each phase ------------------------------------
Vtime   time       0        0
Bphase  phase      0        V = pwl(v(time), -1,0, 1,0, 2,1, 4,1)
Bsweep  sweep      0        V = pwl(v(time), -1,-1, 0,-1, 1,1, 2,-1, 3,1, 4,1)
Bhold_p lop        0        V = {pin_p_p:.6f} + {pin_p_step:.6f}*v(phase)
Bhold_n lon        0        V = {pin_n_p:.6f} + {pin_n_step:.6f}*v(phase)

* ---- swept drives: quad gates about VGQ, buffer gates about their bias --------
* Each gate drive returns its current into the node it is referred to, so the
* mismatched gate resistors pull no DC out of VGQ while the gates are swept.
Egate_p gate_p     xdut.vgq sweep 0 {quad_half}
Egate_n gate_n     xdut.vgq sweep 0 {quad_minus}
Rgate_p gate_p     xdut.gp  1e12
Rgate_n gate_n     xdut.gn  1e12
Vrest_p rest_p     0        0.5
Vrest_n rest_n     0        0.5
Ebuf_p  buffer_p   rest_p   sweep 0 {buffer_half}
Ebuf_n  buffer_n   rest_n   sweep 0 {buffer_minus}
Rbuf_p  buffer_p   xdut.xbuffer.gp 1e12
Rbuf_n  buffer_n   xdut.xbuffer.gn 1e12

* ---- mixer outputs held in the sweep -------------------------------------------------
Vmix_p  mix_p      0        0.6
Vmix_n  mix_n      0        0.6
Rmix_p  mix_p      xdut.mixp 1e12
Rmix_n  mix_n      xdut.mixn 1e12

* ---- device under test and IF load -------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

.control
set num_threads=1

* From the kit's initial junction values Newton never converges alone, so
* each operating point starts with gmin stepping. Its steps of 3 took a fifth
* fewer iterations than the default 10 over the four corners, and source
* stepping alone failed at slow_cold.
option keepopinfo noopiter gminfactor=3
echo "frf = {frf:.6e}" > {terms}
{small_signal}
* ---- mixer outputs at the mean of the two phases' levels ---------------------------
let mix_p = ($mix_p_p + $mix_p_n)/2
let mix_n = ($mix_n_p + $mix_n_n)/2
echo "mix_p = $&mix_p" >> {terms}
echo "mix_n = $&mix_n" >> {terms}
alter vmix_p dc = $&mix_p
alter vmix_n dc = $&mix_n
alter vrest_p dc = $rest_p
alter vrest_n dc = $rest_n
alter rmix_p = 1m
alter rmix_n = 1m
alter rgate_p = 1m
alter rgate_n = 1m
alter rbuf_p = 1m
alter rbuf_n = 1m

* ---- DC sweep, both phases -------------------------------------------------------------
dc vtime 0 {end:g} {step:.6f}
let drain_p = -i(vmix_p)
let drain_n = -i(vmix_n)
let out = v(ifp) - v(ifn)
write dc.raw drain_p drain_n out
echo "finished = 1" >> {terms}
.endc
.end
"""

SMALL_SIGNAL = """
* ---- phase {phase}, small signal --------------------------------------------------
alter vtime dc = {time:g}
sp lin 3 {fif:.6e} {frf:.6e}
write sp_{phase}.raw {impedances}
setplot op{index}
let mix_p = v(xdut.mixp)
let mix_n = v(xdut.mixn)
let rest_p = v(xdut.xbuffer.gp)
let rest_n = v(xdut.xbuffer.gn)
let pin = v(lo{phase})
echo "mix_p_{phase} = $&mix_p" >> {terms}
echo "mix_n_{phase} = $&mix_n" >> {terms}
echo "pin_{phase} = $&pin" >> {terms}
set mix_p_{phase} = "$&mix_p"
set mix_n_{phase} = "$&mix_n"
set rest_p = "$&rest_p"
set rest_n = "$&rest_n"
"""


def impedance_names():
    return [f"z_{row}_{column}" for row in range(1, len(PORTS) + 1)
            for column in range(1, len(PORTS) + 1)]


def deck_text(header, netlist, frf, levels, terms_file="draw.par"):
    ports = "".join(f"Vport{index} port{index} {minus} dc 0 ac 0 portnum {index} z0 1e9\n"
                    f"Cport{index} port{index} {plus} {PORT_FARAD:g}\n"
                    for index, (_, plus, minus) in enumerate(PORTS[1:], start=2))
    pin_p = (levels["p"]["on"], levels["n"]["idle"])
    pin_n = (levels["p"]["idle"], levels["n"]["on"])
    small_signal = [SMALL_SIGNAL.format(phase=phase, index=index, time=SMALL_SIGNAL_TIME[phase],
                                        fif=F_IF, frf=frf, terms=terms_file,
                                        impedances=" ".join(impedance_names()))
                    for index, phase in enumerate("pn", start=1)]
    return DECK.format(header=os.path.abspath(header), netlist=os.path.abspath(netlist), root=ROOT,
                       ports=ports, pin_p_p=pin_p[0], pin_p_step=pin_p[1] - pin_p[0],
                       pin_n_p=pin_n[0], pin_n_step=pin_n[1] - pin_n[0],
                       quad_half=QUAD_SPAN / 2, quad_minus=-QUAD_SPAN / 2,
                       buffer_half=BUFFER_SPAN / 2, buffer_minus=-BUFFER_SPAN / 2,
                       terms=terms_file, frf=frf, small_signal="".join(small_signal),
                       end=SWEEP_END, step=SWEEP_STEP)


# ---- run and read --------------------------------------------------------------

QUAD_BOUND = 1e-5
COMMON_BOUND = 1e-3
BUFFER_BOUND = 1e-4
BUFFER_ORDER = 5


def check_log(text, source):
    for line in text.splitlines():
        for marker in LOG_ERRORS:
            if marker in line:
                raise DrawError(f"{source} failed: {line.strip()}")


def run_ngspice(deck, folder, log_name):
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        with open(log_path, errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise DrawError(f"cannot run ngspice on {deck}: {error.strerror}") from error
    check_log(text, f"ngspice run {deck} (log {log_path})")
    if result.returncode != 0:
        raise DrawError(f"ngspice run {deck} exited with {result.returncode} (log {log_path})")


def read_values(path):
    """Scalar results of the deck, which must have reached its last line."""
    try:
        values = parameters(path)
    except RunError as error:
        raise DrawError(str(error)) from error
    if values.get("finished") != 1:
        raise DrawError(f"{path}: the draw deck stopped before its last step")
    missing = [f"{name}_{phase}" for name in ("mix_p", "mix_n", "pin") for phase in "pn"
               if f"{name}_{phase}" not in values]
    if missing:
        raise DrawError(f"{path} lacks {', '.join(missing)}")
    return values


def _plot(path):
    try:
        return rawfile.read_one(path)
    except rawfile.RawFileError as error:
        raise DrawError(str(error)) from error


def _vector(plot, path, name):
    try:
        return plot[name]
    except rawfile.RawFileError as error:
        raise DrawError(f"{path}: {error}") from error


def read_sweeps(path, names=("i(drain_p)", "i(drain_n)", "out")):
    """Gate drive and the named vectors of each phase's part of the sweep."""
    plot = _plot(path)
    time = np.real(plot.scale)
    expected = int(round(SWEEP_END / SWEEP_STEP)) + 1
    if len(time) != expected:
        raise DrawError(f"{path}: sweep has {len(time)} points, not {expected}")
    vectors = [np.real(_vector(plot, path, name)) for name in names]
    phases = {}
    for phase, (start, stop) in PHASE_SPAN.items():
        inside = (time >= start - SWEEP_STEP / 4) & (time <= stop + SWEEP_STEP / 4)
        if np.count_nonzero(inside) != SWEEP_POINTS:
            raise DrawError(f"{path}: phase {phase} holds {np.count_nonzero(inside)} points, "
                            f"not {SWEEP_POINTS}")
        drive = -1 + 2 * (time[inside] - start) / (stop - start)
        phases[phase] = (drive, [vector[inside] for vector in vectors])
    return phases


def read_impedances(path, frf):
    """Impedance matrix at the IF and at frf, ports numbered from 1."""
    plot = _plot(path)
    freqs = np.real(plot.scale)
    matrices = {}
    for label, target in (("if", F_IF), ("rf", frf)):
        index = int(np.argmin(np.abs(freqs - target)))
        if abs(freqs[index] - target) > 1e-6 * target:
            raise DrawError(f"{path}: no point at {target:.4g} Hz")
        size = len(PORTS)
        matrix = np.zeros((size + 1, size + 1), dtype=complex)
        for row in range(1, size + 1):
            for column in range(1, size + 1):
                matrix[row, column] = _vector(plot, path, f"z_{row}_{column}")[index]
        matrices[label] = matrix
    return matrices


def phase_transfers(matrices):
    """Gate signals per volt of source EMF and the IF transfers of one phase."""
    rf, at_if = matrices["rf"], matrices["if"]
    rfin, gate_p, gate_n = PORT["rfin"], PORT["gate_p"], PORT["gate_n"]
    mix_p, mix_n, out = PORT["mix_p"], PORT["mix_n"], PORT["out"]
    drive = rf[rfin, rfin] + 50.0
    series = 1 / (2j * math.pi * F_IF * PORT_FARAD)
    mix_diff = (at_if[mix_p, mix_p] - series) - at_if[mix_p, mix_n] \
        - at_if[mix_n, mix_p] + (at_if[mix_n, mix_n] - series)
    return {"gate_p": rf[gate_p, rfin] / drive,
            "gate_n": rf[gate_n, rfin] / drive,
            "cm_to_diff": at_if[out, mix_p] + at_if[out, mix_n],
            "diff_ohm": at_if[out, mix_p] - at_if[out, mix_n],
            "mix_ohm": mix_diff,
            "buffer_if": (at_if[out, mix_p] - at_if[out, mix_n]) / mix_diff}


def quad_terms(drive, drain_p, drain_n):
    """gm and k2 of the differential current and k2 of the common mode."""
    vd = QUAD_SPAN * np.asarray(drive)
    difference = np.asarray(drain_p) - np.asarray(drain_n)
    common = (np.asarray(drain_p) + np.asarray(drain_n)) / 2
    diff_fit = fit_polynomial(vd, difference, 3, QUAD_BOUND)
    common_fit = fit_polynomial(vd, common, 3, COMMON_BOUND)
    return {"gm": diff_fit[1], "k2": diff_fit[2], "k2_cm": common_fit[2]}


def buffer_k2(drive, out, buffer_if):
    """Second-order coefficient referred to the buffer's differential input.

    The sweep drives the inverter gates, so the coefficient is scaled by the
    input coupling at the IF, the buffer's IF gain over its gain from the gates.
    """
    gate = BUFFER_SPAN * np.asarray(drive)
    fit = fit_polynomial(gate, out, BUFFER_ORDER, BUFFER_BOUND)
    if fit[1] == 0:
        raise DrawError("the buffer output does not move with its gates")
    coupling = abs(buffer_if) / abs(fit[1])
    return {"buffer_gain": float(np.sign(fit[1])) * abs(buffer_if), "buffer_coupling": coupling,
            "buf_k2": fit[2] * coupling ** 2}


def measure(header, netlist, folder, frf, corner=None):
    """Per-draw terms of the contract for one mismatch draw, from one ngspice run."""
    return measure_details(header, netlist, folder, frf, corner)[0]


def measure_details(header, netlist, folder, frf, corner=None):
    """The terms, and the gate gain, held levels and transfers behind them."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    levels = held_levels(corner, frf)
    deck = os.path.join(folder, "draw.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, frf, levels))
    for stale in ("draw.par", "dc.raw", "sp_p.raw", "sp_n.raw"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    run_ngspice("draw.sp", folder, "draw.log")
    values = read_values(os.path.join(folder, "draw.par"))

    sweeps = read_sweeps(os.path.join(folder, "dc.raw"))
    phases = {}
    for phase in "pn":
        transfers = phase_transfers(read_impedances(os.path.join(folder, f"sp_{phase}.raw"), frf))
        drive, (drain_p, drain_n, out) = sweeps[phase]
        transfers.update(quad_terms(drive, drain_p, drain_n))
        transfers.update(buffer_k2(drive, out, transfers["buffer_if"]))
        phases[phase] = transfers

    gate_p = (phases["p"]["gate_p"] + phases["n"]["gate_p"]) / 2
    gate_n = (phases["p"]["gate_n"] + phases["n"]["gate_n"]) / 2
    amplitude, phase = imbalance(gate_p, gate_n)
    cm_to_diff = (phases["p"]["cm_to_diff"] + phases["n"]["cm_to_diff"]) / 2
    diff_ohm = (phases["p"]["diff_ohm"] + phases["n"]["diff_ohm"]) / 2
    terms = {"s2d_imb_amp": amplitude, "s2d_imb_phase": phase,
             "quad_gm_p": phases["p"]["gm"], "quad_gm_n": phases["n"]["gm"],
             "quad_k2_p": phases["p"]["k2"], "quad_k2_n": phases["n"]["k2"],
             "quad_k2_cm": (phases["p"]["k2_cm"] + phases["n"]["k2_cm"]) / 2,
             "cm_to_diff_re": cm_to_diff.real, "cm_to_diff_im": cm_to_diff.imag,
             "diff_ohm_re": diff_ohm.real, "diff_ohm_im": diff_ohm.imag,
             "buf_k2": phases["p"]["buf_k2"]}
    extras = {"gate_gain": abs(gate_p - gate_n), "buffer_gain": phases["p"]["buffer_gain"],
              "buffer_coupling": phases["p"]["buffer_coupling"],
              "mix_ohm_re": ((phases["p"]["mix_ohm"] + phases["n"]["mix_ohm"]) / 2).real,
              "mix_ohm_im": ((phases["p"]["mix_ohm"] + phases["n"]["mix_ohm"]) / 2).imag}
    for phase in "pn":
        extras[f"pin_{phase}"] = values[f"pin_{phase}"]
        extras[f"quad_k2_cm_{phase}"] = phases[phase]["k2_cm"]
    for name, value in list(terms.items()) + list(extras.items()):
        if not math.isfinite(value):
            raise DrawError(f"{name} is not finite")
    return terms, extras


def write_terms(path, terms):
    with open(path, "w") as handle:
        for name, value in terms.items():
            handle.write(f"{name} = {value:.9e}\n")


def read_terms(path, names=TERMS):
    try:
        values = parameters(path)
    except RunError as error:
        raise DrawError(str(error)) from error
    missing = [name for name in names if name not in values]
    if missing:
        raise DrawError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}
