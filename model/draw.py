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
from model import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TERMS = ("s2d_imb_amp", "s2d_imb_phase",
         "quad_gm_p", "quad_gm_n", "quad_k2_p", "quad_k2_n", "quad_k2_cm",
         "cm_to_diff_re", "cm_to_diff_im", "diff_ohm_re", "diff_ohm_im",
         "buf_k2", "buf_k2_q")

# ---- held conditions -----------------------------------------------------------
# The terms follow the contract's definitions, with these held conditions:
#   - the LO pins are held directly by sources, the conducting pin at the
#     model's held level and the idle pin at its own LO peak (held_levels),
#   - the quad gates are driven about VGQ by sources referred to it,
#   - each mixer output is held at its own DC level, the mean of its two
#     phases' operating points, rather than both at their common mode,
#   - quad_k2_p and quad_k2_n come from gate sweeps of each pair at nine pin
#     levels over its own LO swing, the other pair idle. A threshold mismatch
#     moves the coefficient most where the pair turns on and off, not at the
#     held level, so each term is the mean over the model's LO cycle, divided
#     by the mean of the model's square-law weight (cycle_k2),
#   - cm_to_diff, diff_ohm and the gate imbalance come from S-parameters of
#     each held phase with the gates and outputs free, as means of the phases,
#   - buf_k2 and buf_k2_q come from DC sweeps of the buffer gates in phase P,
#     referred to the buffer input by its gain at the IF, instead of a two-tone
#     run, with the common-mode part carried to the IF as below.

F_IF = 20e6
QUAD_SPAN = 0.04
BUFFER_SPAN = 0.06
# A missing vector is only a warning in ngspice, and would leave a value
# unwritten, so it fails the run as well.
LOG_ERRORS = ("Error", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted",
              "is not available")


class DrawError(Exception):
    pass


# ---- held LO levels ----------------------------------------------------------
# The levels come from the model's own LO pin load on the balun, fitted from
# the first part of the same kit run, by the rule of fit.held_levels: each
# phase holds the idle pin at its own LO peak and the conducting pin where the
# two pairs draw twice that side's LO-averaged current. quick_terms gives the
# same levels to the model as quad_on_p and quad_on_n.

def held_levels(drive, terms):
    """Pin level of the conducting side and of the idle side, per phase."""
    on = fit.held_levels(drive, terms)
    return {"p": {"on": on["p"], "idle": drive["peak_n"]},
            "n": {"on": on["n"], "idle": drive["peak_p"]}}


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
# One ngspice process with the kit's models runs every analysis of a draw. It
# is driven through ngspice's pipe mode, because the held levels that its
# second part needs come from its first part through the model's LO run.
#
# First part: an AC run at the IF and the LO with phase P held at a start
# level, which gives the LO pin admittance, the load copy and the DC levels,
# and a DC sweep of the LOP pin at two gate voltages for the pin current and
# the pair gm. Second part: an S-parameter analysis per held phase, and one DC
# sweep that drives the quad gates and the buffer gates together while the
# mixer outputs are held, phase P first, then across to phase N, because the
# crossing costs fewer Newton iterations than another operating point. Bench
# resistors of 1e12 ohm are switched to 1 mohm by alter to hold or drive a
# node in the sweeps only.

# Port 1 is the RF source. Each other port meets its node through 1 F, so it
# carries no DC, and its minus side is VSS or the paired node. The analysis
# inverts a dense matrix per frequency at a cost that grows steeply with the
# port count (12 ms at six ports, 56 ms at seven), so the IF output is one
# differential port and the buffer gates and LO pins have none.
PORTS = (("rfin", "rfin", "0"), ("gate_p", "xdut.gp", "0"), ("gate_n", "xdut.gn", "0"),
         ("mix_p", "xdut.mixp", "0"), ("mix_n", "xdut.mixn", "0"), ("out", "ifp", "ifn"))
PORT = {name: index + 1 for index, (name, _, _) in enumerate(PORTS)}
PORT_FARAD = 1.0

# The gate sweep runs a time-like variable in whole steps, so every point
# falls exactly on the breaks of its PWL sources: phase P first, the crossing
# over CROSSING_STEPS steps, then phase N. The rest points hold each phase
# with the gates at VGQ for its small-signal analysis.
SWEEP_POINTS = 13
SWEEP_STEP = 1.0
CROSSING_STEPS = 4
PHASE_SPAN = {"p": (0.0, SWEEP_POINTS - 1.0),
              "n": (SWEEP_POINTS - 1.0 + CROSSING_STEPS, 2 * SWEEP_POINTS - 2.0 + CROSSING_STEPS)}
