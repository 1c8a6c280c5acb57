#!/usr/bin/env python3
"""Write the jdmeas test inputs into this directory, or into the one given."""

import sys
from pathlib import Path

import numpy as np

GENERATOR = "tests/cases/make_cases.py"

# power sweeps
PIN_DBM = np.linspace(-40.0, 5.0, 91)
GAIN_DB = 16.0
RAPP_P = 2
RAPP_PSAT_DBM = 12.5
TANH_PSAT_DBM = 15.0
# This expansion coefficient puts the gain peak 0.300 dB above the small-signal gain.
EXPANSION_A = 0.4386
EXPANSION_PSAT_DBM = 12.5

# stepped drive of the model bench's block runs
MODEL_F0_HZ = 2.0e9
MODEL_STEP_PERIODS = 24

# S21 of the two gain ranges
STEP_FREQS_HZ = np.linspace(1.8e9, 2.2e9, 9)
TILT_FREQS_HZ = np.linspace(1.8e9, 2.2e9, 5)
FLAT_STEP_DB = 12.0
TILT_STEP_DB = (11.7, 12.3)


def small_signal(pin_dbm, psat_dbm):
    """Small-signal output power over saturated power, as a linear ratio."""
    return 10.0 ** ((pin_dbm + GAIN_DB - psat_dbm) / 10.0)


def rapp_ratio(u, p=RAPP_P):
    """Rapp gain compression (linear power ratio) at normalised drive u."""
    return 1.0 / (1.0 + u**p) ** (1.0 / p)


def tanh_ratio(u):
    return np.tanh(np.sqrt(u)) ** 2 / u


def expansion_ratio(u, a=EXPANSION_A):
    """Quadratic gain expansion ahead of a Rapp p = 2 limiter."""
    driven = u * (1.0 + a * u)
    return (1.0 + a * u) * rapp_ratio(driven)


def high_gain_db(freqs_hz):
    return 16.5 - (freqs_hz - 1.8e9) / 0.4e9


def tilt_step_db(freqs_hz):
    low, high = TILT_STEP_DB
    return low + (high - low) * (freqs_hz - 1.8e9) / 0.4e9


