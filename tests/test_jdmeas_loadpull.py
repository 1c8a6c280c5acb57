import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from jdmeas.loadpull import (
    BAND_HZ,
    load_gammas,
    load_phases,
    step_over_loads,
    transducer_gain_db,
)
from jdmeas.spice import read_sparams

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "loadpull.py"

# the sparam bench's sweep, 0.1 to 6 GHz in 50 MHz steps
BENCH_HZ = np.linspace(0.1e9, 6e9, 119)

# 8/9 is 1 - |Gamma_L|^2 at VSWR 2:1
RING_DB = 10 * np.log10(8 / 9)


def network(s21, s22=0.0, s11=0.0, s12=0.0, freqs_hz=BENCH_HZ, z0=50):
    s = np.zeros((len(freqs_hz), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs_hz, unit="Hz"), s=s, z0=z0)


def band_tilt_db(freqs_hz, db_per_step=0.1):
    # 0 dB at 1.9 GHz, rising 0.1 dB every 50 MHz
    return db_per_step * (np.asarray(freqs_hz) - 1.9e9) / 50e6


def tilted_high(s22):
    # 12.04 dB (S21 = 4) at 1.9 GHz, 12.44 dB at 2.1 GHz
    return network(4 * 10 ** (band_tilt_db(BENCH_HZ) / 20), s22=s22)


def write_wrdata(path, net):
    columns = [net.f]
    for row, col in ((0, 0), (1, 0), (0, 1), (1, 1)):
        columns += [net.s[:, row, col].real, net.s[:, row, col].imag]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


# load ring


def test_ring_at_vswr_2():
    phases = load_phases(12)
    assert phases == pytest.approx(np.arange(0, 360, 30))

    gammas = load_gammas(2.0, phases)
    assert np.abs(gammas) == pytest.approx([1 / 3] * 12)
    assert gammas[[0, 3, 6, 9]] == pytest.approx([1 / 3, 1j / 3, -1 / 3, -1j / 3], abs=1e-15)


def test_ring_magnitude_follows_vswr():
    assert load_gammas(1.0, [0, 90]) == pytest.approx([0, 0], abs=1e-15)
    assert load_gammas(3.0, 0) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "vswr, message",
    [(0.5, "at least 1"), (np.nan, "NaN"), (np.inf, "NaN"), ([2.0, 3.0], "single number"), ("two", "not a real")],
)
def test_bad_vswr_raises(vswr, message):
    with pytest.raises(ValueError, match=message):
        load_gammas(vswr, [0, 30])


@pytest.mark.parametrize("count", [0, -12, 2.5, True, "12"])
def test_bad_phase_count_raises(count):
    with pytest.raises(ValueError, match="phase count"):
        load_phases(count)


# transducer gain by hand


def test_matched_output_loses_only_the_ring():
    # with S22 = 0 only 1 - |Gamma_L|^2 is left, 0.51 dB at every phase
    high = network(10 ** (16 / 20), s11=0.3, s12=0.02)
    low = network(10 ** (4 / 20) * 1j)
    pulled = step_over_loads(high, low, 2.0, 12, BAND_HZ)

    assert pulled.gain_high_db.shape == (12, 5)
    assert pulled.gain_high_db == pytest.approx(np.full((12, 5), 16 + RING_DB), abs=1e-9)
    assert pulled.gain_low_db == pytest.approx(np.full((12, 5), 4 + RING_DB), abs=1e-9)
    assert pulled.step_db == pytest.approx(np.full((12, 5), 12.0), abs=1e-9)
    assert RING_DB == pytest.approx(-0.5115, abs=1e-4)