SWEEP_END = PHASE_SPAN["n"][1]
REST = {"p": -2.0, "n": SWEEP_END + 2.0}

# The first part holds phase P at START_HOLD with the idle pin above any LO
# peak, as the nominal fit does, and sweeps LOP over the LO swing.
START_HOLD = -0.2
IDLE_HOLD = 0.35
SOURCE_LOW, SOURCE_HIGH, SOURCE_STEP = -0.4, 0.4, 0.04
GATE_STEP = 0.004

DECK = """docmixfe per-draw terms, transistors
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
* ---- sweep variable -------------------------------------------------------------
Vtime   time       0        {rest_p:g}
Bphase  phase      0        V = pwl(v(time), {phase_points})
Bsweep  sweep      0        V = pwl(v(time), {sweep_points})

* ---- LO pins, held at each phase's levels ------------------------------------------
Vlop_p  lop_p      0        {start:g}
Vlop_n  lop_n      0        {idle:g}
Vlon_p  lon_p      0        {idle:g}
Vlon_n  lon_n      0        {start:g}
Bhold_p hold_p     0        V = v(lop_p) + (v(lop_n) - v(lop_p))*v(phase)
Bhold_n hold_n     0        V = v(lon_p) + (v(lon_n) - v(lon_p))*v(phase)
Vpin_p  lop        hold_p   dc 0 ac 0
Vpin_n  lon        hold_n   dc 0 ac 0

* ---- swept drives: quad gates about VGQ, buffer gates about their bias --------
* Each gate drive returns its current into the node it is referred to, so the
* mismatched gate resistors pull no DC out of VGQ while the gates are swept.
Voffset offset     0        0
Bdrive  drive      0        V = {quad_span}*v(sweep) + v(offset)
Egate_p gate_p     xdut.vgq drive 0 0.5
Egate_n gate_n     xdut.vgq drive 0 -0.5
Rgate_p gate_p     xdut.gp  1e12
Rgate_n gate_n     xdut.gn  1e12
Vrest_p rest_p     0        0.5
Vrest_n rest_n     0        0.5
Ebuf_p  buffer_p   rest_p   sweep 0 {buffer_half}
Ebuf_n  buffer_n   rest_n   sweep 0 {buffer_minus}
Rbuf_p  buffer_p   xdut.xbuffer.gp 1e12
Rbuf_n  buffer_n   xdut.xbuffer.gn 1e12

* ---- buffer output common mode ---------------------------------------------------
* The output common mode has a pole near the IF, so the part of the buffer's
* square law that passes through it is weaker at 20 MHz than in a DC sweep.
* The F sources hold the common mode at its rest level in a second sweep, and
* the I sources read its impedance at DC and at the IF.
Vcm_ref cm_ref     0        0.5
Bcm_err cm_err     0        V = (v(ifp) + v(ifn))/2 - v(cm_ref)
Rcm_hold cm_err    cm_sink  1e12
Vcm_sink cm_sink   0        0
Fcm_p   ifp        0        vcm_sink 0.5
Fcm_n   ifn        0        vcm_sink 0.5
Icm_p   0          ifp      dc 0 ac 0
Icm_n   0          ifn      dc 0 ac 0

* ---- mixer outputs held in the sweeps -----------------------------------------------
Vmix_p  mix_p      0        0.6
Vmix_n  mix_n      0        0.6
Rmix_p  mix_p      xdut.mixp 1e12
Rmix_n  mix_n      xdut.mixn 1e12

* ---- device under test, IF load and a load copy for its impedance -------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load
Icopy_p 0       copy_p      dc 0 ac 0
Icopy_n 0       copy_n      dc 0 ac 0
Xcopy   copy_p copy_n 0                             if_load
Rcopy   copy_n  0           1e12

.control
set num_threads=1

* From the kit's initial junction values Newton never converges alone, so
* each operating point starts with gmin stepping. Its steps of 3 took a fifth
* fewer iterations than the default 10 over the four corners, and source
* stepping alone failed at slow_cold.
option keepopinfo noopiter gminfactor=3
.endc
.end
"""

