import numpy as np
import pytest

from jdmeas.loop import (
    gain_margins,
    peak_gain,
    phase_crossings,
    phase_margin_deg,
    tian_loop_gain,
    unity_crossings,
)
from jdmeas.spice import read_probe_runs

# 100 points a decade from 10 MHz to 20 GHz, as the bench sweeps
FREQS_HZ = np.logspace(7, np.log10(2e10), 331)


def probe_runs(y):
    """v(x) and the probe current of the voltage run and the current run, solved from Y at x, y."""
    (yxx, yxy), (yyx, yyy) = y
    # unknowns v(x), v(y) and the current of the voltage source from x to y
    matrix = np.array([[1, -1, 0], [yxx, yxy, 1], [yyx, yyy, -1]], dtype=complex)
    voltage_run = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
    current_run = np.linalg.solve(matrix, np.array([0, 1, 0], dtype=complex))
    return voltage_run[0], voltage_run[2], current_run[0], current_run[2]


def turned_round(y):
    return np.array([[y[1][1], y[1][0]], [y[0][1], y[0][0]]])


def two_pole(freqs, dc_gain, pole1_hz, pole2_hz):
    return dc_gain / ((1 + 1j * freqs / pole1_hz) * (1 + 1j * freqs / pole2_hz))


def band_pass(freqs, peak, center_hz, q):
    return peak / (1 + 1j * q * (freqs / center_hz - center_hz / freqs))


# Unilateral loop: 100 ohm on each side of the break and a forward path of
# 20 / 100 ohm, so T = 0.2 / (0.01 + 0.01) = 10.
UNILATERAL = np.array([[0.01, 0.2], [0.0, 0.01]], dtype=complex)

# Bilateral, with reverse transmission: T = (0.05 - 0.02j - 0.004 + 0.001j) / (0.013 + 0.003j)
BILATERAL = np.array([[0.008 + 0.002j, 0.05 - 0.02j], [-0.004 + 0.001j, 0.005 + 0.001j]])


def test_unilateral_loop_gain():
    loop = tian_loop_gain(*[[value] for value in probe_runs(UNILATERAL)])
    assert loop[0] == pytest.approx(10.0, rel=1e-12)


def test_bilateral_loop_gain():
    expected = (0.046 - 0.019j) / (0.013 + 0.003j)
    loop = tian_loop_gain(*[[value] for value in probe_runs(BILATERAL)])
    assert loop[0] == pytest.approx(expected, rel=1e-12)


def test_probe_turned_round_gives_the_same_loop_gain():
    forward = tian_loop_gain(*[[value] for value in probe_runs(BILATERAL)])
    backward = tian_loop_gain(*[[value] for value in probe_runs(turned_round(BILATERAL))])
    assert backward[0] == pytest.approx(forward[0], rel=1e-12)


def test_loop_gain_per_frequency():
    matrices = [UNILATERAL, BILATERAL, 2 * BILATERAL.T]
    runs = np.array([probe_runs(y) for y in matrices]).T
    loop = tian_loop_gain(*runs)
    for y, value in zip(matrices, loop):
        assert value == pytest.approx((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]), rel=1e-12)


def test_two_pole_phase_margin():
    # (1 + u/p1^2)(1 + u/p2^2) = 100^2 with u = f^2, solved for u
    p1, p2 = 20e6, 1e9
    a, b = 1 / p1**2, 1 / p2**2
    u = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - 100**2))) / (2 * a * b)
    crossing_hz = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(crossing_hz / p1) + np.arctan(crossing_hz / p2))

    crossings = unity_crossings(FREQS_HZ, two_pole(FREQS_HZ, 100.0, p1, p2))
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(crossing_hz, rel=1e-3)
    assert crossings[0][1] == pytest.approx(margin, abs=0.05)
    assert crossing_hz == pytest.approx(1.2495e9, rel=1e-4)
    assert margin == pytest.approx(39.59, abs=0.01)


def test_band_pass_crosses_twice():
    # |T| = 1 where q (f/f0 - f0/f) = -+sqrt(3), and the phase there is +-60 deg
    center, q = 2e9, 3.0
    roots = [
        center * (s / (2 * q) + np.sqrt((s / (2 * q)) ** 2 + 1)) for s in (-np.sqrt(3), np.sqrt(3))
    ]
    crossings = unity_crossings(FREQS_HZ, band_pass(FREQS_HZ, 2.0, center, q))
    assert len(crossings) == 2
    for (freq, margin), root in zip(crossings, roots):
        assert freq == pytest.approx(root, rel=1e-3)
        assert margin == pytest.approx(120.0, abs=0.05)


def test_positive_feedback_has_the_smaller_margin():
    crossings = unity_crossings(FREQS_HZ, band_pass(FREQS_HZ, -2.0, 2e9, 3.0))
    assert len(crossings) == 2
    for _, margin in crossings:
        assert margin == pytest.approx(60.0, abs=0.05)