def two_port(freqs_hz, s21_db):
    """S-parameters (N, 2, 2) with the given |S21| and fixed, modest S11, S12, S22."""
    phase = np.deg2rad(-90.0 - 100.0 * (freqs_hz - 1.8e9) / 0.4e9)
    s = np.empty((freqs_hz.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 * np.exp(-2.1j)
    s[:, 0, 1] = 0.02 * np.exp(0.5j)
    s[:, 1, 0] = 10.0 ** (s21_db / 20.0) * np.exp(1j * phase)
    s[:, 1, 1] = 0.25 * np.exp(-1.2j)
    return s


def sweep_text(title, pout_dbm):
    lines = [f"# written by {GENERATOR}: {title}", "# pin_dbm,pout_dbm"]
    lines += [f"{pin:.3f},{pout:.9f}" for pin, pout in zip(PIN_DBM, pout_dbm)]
    return "\n".join(lines) + "\n"


def touchstone_rows(freqs_hz, s):
    # Touchstone 1 orders a 2-port row as S11 S21 S12 S22.
    rows = []
    for freq, matrix in zip(freqs_hz, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        numbers = " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values)
        rows.append(f"{freq:.1f} {numbers}")
    return rows


def touchstone_text(title, rows):
    return "\n".join([f"! written by {GENERATOR}: {title}", "# Hz S RI R 50", *rows]) + "\n"


WRDATA_FREQS_HZ = np.array([1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9])
WRDATA_S = {"s11": 0.2, "s21": 10 ** (16 / 20) * 1j, "s12": 0.01, "s22": -0.3}
WRDATA_TITLE = "S11 = 0.2, S21 = j 16 dB, S12 = 0.01, S22 = -0.3 at every frequency"


def wrdata_rows(freqs_hz):
    rows = []
    for freq in freqs_hz:
        fields = [f"{freq:.10e}"]
        for name in ("s11", "s21", "s12", "s22"):
            value = complex(WRDATA_S[name])
            fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" ".join(fields))
    return rows


def wrdata_text(title, rows):
    return "\n".join([f"# written by tests/cases/make_cases.py: {title}"] + rows) + "\n"


def cases():
    """Every case as {file name: text}."""
    texts = {}

    def sweep_pout(ratio, psat_dbm):
        return PIN_DBM + GAIN_DB + 10 * np.log10(ratio(small_signal(PIN_DBM, psat_dbm)))

    texts["rapp_p2.csv"] = sweep_text(
        f"Rapp model, p = {RAPP_P}, gain {GAIN_DB} dB, Psat {RAPP_PSAT_DBM} dBm",
        sweep_pout(rapp_ratio, RAPP_PSAT_DBM),
    )
    texts["tanh.csv"] = sweep_text(
        f"tanh limiter, gain {GAIN_DB} dB, Psat {TANH_PSAT_DBM} dBm",
        sweep_pout(tanh_ratio, TANH_PSAT_DBM),
    )
    texts["expansion.csv"] = sweep_text(
        f"0.3 dB gain expansion (a = {EXPANSION_A}) before a Rapp p = 2 limiter, "
        f"gain {GAIN_DB} dB, Psat {EXPANSION_PSAT_DBM} dBm",
        sweep_pout(expansion_ratio, EXPANSION_PSAT_DBM),
    )

    high_db = high_gain_db(STEP_FREQS_HZ)
    high = touchstone_rows(STEP_FREQS_HZ, two_port(STEP_FREQS_HZ, high_db))
    texts["step_high.s2p"] = touchstone_text(
        "high range, S21 from 16.5 dB at 1.8 GHz to 15.5 dB at 2.2 GHz", high
    )
    low = two_port(STEP_FREQS_HZ, high_db - FLAT_STEP_DB)
    texts["step_low_flat.s2p"] = touchstone_text(
        f"low range, S21 exactly {FLAT_STEP_DB} dB below step_high.s2p",
        touchstone_rows(STEP_FREQS_HZ, low),
    )
    low = two_port(TILT_FREQS_HZ, high_gain_db(TILT_FREQS_HZ) - tilt_step_db(TILT_FREQS_HZ))
    texts["step_low_tilt.s2p"] = touchstone_text(
        "low range on a coarser grid, step from 11.7 dB at 1.8 GHz to 12.3 dB at 2.2 GHz",
        touchstone_rows(TILT_FREQS_HZ, low),
    )

    # garbled files
    cut = " ".join(high[-1].split()[:5])
    texts["truncated.s2p"] = touchstone_text(
        "step_high.s2p cut off in its last row", high[:-1] + [cut]
    )
    short, long = high[2].split(), high[3].split()
    moved = [" ".join(short[:7]), " ".join(long + short[7:])]
    texts["ragged.s2p"] = touchstone_text(
        "step_high.s2p with two numbers moved from one row to the next", high[:2] + moved + high[4:]
    )
    fields = high[4].split()
    fields[3] = "nan"
    texts["nan.s2p"] = touchstone_text(
        "step_high.s2p with a NaN in S21 at 2.0 GHz", high[:4] + [" ".join(fields)] + high[5:]
    )
    texts["no_data.s2p"] = touchstone_text("an option line and no data", [])

    # S-parameter tables as the sparam bench writes them with wrdata
    rows = wrdata_rows(WRDATA_FREQS_HZ)
    texts["sparam_wrdata.txt"] = wrdata_text(WRDATA_TITLE, rows)
    fields = rows[2].split()
    fields[4] = "nan"
    texts["sparam_wrdata_nan.txt"] = wrdata_text(
        "sparam_wrdata.txt with a NaN in S21 at 2.0 GHz", rows[:2] + [" ".join(fields)] + rows[3:]
    )
    texts["sparam_wrdata_falling.txt"] = wrdata_text(
        "sparam_wrdata.txt with the second and third rows swapped", [rows[0], rows[2], rows[1]] + rows[3:]
    )
    texts["sparam_wrdata_short.txt"] = wrdata_text(
        "sparam_wrdata.txt with its last row cut to eight numbers",
        rows[:-1] + [" ".join(rows[-1].split()[:8])],
    )

    # block-simulation output of the model bench, cut short or garbled
    texts.update(model_cases())
    return texts


def stepped_rows(steps, columns, points_per_period=16):
    """A stepped 2.0 GHz drive in wrdata form: time, the EMF, then scaled copies."""
    period = 1 / MODEL_F0_HZ
    time = np.arange(steps * MODEL_STEP_PERIODS * points_per_period) * period / points_per_period
    emf = 0.05 * 10 ** (np.floor(time / (MODEL_STEP_PERIODS * period)) / 20) * np.sin(2 * np.pi * MODEL_F0_HZ * time)
    table = [time, emf] + [0.5 * (k + 1) * emf for k in range(columns - 1)]
    return [" ".join(f"{value: .6e}" for value in row) for row in zip(*table)]


def model_cases():
    texts = {}
    texts["model_predrv_tran_short.txt"] = wrdata_text(
        "pre-driver stepped drive that stopped after two of its steps", stepped_rows(2, 5))
    rows = stepped_rows(2, 5)[:40]
    texts["model_back_tran_garbled.txt"] = wrdata_text(
        "array block stepped drive with an ngspice message among its rows",
        rows[:20] + ["Warning: singular matrix, check node g2"] + rows[20:])
    rows = wrdata_rows(WRDATA_FREQS_HZ)
    fields = rows[1].split()
    fields[2] = "nan"
    texts["model_back_sp_nan.txt"] = wrdata_text(
        "array block S-parameters with a NaN in S11", rows[:1] + [" ".join(fields)] + rows[2:])
    texts["model_noise_two_rows.txt"] = wrdata_text(
        "noise table at two frequencies where one was asked for",
        [" 2.0000000000e+09  2.9962330472e-09", " 2.1000000000e+09  3.0010000000e-09"])
    texts["model_ngspice_error.log"] = "\n".join([
        f"# written by {GENERATOR}: ngspice log with an error line",
        "Circuit: jewel_drive model block back_noise",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Error: no such vector onoise_spectrum",
        "Note: Simulation executed from .control section"]) + "\n"
    texts["model_ngspice_clean.log"] = "\n".join([
        f"# written by {GENERATOR}: ngspice log of a good run",
        "Circuit: jewel_drive model block back_noise",
        "Warning: redefinition of .subckt ind_q10, ignored",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1",
        "Note: Simulation executed from .control section"]) + "\n"
    return texts


def write_all(directory):
    directory = Path(directory)
    for name, text in cases().items():
        (directory / name).write_text(text)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