FIRST_PART = """* ---- pin admittance, load copy and DC levels, phase P at the start level
alter vpin_p ac = 1
alter vpin_n ac = -1
alter icopy_p ac = 1
alter icopy_n ac = -1
ac lin 3 {fif:.6e} {flo:.6e}
write pins.raw i(vpin_p) i(vpin_n) v(copy_p) v(copy_n)
alter vpin_p ac = 0
alter vpin_n ac = 0
alter icopy_p ac = 0
alter icopy_n ac = 0
setplot {op_plot}
let mix_p = v(xdut.mixp)
let mix_n = v(xdut.mixn)
let if_p = v(ifp)
let if_n = v(ifn)
let iref_v = v(iref)
let supply_a = i(vsupply)
echo "mix_p = $&mix_p" > {values}
echo "mix_n = $&mix_n" >> {values}
echo "if_p = $&if_p" >> {values}
echo "if_n = $&if_n" >> {values}
echo "iref_v = $&iref_v" >> {values}
echo "supply_a = $&supply_a" >> {values}
alter vmix_p dc = $&mix_p
alter vmix_n dc = $&mix_n

* ---- LOP sweep at two gate voltages, gates and outputs forced
alter rmix_p = 1m
alter rmix_n = 1m
alter rgate_p = 1m
alter rgate_n = 1m
dc vlop_p {low:g} {high:g} {step:g} voffset {minus:g} {plus:g} {pair:g}
write source.raw i(vpin_p) i(vmix_p) i(vmix_n)
alter rmix_p = 1e12
alter rmix_n = 1e12
alter rgate_p = 1e12
alter rgate_n = 1e12
echo "first = 1" >> {values}
"""

HOLD = """* ---- held levels
alter vlop_p dc = {lop_p:.6f}
alter vlon_p dc = {lon_p:.6f}
alter vlop_n dc = {lop_n:.6f}
alter vlon_n dc = {lon_n:.6f}
"""

SMALL_SIGNAL = """* ---- phase {phase}, small signal
alter vtime dc = {time:g}
sp lin 3 {fif:.6e} {frf:.6e}
write sp_{phase}.raw {impedances}
setplot {op_plot}
let mix_p = v(xdut.mixp)
let mix_n = v(xdut.mixn)
let rest_p = v(xdut.xbuffer.gp)
let rest_n = v(xdut.xbuffer.gn)
let pin = v(lo{phase})
let out_cm = (v(ifp) + v(ifn))/2
echo "mix_p_{phase} = $&mix_p" >> {values}
echo "mix_n_{phase} = $&mix_n" >> {values}
echo "pin_{phase} = $&pin" >> {values}
set mix_p_{phase} = "$&mix_p"
set mix_n_{phase} = "$&mix_n"
set rest_p_{phase} = "$&rest_p"
set rest_n_{phase} = "$&rest_n"
set out_cm_{phase} = "$&out_cm"
"""

# Each output is held at its own level, the mean of the two phases, and each
# buffer gate at its own bias. The sweep's own tolerance is tightened, because
# the few steps of the crossing otherwise leave the first phase N points a few
# nA off, which the polynomial fits refuse.
GATE_SWEEP = """* ---- gate sweep, both phases
let mix_p = ($mix_p_p + $mix_p_n)/2
let mix_n = ($mix_n_p + $mix_n_n)/2
echo "mix_p = $&mix_p" >> {values}
echo "mix_n = $&mix_n" >> {values}
alter vmix_p dc = $&mix_p
alter vmix_n dc = $&mix_n
alter vrest_p dc = $rest_p_p
alter vrest_n dc = $rest_n_p
alter rmix_p = 1m
alter rmix_n = 1m
alter rgate_p = 1m
alter rgate_n = 1m
alter rbuf_p = 1m
alter rbuf_n = 1m
option reltol=1e-6
dc vtime 0 {end:g} {step:g}
let drain_p = -i(vmix_p)
let drain_n = -i(vmix_n)
let out = v(ifp) - v(ifn)
write dc.raw drain_p drain_n out

* ---- buffer sweep with the output common mode held, phase P
alter vcm_ref dc = $out_cm_p
alter rcm_hold = 1m
dc vtime {start_p:g} {end_p:g} {step:g}
let out = v(ifp) - v(ifn)
write dc_held.raw out
alter rcm_hold = 1e12

* ---- output common-mode impedance, gates forced, phase P
alter vtime dc = {rest_p:g}
alter icm_p ac = 1
alter icm_n ac = 1
ac lin 3 {low_freq:g} {fif:.6e}
let out_cm = (v(ifp) + v(ifn))/2
write zcm.raw out_cm
alter icm_p ac = 0
alter icm_n ac = 0
"""

