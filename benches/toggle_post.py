"""Figures of the toggle bench: the settled gain of each range, the step between them and the settling after each RANGE edge."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import mean_over  # noqa: E402
from jdmeas.transient import amplitude_track, crossings, settle_time, tone_amplitude  # noqa: E402

FREQ_HZ = 2.0e9
EMF_V = 63.2e-3
R_SOURCE = 50.0
R_LOAD = 50.0
WINDOW_S = 50e-9
GUARD_S = 2e-9
BAND_DB = 0.1

# An interval counts as settled when its last two 50 ns windows agree within
# 0.02 dB, a fifth of the settling band. One-period amplitudes carry about
# 0.02 dB of time-step noise, which the 50 ns windows average out.
FLAT_DB = 0.02


def db(ratio):
    return 20 * np.log10(max(ratio, 1e-12))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_columns(os.path.join(folder, "toggle.txt"), 5)
    time, rfout, range_pin, vcas_sw, g2 = table.T

    # RANGE edges: one fall, then one rise
    edges, directions = crossings(time, range_pin, 0.5 * range_pin.max())
    if list(directions) != [-1, 1]:
        raise ValueError(f"RANGE should fall once and then rise once, not {list(directions)}")

    # amplitude at the end of each interval (high, low, high), and whether it has settled
    bounds = [time[0], edges[0], edges[1], time[-1]]
    available_w = EMF_V**2 / (8 * R_SOURCE)
    finals, flat = [], []
    for index, name in enumerate(["high", "low", "high"]):
        stop = bounds[index + 1] - GUARD_S
        amplitude = tone_amplitude(time, rfout, FREQ_HZ, stop - WINDOW_S, stop)
        if amplitude <= 0:
            raise ValueError(f"no {FREQ_HZ / 1e9:.1f} GHz output in interval {index + 1}")
        earlier = tone_amplitude(time, rfout, FREQ_HZ, stop - 2 * WINDOW_S, stop - WINDOW_S)
        drift = db(amplitude / earlier)
        gain = 10 * np.log10(amplitude**2 / (2 * R_LOAD) / available_w)
        if abs(drift) > FLAT_DB:
            print(f"note: {name} range (interval {index + 1}) has not settled: its last two "
                  f"{WINDOW_S * 1e9:.0f} ns windows differ by {drift:+.3f} dB, more than {FLAT_DB} dB")
        else:
            print(f"note: {name} range settled at {gain:.2f} dB of gain (read at the bench's looser reltol)")
        finals.append(amplitude)
        flat.append(abs(drift) <= FLAT_DB)

    # settled step, high to low and low to high, only between settled ranges
    if all(flat):
        for before in (0, 2):
            print(f"step_db = {db(finals[before] / finals[1]):.4f}")
    else:
        print("note: no step is printed, because a range has not settled")

    # settling into each new range
    # A range that has not settled by its end gives the time to that end as a
    # lower bound of its settling time.
    for index, edge in enumerate(edges):
        stop = bounds[index + 2] - GUARD_S
        kind = "falling" if directions[index] < 0 else "rising"
        if not flat[index + 1]:
            print(f"settle_ns = {(stop - edge) * 1e9:.3f}")
            print(f"note: after the {kind} edge at {edge * 1e9:.1f} ns the output has not settled by "
                  f"{stop * 1e9:.1f} ns, so settle_ns is a lower bound")
            continue
        times, track = amplitude_track(time, rfout, FREQ_HZ, edge, stop)
        settle = settle_time(times, track, edge, finals[index + 1], BAND_DB)
        print(f"settle_ns = {settle * 1e9:.3f}")
        print(f"note: after the {kind} edge at {edge * 1e9:.1f} ns the output spans "
              f"{db(track.min() / finals[index + 1]):+.2f} to {db(track.max() / finals[index + 1]):+.2f} dB "
              f"of its settled value and stays within {BAND_DB} dB from {settle * 1e9:.1f} ns on")

    # cascode gate bus and G2 at the end of each interval, averaged over the last window
    for index, name in enumerate(["high", "low", "high"]):
        stop = bounds[index + 1] - GUARD_S
        print(f"note: {name} range at its end: VCAS_SW {mean_over(time, vcas_sw, stop - WINDOW_S, stop):.3f} V, "
              f"G2 {mean_over(time, g2, stop - WINDOW_S, stop) * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
