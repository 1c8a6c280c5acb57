"""Figures of the stab_loop bench from the Tian probe tables in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.loop import gain_margins, peak_gain, tian_loop_gain, unity_crossings  # noqa: E402
from jdmeas.spice import read_probe_runs  # noqa: E402

SWEEP_HZ = (0.1e9, 6e9)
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

        peak_db, peak_hz = peak_gain(freqs, loop)
        index = int(np.argmin(abs(freqs - peak_hz)))
        print(f"t_peak_db = {peak_db:.4f}")
        print(f"f_peak_ghz = {peak_hz / 1e9:.4f}")
        print(f"note: {label}, |T| largest {peak_db:.2f} dB at {peak_hz / 1e9:.3f} GHz, "
              f"phase {np.angle(loop[index], deg=True):.1f} deg")

        # margins, where the sweep has them
        for freq, margin in unity_crossings(freqs, loop):
            print(f"note: {label}, |T| crosses 1 at {freq / 1e9:.3f} GHz, phase margin {margin:.1f} deg")
        for freq, margin in gain_margins(freqs, loop):
            print(f"note: {label}, phase of T at 180 deg at {freq / 1e9:.3f} GHz, gain margin {margin:.2f} dB")


if __name__ == "__main__":
    main()
