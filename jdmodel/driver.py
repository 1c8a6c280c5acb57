"""The driver composed from its blocks: input match, pre-driver, and the array with its output network.

Small-signal, the three two-ports cascade. Large-signal, each block is cut
at its output into a Thevenin source. The input match is linear, so its
source at G1 is exact. The pre-driver's source at G2 is its measured voltage
into the array block's small-signal input impedance, scaled to the EMF
behind its own output impedance. The array block was driven through that
same output impedance, so its large-signal input impedance is in its curve.
"""

from dataclasses import dataclass, field
from functools import cached_property

import numpy as np
import skrf

from jdmeas import NOMINAL_STEP_DB, gain_db, p1db, step_at
from jdmeas.power import dbm_to_w, w_to_dbm

from .curves import Curve, CurveError
from .twotone import amplitude_for_tone_power, imd3_dbc

R0 = 50.0
F0 = 2.0e9
PIN_START_DBM = -20.0
PIN_GRID_DB = 0.1
REFERENCE_SPAN_DB = 2.0
BAND_HZ = [1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9]


def source_emf(pin_dbm, r0=R0):
    """EMF amplitude of an r0 source with the given available power."""
    return np.sqrt(8 * r0 * dbm_to_w(pin_dbm))


def point(network, freq_hz):
    """Index of freq_hz in a network's frequencies, which must hold it."""
    index = int(np.argmin(abs(network.f - freq_hz)))
    if abs(network.f[index] - freq_hz) > 1.0:
        raise ValueError(f"{network.name or 'network'} has no point at {freq_hz:.4g} Hz")
    return index


def thevenin(network, freq_hz, z_source=R0):
    """EMF transfer to the open port 2, and port 2's impedance, with port 1 fed from z_source."""
    z11, z12, z21, z22 = network.z[point(network, freq_hz)].flatten()
    return complex(z21 / (z11 + z_source)), complex(z22 - z12 * z21 / (z11 + z_source))


def input_impedance(network, freq_hz, z_load=R0):
    """Impedance at port 1 with port 2 loaded by z_load."""
    z11, z12, z21, z22 = network.z[point(network, freq_hz)].flatten()
    return complex(z11 - z12 * z21 / (z22 + z_load))


def cascade(inmatch, predriver, array):
    """The whole driver, small-signal, from its three blocks."""
    return inmatch ** predriver ** array


def network_gain_db(net, freq_hz=F0):
    """|S21| of a two-port at one frequency, in dB."""
    return float(gain_db(net.s[point(net, freq_hz), 1, 0]))


def network_match_db(net, port, band_hz=(1.9e9, 2.1e9)):
    """Worst return loss in the band at port 1 (S11) or 2 (S22), in dB."""
    band = (net.f >= band_hz[0] - 1.0) & (net.f <= band_hz[1] + 1.0)
    return float(np.max(gain_db(net.s[band, port - 1, port - 1])))


def step_db(inmatch, predriver, array, freqs_hz=BAND_HZ):
    """Gain step of the cascade between the array block's two ranges."""
    return step_at(cascade(inmatch, predriver, array["high"]),
                   cascade(inmatch, predriver, array["low"]), freqs_hz)


@dataclass
class Supply:
    """DC power of a block against its drive amplitude."""
    amplitude: np.ndarray
    power_w: np.ndarray

    def at(self, amplitude):
        level = 20 * np.log10(np.clip(amplitude, self.amplitude[0], self.amplitude[-1]))
        return np.interp(level, 20 * np.log10(self.amplitude), self.power_w)


