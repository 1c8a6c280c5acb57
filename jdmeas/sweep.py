"""Stepped-drive transients: the drive steps, and means over whole periods."""

import numpy as np

from ._checks import real_array, same_shape
from .power import w_to_dbm
from .transient import tone_phasor


def mean_over(t, v, t_start, t_stop):
    """Time average of v from t_start to t_stop, on ngspice's own time grid."""
    t = real_array(t, "t")
    v = real_array(v, "v")
    same_shape(t, v, "t", "v")
    if t_stop <= t_start or t_start < t[0] or t_stop > t[-1] + 1e-15:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the run")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [min(t_stop, t[-1])]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


def drive_steps(t, emf, freq_hz, tolerance_db=0.05):
    """Intervals of constant drive amplitude, as a list of (start, stop) times.

    The EMF is taken period by period, and a step ends where its amplitude
    moves by more than tolerance_db. Periods more than 60 dB under the
    largest drive count as no drive and are left out.
    """
    t = real_array(t, "t")
    period = 1.0 / freq_hz
    count = int(np.floor((t[-1] - t[0]) * freq_hz + 1e-6))
    if count < 2:
        raise ValueError("the run is shorter than two periods")
    amplitudes = np.array([abs(tone_phasor(t, emf, freq_hz, t[0] + k * period, t[0] + (k + 1) * period))
                           for k in range(count)])
    floor = 1e-3 * np.max(amplitudes)
    if not floor > 0:
        raise ValueError("no drive was found")

    steps = []
    start = None
    for k, amplitude in enumerate(amplitudes):
        if amplitude <= floor:
            if start is not None:
                steps.append((start, k))
                start = None
            continue
        if start is None:
            start = k
        elif abs(20 * np.log10(amplitude / amplitudes[k - 1])) > tolerance_db:
            steps.append((start, k))
            start = k
    if start is not None:
        steps.append((start, count))
    return [(t[0] + first * period, t[0] + last * period) for first, last in steps]


def settled_windows(t, emf, freq_hz, settle_periods, measure_periods=4):
    """Each drive step less its first settle_periods, keeping steps with measure_periods left."""
    return [(start + settle_periods / freq_hz, stop) for start, stop in drive_steps(t, emf, freq_hz)
            if (stop - start) * freq_hz >= settle_periods + measure_periods]


def final_windows(t, emf, freq_hz, measure_periods, settle_periods=16):
    """The last measure_periods of each drive step that lasts settle_periods more."""
    return [(stop - measure_periods / freq_hz, stop) for start, stop in drive_steps(t, emf, freq_hz)
            if (stop - start) * freq_hz >= settle_periods + measure_periods]


def step_powers(t, emf, out, freq_hz, windows, r0=50.0):
    """Available input power and power delivered to r0 in each window, in dBm."""
    available = [abs(tone_phasor(t, emf, freq_hz, *window)) ** 2 / (8 * r0) for window in windows]
    delivered = [abs(tone_phasor(t, out, freq_hz, *window)) ** 2 / (2 * r0) for window in windows]
    return w_to_dbm(np.array(available)), w_to_dbm(np.array(delivered))