# Each pair's square law over its own LO swing, the other pair idle: the
# gate offset is swept inside, the pin level outside.
SWING = """* ---- pair {phase} over the LO swing
alter vtime dc = {rest:g}
dc voffset {low_offset:g} {high_offset:g} {offset_step:g} {source} {low:.6f} {high:.6f} {step:.6f}
let drain_p = -i(vmix_p)
let drain_n = -i(vmix_n)
let pin = v({pin})
write swing_{phase}.raw drain_p drain_n pin
alter {source} dc = {held:.6f}
"""

LAST = """echo "finished = 1" >> {values}
"""


def impedance_names():
    return [f"z_{row}_{column}" for row in range(1, len(PORTS) + 1)
            for column in range(1, len(PORTS) + 1)]


def _pwl(points):
    return ", ".join(f"{time:.12g},{value:g}" for time, value in points)


def deck_text(header, netlist):
    ports = "".join(f"Vport{index} port{index} {minus} dc 0 ac 0 portnum {index} z0 1e9\n"
                    f"Cport{index} port{index} {plus} {PORT_FARAD:g}\n"
                    for index, (_, plus, minus) in enumerate(PORTS[1:], start=2))
    end_p, start_n = PHASE_SPAN["p"][1], PHASE_SPAN["n"][0]
    phase = [(REST["p"] - 1, 0), (end_p, 0), (start_n, 1), (REST["n"] + 1, 1)]
    sweep = [(REST["p"] - 1, 0), (REST["p"], 0), (0, -1), (end_p, 1), (start_n, -1),
             (SWEEP_END, 1), (REST["n"], 0), (REST["n"] + 1, 0)]
    return DECK.format(header=os.path.abspath(header), netlist=os.path.abspath(netlist), root=ROOT,
                       ports=ports, rest_p=REST["p"], phase_points=_pwl(phase),
                       sweep_points=_pwl(sweep), start=START_HOLD, idle=IDLE_HOLD,
                       quad_span=QUAD_SPAN, buffer_half=BUFFER_SPAN / 2,
                       buffer_minus=-BUFFER_SPAN / 2)


def first_part(frf, values="draw.par"):
    # keepopinfo names each operating point plot op1, op2 and so on
    return FIRST_PART.format(fif=F_IF, flo=frf - F_IF, op_plot="op1", values=values,
                             low=SOURCE_LOW, high=SOURCE_HIGH, step=SOURCE_STEP,
                             minus=-GATE_STEP, plus=GATE_STEP, pair=2 * GATE_STEP)


def second_part(frf, levels, swing, values="draw.par"):
    lines = [HOLD.format(lop_p=levels["p"]["on"], lon_p=levels["p"]["idle"],
                         lop_n=levels["n"]["idle"], lon_n=levels["n"]["on"])]
    for index, phase in enumerate("pn", start=2):
        lines.append(SMALL_SIGNAL.format(phase=phase, time=REST[phase], fif=F_IF, frf=frf,
                                         impedances=" ".join(impedance_names()),
                                         op_plot=f"op{index}", values=values))
    lines.append(GATE_SWEEP.format(values=values, end=SWEEP_END, step=SWEEP_STEP,
                                   start_p=PHASE_SPAN["p"][0], end_p=PHASE_SPAN["p"][1],
                                   rest_p=REST["p"], low_freq=CM_LOW_FREQ, fif=F_IF))
    for phase, source, pin in (("p", "vlop_p", "lop"), ("n", "vlon_n", "lon")):
        low, high = swing[phase]
        step = (high - low) / (SWING_LEVELS - 1)
        lines.append(SWING.format(phase=phase, rest=REST[phase], source=source, pin=pin,
                                  low_offset=-SWING_OFFSET, high_offset=SWING_OFFSET,
                                  offset_step=SWING_OFFSET / 3, low=low,
                                  high=high + SWING_MARGIN * step, step=step,
                                  held=levels[phase]["on"]))
    lines.append(LAST.format(values=values))
    return "".join(lines)


