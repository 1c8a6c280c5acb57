import numpy as np
import pytest
from scipy.optimize import brentq

from jdmodel import Curve, fit_rapp, fit_saleh_phase, op1db_error_db, rapp, saleh_phase
from jdmodel.blocks import Runner, SimulationError, check_log, single, sparams, stepped, wire_capacitors
from jdmodel.curves import CurveError, curve_from_function
from jdmodel.driver import PIN_GRID_DB, compression, source_emf
from jdmodel.twotone import amplitude_for_tone_power, envelope_tones, imd3_dbc

R0 = 50.0
GAIN = 2.0
SATURATION = 1.2


def dbm(volts):
    return 10 * np.log10(volts ** 2 / (2 * R0) / 1e-3)


def grid(top_dbm=15.0):
    return np.arange(-40.0, top_dbm + 1e-9, PIN_GRID_DB)


# compression of known stages
@pytest.mark.parametrize("smoothness", [1.0, 2.0, 3.0])
def test_rapp_op1db_closed_form(smoothness):
    drive = SATURATION / GAIN * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    expected = dbm(GAIN * drive * 10 ** (-1 / 20))

    def stage(emf):
        return rapp(abs(emf), GAIN, SATURATION, smoothness) * np.exp(1j * np.angle(emf))

    _, op1 = compression(stage, grid())
    assert op1 == pytest.approx(expected, abs=0.02)


def test_tanh_op1db_closed_form():
    u = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 0.1, 3.0)
    expected = dbm(SATURATION * np.tanh(u))

    def stage(emf):
        return SATURATION * np.tanh(GAIN * abs(emf) / SATURATION) * np.exp(1j * np.angle(emf))

    _, op1 = compression(stage, grid())
    assert op1 == pytest.approx(expected, abs=0.02)


def test_table_of_rapp_stage_keeps_op1db():
    steps = source_emf(np.arange(-40.0, 16.0, 1.0))
    table = curve_from_function(lambda a: rapp(a, GAIN, SATURATION, 2.0), steps)
    _, from_table = compression(table, grid())
    _, exact = compression(lambda e: rapp(abs(e), GAIN, SATURATION, 2.0) + 0j, grid())
    assert from_table == pytest.approx(exact, abs=0.05)


def test_rapp_fit_recovers_parameters():
    amplitude = np.geomspace(0.005, 0.5, 40)
    fit = fit_rapp(amplitude, rapp(amplitude, GAIN, SATURATION, 2.5))
    assert fit.gain == pytest.approx(GAIN, rel=1e-3)
    assert fit.saturation == pytest.approx(SATURATION, rel=1e-3)
    assert fit.smoothness == pytest.approx(2.5, rel=1e-2)
    assert fit.rms_db < 1e-3


def test_curve_over_its_top_raises():
    table = Curve([0.1, 0.2, 0.4], [2.0, 1.9, 1.5])
    with pytest.raises(CurveError, match="over the highest step"):
        table.gain_at(0.5)


def test_curve_of_falling_amplitudes_raises():
    with pytest.raises(CurveError, match="must rise"):
        Curve([0.2, 0.1, 0.4], [2.0, 1.9, 1.5])


# AM-PM
def test_am_pm_of_saleh_curve():
    alpha, beta = 0.6, 1.5
    steps = np.geomspace(0.01, 1.0, 41)
    table = curve_from_function(lambda a: a * np.exp(1j * saleh_phase(a, alpha, beta)), steps)
    probe = np.array([0.05, 0.3, 0.77])
    assert np.degrees(np.angle(table.gain_at(probe))) == pytest.approx(
        np.degrees(saleh_phase(probe, alpha, beta)), abs=0.02)
    fit = fit_saleh_phase(steps, saleh_phase(steps, alpha, beta))
    assert fit.alpha == pytest.approx(alpha, rel=1e-3)
    assert fit.beta == pytest.approx(beta, rel=1e-3)


