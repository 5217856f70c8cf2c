"""The model's figures for one set of parameters."""

from model.accumulator import effective_stages
from model.snr import SCENE, ideal_gain_db, integration_noise, snr_gain_db


def figures(parameters, scene=SCENE):
    column = parameters.column()
    noise = integration_noise(parameters.reset_uv, parameters.transfer_uv, parameters.flush_uv) * 1e-6
    return {
        "neff": effective_stages(column, parameters.stages),
        "snr_gain_db": snr_gain_db(column, parameters.stages, noise, scene),
        "snr_ideal_db": ideal_gain_db(parameters.stages),
        "noise_uv": noise * 1e6,
        "scene_mv": scene.level * 1e3,
        "photon_noise_mv": scene.photon_noise * 1e3,
    }