# ---- ngspice session -------------------------------------------------------------

CM_LOW_FREQ = 1e3
SWING_BOUND = 1e-3
# Pin levels over each pair's LO swing, padded by SWING_PAD a side, and the
# gate offsets at each level. The stop lies a little past the last level, so
# rounding cannot drop it.
SWING_LEVELS = 9
SWING_OFFSET = 0.03
SWING_OFFSETS = 7
SWING_MARGIN = 1e-3
SWING_PAD = 1e-3
QUAD_BOUND = 1e-5
COMMON_BOUND = 1e-3
BUFFER_BOUND = 1e-4
BUFFER_ORDER = 5
MARK = "@@draw_step"


def check_log(text, source):
    for line in text.splitlines():
        for marker in LOG_ERRORS:
            if marker in line:
                raise DrawError(f"{source} failed: {line.strip()}")


class Session:
    """ngspice in pipe mode on one deck; every reply is logged and checked."""

    def __init__(self, deck, folder, log_name):
        self.folder = folder
        self.log_path = os.path.join(folder, log_name)
        self.count = 0
        try:
            self.log = open(self.log_path, "w")
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, errors="replace")
        except OSError as error:
            raise DrawError(f"cannot run ngspice on {deck}: {error.strerror}") from error
        self.deck = deck

    def send(self, commands):
        """Runs control lines and returns their output once ngspice has done them."""
        self.count += 1
        mark = f"{MARK}{self.count}"
        lines = [line for line in commands.splitlines() if line.strip() and not line.startswith("*")]
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise DrawError(f"ngspice on {self.deck} stopped taking commands "
                            f"(log {self.log_path})") from error
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                self.log.flush()
                raise DrawError(f"ngspice on {self.deck} ended before step {self.count} "
                                f"(log {self.log_path})")
            if line.strip() == mark:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        check_log(text, f"ngspice run {self.deck} (log {self.log_path})")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        rest = self.process.stdout.read()
        code = self.process.wait()
        self.log.write(rest)
        self.log.close()
        check_log(rest, f"ngspice run {self.deck} (log {self.log_path})")
        if code != 0:
            raise DrawError(f"ngspice run {self.deck} exited with {code} (log {self.log_path})")

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def read_values(path, first_only=False):
    """Scalar results of the run, which must have reached the end of its part."""
    try:
        values = parameters(path)
    except RunError as error:
        raise DrawError(str(error)) from error
    names = ["mix_p", "mix_n", "if_p", "if_n", "iref_v", "supply_a"]
    if first_only:
        marker = "first"
    else:
        marker = "finished"
        names += [f"{name}_{phase}" for name in ("mix_p", "mix_n", "pin") for phase in "pn"]
    if values.get(marker) != 1:
        raise DrawError(f"{path}: the draw run stopped before the end of its "
                        f"{'first' if first_only else 'last'} step")
    missing = [name for name in names if name not in values]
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


def read_source_sweep(path):
    """LOP pin current and pair gm against the pin voltage, phase P held."""
    plot = _plot(path)
    voltage = np.real(plot.scale)
    source = np.real(_vector(plot, path, "i(vpin_p)"))
    drain = -(np.real(_vector(plot, path, "i(vmix_p)")) - np.real(_vector(plot, path, "i(vmix_n)")))
    half = voltage.size // 2
    if voltage.size % 2 or half < 10 or not np.allclose(voltage[:half], voltage[half:]):
        raise DrawError(f"{path} does not hold one pin sweep at two gate voltages")
    return {"voltage": voltage[:half], "current": 0.5 * (source[:half] + source[half:]),
            "gm": (drain[half:] - drain[:half]) / (2 * GATE_STEP)}


