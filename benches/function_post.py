"""Figures of the function bench: transient gain in each range after power-up.

The low range is read only about 80 ns after its edge, before G2 has
settled, so the settled step and the settling come from the toggle bench.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.transient import crossings, tone_amplitude  # noqa: E402

FREQ_HZ = 2.0e9
EMF_V = 63.2e-3
R_SOURCE = 50.0
R_LOAD = 50.0
WINDOW_S = 20e-9
GUARD_S = 2e-9
STARTUP_BAND_DB = 0.05
STARTUP_MARGIN_S = 100e-9


def db(ratio):
    return 20 * np.log10(max(ratio, 1e-12))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_columns(os.path.join(folder, "function.txt"), 3)
    time, rfout, range_pin = table[:, 0], table[:, 1], table[:, 2]

    # RANGE edges, counted once the pin has come up with the supply
    high = range_pin.max()
    up = int(np.argmax(range_pin > 0.9 * high))
    edges, directions = crossings(time[up:], range_pin[up:], 0.5 * high)
    if list(directions) != [-1, 1]:
        raise ValueError(f"RANGE should fall once and then rise once, not {list(directions)}")

    # gain in a window at the end of each interval: high, low, high
    bounds = [time[up], edges[0], edges[1], time[-1]]
    available_w = EMF_V**2 / (8 * R_SOURCE)
    windows = []
    amplitudes = []
    for index, name in enumerate(["hi", "lo", "hi"]):
        stop = bounds[index + 1] - (GUARD_S if index < 2 else 0.5e-9)
        start = stop - WINDOW_S
        if start < bounds[index] + 50e-9:
            raise ValueError(f"interval {index + 1} is too short to measure")
        amplitude = tone_amplitude(time, rfout, FREQ_HZ, start, stop)
        if amplitude <= 0:
            raise ValueError(f"no {FREQ_HZ / 1e9:.1f} GHz output in interval {index + 1}")
        gain = 10 * np.log10(amplitude**2 / (2 * R_LOAD) / available_w)
        print(f"gain_{name}_db = {gain:.4f}")
        windows.append((start, stop))
        amplitudes.append(amplitude)

    # The first window is only valid if the bias had settled well before it.
    steady_from = bounds[0]
    for start in np.arange(bounds[0], windows[0][0] - 10e-9, 10e-9):
        amplitude = tone_amplitude(time, rfout, FREQ_HZ, start, start + 10e-9)
        if abs(db(amplitude / amplitudes[0])) > STARTUP_BAND_DB:
            steady_from = start + 10e-9
    if steady_from > windows[0][0] - STARTUP_MARGIN_S:
        raise ValueError(
            f"the output was still settling at {steady_from * 1e9:.0f} ns, too close to the "
            f"first window at {windows[0][0] * 1e9:.0f} ns"
        )
    # times from the start of the supply ramp: the first reading, and from when
    # the output stays within STARTUP_BAND_DB of it
    print(f"read_start_ns = {windows[0][0] * 1e9:.1f}")
    print(f"read_stop_ns = {windows[0][1] * 1e9:.1f}")
    print(f"settled_ns = {steady_from * 1e9:.1f}")


if __name__ == "__main__":
    main()
