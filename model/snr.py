"""SNR of the TDI read against one look, over many frames of a scene with photon and circuit noise."""

import math
from dataclasses import dataclass

import numpy as np

from model.accumulator import accumulate


@dataclass(frozen=True)
class Scene:
    electrons: float
    volts_per_electron: float

    @property
    def level(self):
        return self.electrons * self.volts_per_electron

    @property
    def photon_noise(self):
        return math.sqrt(self.electrons) * self.volts_per_electron


# A dim line on a push-broom sensor, where TDI pays: 2500 electrons a look at 15 uV per electron
# give 37.5 mV, a quarter of the 150 mV full scale, with 0.75 mV rms of photon noise.
SCENE = Scene(electrons=2500, volts_per_electron=15e-6)
FRAMES = 200000
SEED = 1


def integration_noise(reset, transfer, flush):
    """Input-referred rms of one integration from the noise bench's uncorrelated terms."""
    return math.sqrt(reset ** 2 + transfer ** 2 + flush ** 2)


def ideal_gain_db(stages):
    return 10 * math.log10(stages)


def _snr(samples):
    spread = np.std(samples)
    if not spread > 0:
        raise ValueError("the frames show no noise")
    return float(np.mean(samples) / spread)


def snr_gain_db(column, stages, noise, scene=SCENE, frames=FRAMES, seed=SEED):
    """20 log10 of the read's SNR over that of the first integration, both from the same frames.

    Every look gets Poisson photon noise, and every access, the read among them, gets the circuit
    noise of one integration (V rms, input-referred).
    """
    if frames < 2000:
        raise ValueError(f"{frames} frames are too few for a figure in tenths of a dB")
    generator = np.random.default_rng(seed)
    looks = generator.poisson(scene.electrons, size=(frames, stages)) * scene.volts_per_electron
    levels = np.concatenate([looks, np.zeros((frames, 1))], axis=1)
    levels = levels + generator.normal(0.0, noise, size=levels.shape)
    outputs = accumulate(column, levels)
    return 20 * math.log10(_snr(outputs[:, -1]) / _snr(outputs[:, 0]))