def read_pins(path, frf):
    """Mean LO pin capacitance at the LO and the load copy's impedance at the IF."""
    plot = _plot(path)
    freqs = np.real(plot.scale)
    found = {}
    for label, target in (("if", F_IF), ("lo", frf - F_IF)):
        index = int(np.argmin(np.abs(freqs - target)))
        if abs(freqs[index] - target) > 1e-6 * target:
            raise DrawError(f"{path}: no point at {target:.4g} Hz")
        found[label] = index
    omega = 2 * math.pi * (frf - F_IF)
    # the series source's current leaves the pin it drives
    on = (-_vector(plot, path, "i(vpin_p)")[found["lo"]] / 1.0).imag / omega
    off = (-_vector(plot, path, "i(vpin_n)")[found["lo"]] / -1.0).imag / omega
    if on <= 0 or off <= 0:
        raise DrawError(f"LO pin capacitance {on:.4g} F (on) and {off:.4g} F (off) is not positive")
    z_load = complex(_vector(plot, path, "v(copy_p)")[found["if"]]
                     - _vector(plot, path, "v(copy_n)")[found["if"]])
    return {"lo_c": 0.5 * (on + off), "z_load": z_load}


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
            "y_in": 1 / rf[rfin, rfin],
            "gain_hi": (rf[gate_p, rfin] - rf[gate_n, rfin]) / rf[rfin, rfin],
            "cm_to_diff": at_if[out, mix_p] + at_if[out, mix_n],
            "diff_ohm": at_if[out, mix_p] - at_if[out, mix_n],
            "mix_ohm": mix_diff,
            "out_ohm": at_if[out, out] - series,
            "buffer_if": (at_if[out, mix_p] - at_if[out, mix_n]) / mix_diff}


def quad_terms(drive, drain_p, drain_n):
    """gm and k2 of the differential current and k2 of the common mode."""
    vd = QUAD_SPAN * np.asarray(drive)
    difference = np.asarray(drain_p) - np.asarray(drain_n)
    common = (np.asarray(drain_p) + np.asarray(drain_n)) / 2
    diff_fit = fit_polynomial(vd, difference, 3, QUAD_BOUND)
    common_fit = fit_polynomial(vd, common, 3, COMMON_BOUND)
    return {"gm": diff_fit[1], "k2": diff_fit[2], "k2_cm": common_fit[2]}


def read_swing(path):
    """Pin levels and the differential square-law coefficient at each.

    The file holds one gate-offset sweep of SWING_OFFSETS points at each of
    SWING_LEVELS pin levels, the offset inside.
    """
    plot = _plot(path)
    offset = np.real(plot.scale)
    drain_p, drain_n, pin = (np.real(_vector(plot, path, name))
                             for name in ("i(drain_p)", "i(drain_n)", "v(pin)"))
    expected = SWING_LEVELS * SWING_OFFSETS
    if len(offset) != expected:
        raise DrawError(f"{path}: swing sweep has {len(offset)} points, not {expected}")
    # Near the top of the swing the pair is off and its current lies at the
    # simulator's floor, so every level's residual is held to the spread of
    # the level that moves most.
    levels, k2, residuals, spreads = [], [], [], []
    for start in range(0, expected, SWING_OFFSETS):
        inside = slice(start, start + SWING_OFFSETS)
        if np.ptp(pin[inside]) > 1e-9:
            raise DrawError(f"{path}: the pin level moves within one offset sweep")
        x, y = offset[inside], drain_p[inside] - drain_n[inside]
        fitted = fit_polynomial(x, y, 4, math.inf)
        residuals.append(np.sqrt(np.mean((y - np.polyval(fitted[::-1], x)) ** 2)))
        spreads.append(np.sqrt(np.mean((y - np.mean(y)) ** 2)))
        levels.append(float(np.mean(pin[inside])))
        k2.append(fitted[2])
    if np.any(np.diff(levels) <= 0):
        raise DrawError(f"{path}: pin levels do not rise")
    if max(residuals) > SWING_BOUND * max(spreads):
        raise DrawError(f"{path}: a polynomial of order 4 leaves an RMS residual of "
                        f"{max(residuals):.3g}, over {SWING_BOUND:g} of the largest spread "
                        f"{max(spreads):.3g}")
    return np.asarray(levels), np.asarray(k2)


def cycle_k2(levels, k2, wave, held, vp, slope):
    """quad_k2 of one pair for the model: the LO-cycle mean of its measured
    coefficient over the model's own square-law weight, so that the model,
    which scales quad_k2 by that weight over the cycle, gives the mean."""
    wave = np.asarray(wave, dtype=float)
    if wave.size == 0:
        raise DrawError("the model LO run gave no pin waveform")
    if np.min(wave) < levels[0] - 1e-6 or np.max(wave) > levels[-1] + 1e-6:
        raise DrawError(f"the pin swings from {np.min(wave):.4f} to {np.max(wave):.4f} V, "
                        f"outside the measured levels {levels[0]:.4f} to {levels[-1]:.4f} V")
    mean = float(np.mean(np.interp(wave, levels, k2)))
    weight = float(np.mean(fit.squaring_shape(wave, vp, slope)) / fit.squaring_shape(held, vp, slope))
    if not weight > 0:
        raise DrawError("the model's square-law weight has no mean over the LO cycle")
    return mean / weight


