# ==============================================================================
# spectrum.py   coherent tone amplitudes from transient records
# ==============================================================================

import numpy as np


class SpectrumError(Exception):
    pass


class SettlingError(SpectrumError):
    pass


def _coherent(freq, window):
    cycles = freq * window
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise SpectrumError(f"{freq:g} Hz is not coherent in a {window:g} s window "
                            f"({cycles:.6f} cycles)")


def resample(time, values, start, stop, points):
    """Values on a uniform grid of points samples over [start, stop)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise SpectrumError("record has too few samples or mismatched lengths")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("record time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) + 1e-15:
        raise SpectrumError(f"record covers {time[0]:g} to {time[-1]:g} s, "
                            f"not the window {start:g} to {stop:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def _points(freqs, window):
    highest = max(freqs)
    return int(max(4096, 2 ** np.ceil(np.log2(highest * window * 32))))


def tone(time, values, freq, start, window):
    """Complex peak amplitude of one coherent tone over [start, start + window)."""
    _coherent(freq, window)
    points = _points([freq], window)
    grid, samples = resample(time, values, start, start + window, points)
    phasor = np.exp(-2j * np.pi * freq * (grid - start))
    return 2.0 * np.sum(samples * phasor) / points


def settled_tone(time, values, freq, start, window, tolerance_db=0.05):
    """Tone amplitude of the second of two consecutive windows, which must agree."""
    first = abs(tone(time, values, freq, start, window))
    second = abs(tone(time, values, freq, start + window, window))
    if first <= 0 or second <= 0:
        raise SettlingError(f"no tone at {freq:g} Hz")
    change = 20 * np.log10(second / first)
    if abs(change) > tolerance_db:
        raise SettlingError(f"tone at {freq:g} Hz moved {change:+.3f} dB between the windows "
                            f"at {start:g} s and {start + window:g} s")
    return second, change


def fit_tones(time, values, freqs, start, stop, drift_order=3):
    """Least-squares tone amplitudes with a polynomial drift removed.

    Keep drift_order at 1 when freqs is a full harmonic grid of the window:
    its lines together nearly span t squared and higher, and the fit then
    trades drift for tone amplitude.
    """
    window = stop - start
    points = _points(freqs, window)
    grid, samples = resample(time, values, start, stop, points)
    scaled = (grid - start) / window - 0.5
    columns = [scaled ** order for order in range(drift_order + 1)]
    for freq in freqs:
        columns.append(np.cos(2 * np.pi * freq * (grid - start)))
        columns.append(np.sin(2 * np.pi * freq * (grid - start)))
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    amplitudes = {}
    for index, freq in enumerate(freqs):
        cosine = solution[drift_order + 1 + 2 * index]
        sine = solution[drift_order + 2 + 2 * index]
        amplitudes[freq] = complex(cosine, -sine)
    return amplitudes


def db(ratio):
    ratio = abs(ratio)
    if ratio <= 0:
        raise SpectrumError("cannot take dB of zero")
    return 20 * np.log10(ratio)
