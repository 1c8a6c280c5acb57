import numpy as np
import pytest

from jdmeas.spice import deck_params, read_columns, read_sparams
from jdmeas.sweep import drive_steps, final_windows, mean_over, settled_windows, step_powers

F0 = 2.0e9


def uneven_grid(stop, points, seed=5):
    # a fixed-seed uneven grid, as ngspice's own time steps are
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def stepped_emf(t, amplitudes, periods_per_step):
    step = np.floor(t * F0 / periods_per_step).astype(int)
    amplitude = np.where(step < len(amplitudes), np.take(amplitudes, np.minimum(step, len(amplitudes) - 1)), 0.0)
    return amplitude * np.sin(2 * np.pi * F0 * t)


# S-parameter tables


def test_sparams_read_in_their_own_places(cases_dir):
    net = read_sparams(cases_dir / "sparam_wrdata.txt")
    assert net.f == pytest.approx([1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9])
    assert net.s[:, 0, 0] == pytest.approx(0.2)
    assert net.s[:, 1, 0] == pytest.approx(1j * 10 ** (16 / 20))
    assert net.s[:, 0, 1] == pytest.approx(0.01)
    assert net.s[:, 1, 1] == pytest.approx(-0.3)


@pytest.mark.parametrize(
    "name, message",
    [
        ("sparam_wrdata_nan.txt", "NaN"),
        ("sparam_wrdata_falling.txt", "do not rise"),
        ("sparam_wrdata_short.txt", "row of numbers"),
        ("no_such_file.txt", "cannot be read"),
    ],
)
def test_garbled_sparam_tables_raise(cases_dir, name, message):
    with pytest.raises(ValueError, match=message):
        read_sparams(cases_dir / name)


def test_wrong_column_count_raises(cases_dir):
    with pytest.raises(ValueError, match="columns"):
        read_columns(cases_dir / "sparam_wrdata.txt", 5)


# means over whole periods


def test_mean_of_an_offset_sine_is_its_offset():
    t = uneven_grid(10 / F0, 4000)
    v = 0.7 + 0.5 * np.sin(2 * np.pi * F0 * t)
    assert mean_over(t, v, 2 / F0, 8 / F0) == pytest.approx(0.7, abs=2e-4)


def test_mean_keeps_its_sign():
    t = uneven_grid(10 / F0, 4000)
    assert mean_over(t, -1.3 + 0 * t, 1 / F0, 9 / F0) == pytest.approx(-1.3)


@pytest.mark.parametrize(
    "window, lengths",
    [((-1 / F0, 2 / F0), 0), ((2 / F0, 11 / F0), 0), ((3 / F0, 2 / F0), 0), ((1 / F0, 2 / F0), 1)],
)
def test_bad_mean_window_raises(window, lengths):
    t = uneven_grid(10 / F0, 400)
    v = np.zeros(t.size - lengths)
    with pytest.raises(ValueError):
        mean_over(t, v, *window)


# drive steps


@pytest.mark.parametrize("amplitudes", [[0.1, 0.2, 0.4], [0.4, 0.2, 0.1]])
def test_steps_are_found_in_either_order(amplitudes):
    t = uneven_grid(40 / F0, 40 * 64)
    steps = drive_steps(t, stepped_emf(t, amplitudes, 10), F0)
    assert len(steps) == 3
    for k, (start, stop) in enumerate(steps):
        assert start == pytest.approx(10 * k / F0)
        assert stop == pytest.approx(10 * (k + 1) / F0)


def test_a_small_step_is_still_a_step():
    t = uneven_grid(20 / F0, 20 * 64)
    steps = drive_steps(t, stepped_emf(t, [0.1, 0.1 * 10 ** (0.5 / 20)], 10), F0)
    assert len(steps) == 2


def test_no_drive_raises():
    t = uneven_grid(20 / F0, 20 * 64)
    with pytest.raises(ValueError, match="no drive"):
        drive_steps(t, 0 * t, F0)


def test_nan_in_the_drive_raises():
    t = uneven_grid(20 / F0, 20 * 64)
    emf = stepped_emf(t, [0.1, 0.2], 10)
    emf[100] = np.nan
    with pytest.raises(ValueError):
        drive_steps(t, emf, F0)


def test_step_powers_of_known_tones():
    t = uneven_grid(30 / F0, 30 * 64)
    emf = stepped_emf(t, [0.2, 0.4], 12)
    out = 5 * emf
    windows = settled_windows(t, emf, F0, 4)
    assert np.ravel(windows) == pytest.approx([4 / F0, 12 / F0, 16 / F0, 24 / F0])
    pin, pout = step_powers(t, emf, out, F0, windows)
    # 0.2 V of EMF into 50 ohm is 0.1 mW available; 1 V across 50 ohm is 10 mW
    assert pin == pytest.approx([-10.0, 10 * np.log10(0.4)], abs=0.01)
    assert pout == pytest.approx([10.0, 10 * np.log10(40)], abs=0.01)


def test_final_windows_end_each_step_whatever_its_length():
    # steps of 24 and 48 periods, then none
    t = uneven_grid(80 / F0, 80 * 64)
    amplitude = np.where(t < 24 / F0, 0.2, np.where(t < 72 / F0, 0.4, 0.0))
    emf = amplitude * np.sin(2 * np.pi * F0 * t)
    windows = final_windows(t, emf, F0, 8)
    assert np.ravel(windows) == pytest.approx([16 / F0, 24 / F0, 64 / F0, 72 / F0])
    # the 24-period step is too short once 20 periods must settle
    assert np.ravel(final_windows(t, emf, F0, 8, settle_periods=20)) == pytest.approx([64 / F0, 72 / F0])


def test_a_step_too_short_to_measure_is_dropped():
    t = uneven_grid(20 / F0, 20 * 64)
    emf = stepped_emf(t, [0.2, 0.4], 10)
    assert len(settled_windows(t, emf, F0, 8)) == 0


def test_deck_params_scale_their_suffixes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* a deck\n.param tramp=100n trf=0.5u pstart=-20 big=2meg small=3m\n"
                    ".PARAM lg=1.5e-9 expr={tramp*2}\n+ cont=4\nr1 a b tramp=7\n")
    params = deck_params(str(deck))
    assert params == pytest.approx({"tramp": 100e-9, "trf": 0.5e-6, "pstart": -20.0, "big": 2e6, "small": 3e-3,
                                    "lg": 1.5e-9})