@pytest.mark.parametrize(
    "s22, ratios",
    [
        # S22 Gamma_L = 1/6, j/6, -1/6, -j/6, so |1 - S22 Gamma_L|^2 = 25/36, 37/36, 49/36, 37/36
        (0.5, [32 / 25, 32 / 37, 32 / 49, 32 / 37]),
        # S22 Gamma_L = j/6, -1/6, -j/6, 1/6, which a conjugated Gamma_L would turn round
        (0.5j, [32 / 37, 32 / 49, 32 / 37, 32 / 25]),
    ],
)
def test_mismatched_output_by_hand(s22, ratios):
    # GT / |S21|^2 = (8/9) / |1 - S22 Gamma_L|^2 at phases 0, 90, 180 and 270
    net = network(2.0, s22=s22)
    gain = transducer_gain_db(net, load_gammas(2.0, [0, 90, 180, 270]), 2.0e9)
    expected = 20 * np.log10(2.0) + 10 * np.log10(ratios)
    assert gain == pytest.approx(expected, abs=1e-9)
    assert gain[0] - gain[2] == pytest.approx(10 * np.log10(ratios[0] / ratios[2]), abs=1e-9)


def test_scalar_load_and_frequency_give_a_number():
    net = network(2.0, s22=0.5)
    assert transducer_gain_db(net, 1 / 3, 2.0e9) == pytest.approx(10 * np.log10(4 * 32 / 25), abs=1e-9)
    assert transducer_gain_db(net, 0, BAND_HZ) == pytest.approx([20 * np.log10(2)] * 5, abs=1e-9)


def test_gain_matches_a_cascade_into_a_lossless_match():
    # A lossless two-port that shows Gamma_L at its input when its output sees
    # 50 ohm passes on all the power it takes, so |S21|^2 of the cascade is GT.
    freqs = BENCH_HZ
    net = network(
        s21=3.0 * np.exp(-1j * freqs / 1e9),
        s22=0.6 * np.exp(1j * (1.5 - freqs / 2e9)),
        s11=0.4 * np.exp(1j * freqs / 3e9),
        s12=0.05j,
    )
    gammas = load_gammas(2.0, load_phases(12))
    gain = transducer_gain_db(net, gammas, BAND_HZ)

    band = [int(np.argmin(abs(freqs - freq))) for freq in BAND_HZ]
    for row, gamma in enumerate(gammas):
        through = np.sqrt(1 - abs(gamma) ** 2)
        match = skrf.Network(
            frequency=net.frequency,
            s=np.tile([[gamma, through], [through, -np.conj(gamma)]], (len(freqs), 1, 1)),
            z0=50,
        )
        cascade = net ** match
        assert gain[row] == pytest.approx(20 * np.log10(np.abs(cascade.s[band, 1, 0])), abs=1e-9)


# worst cases


def test_worst_step_with_the_high_range_mismatched():
    # The step is 12.04 dB plus the tilt plus 20 log10 (1 / |1 - Gamma_L / 2|),
    # so it is least at 180 degrees (-1.34 dB) and 1.9 GHz, greatest at 0 (+1.58 dB) and 2.1 GHz.
    pulled = step_over_loads(tilted_high(0.5), network(1.0), 2.0, 12, BAND_HZ)
    base = 20 * np.log10(4)

    assert pulled.lowest_step() == pytest.approx((base - 20 * np.log10(7 / 6), 180, 1.9e9), abs=1e-6)
    assert pulled.highest_step() == pytest.approx((base + 0.4 + 20 * np.log10(6 / 5), 0, 2.1e9), abs=1e-6)
    assert pulled.lowest_gain_high() == pytest.approx(
        (base + RING_DB - 20 * np.log10(7 / 6), 180, 1.9e9), abs=1e-6
    )


def test_worst_step_with_the_low_range_mismatched():
    # the same numbers with the mismatch moved to the low range, so the extremes swap phase
    pulled = step_over_loads(tilted_high(0.0), network(1.0, s22=0.5), 2.0, 12, BAND_HZ)
    base = 20 * np.log10(4)

    assert pulled.lowest_step() == pytest.approx((base - 20 * np.log10(6 / 5), 0, 1.9e9), abs=1e-6)
    assert pulled.highest_step() == pytest.approx((base + 0.4 + 20 * np.log10(7 / 6), 180, 2.1e9), abs=1e-6)
    # the high range is flat over phase, and the first phase wins the tie
    assert pulled.lowest_gain_high() == pytest.approx((base + RING_DB, 0, 1.9e9), abs=1e-6)