def buffer_k2(drive, out, buffer_if, held=None, cm_ratio=0.0):
    """Second-order coefficient referred to the buffer's differential input.

    The sweep drives the inverter gates, so the coefficient is scaled by the
    input coupling at the IF, the buffer's IF gain over its gain from the gates.
    held is the output of the sweep with the output common mode held. The part
    that passes through the common mode is carried to the IF by cm_ratio, the
    common-mode impedance at the IF over that at DC. The result is complex:
    buf_k2 is its part in phase with the square of the input, buf_k2_q the part
    in quadrature at the IF.
    """
    gate = BUFFER_SPAN * np.asarray(drive)
    fit_ = fit_polynomial(gate, out, BUFFER_ORDER, BUFFER_BOUND)
    if fit_[1] == 0:
        raise DrawError("the buffer output does not move with its gates")
    direct = fit_[2]
    if held is not None:
        direct = fit_polynomial(gate, held, BUFFER_ORDER, BUFFER_BOUND)[2]
    at_if = direct + (fit_[2] - direct) * complex(cm_ratio)
    coupling = abs(buffer_if) / abs(fit_[1])
    return {"buffer_gain": float(np.sign(fit_[1])) * abs(buffer_if), "buffer_coupling": coupling,
            "buf_k2_dc": fit_[2] * coupling ** 2,
            "buf_k2": at_if.real * coupling ** 2, "buf_k2_q": at_if.imag * coupling ** 2}


def read_held_sweep(path):
    """Buffer output of the phase P sweep with the output common mode held."""
    plot = _plot(path)
    time = np.real(plot.scale)
    if len(time) != SWEEP_POINTS:
        raise DrawError(f"{path}: sweep has {len(time)} points, not {SWEEP_POINTS}")
    return np.real(_vector(plot, path, "out"))


def read_cm_ratio(path):
    """Output common-mode impedance at the IF over that at CM_LOW_FREQ."""
    plot = _plot(path)
    freqs = np.real(plot.scale)
    values = _vector(plot, path, "out_cm")
    found = []
    for target in (CM_LOW_FREQ, F_IF):
        index = int(np.argmin(np.abs(freqs - target)))
        if abs(freqs[index] - target) > 1e-6 * target:
            raise DrawError(f"{path}: no point at {target:.4g} Hz")
        found.append(complex(values[index]))
    if abs(found[0]) == 0:
        raise DrawError(f"{path}: the output common mode does not move")
    return found[1] / found[0]


# ---- draw ----------------------------------------------------------------------

def measure(header, netlist, folder, frf, corner=None):
    """Per-draw terms of the contract for one mismatch draw, from one kit run."""
    return measure_all(header, netlist, folder, frf)[0]


def measure_details(header, netlist, folder, frf, corner=None):
    """The terms, and the gate gain, held levels and transfers behind them."""
    terms, _, details = measure_all(header, netlist, folder, frf)
    return terms, details


def _clear(folder):
    for stale in ("draw.par", "pins.raw", "source.raw", "dc.raw", "dc_held.raw", "zcm.raw",
                  "swing_p.raw", "swing_n.raw", "sp_p.raw", "sp_n.raw", "model_lo.raw"):
        path = os.path.join(folder, stale)
        if os.path.exists(path):
            os.remove(path)


