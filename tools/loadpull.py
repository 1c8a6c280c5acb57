"""Gain step of the two ranges into a VSWR 2:1 load ring, from the sparam bench's tables."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.loadpull import BAND_HZ, step_over_loads  # noqa: E402
from jdmeas.spice import read_sparams  # noqa: E402

VSWR = 2.0
PHASE_COUNT = 12


def corner_table(folder, corner):
    path = os.path.join(folder, "spec", "sparam", corner)
    high = read_sparams(os.path.join(path, "hi_idle.txt"))
    low = read_sparams(os.path.join(path, "lo_idle.txt"))
    try:
        pulled = step_over_loads(high, low, VSWR, PHASE_COUNT, BAND_HZ)
        matched = step_over_loads(high, low, 1.0, 1, BAND_HZ)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error

    lines = [
        f"## Gain step into VSWR {VSWR:g}:1 at {corner}",
        "",
        f"The load has |Gamma_L| = {abs(pulled.gammas[0]):.3f} at {PHASE_COUNT} phases "
        f"from 0 to {pulled.phases_deg[-1]:.0f} degrees, and the source is 50 ohm. "
        f"The band is {BAND_HZ[0] / 1e9:.2f} to {BAND_HZ[-1] / 1e9:.2f} GHz.",
        "",
        "| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |",
        "|---|---|---|---|---|",
    ]
    for result, load in ((pulled, f"VSWR {VSWR:g}:1"), (matched, "50 ohm")):
        figures = (
            ("Lowest step", result.lowest_step()),
            ("Highest step", result.highest_step()),
            ("Lowest high-range gain", result.lowest_gain_high()),
        )
        for label, worst in figures:
            phase = f"{worst.phase_deg:.0f}" if result is pulled else "-"
            lines.append(f"| {label} | {load} | {worst.value_db:.2f} | {phase} | {worst.freq_hz / 1e9:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain step of the two ranges into a VSWR 2:1 load.")
    parser.add_argument("folder", help="--out folder of a signoff sim run of the sparam bench")
    parser.add_argument("corners", nargs="+", help="corner names, such as tt ss_hot")
    parser.add_argument("--table", help="also write the tables to this file")
    args = parser.parse_args(argv)

    # A corner that cannot be read still gets its line in the table, so the
    # kept table never shows an older result, and the command then fails.
    tables = []
    failures = []
    for corner in args.corners:
        try:
            tables.append(corner_table(args.folder, corner))
        except ValueError as error:
            tables.append(f"## Gain step at {corner}\n\nNot measured: {error}\n")
            failures.append(f"{corner}: {error}")

    text = "\n".join(tables)
    print(text, end="")
    if args.table:
        directory = os.path.dirname(args.table)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(args.table, "w") as handle:
            handle.write(text)

    if failures:
        sys.stdout.flush()
        for failure in failures:
            print(f"loadpull: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
