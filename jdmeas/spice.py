"""Readers for the tables that the benches write with ngspice's wrdata, and for a deck's .param values."""

import re

import numpy as np
import skrf

# SPICE scale suffixes; "meg" is tried before "m"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAM = re.compile(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?=\s|$)", re.I)


def deck_params(path):
    """Numbers given on the .param lines of a deck, with their scale suffixes; expressions are left out."""
    with open(path) as handle:
        lines = [line for line in handle if line.lower().startswith(".param")]
    return {name.lower(): float(value) * SCALE[suffix.lower()] if suffix else float(value)
            for line in lines for name, value, suffix in PARAM.findall(line)}


def read_columns(path, columns):
    """Numbers of a wrdata table (wr_singlescale), checked for shape and NaN."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    except ValueError as error:
        raise ValueError(f"{path}: a line is not a row of numbers ({error})") from error
    if table.size == 0:
        raise ValueError(f"{path}: holds no rows")
    if table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns where {columns} were expected")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: holds NaN or infinite values")
    return table


def read_sparams(path, z0=50.0):
    """Two-port from a wrdata table of frequency, then S11, S21, S12, S22 as real and imaginary parts."""
    table = read_columns(path, 9)
    freqs = table[:, 0]
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    s = np.empty((len(freqs), 2, 2), dtype=complex)
    s[:, 0, 0] = table[:, 1] + 1j * table[:, 2]
    s[:, 1, 0] = table[:, 3] + 1j * table[:, 4]
    s[:, 0, 1] = table[:, 5] + 1j * table[:, 6]
    s[:, 1, 1] = table[:, 7] + 1j * table[:, 8]
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=z0)


def read_probe_runs(voltage_path, current_path, start_hz, stop_hz):
    """Frequencies and the four probe values of a Tian probe's voltage and current runs.

    Each table holds frequency, then v(x) and i(vprobe) as real and imaginary
    parts. Returns freqs, v_vrun, i_vrun, v_irun, i_irun, ready for
    jdmeas.loop.tian_loop_gain.
    """
    runs = []
    for path in (voltage_path, current_path):
        table = read_columns(path, 5)
        freqs = table[:, 0]
        if abs(freqs[0] / start_hz - 1) > 1e-6 or abs(freqs[-1] / stop_hz - 1) > 1e-6:
            raise ValueError(
                f"{path}: sweeps {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, "
                f"not {start_hz:.4g} to {stop_hz:.4g} Hz"
            )
        if np.any(np.diff(freqs) <= 0):
            raise ValueError(f"{path}: frequencies do not rise")
        runs.append((freqs, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]))

    (freqs, v_vrun, i_vrun), (freqs_irun, v_irun, i_irun) = runs
    if freqs.shape != freqs_irun.shape or not np.allclose(freqs, freqs_irun, rtol=1e-9, atol=0):
        raise ValueError(f"{voltage_path} and {current_path} have different frequencies")
    return freqs, v_vrun, i_vrun, v_irun, i_irun