def test_no_crossing_below_0_db():
    loop = band_pass(FREQS_HZ, 0.7, 2e9, 2.5)
    assert unity_crossings(FREQS_HZ, loop) == []
    peak_db, peak_hz = peak_gain(FREQS_HZ, loop)
    assert peak_db == pytest.approx(20 * np.log10(0.7), abs=0.01)
    assert peak_hz == pytest.approx(2e9, rel=0.02)


def test_three_pole_gain_margin():
    # phase -180 deg at tan(60 deg) times the pole, where |T| = 4 / 8
    pole = 1e9
    loop = 4.0 / (1 + 1j * FREQS_HZ / pole) ** 3
    margins = gain_margins(FREQS_HZ, loop)
    assert len(margins) == 1
    assert margins[0][0] == pytest.approx(np.sqrt(3) * pole, rel=1e-3)
    assert margins[0][1] == pytest.approx(20 * np.log10(2.0), abs=0.01)

    x = np.sqrt(4.0 ** (2 / 3) - 1)
    crossings = unity_crossings(FREQS_HZ, loop)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(x * pole, rel=1e-3)
    assert crossings[0][1] == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.05)


def test_no_gain_margin_above_0_db():
    loop = 16.0 / (1 + 1j * FREQS_HZ / 1e9) ** 3
    crossings = phase_crossings(FREQS_HZ, loop)
    assert len(crossings) == 1
    assert crossings[0][1] == pytest.approx(2.0, rel=1e-3)
    assert gain_margins(FREQS_HZ, loop) == []


def test_phase_crossing_from_either_side():
    # the same crossing at 3 GHz, once with the phase falling and once rising
    falling = 0.5 * np.exp(-1j * np.pi * FREQS_HZ / 3e9)
    rising = np.conj(falling)
    for loop in (falling, rising):
        margins = gain_margins(FREQS_HZ, loop)
        assert margins[0][0] == pytest.approx(3e9, rel=1e-3)
        assert margins[0][1] == pytest.approx(20 * np.log10(2.0), abs=1e-6)


def test_phase_margin_of_single_values():
    assert phase_margin_deg(1j) == pytest.approx(90.0)
    assert phase_margin_deg(-1j) == pytest.approx(90.0)
    assert phase_margin_deg(np.exp(1j * np.radians(150))) == pytest.approx(30.0)
    assert phase_margin_deg(np.exp(-1j * np.radians(20))) == pytest.approx(160.0)


def test_peak_picks_the_larger_in_either_order():
    low_first = band_pass(FREQS_HZ, 0.5, 1e9, 4.0) + band_pass(FREQS_HZ, 0.9, 5e9, 4.0)
    high_first = band_pass(FREQS_HZ, 0.9, 1e9, 4.0) + band_pass(FREQS_HZ, 0.5, 5e9, 4.0)
    assert peak_gain(FREQS_HZ, low_first)[1] == pytest.approx(5e9, rel=0.05)
    assert peak_gain(FREQS_HZ, high_first)[1] == pytest.approx(1e9, rel=0.05)
    assert peak_gain(FREQS_HZ, low_first)[0] > 20 * np.log10(0.85)
    assert peak_gain(FREQS_HZ, high_first)[0] > 20 * np.log10(0.85)


@pytest.mark.parametrize("function", [unity_crossings, phase_crossings, gain_margins, peak_gain])
def test_garbled_sweeps_raise(function):
    loop = two_pole(FREQS_HZ, 100.0, 20e6, 1e9)
    with pytest.raises(ValueError):
        function([], [])
    with pytest.raises(ValueError):
        function(FREQS_HZ, np.where(FREQS_HZ > 1e9, np.nan, loop))
    with pytest.raises(ValueError):
        function(FREQS_HZ[:-1], loop)
    with pytest.raises(ValueError):
        function(FREQS_HZ[::-1], loop)
    shuffled = FREQS_HZ.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError):
        function(shuffled, loop)
    with pytest.raises(ValueError):
        function(FREQS_HZ[:1], loop[:1])
    with pytest.raises(ValueError):
        function(FREQS_HZ, np.where(FREQS_HZ > 1e9, 0, loop))


def test_garbled_probe_runs_raise():
    runs = [np.ones(3, dtype=complex) * value for value in (0.2, 1e-3, 50.0, 0.3)]
    tian_loop_gain(*runs)
    with pytest.raises(ValueError):
        tian_loop_gain([], [], [], [])
    with pytest.raises(ValueError):
        tian_loop_gain(runs[0], runs[1], runs[2], runs[3][:2])
    with pytest.raises(ValueError):
        tian_loop_gain(runs[0], [np.nan, 0, 0], runs[2], runs[3])
    with pytest.raises(ValueError):
        tian_loop_gain(runs[0], ["a", "b", "c"], runs[2], runs[3])
    with pytest.raises(ValueError):
        tian_loop_gain([[0.2]], [[1e-3]], [[50.0]], [[0.3]])


