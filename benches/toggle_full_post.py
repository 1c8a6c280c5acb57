"""Figures of the toggle_full bench: supply recovery after each RANGE edge, and the pre-driver supply and bias through it."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import mean_over  # noqa: E402
from jdmeas.transient import crossings  # noqa: E402

PERIOD_S = 0.5e-9
STEP_S = 50e-12
BAND_V = 10e-3
GUARD_S = 2e-9
SETTLED_S = 10e-9

# A range counts as settled when the averaged supply has stayed in the band
# for the last HOLD_S before the next edge (or the end) and moved by less
# than FLAT_V in that time, so that a slow drift through the band is not
# taken for the settled value.
HOLD_S = 20e-9
FLAT_V = 2e-3

# G2 and VBN settle with about 100 ns at ss_cold under full drive. Their
# excursions are read from the value before the first edge, so they must
# have stopped moving by then.
PROBE_FLAT_V = 0.5e-3

PROBES = ["vddp", "vbn", "vbp", "g2"]
COLUMNS = ["supply", "range", *PROBES]


def cycle_average(time, values):
    """Mean over one RF period around each point of a 50 ps grid, integrated on ngspice's points as in mean_over."""
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    slopes = np.diff(values) / np.diff(time)

    def integral(points):
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
        offset = points - time[index]
        return running[index] + offset * (values[index] + 0.5 * slopes[index] * offset)

    centres = np.arange(time[0] + PERIOD_S / 2, time[-1] - PERIOD_S / 2, STEP_S)
    return centres, (integral(centres + PERIOD_S / 2) - integral(centres - PERIOD_S / 2)) / PERIOD_S


def between(centres, track, start, stop):
    inside = (centres >= start) & (centres <= stop - PERIOD_S / 2)
    return centres[inside], track[inside]


def drift(centres, track, stop):
    last = track[centres >= stop - HOLD_S - PERIOD_S / 2]
    return float(last.max() - last.min())


def recovery(times, track, settled, edge, stop, label):
    """Time from edge until the averaged supply stays within BAND_V of its settled value."""
    error = track - settled
    outside = np.flatnonzero(np.abs(error) > BAND_V)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        raise ValueError(f"{label} the averaged supply is still more than {BAND_V * 1e3:.0f} mV "
                         f"from {settled:.4f} V at {times[-1] * 1e9:.1f} ns")

    # re-entry between the last point outside and the one after it
    before, after = error[last], error[last + 1]
    limit = BAND_V if before > 0 else -BAND_V
    recovered = times[last] + (before - limit) / (before - after) * (times[last + 1] - times[last])
    if recovered > stop - HOLD_S:
        raise ValueError(f"{label} the averaged supply comes within {BAND_V * 1e3:.0f} mV of "
                         f"{settled:.4f} V only at {recovered * 1e9:.1f} ns, less than {HOLD_S * 1e9:.0f} ns "
                         f"before {stop * 1e9:.1f} ns")
    return recovered - edge


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_columns(os.path.join(folder, "toggle_full.txt"), 1 + len(COLUMNS))
    time = table[:, 0]
    columns = dict(zip(COLUMNS, table[:, 1:].T))

    # RANGE edges: one fall, then one rise
    range_pin = columns["range"]
    edges, directions = crossings(time, range_pin, 0.5 * range_pin.max())
    if list(directions) != [-1, 1]:
        raise ValueError(f"RANGE should fall once and then rise once, not {list(directions)}")

    # each range from its edge, read up to a guard before the next edge, or to the end
    labels = ["before the toggle", "after the falling edge", "after the rising edge"]
    starts = [time[0], *edges]
    ends = [*edges, time[-1]]
    stops = [edges[0] - GUARD_S, edges[1] - GUARD_S, time[-1]]
    for label, start, stop in zip(labels, starts, stops):
        if stop - start < 2 * HOLD_S:
            raise ValueError(f"the range {label} ({start * 1e9:.1f} to {stop * 1e9:.1f} ns) is too short to settle")

    # averaged supply: settled in every range, and its recovery after each edge
    centres, supply = cycle_average(time, columns["supply"])
    for index, (label, start, stop) in enumerate(zip(labels, starts, stops)):
        times, track = between(centres, supply, start, stop)
        moved = drift(times, track, stop)
        if moved > FLAT_V:
            raise ValueError(f"{label} the averaged supply still moves by {moved * 1e3:.1f} mV in the "
                             f"{HOLD_S * 1e9:.0f} ns up to {stop * 1e9:.1f} ns")
        if index == 0:
            continue
        settled = mean_over(time, columns["supply"], stop - SETTLED_S, stop)
        recovered = recovery(times, track, settled, start, stop, label)
        print(f"vdd_recovery_{('fall', 'rise')[index - 1]}_ns = {recovered * 1e9:.3f}")
        print(f"note: {label} at {start * 1e9:.2f} ns the averaged supply settles at {settled:.4f} V and "
              f"spans {(track.min() - settled) * 1e3:+.1f} to {(track.max() - settled) * 1e3:+.1f} mV of it")

    # pre-driver supply and bias: value before the toggle, largest excursion in each range after it
    for probe in PROBES:
        centres, track = cycle_average(time, columns[probe])
        times, head = between(centres, track, starts[0], stops[0])
        moved = drift(times, head, stops[0])
        if moved > PROBE_FLAT_V:
            raise ValueError(f"{probe} still moves by {moved * 1e3:.2f} mV in the {HOLD_S * 1e9:.0f} ns before "
                             f"the toggle, so its excursions would include its own settling")
        before = mean_over(time, columns[probe], stops[0] - SETTLED_S, stops[0])
        print(f"{probe}_before_v = {before:.4f}")
        print(f"note: {probe} moves by {moved * 1e3:.2f} mV in the {HOLD_S * 1e9:.0f} ns before the toggle")
        for start, end, name in zip(starts[1:], ends[1:], ("lo", "hi")):
            _, inside = between(centres, track, start, end)
            deviation = inside - before
            print(f"{probe}_excursion_{name}_mv = {deviation[np.argmax(np.abs(deviation))] * 1e3:.2f}")


if __name__ == "__main__":
    main()