# two tones
@pytest.mark.parametrize("amplitude", [0.02, 0.05, 0.1])
def test_imd3_of_cubic_closed_form(amplitude):
    a1, a3 = 10.0, -40.0

    # band-pass form of y = a1 x + a3 x^3
    def cubic(envelope):
        return a1 * envelope + 0.75 * a3 * abs(envelope) ** 2 * envelope

    lower, upper, lower_im3, upper_im3 = envelope_tones(cubic, amplitude)
    assert lower_im3 == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-9)
    assert upper_im3 == pytest.approx(lower_im3, rel=1e-9)
    assert lower == pytest.approx(a1 * amplitude + 2.25 * a3 * amplitude ** 3, rel=1e-9)
    expected = 20 * np.log10(0.75 * abs(a3) * amplitude ** 2 / (a1 + 2.25 * a3 * amplitude ** 2))
    assert imd3_dbc(cubic, amplitude) == pytest.approx(expected, abs=1e-6)


def test_linear_stage_has_no_im3():
    _, _, lower_im3, upper_im3 = envelope_tones(lambda e: 3.0 * e, 0.1)
    assert lower_im3 < 1e-12 and upper_im3 < 1e-12


def test_tone_power_search():
    def stage(envelope):
        return 8.0 * envelope

    amplitude = amplitude_for_tone_power(stage, 2.0, 1e-4, 1.0)
    assert dbm(8.0 * amplitude) == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(ValueError, match="outside"):
        amplitude_for_tone_power(stage, 40.0, 1e-4, 1.0)


# agreement row: the absolute difference, with the model high and low
@pytest.mark.parametrize("model, transistors", [(13.8, 13.5), (13.2, 13.5)])
def test_op1db_error_is_absolute(model, transistors):
    assert op1db_error_db(model, transistors) == pytest.approx(0.3)


# simulation output that can't be used
def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        stepped(tmp_path / "back_tran.txt", "back_tran")


def test_garbled_table_fails(cases_dir):
    with pytest.raises(SimulationError, match="not a row of numbers"):
        stepped(cases_dir / "model_back_tran_garbled.txt", "back_tran")


def test_short_run_fails(cases_dir):
    with pytest.raises(SimulationError, match="stopped early"):
        stepped(cases_dir / "model_predrv_tran_short.txt", "predrv_tran")


def test_wrong_columns_fail(cases_dir):
    with pytest.raises(SimulationError, match="columns"):
        stepped(cases_dir / "model_back_sp_nan.txt", "predrv_tran")


def test_nan_sparams_fail(cases_dir):
    with pytest.raises(SimulationError, match="NaN"):
        sparams(cases_dir / "model_back_sp_nan.txt")


def test_noise_table_of_two_rows_fails(cases_dir):
    with pytest.raises(SimulationError, match="one was expected"):
        single(cases_dir / "model_noise_two_rows.txt", 2)


def test_ngspice_error_in_log_fails(cases_dir):
    with pytest.raises(SimulationError, match="no such vector"):
        check_log(cases_dir / "model_ngspice_error.log", 0)


def test_ngspice_exit_status_fails(cases_dir):
    with pytest.raises(SimulationError, match="exit status 1"):
        check_log(cases_dir / "model_ngspice_clean.log", 1)


def test_clean_log_passes(cases_dir):
    check_log(cases_dir / "model_ngspice_clean.log", 0)


def test_runner_needs_signoff_files(tmp_path):
    with pytest.raises(SimulationError, match="runs under signoff"):
        Runner(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), str(tmp_path))


def test_wire_capacitors_of_an_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jd_array G2 DRN\nX0 DRN G2 cap\nCw0 DRN G2 1e-15\nCw1 DRN 0 2e-15\n.ends\n"
                       ".subckt jd_stab DRN G2\nC1 DRN G2 1e-12\n.ends\n")
    assert wire_capacitors(netlist) == 2
    with pytest.raises(SimulationError, match="no subcircuit"):
        wire_capacitors(netlist, "jd_cell")


# the whole driver on transistors: at tt, and elsewhere only when asked

@pytest.mark.parametrize("corner, asked, wanted", [
    ("tt", None, True), ("ss_hot", None, False), ("ff_cold", "0", False), ("ss_cold", "1.0", True)])
def test_whole_driver_wanted(monkeypatch, corner, asked, wanted):
    from jdmodel.bench import whole_driver_wanted
    if asked is None:
        monkeypatch.delenv("SIGNOFF_WHOLE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WHOLE", asked)
    assert whole_driver_wanted(corner) is wanted
