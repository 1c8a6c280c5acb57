"""V2/V1 at the array drain near compression, from the classj bench's drive sweep."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas import p1db  # noqa: E402
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import settled_windows, step_powers  # noqa: E402
from jdmeas.transient import tone_phasor  # noqa: E402

F0 = 2.0e9
SETTLE_PERIODS = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_columns(os.path.join(folder, "classj.txt"), 5)
    t, emf, rfout, drn, vsso = (table[:, k] for k in range(5))

    windows = settled_windows(t, emf, F0, SETTLE_PERIODS)
    pin, pout = step_powers(t, emf, rfout, F0, windows)
    ip1, op1 = p1db(pin, pout)

    # drain harmonics at the step nearest the compression point
    nearest = int(np.argmin(abs(pin - ip1)))
    v1 = abs(tone_phasor(t, drn - vsso, F0, *windows[nearest]))
    v2 = abs(tone_phasor(t, drn - vsso, 2 * F0, *windows[nearest]))
    print(f"v2v1 = {v2 / v1:.4f}")
    print(f"note: the coarse sweep puts OP1dB at {op1:.2f} dBm; V2/V1 is taken at {pin[nearest]:.1f} dBm in")


if __name__ == "__main__":
    main()