def test_swapped_ranges_turn_the_step_round():
    high, low = tilted_high(0.5), network(1.0)
    forward = step_over_loads(high, low, 2.0, 12, BAND_HZ)
    backward = step_over_loads(low, high, 2.0, 12, BAND_HZ)

    assert backward.step_db == pytest.approx(-forward.step_db, abs=1e-12)
    assert backward.highest_step().value_db == pytest.approx(-forward.lowest_step().value_db, abs=1e-12)
    assert np.all(forward.step_db > 10)


def test_50_ohm_reference_is_the_s21_step():
    pulled = step_over_loads(tilted_high(0.5), network(1.0, s22=-0.4j), 1.0, 1, BAND_HZ)
    base = 20 * np.log10(4)

    assert pulled.phases_deg == pytest.approx([0])
    assert pulled.step_db.shape == (1, 5)
    assert pulled.step_db[0] == pytest.approx(base + band_tilt_db(BAND_HZ), abs=1e-9)
    assert pulled.lowest_step() == pytest.approx((base, 0, 1.9e9), abs=1e-6)
    assert pulled.highest_step() == pytest.approx((base + 0.4, 0, 2.1e9), abs=1e-6)
    assert pulled.lowest_gain_high() == pytest.approx((base, 0, 1.9e9), abs=1e-6)


# band on the sweep grid


def test_band_off_a_coarse_grid_raises():
    coarse = network(4.0, freqs_hz=np.arange(1.8e9, 2.25e9, 100e6))
    with pytest.raises(ValueError, match=r"net_high has no point at 1\.95e\+09 Hz"):
        step_over_loads(coarse, network(1.0), 2.0, 12, BAND_HZ)
    with pytest.raises(ValueError, match=r"net_low has no point at 1\.95e\+09 Hz"):
        step_over_loads(network(4.0), coarse, 2.0, 12, BAND_HZ)


@pytest.mark.parametrize("shift_hz, fails", [(0.5, False), (-0.9, False), (2.0, True), (-2.0, True)])
def test_band_point_tolerance(shift_hz, fails):
    shifted = network(4.0, freqs_hz=BENCH_HZ + shift_hz)
    if fails:
        with pytest.raises(ValueError, match="no point at"):
            step_over_loads(shifted, network(1.0), 2.0, 12, BAND_HZ)
    else:
        pulled = step_over_loads(shifted, network(1.0), 2.0, 12, BAND_HZ)
        assert pulled.step_db == pytest.approx(np.full((12, 5), 20 * np.log10(4)), abs=1e-9)


def test_table_without_a_band_point_raises(cases_dir, tmp_path):
    rows = (cases_dir / "sparam_wrdata.txt").read_text().splitlines()
    kept = [row for row in rows if not row.startswith("2.0500000000e+09")]
    assert len(kept) == len(rows) - 1
    path = tmp_path / "hi_idle.txt"
    path.write_text("\n".join(kept) + "\n")

    whole = read_sparams(cases_dir / "sparam_wrdata.txt")
    with pytest.raises(ValueError, match=r"no point at 2\.05e\+09 Hz"):
        step_over_loads(read_sparams(path), whole, 2.0, 12, BAND_HZ)


# garbled input


