"""Coupling coefficients of the ground downbonds in benches/jd_package.inc.

Two parallel round wires of length l at distance d have the mutual inductance
(mu0 l / 2 pi) (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l), and one
of them the self inductance (mu0 l / 2 pi) (ln(2 l / r) - 0.75). Their ratio
is the coupling coefficient of the K element.

    python3 tools/package_coupling.py    # prints the K lines of the ground rows
"""

import math

BOND_MM = 0.6
RADIUS_MM = 0.0125
PITCH_MM = 0.1

# one character a pad position along a die edge: O is VSSO, S is VSS, x empty
# Each row is keyed by the number of its first pad. Bonds on edges at right
# angles do not couple.
GROUND_ROWS = {1: "OOOOOOOOxxxxxSS", 31: "OxOxOxO"}
EDGES = {1: "the first edge", 31: "the edge beside the array, at right angles to the first"}


def coupling(distance_mm, length_mm=BOND_MM, radius_mm=RADIUS_MM):
    ratio = length_mm / distance_mm
    mutual = (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)
    self_term = math.log(2 * length_mm / radius_mm) - 0.75
    return mutual / self_term


def k_lines(rows=GROUND_ROWS, pitch_mm=PITCH_MM):
    lines = []
    for first_pad, row in rows.items():
        bonds = [first_pad + index for index, pad in enumerate(row) if pad in "OS"]
        for first, one in enumerate(bonds):
            for two in bonds[first + 1:]:
                lines.append(f"k{one}_{two} lg{one} lg{two} {coupling((two - one) * pitch_mm):.3f}")
    return lines


if __name__ == "__main__":
    print("\n".join(k_lines()))
