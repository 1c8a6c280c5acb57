"""3-sigma edges of the gain step over the samples of a mismatch run of the sparam bench."""

import argparse
import math
import os
import re
import statistics
import sys
from collections import namedtuple

FREQS_GHZ = (1.9, 1.95, 2.0, 2.05, 2.1)
STEP_MIN_DB = 11.4
STEP_MAX_DB = 12.6

STEP_LINE = re.compile(r"^\s*step_db\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

Row = namedtuple("Row", "freq_ghz nominal mean sigma low_edge high_edge lowest highest")
Edge = namedtuple("Edge", "freq_ghz side value margin")


def read_steps(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()

    steps = []
    for number, line in enumerate(lines, start=1):
        match = STEP_LINE.match(line)
        if not match:
            continue
        text = match.group(1).strip()
        # float() alone would take nan, inf and 1_2, which are not figures the bench prints
        value = float(text) if NUMBER.fullmatch(text) else math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: step_db is not a finite number: {text!r}")
        steps.append(value)

    if len(steps) != len(FREQS_GHZ):
        raise ValueError(f"{path}: {len(steps)} step_db lines, expected {len(FREQS_GHZ)}")
    return steps


def sample_folders(out, corner):
    base = os.path.join(out, "spec", "sparam")
    if not os.path.isdir(base):
        raise ValueError(f"{base}: missing")

    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    numbered = {}
    for name in os.listdir(base):
        match = pattern.fullmatch(name)
        if not match or not os.path.isdir(os.path.join(base, name)):
            continue
        if str(int(match.group(1))) != match.group(1):
            raise ValueError(f"{os.path.join(base, name)}: sample number is not written plainly")
        numbered[int(match.group(1))] = os.path.join(base, name)

    count = len(numbered)
    if count < 2:
        raise ValueError(f"{base}: {count} {corner}_sample_K folders, at least 2 are needed")
    missing = [f"{corner}_sample_{k}" for k in range(1, count + 1) if k not in numbered]
    if missing:
        raise ValueError(f"{base}: {count} sample folders but {', '.join(missing)} missing")
    return [numbered[k] for k in range(1, count + 1)]


def collect(out, corner):
    nominal = read_steps(os.path.join(out, "spec", "sparam", corner, "post.log"))
    samples = [read_steps(os.path.join(folder, "post.log")) for folder in sample_folders(out, corner)]
    return nominal, samples


def edge_table(nominal, samples):
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples, at least 2 are needed for sigma")

    rows = []
    for index, freq_ghz in enumerate(FREQS_GHZ):
        values = [steps[index] for steps in samples]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        rows.append(Row(freq_ghz, nominal[index], mean, sigma, mean - 3 * sigma, mean + 3 * sigma,
                        min(values), max(values)))
    return rows


def closest_edge(rows):
    # margin is negative for an edge outside the window; the first frequency wins a tie
    edges = []
    for row in rows:
        edges.append(Edge(row.freq_ghz, "low", row.low_edge, row.low_edge - STEP_MIN_DB))
        edges.append(Edge(row.freq_ghz, "high", row.high_edge, STEP_MAX_DB - row.high_edge))
    return min(edges, key=lambda edge: edge.margin)


def all_inside(rows):
    return all(STEP_MIN_DB <= row.low_edge and row.high_edge <= STEP_MAX_DB for row in rows)


def report(corner, nominal, samples):
    rows = edge_table(nominal, samples)
    lines = [
        f"## Gain step over {len(samples)} mismatch samples at {corner}",
        "",
        "| Frequency (GHz) | Nominal (dB) | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) "
        "| Mean + 3 sigma (dB) | Lowest (dB) | Highest (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        figures = (row.nominal, row.mean, row.sigma, row.low_edge, row.high_edge, row.lowest, row.highest)
        lines.append(f"| {row.freq_ghz:.2f} | " + " | ".join(f"{value:.4f}" for value in figures) + " |")

    edge = closest_edge(rows)
    label = "mean - 3 sigma" if edge.side == "low" else "mean + 3 sigma"
    place = "inside" if edge.margin >= 0 else "outside"
    verdict = "yes" if all_inside(rows) else "no"
    lines += [
        "",
        f"Closest to the {STEP_MIN_DB:g} to {STEP_MAX_DB:g} dB window: {label} at {edge.freq_ghz:.2f} GHz, "
        f"{edge.value:.4f} dB ({abs(edge.margin):.4f} dB {place}). "
        f"Both edges inside at every frequency: {verdict}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="3-sigma edges of the gain step over a mismatch run.")
    parser.add_argument("out", help="--out folder of a signoff sim run of the sparam bench with --samples")
    parser.add_argument("corner", help="corner of the run, such as tt")
    args = parser.parse_args(argv)

    try:
        nominal, samples = collect(args.out, args.corner)
        text = report(args.corner, nominal, samples)
    except (ValueError, OSError) as error:
        print(f"mismatch_edges: {error}", file=sys.stderr)
        return 1

    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