def test_nan_in_s21_raises():
    s21 = np.full(len(BENCH_HZ), 4.0, dtype=complex)
    s21[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        step_over_loads(network(s21), network(1.0), 2.0, 12, BAND_HZ)


def test_one_port_and_arrays_raise():
    one_port = skrf.Network(frequency=skrf.Frequency.from_f(BENCH_HZ, unit="Hz"), s=np.zeros((119, 1, 1)), z0=50)
    with pytest.raises(ValueError, match="2-port"):
        step_over_loads(network(4.0), one_port, 2.0, 12, BAND_HZ)
    with pytest.raises(ValueError, match="2-port"):
        step_over_loads(network(4.0).s, network(1.0), 2.0, 12, BAND_HZ)


@pytest.mark.parametrize(
    "high, vswr, message",
    [
        (network(4.0), 0.5, "at least 1"),
        (network(4.0), np.nan, "NaN"),
        (network(4.0, z0=75), 2.0, "50 ohm"),
        (network(0.0), 2.0, "S21 = 0"),
    ],
)
def test_garbled_pull_raises(high, vswr, message):
    with pytest.raises(ValueError, match=message):
        step_over_loads(high, network(1.0), vswr, 12, BAND_HZ)


@pytest.mark.parametrize("gamma, message", [(1.0, "unit circle"), (0.5j * np.nan, "NaN"), ([[0.1]], "shape")])
def test_bad_load_raises(gamma, message):
    with pytest.raises(ValueError, match=message):
        transducer_gain_db(network(4.0), gamma, BAND_HZ)


# the command


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def corner_folder(out, corner):
    return out / "spec" / "sparam" / corner


def test_tool_prints_and_writes_the_table(tmp_path):
    out = tmp_path / "run"
    write_wrdata(corner_folder(out, "tt") / "hi_idle.txt", tilted_high(0.5))
    write_wrdata(corner_folder(out, "tt") / "lo_idle.txt", network(1.0))
    table = tmp_path / "kept" / "table.md"

    result = run_tool(out, "tt", "--table", table)
    assert result.returncode == 0, result.stderr
    assert table.read_text() == result.stdout

    base = 20 * np.log10(4)
    expected = [
        f"| Lowest step | VSWR 2:1 | {base - 20 * np.log10(7 / 6):.2f} | 180 | 1.90 |",
        f"| Highest step | VSWR 2:1 | {base + 0.4 + 20 * np.log10(6 / 5):.2f} | 0 | 2.10 |",
        f"| Lowest high-range gain | VSWR 2:1 | {base + RING_DB - 20 * np.log10(7 / 6):.2f} | 180 | 1.90 |",
        f"| Lowest step | 50 ohm | {base:.2f} | - | 1.90 |",
        f"| Highest step | 50 ohm | {base + 0.4:.2f} | - | 2.10 |",
        f"| Lowest high-range gain | 50 ohm | {base:.2f} | - | 1.90 |",
    ]
    lines = result.stdout.splitlines()
    for line in expected:
        assert line in lines


def test_tool_fails_on_a_missing_table(tmp_path):
    out = tmp_path / "run"
    for corner in ("tt", "ss_hot"):
        write_wrdata(corner_folder(out, corner) / "hi_idle.txt", tilted_high(0.5))
    write_wrdata(corner_folder(out, "tt") / "lo_idle.txt", network(1.0))
    table = tmp_path / "table.md"

    result = run_tool(out, "tt", "ss_hot", "--table", table)
    assert result.returncode == 1
    assert str(corner_folder(out, "ss_hot") / "lo_idle.txt") in result.stderr
    assert "| Lowest step | VSWR 2:1 | 10.70 | 180 | 1.90 |" in result.stdout
    assert "## Gain step at ss_hot\n\nNot measured: " in table.read_text()


def test_tool_fails_on_a_nan_in_a_table(cases_dir, tmp_path):
    folder = corner_folder(tmp_path / "run", "tt")
    write_wrdata(folder / "hi_idle.txt", network(4.0))
    (folder / "lo_idle.txt").write_text((cases_dir / "sparam_wrdata_nan.txt").read_text())

    result = run_tool(tmp_path / "run", "tt")
    assert result.returncode == 1
    assert "lo_idle.txt: holds NaN" in result.stderr
    assert "| Lowest step" not in result.stdout


def test_tool_fails_on_a_table_off_the_band_grid(tmp_path):
    folder = corner_folder(tmp_path / "run", "tt")
    write_wrdata(folder / "hi_idle.txt", network(4.0, freqs_hz=np.arange(1.8e9, 2.25e9, 100e6)))
    write_wrdata(folder / "lo_idle.txt", network(1.0))

    result = run_tool(tmp_path / "run", "tt")
    assert result.returncode == 1
    assert "net_high has no point at 1.95e+09 Hz" in result.stderr
    assert "| Lowest step" not in result.stdout
