"""Figures of the predrv_loop bench from the Tian probe tables in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.loop import gain_margins, peak_gain, tian_loop_gain, unity_crossings  # noqa: E402
from jdmeas.spice import read_probe_runs  # noqa: E402

SWEEP_HZ = (10e6, 20e9)
BAND_HZ = (1.9e9, 2.1e9)
RANGES = {"hi": "high range", "lo": "low range"}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for case, label in RANGES.items():
        freqs, *runs = read_probe_runs(
            os.path.join(folder, f"{case}_vrun.txt"),
            os.path.join(folder, f"{case}_irun.txt"),
            *SWEEP_HZ,
        )
        loop = tian_loop_gain(*runs)

        peak_db, peak_hz = peak_gain(freqs, loop)
        print(f"t_peak_db = {peak_db:.4f}")

        # least |T| over the band, at the sweep points inside it
        band = (freqs >= BAND_HZ[0]) & (freqs <= BAND_HZ[1])
        if not np.any(band):
            raise ValueError("no sweep point lies in the 1.9 to 2.1 GHz band")
        print(f"t_band_min_db = {20 * np.log10(np.min(np.abs(loop[band]))):.4f}")

        # phase margin at each unity crossing
        crossings = unity_crossings(freqs, loop)
        if not crossings:
            print(f"note: {label}, |T| never reaches 1 (0 dB) from 10 MHz to 20 GHz, "
                  f"largest {peak_db:.2f} dB at {peak_hz / 1e9:.3f} GHz, so no phase margin")
        for freq, margin in crossings:
            print(f"note: {label}, |T| crosses 1 at {freq / 1e9:.3f} GHz")
            print(f"pm_deg = {margin:.4f}")

        # gain margin where the phase passes 180 deg below 0 dB
        for freq, margin in gain_margins(freqs, loop):
            print(f"note: {label}, phase of T at 180 deg at {freq / 1e9:.3f} GHz")
            print(f"gm_db = {margin:.4f}")


if __name__ == "__main__":
    main()
