"""Errors and noise of the TDI accumulator column: charge recursion, effective stages, SNR over frames."""

from model.accumulator import Column, NORMAL, SWAPPED, accumulate, effective_stages, polarities
from model.parameters import ParameterError, Parameters, read_parameters, write_parameters
from model.snr import SCENE, Scene, integration_noise, snr_gain_db

__all__ = [
    "Column", "NORMAL", "SWAPPED", "accumulate", "effective_stages", "polarities",
    "ParameterError", "Parameters", "read_parameters", "write_parameters",
    "SCENE", "Scene", "integration_noise", "snr_gain_db",
]