# probe tables as the loop benches write them with wrdata

SWEEP_HZ = (0.1e9, 6e9)
FIVE_POINTS_HZ = np.array([0.1e9, 1.5e9, 2.05e9, 4.5e9, 6e9])

# T = 0.1 / (0.01 + 0.01) = 5, below the unilateral loop's 10
WEAKER = np.array([[0.01, 0.1], [0.0, 0.01]], dtype=complex)


def write_run(path, freqs, voltage, current):
    rows = np.column_stack([freqs, voltage.real, voltage.imag, current.real, current.imag])
    np.savetxt(path, rows, fmt="%.10e")


def probe_tables(folder, matrices, freqs):
    runs = np.array([probe_runs(y) for y in matrices]).T
    write_run(folder / "vrun.txt", freqs, runs[0], runs[1])
    write_run(folder / "irun.txt", freqs, runs[2], runs[3])
    return folder / "vrun.txt", folder / "irun.txt"


def test_probe_tables_give_the_loop_gain(tmp_path):
    freqs = np.linspace(*SWEEP_HZ, 3)
    matrices = [UNILATERAL, BILATERAL, 2 * BILATERAL.T]
    paths = probe_tables(tmp_path, matrices, freqs)
    read_freqs, *runs = read_probe_runs(*paths, *SWEEP_HZ)
    assert read_freqs == pytest.approx(freqs)
    loop = tian_loop_gain(*runs)
    for y, value in zip(matrices, loop):
        assert value == pytest.approx((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]), rel=1e-9)


@pytest.mark.parametrize(
    "matrices, peak_index",
    [
        ([UNILATERAL, WEAKER, BILATERAL], 0),
        ([WEAKER, UNILATERAL, BILATERAL], 1),
        ([BILATERAL, WEAKER, UNILATERAL], 2),
    ],
)
def test_probe_tables_peak_wherever_it_lies(tmp_path, matrices, peak_index):
    freqs = np.linspace(*SWEEP_HZ, 3)
    read_freqs, *runs = read_probe_runs(*probe_tables(tmp_path, matrices, freqs), *SWEEP_HZ)
    peak_db, peak_hz = peak_gain(read_freqs, tian_loop_gain(*runs))
    assert peak_hz == pytest.approx(freqs[peak_index])
    assert peak_db == pytest.approx(20.0, abs=1e-6)


def drop_middle_row(voltage, current):
    return voltage[:2] + voltage[3:], current


def move_middle_frequency(voltage, current):
    return voltage, [line.replace("2.0500000000e+09", "2.0600000000e+09", 1) for line in current]


def cut_sweep_short(voltage, current):
    return voltage[:-1], current


def start_late(voltage, current):
    return voltage, current[1:]


def swap_rows(voltage, current):
    return voltage[:1] + voltage[2:3] + voltage[1:2] + voltage[3:], current


def nan_value(voltage, current):
    fields = current[3].split()
    fields[2] = "nan"
    return voltage, current[:3] + [" ".join(fields)] + current[4:]


def text_value(voltage, current):
    fields = voltage[1].split()
    fields[4] = "1.0e-3j"
    return voltage[:1] + [" ".join(fields)] + voltage[2:], current


def drop_last_column(voltage, current):
    return [line.rsplit(" ", 1)[0] for line in voltage], current


def empty_table(voltage, current):
    return voltage, []


@pytest.mark.parametrize(
    "edit, message",
    [
        (drop_middle_row, "different frequencies"),
        (move_middle_frequency, "different frequencies"),
        (cut_sweep_short, "sweeps"),
        (start_late, "sweeps"),
        (swap_rows, "do not rise"),
        (nan_value, "NaN"),
        (text_value, "row of numbers"),
        (drop_last_column, "columns"),
        (empty_table, "no rows"),
    ],
)
def test_garbled_probe_tables_raise(tmp_path, edit, message):
    paths = probe_tables(tmp_path, [BILATERAL] * 5, FIVE_POINTS_HZ)
    lines = [path.read_text().splitlines() for path in paths]
    for path, text in zip(paths, edit(*lines)):
        path.write_text("".join(line + "\n" for line in text))
    with pytest.raises(ValueError, match=message):
        read_probe_runs(*paths, *SWEEP_HZ)


def test_missing_probe_table_raises(tmp_path):
    voltage_path, current_path = probe_tables(tmp_path, [BILATERAL] * 5, FIVE_POINTS_HZ)
    current_path.unlink()
    with pytest.raises(ValueError, match="cannot be read"):
        read_probe_runs(voltage_path, current_path, *SWEEP_HZ)
