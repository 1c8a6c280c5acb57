"""Figures of the stab_loop bench from the Tian probe tables in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.loop import gain_margins, peak_gain, tian_loop_gain, unity_crossings  # noqa: E402
from jdmeas.spice import read_probe_runs  # noqa: E402

LOCKED_HZ = (0.1e9, 6e9)
SWEEP_HZ = (0.1e9, 15e9)
CASES = {
    "hi_idle": "high range, idle",
    "lo_idle": "low range, idle",
    "hi_raised": "high range, raised bias",
    "lo_raised": "low range, raised bias",
}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for case, label in CASES.items():
        freqs, *runs = read_probe_runs(
            os.path.join(folder, f"{case}_vrun.txt"),
            os.path.join(folder, f"{case}_irun.txt"),
            *SWEEP_HZ,
        )
        loop = tian_loop_gain(*runs)

        # the locked row's band, then the whole sweep
        band = (freqs >= LOCKED_HZ[0] - 1.0) & (freqs <= LOCKED_HZ[1] + 1.0)
        peaks = {}
        for name, part in (("t", band), ("t15", np.ones_like(band))):
            peak_db, peak_hz = peaks[name] = peak_gain(freqs[part], loop[part])
            index = int(np.argmin(abs(freqs - peak_hz)))
            print(f"{name}_peak_db = {peak_db:.4f}")
            print(f"note: {label}, |T| largest {peak_db:.2f} dB at {peak_hz / 1e9:.3f} GHz "
                  f"(to {freqs[part][-1] / 1e9:.0f} GHz), phase {np.angle(loop[index], deg=True):.1f} deg")
        print(f"f_peak_ghz = {peaks['t'][1] / 1e9:.4f}")

        # margins, where the sweep has them
        for freq, margin in unity_crossings(freqs, loop):
            print(f"note: {label}, |T| crosses 1 at {freq / 1e9:.3f} GHz, phase margin {margin:.1f} deg")
        for freq, margin in gain_margins(freqs, loop):
            print(f"note: {label}, phase of T at 180 deg at {freq / 1e9:.3f} GHz, gain margin {margin:.2f} dB")


if __name__ == "__main__":
    main()
