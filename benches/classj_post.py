"""The class-J load at DRN as multiples of Ropt, from the classj bench's AC probe.

Ropt is taken as Re Z(f0), so the fundamental load is Ropt (1 + j) when its
angle is 45 deg, and the second harmonic then wants -j (3 pi / 8) Ropt.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.spice import read_columns  # noqa: E402

F0 = 2.0e9


def impedance(path, freq_hz):
    table = read_columns(path, 3)
    if table.shape[0] != 1 or abs(table[0, 0] - freq_hz) > 1.0:
        raise ValueError(f"{path}: one point at {freq_hz:.3g} Hz expected")
    return complex(table[0, 1], table[0, 2])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    z1 = impedance(os.path.join(folder, "classj_f0.txt"), F0)
    z2 = impedance(os.path.join(folder, "classj_2f0.txt"), 2 * F0)
    if not z1.real > 0:
        raise ValueError(f"Z(f0) = {z1:.4g} ohm has no positive real part")
    ropt = z1.real
    print(f"ropt_ohm = {ropt:.4f}")
    print(f"z1_angle_deg = {np.degrees(np.angle(z1)):.4f}")
    print(f"x2_ropt = {z2.imag / ropt:.4f}")
    print(f"r2_ropt = {z2.real / ropt:.4f}")
    print(f"x2_error_pct = {100 * (z2.imag / ropt / (-3 * np.pi / 8) - 1):.4f}")


if __name__ == "__main__":
    main()