@dataclass
class DriverModel:
    corner: str
    inmatch: skrf.Network
    predriver: skrf.Network
    array: dict
    predriver_curve: Curve
    array_curve: Curve
    predriver_supply: Supply
    array_supply: Supply
    array_noise_v: dict = field(default_factory=dict)
    array_transfer: dict = field(default_factory=dict)
    predriver_noise_v: float = float("nan")
    sources: dict = field(default_factory=dict)

    # sources and loads between the blocks, at f0
    # Cached, because the two-tone search asks for them in every call of output.
    @cached_property
    def g1_transfer(self):
        return thevenin(self.inmatch, F0)[0]

    @cached_property
    def g1_impedance(self):
        return thevenin(self.inmatch, F0)[1]

    @cached_property
    def g2_load(self):
        return input_impedance(self.array["high"], F0)

    @cached_property
    def g2_impedance(self):
        return thevenin(self.predriver, F0, self.g1_impedance)[1]

    @cached_property
    def g2_emf_ratio(self):
        """EMF behind the pre-driver's output impedance over its G2 voltage into the load."""
        return (self.g2_load + self.g2_impedance) / self.g2_load

    # small signal
    def chain(self, range_name):
        return cascade(self.inmatch, self.predriver, self.array[range_name])

    def gain_db(self, range_name, freq_hz=F0):
        return network_gain_db(self.chain(range_name), freq_hz)

    def match_db(self, range_name, port, band_hz=(1.9e9, 2.1e9)):
        return network_match_db(self.chain(range_name), port, band_hz)

    def step_db(self, freqs_hz=BAND_HZ):
        return step_db(self.inmatch, self.predriver, self.array, freqs_hz)

    def step_error_db(self, freqs_hz=BAND_HZ):
        return np.asarray(self.step_db(freqs_hz)) - NOMINAL_STEP_DB

    # large signal at f0, high range
    def _front(self, emf):
        """G1 EMF, G2 voltage and G2 EMF for a source EMF phasor at RFIN."""
        g1 = np.asarray(emf, dtype=complex) * self.g1_transfer
        g2 = self.predriver_curve(g1)
        return g1, g2, g2 * self.g2_emf_ratio

    def g2_voltage(self, emf):
        """G2 phasor for a source EMF phasor at RFIN, into the array block's small-signal load."""
        return self._front(emf)[1]

    def output(self, emf):
        """RFOUT phasor for a source EMF phasor at RFIN, behind 50 ohm."""
        return self.array_curve(self._front(emf)[2])

    def pin_top_dbm(self):
        """Highest available input power inside both blocks' curves."""
        top = 20 * np.log10(self.predriver_curve.top / abs(self.g1_transfer) / np.sqrt(8 * R0)) + 30
        grid = np.arange(PIN_START_DBM, top + 1e-9, PIN_GRID_DB)
        g2_emf = abs(self._front(source_emf(grid))[2])
        inside = np.flatnonzero(g2_emf <= self.array_curve.top)
        if inside.size == 0 or inside[-1] < 2:
            raise CurveError("the array block's curve does not reach the pre-driver's output")
        return float(grid[inside[-1]])

    def pin_grid_dbm(self):
        return np.arange(PIN_START_DBM, self.pin_top_dbm() + 1e-9, PIN_GRID_DB)

    def pout_dbm(self, pin_dbm):
        return w_to_dbm(abs(self.output(source_emf(pin_dbm))) ** 2 / (2 * R0))

    def am_pm_deg(self, pin_dbm):
        """Phase of RFOUT against RFIN, less its small-signal value."""
        pin = np.atleast_1d(np.asarray(pin_dbm, dtype=float))
        emf = source_emf(np.concatenate(([PIN_START_DBM], pin)))
        phase = np.unwrap(np.angle(self.output(emf) / emf))
        return np.degrees(phase[1:] - phase[0])

    def pdc_w(self, pin_dbm):
        g1, _, g2_emf = self._front(source_emf(pin_dbm))
        return self.predriver_supply.at(abs(g1)) + self.array_supply.at(abs(g2_emf))

    def pae_pct(self, pin_dbm):
        pout = dbm_to_w(self.pout_dbm(pin_dbm))
        return 100 * (pout - dbm_to_w(pin_dbm)) / self.pdc_w(pin_dbm)

    def p1db(self):
        """(IP1dB, OP1dB) in dBm."""
        return compression(self.output, self.pin_grid_dbm())

    # two tones
    def imd3_dbc(self, tone_dbm, spacing_hz=1e6):
        """IMD3 at tone_dbm output per tone, from a two-tone envelope run."""
        top = source_emf(self.pin_top_dbm()) / 2
        low = source_emf(PIN_START_DBM - 20) / 2
        amplitude = amplitude_for_tone_power(self.output, tone_dbm, low, top)
        return imd3_dbc(self.output, amplitude, spacing_hz)

    # noise at RFOUT, into 50 ohm
    def noise_v(self, range_name):
        g2_emf_noise = self.predriver_noise_v * abs(self.g2_emf_ratio)
        array = self.array_noise_v[range_name]
        return float(np.sqrt(array ** 2 + (abs(self.array_transfer[range_name]) * g2_emf_noise) ** 2))

    def noise_dbm_hz(self, range_name):
        return float(w_to_dbm(self.noise_v(range_name) ** 2 / R0))


def compression(output, pin_dbm):
    """(IP1dB, OP1dB) in dBm of an EMF-to-output nonlinearity, on a grid of PIN_GRID_DB steps.

    The reference gain is that of the first 2 dB of the grid, as the
    transistors' is that of their first three 1 dB steps.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = w_to_dbm(abs(output(source_emf(pin) + 0j)) ** 2 / (2 * R0))
    reference = int(round(REFERENCE_SPAN_DB / PIN_GRID_DB)) + 1
    return p1db(pin, pout, reference_points=reference)


def op1db_error_db(model_dbm, transistor_dbm):
    """Agreement of the model's OP1dB with the transistors': the absolute difference."""
    return abs(float(model_dbm) - float(transistor_dbm))
