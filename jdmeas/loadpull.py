"""Transducer gain and gain step of the two ranges into a mismatched load."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
import skrf

from ._checks import complex_array, real_array

BAND_HZ = (1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9)
Z0_OHM = 50.0

# Band frequencies are looked up, never interpolated, so each must be a sweep point to within this.
GRID_TOLERANCE_HZ = 1.0


class Worst(NamedTuple):
    value_db: float
    phase_deg: float
    freq_hz: float


@dataclass(frozen=True)
class LoadPull:
    """Gains and step on a (phase, frequency) grid, one row a load phase.

    On a tie for a worst case the lower phase wins, then the lower frequency.
    """

    vswr: float
    phases_deg: np.ndarray
    gammas: np.ndarray
    freqs_hz: np.ndarray
    gain_high_db: np.ndarray
    gain_low_db: np.ndarray
    step_db: np.ndarray

    def _pick(self, values, index):
        phase, freq = np.unravel_index(index, values.shape)
        return Worst(float(values[phase, freq]), float(self.phases_deg[phase]), float(self.freqs_hz[freq]))

    def lowest_step(self):
        return self._pick(self.step_db, int(np.argmin(self.step_db)))

    def highest_step(self):
        return self._pick(self.step_db, int(np.argmax(self.step_db)))

    def lowest_gain_high(self):
        return self._pick(self.gain_high_db, int(np.argmin(self.gain_high_db)))


def load_phases(count):
    """Phases in degrees, evenly spaced from 0 over a full turn."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"the phase count must be a whole number, not {count!r}")
    if count < 1:
        raise ValueError(f"the phase count must be at least 1, not {count}")
    return 360.0 * np.arange(count) / count


def load_gammas(vswr, phases_deg):
    """Load reflection coefficients of magnitude (VSWR - 1) / (VSWR + 1) at the given phases."""
    vswr = real_array(vswr, "vswr")
    if vswr.ndim != 0:
        raise ValueError(f"vswr must be a single number, not of shape {vswr.shape}")
    if vswr < 1:
        raise ValueError(f"vswr must be at least 1, not {float(vswr)}")
    phases = real_array(phases_deg, "phases_deg")
    if phases.ndim > 1:
        raise ValueError(f"phases_deg must be a number or a list, not of shape {phases.shape}")
    magnitude = (vswr - 1) / (vswr + 1)
    return magnitude * np.exp(1j * np.radians(phases))


def band_indices(net, freqs_hz, name="net"):
    """Indices of the band frequencies in a 2-port network's sweep, which must hold every one."""
    if not isinstance(net, skrf.Network) or net.nports != 2:
        raise ValueError(f"{name} must be a 2-port skrf.Network")
    if len(net.f) == 0:
        raise ValueError(f"{name} has no frequency points")
    if not np.allclose(net.z0, Z0_OHM, rtol=0, atol=1e-9):
        raise ValueError(f"{name} must be referred to {Z0_OHM:g} ohm")
    complex_array(net.s, f"{name} S-parameters")

    freqs = real_array(freqs_hz, "freqs_hz")
    if freqs.ndim > 1:
        raise ValueError(f"freqs_hz must be a number or a list, not of shape {freqs.shape}")
    freqs = np.atleast_1d(freqs)
    indices = np.abs(net.f[np.newaxis, :] - freqs[:, np.newaxis]).argmin(axis=1)
    for freq, index in zip(freqs, indices):
        if abs(net.f[index] - freq) > GRID_TOLERANCE_HZ:
            raise ValueError(
                f"{name} has no point at {freq:.6g} Hz (nearest {net.f[index]:.6g} Hz), "
                f"and the band must lie on the sweep grid"
            )
    return indices


def transducer_gain_db(net, gamma_l, freqs_hz=BAND_HZ, name="net"):
    """Transducer gain from a 50 ohm source into gamma_l, in dB.

    GT = |S21|^2 (1 - |gamma_l|^2) / |1 - S22 gamma_l|^2, which holds for a
    matched source whatever S11 and S12 are. The result has one row a load
    and one column a frequency, and loses either axis given as a scalar.
    """
    indices = band_indices(net, freqs_hz, name)
    gammas = complex_array(gamma_l, "gamma_l")
    if gammas.ndim > 1:
        raise ValueError(f"gamma_l must be a number or a list, not of shape {gammas.shape}")
    if np.any(np.abs(gammas) >= 1):
        raise ValueError("gamma_l must lie inside the unit circle (a passive load)")

    s21 = net.s[indices, 1, 0]
    s22 = net.s[indices, 1, 1]
    if np.any(s21 == 0):
        raise ValueError(f"{name} has S21 = 0 in the band, which has no gain in dB")
    load = np.atleast_1d(gammas)[:, np.newaxis]
    mismatch = np.abs(1 - s22[np.newaxis, :] * load) ** 2
    if np.any(mismatch == 0):
        raise ValueError(f"{name} has S22 gamma_l = 1 at some load, so its gain is unbounded")

    gain = np.abs(s21) ** 2 * (1 - np.abs(load) ** 2) / mismatch
    gain_db = 10 * np.log10(gain)
    if np.ndim(freqs_hz) == 0:
        gain_db = gain_db[:, 0]
    if gammas.ndim == 0:
        gain_db = gain_db[0]
    return float(gain_db) if np.ndim(gain_db) == 0 else gain_db


def step_over_loads(net_high, net_low, vswr=2.0, phase_count=12, freqs_hz=BAND_HZ):
    """Transducer gains of both ranges and their step over a ring of loads at one VSWR.

    The step is high minus low range, in dB, with both ranges into the same
    load at the same frequency. VSWR 1 with one phase gives the 50 ohm case.
    """
    phases = load_phases(phase_count)
    gammas = load_gammas(vswr, phases)
    freqs = np.atleast_1d(real_array(freqs_hz, "freqs_hz"))
    high = transducer_gain_db(net_high, gammas, freqs, "net_high")
    low = transducer_gain_db(net_low, gammas, freqs, "net_low")
    return LoadPull(
        vswr=float(vswr),
        phases_deg=phases,
        gammas=gammas,
        freqs_hz=freqs,
        gain_high_db=high,
        gain_low_db=low,
        step_db=high - low,
    )
