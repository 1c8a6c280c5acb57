"""Behavioural model of jewel_drive, composed from its block simulations."""

from .curves import Curve, CurveError, fit_rapp, fit_saleh_phase, rapp, saleh_phase
from .driver import DriverModel, op1db_error_db
from .twotone import envelope_tones, imd3_dbc

__all__ = [
    "Curve",
    "CurveError",
    "DriverModel",
    "envelope_tones",
    "fit_rapp",
    "fit_saleh_phase",
    "imd3_dbc",
    "op1db_error_db",
    "rapp",
    "saleh_phase",
]
