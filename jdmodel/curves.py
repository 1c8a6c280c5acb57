"""AM-AM and AM-PM of one stage: measured tables, and the Rapp and Saleh forms."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares


class CurveError(ValueError):
    """A response table that can't be used."""


def rapp(amplitude, gain, saturation, smoothness):
    """Rapp AM-AM: g A / (1 + (g A / Asat)^(2p))^(1/(2p))."""
    linear = gain * np.asarray(amplitude, dtype=float)
    return linear / (1.0 + (linear / saturation) ** (2 * smoothness)) ** (1.0 / (2 * smoothness))


def saleh_phase(amplitude, alpha, beta):
    """Saleh AM-PM in radians: alpha A^2 / (1 + beta A^2)."""
    square = np.asarray(amplitude, dtype=float) ** 2
    return alpha * square / (1.0 + beta * square)


@dataclass
class RappFit:
    gain: float
    saturation: float
    smoothness: float
    rms_db: float


@dataclass
class SalehFit:
    alpha: float
    beta: float
    rms_deg: float


def fit_rapp(amplitude, output):
    """Least-squares Rapp curve through (input, output) amplitudes, fitted in dB."""
    amplitude, output = _positive_pair(amplitude, output)
    gain0 = output[0] / amplitude[0]
    guess = [np.log(gain0), np.log(output.max()), np.log(2.0)]

    def residual(x):
        model = rapp(amplitude, np.exp(x[0]), np.exp(x[1]), np.exp(x[2]))
        return 20 * np.log10(model / output)

    result = least_squares(residual, guess, bounds=([-30, -30, np.log(0.3)], [30, 30, np.log(20.0)]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return RappFit(float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(np.exp(result.x[2])), rms)


def fit_saleh_phase(amplitude, phase_rad):
    """Least-squares Saleh AM-PM through (input amplitude, phase shift) points."""
    amplitude = np.asarray(amplitude, dtype=float)
    phase = np.asarray(phase_rad, dtype=float)
    if amplitude.shape != phase.shape or amplitude.size < 3:
        raise CurveError("a Saleh fit needs three or more (amplitude, phase) pairs of one length")
    scale = amplitude.max()

    # fitted on the normalised amplitude, so that both parameters are of order one
    def residual(x):
        return saleh_phase(amplitude / scale, x[0], np.exp(x[1])) - phase

    result = least_squares(residual, [phase[-1], 0.0], bounds=([-10, -20], [10, 20]))
    alpha = result.x[0] / scale ** 2
    beta = np.exp(result.x[1]) / scale ** 2
    rms = float(np.degrees(np.sqrt(np.mean(result.fun ** 2))))
    return SalehFit(float(alpha), float(beta), rms)


def _positive_pair(amplitude, output):
    amplitude = np.asarray(amplitude, dtype=float)
    output = np.asarray(output, dtype=float)
    if amplitude.shape != output.shape or amplitude.ndim != 1 or amplitude.size < 3:
        raise CurveError("a curve needs three or more (input, output) pairs of one length")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(output))):
        raise CurveError("a curve holds NaN or infinite amplitudes")
    if np.any(amplitude <= 0) or np.any(output <= 0):
        raise CurveError("a curve needs positive amplitudes")
    if np.any(np.diff(amplitude) <= 0):
        raise CurveError("the input amplitudes of a curve must rise")
    return amplitude, output


class Curve:
    """Complex gain of a stage against its input amplitude, from a stepped drive.

    The gain in dB and its phase are interpolated against the input level in
    dB with monotone cubics. Under the lowest step the gain is that of the
    lowest step, which is small-signal. Over the highest step there is no
    data, and asking for it is an error.
    """

    def __init__(self, amplitude, gain):
        gain = np.asarray(gain, dtype=complex)
        amplitude, magnitude = _positive_pair(amplitude, np.abs(gain))
        self.amplitude = amplitude
        self.gain = gain
        self.level_db = 20 * np.log10(amplitude)
        self._gain_db = PchipInterpolator(self.level_db, 20 * np.log10(magnitude))
        self._phase = PchipInterpolator(self.level_db, np.unwrap(np.angle(gain)))

    @property
    def top(self):
        return float(self.amplitude[-1])

    def gain_at(self, amplitude):
        """Complex gain at the given input amplitudes."""
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.top * (1 + 1e-9)):
            raise CurveError(
                f"input amplitude {float(np.max(amplitude)):.4g} lies over the highest step "
                f"{self.top:.4g} of the curve")
        level = 20 * np.log10(np.clip(amplitude, self.amplitude[0], None))
        return 10 ** (self._gain_db(level) / 20) * np.exp(1j * self._phase(level))

    def __call__(self, phasor):
        """Output phasor for an input phasor (array or scalar)."""
        phasor = np.asarray(phasor, dtype=complex)
        return self.gain_at(np.abs(phasor)) * phasor


def curve_from_function(function, amplitude):
    """Curve sampled from a memoryless complex function of the input amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    return Curve(amplitude, np.asarray(function(amplitude), dtype=complex) / amplitude)
