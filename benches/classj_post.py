"""The class-J load at DRN as multiples of Ropt, from the classj bench's AC probe.

Ropt is taken as Re Z(f0), so the fundamental load is Ropt (1 + j) when its
angle is 45 deg, and the second harmonic then wants -j (3 pi / 8) Ropt.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.spice import read_columns  # noqa: E402

BAND_HZ = (1.9e9, 2.0e9, 2.1e9)


def impedances(path, freqs_hz):
    table = read_columns(path, 3)
    if table.shape[0] != len(freqs_hz) or np.max(abs(table[:, 0] - np.array(freqs_hz))) > 1.0:
        raise ValueError(f"{path}: points at {', '.join(f'{f:.3g}' for f in freqs_hz)} Hz expected")
    return table[:, 1] + 1j * table[:, 2]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    band1 = impedances(os.path.join(folder, "classj_f0.txt"), BAND_HZ)
    band2 = impedances(os.path.join(folder, "classj_2f0.txt"), [2 * f for f in BAND_HZ])
    z1, z2 = band1[1], band2[1]
    if not z1.real > 0:
        raise ValueError(f"Z(f0) = {z1:.4g} ohm has no positive real part")
    ropt = z1.real
    print(f"ropt_ohm = {ropt:.4f}")
    print(f"z1_angle_deg = {np.degrees(np.angle(z1)):.4f}")
    print(f"x2_ropt = {z2.imag / ropt:.4f}")
    print(f"r2_ropt = {z2.real / ropt:.4f}")
    print(f"x2_error_pct = {100 * (z2.imag / ropt / (-3 * np.pi / 8) - 1):.4f}")

    # band edges, each against its own Ropt
    for name, index in (("1g9", 0), ("2g1", 2)):
        print(f"z1_angle_{name}_deg = {np.degrees(np.angle(band1[index])):.4f}")
        print(f"x2_ropt_{name} = {band2[index].imag / band1[index].real:.4f}")
        print(f"r2_ropt_{name} = {band2[index].real / band1[index].real:.4f}")


if __name__ == "__main__":
    main()