def measure_all(header, netlist, folder, frf):
    """Per-draw terms, the nominal model terms and the details behind both.

    One ngspice run with the kit's models gives them all. Its first part
    yields the LO pin load, from which the model's LO run sets the held
    levels of its second part.
    """
    os.makedirs(folder, exist_ok=True)
    vdd = fit.vdd_of(header)
    deck = os.path.join(folder, "draw.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist))
    _clear(folder)
    values_path = os.path.join(folder, "draw.par")

    session = Session("draw.sp", folder, "draw.log")
    try:
        session.send("")
        session.send(first_part(frf))
        first = read_values(values_path, first_only=True)
        pins = read_pins(os.path.join(folder, "pins.raw"), frf)
        sweep = read_source_sweep(os.path.join(folder, "source.raw"))
        lo_terms, fits = fit.lo_terms_of(sweep, pins["lo_c"], frf, vdd)
        drive = fit.lo_drive(lo_terms, folder, frf, vdd)
        levels = held_levels(drive, lo_terms)
        swing = {side: (float(np.min(drive[f"wave_{side}"])) - SWING_PAD,
                        float(np.max(drive[f"wave_{side}"])) + SWING_PAD)
                 for side in "pn"}
        session.send(second_part(frf, levels, swing))
        session.close()
    except (DrawError, fit.FitError):
        session.stop()
        raise
    values = read_values(values_path)

    # ---- per-draw terms
    sweeps = read_sweeps(os.path.join(folder, "dc.raw"))
    held = read_held_sweep(os.path.join(folder, "dc_held.raw"))
    cycle = {}
    for side in "pn":
        swing_levels, swing_k2 = read_swing(os.path.join(folder, f"swing_{side}.raw"))
        cycle[side] = cycle_k2(swing_levels, swing_k2, drive[f"wave_{side}"], levels[side]["on"],
                               lo_terms["lo_vp"], lo_terms["lo_slope"])
    cm_ratio = read_cm_ratio(os.path.join(folder, "zcm.raw"))
    phases = {}
    for phase in "pn":
        transfers = phase_transfers(read_impedances(os.path.join(folder, f"sp_{phase}.raw"), frf))
        drive_, (drain_p, drain_n, out) = sweeps[phase]
        transfers.update(quad_terms(drive_, drain_p, drain_n))
        if phase == "p":
            transfers.update(buffer_k2(drive_, out, transfers["buffer_if"], held, cm_ratio))
        phases[phase] = transfers

    def mean(key):
        return (phases["p"][key] + phases["n"][key]) / 2

    gate_p, gate_n = mean("gate_p"), mean("gate_n")
    amplitude, phase = imbalance(gate_p, gate_n)
    cm_to_diff, diff_ohm = mean("cm_to_diff"), mean("diff_ohm")
    terms = {"s2d_imb_amp": amplitude, "s2d_imb_phase": phase,
             "quad_gm_p": phases["p"]["gm"], "quad_gm_n": phases["n"]["gm"],
             "quad_k2_p": cycle["p"], "quad_k2_n": cycle["n"],
             "quad_k2_cm": mean("k2_cm"),
             "cm_to_diff_re": cm_to_diff.real, "cm_to_diff_im": cm_to_diff.imag,
             "diff_ohm_re": diff_ohm.real, "diff_ohm_im": diff_ohm.imag,
             "buf_k2": phases["p"]["buf_k2"], "buf_k2_q": phases["p"]["buf_k2_q"]}
    details = {"buf_k2_dc": phases["p"]["buf_k2_dc"],
               "quad_k2_held_p": phases["p"]["k2"], "quad_k2_held_n": phases["n"]["k2"],
               "cm_ratio_re": cm_ratio.real, "cm_ratio_im": cm_ratio.imag,
               "gate_gain": abs(gate_p - gate_n), "buffer_gain": phases["p"]["buffer_gain"],
               "buffer_coupling": phases["p"]["buffer_coupling"],
               "mix_ohm_re": mean("mix_ohm").real, "mix_ohm_im": mean("mix_ohm").imag,
               "lo_peak_p": drive["peak_p"], "lo_peak_n": drive["peak_n"]}
    for phase_ in "pn":
        details[f"pin_{phase_}"] = values[f"pin_{phase_}"]
        details[f"quad_k2_cm_{phase_}"] = phases[phase_]["k2_cm"]
    for name, value in list(terms.items()) + list(details.items()):
        if not math.isfinite(value):
            raise DrawError(f"{name} is not finite")

    # ---- nominal terms of the same run
    small = {"y_in": phases["p"]["y_in"], "gain_hi": phases["p"]["gain_hi"],
             "gate_ratio": gate_p / gate_n, "z_mix": mean("mix_ohm"), "diff_ohm": diff_ohm,
             "z_out_loaded": mean("out_ohm"), "z_load": pins["z_load"],
             "gm_p": phases["p"]["gm"], "gm_n": phases["n"]["gm"]}
    nominal = fit.quick_set(lo_terms, {"p": levels["p"]["on"], "n": levels["n"]["on"]},
                            small, first, vdd)
    details.update(fits)
    return terms, nominal, details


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
