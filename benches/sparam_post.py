"""Figures of the sparam bench from the S-parameter tables in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas import gain_db, step_at, worst_k, worst_mu  # noqa: E402
from jdmeas.spice import read_sparams  # noqa: E402

BAND_HZ = [1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    nets = {case: read_sparams(os.path.join(folder, f"{case}.txt"))
            for case in ("hi_idle", "lo_idle", "hi_raised", "lo_raised")}
    high, low = nets["hi_idle"], nets["lo_idle"]

    # gain and step across the band
    for freq in BAND_HZ:
        index = int(np.argmin(abs(high.f - freq)))
        if abs(high.f[index] - freq) > 1.0:
            raise ValueError(f"no S-parameter point at {freq:.4g} Hz")
        print(f"gain_db = {gain_db(high.s[index, 1, 0]):.4f}")
    for step in step_at(high, low, BAND_HZ):
        print(f"step_db = {step:.4f}")
    print(f"step_2g0_db = {step_at(high, low, 2.0e9):.4f}")
    index = int(np.argmin(abs(low.f - 2.0e9)))
    print(f"gain_lo_db = {gain_db(low.s[index, 1, 0]):.4f}")

    # stability: the locked row to 6 GHz, the project's own row to 15 GHz
    for case, net in nets.items():
        if net.f[0] > 0.1e9 + 1.0 or net.f[-1] < 15e9 - 1.0:
            raise ValueError(f"{case}: the sweep runs from {net.f[0] / 1e9:g} to {net.f[-1] / 1e9:g} GHz, "
                             "not 0.1 to 15 GHz")
        for name, top_hz in (("", 6e9), ("15", 15e9)):
            part = net[f"0.1-{top_hz / 1e9:g}ghz"]
            k_min, k_freq = worst_k(part)
            mu_min, mu_freq = worst_mu(part)
            print(f"k{name}_min = {k_min:.4f}")
            print(f"mu{name}_min = {mu_min:.4f}")
            print(f"note: {case} to {top_hz / 1e9:g} GHz, K least {k_min:.3f} at "
                  f"{k_freq / 1e9:.2f} GHz, mu least {mu_min:.3f} at {mu_freq / 1e9:.2f} GHz")
        s11_peak = np.max(abs(net.s[:, 0, 0]))
        s22_peak = np.max(abs(net.s[:, 1, 1]))
        print(f"s11_mag_max = {s11_peak:.4f}")
        print(f"note: {case} |S11| at most {s11_peak:.3f} and |S22| at most "
              f"{s22_peak:.3f} from 0.1 to 15 GHz")

    # input and output match across the band, each range
    for net in (high, low):
        band = (net.f >= 1.9e9 - 1.0) & (net.f <= 2.1e9 + 1.0)
        print(f"s11_db = {np.max(gain_db(net.s[band, 0, 0])):.4f}")
    for net, tag in ((high, "hi"), (low, "lo")):
        band = (net.f >= 1.9e9 - 1.0) & (net.f <= 2.1e9 + 1.0)
        print(f"s22_{tag}_db = {np.max(gain_db(net.s[band, 1, 1])):.4f}")
        print(f"gain_{tag}_min_db = {np.min(gain_db(net.s[band, 1, 0])):.4f}")
        print(f"gain_{tag}_max_db = {np.max(gain_db(net.s[band, 1, 0])):.4f}")


if __name__ == "__main__":
    main()
