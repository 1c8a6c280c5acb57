"""Two-tone envelope runs of a memoryless AM-AM and AM-PM nonlinearity."""

import numpy as np

POINTS = 1024


def envelope_tones(nonlinearity, amplitude, spacing_hz=1e6, points=POINTS):
    """Output tone amplitudes for two equal input tones of the given amplitude.

    The complex envelope of tones at f0 - spacing/2 and f0 + spacing/2 is
    2 A cos(pi spacing t). It is run through the nonlinearity, and the FFT
    gives the tones at +-1/2 and the third-order products at +-3/2 of the
    spacing.
    Returns (lower, upper, lower_im3, upper_im3) as amplitudes.
    """
    # one period of the signed envelope, 2 / spacing, so that the tones sit at FFT bins +-1 and +-3
    time = np.arange(points) * 2.0 / (points * spacing_hz)
    envelope = 2 * amplitude * np.cos(np.pi * spacing_hz * time)
    spectrum = np.fft.fft(nonlinearity(envelope.astype(complex))) / points
    lower, upper = spectrum[-1], spectrum[1]
    lower_im3, upper_im3 = spectrum[-3], spectrum[3]
    return abs(lower), abs(upper), abs(lower_im3), abs(upper_im3)


def imd3_dbc(nonlinearity, amplitude, spacing_hz=1e6):
    """IMD3 in dBc: the larger third-order product against the weaker tone."""
    lower, upper, lower_im3, upper_im3 = envelope_tones(nonlinearity, amplitude, spacing_hz)
    return float(20 * np.log10(max(lower_im3, upper_im3) / min(lower, upper)))


def tone_power_dbm(nonlinearity, amplitude, r0=50.0):
    """Power of the weaker output tone into r0, in dBm, for an output voltage nonlinearity."""
    lower, upper, _, _ = envelope_tones(nonlinearity, amplitude)
    return float(10 * np.log10(min(lower, upper) ** 2 / (2 * r0) / 1e-3))


def amplitude_for_tone_power(nonlinearity, power_dbm, low, high, r0=50.0, tolerance_db=1e-4):
    """Input tone amplitude between low and high that gives power_dbm per output tone."""
    low_power = tone_power_dbm(nonlinearity, low, r0)
    high_power = tone_power_dbm(nonlinearity, high, r0)
    if not low_power <= power_dbm <= high_power:
        raise ValueError(
            f"{power_dbm:.2f} dBm a tone lies outside {low_power:.2f} to {high_power:.2f} dBm, "
            f"the range of the model's curve")
    for _ in range(200):
        middle = np.sqrt(low * high)
        power = tone_power_dbm(nonlinearity, middle, r0)
        if abs(power - power_dbm) < tolerance_db:
            return float(middle)
        if power < power_dbm:
            low = middle
        else:
            high = middle
    raise ValueError(f"no input amplitude gives {power_dbm:.2f} dBm a tone")
