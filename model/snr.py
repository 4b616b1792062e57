#=====================================================================
# model/snr.py   SNR of stored full-scale sine bursts
#=====================================================================
import math

import numpy as np

from .memory import noise_uv, read_vout
from .parameters import ModelError

CENTRE    = 1.5       # V
AMPLITUDE = 1.0       # V, 0.5 to 2.5 V
CHANNELS  = 4
DEPTH     = 4
BURSTS    = 1024      # 16384 stored samples
STEP      = 6397      # phase step in 1 / (BURSTS CHANNELS DEPTH) of a period, odd


def burst_phases(bursts=BURSTS):
    """Sine phase of each stored sample, burst by burst, row by row, channel by channel.

    The step is odd and the count a power of two, so the run takes every one of its
    equally spaced phases exactly once.
    """
    count = bursts * DEPTH * CHANNELS
    if isinstance(bursts, bool) or not isinstance(bursts, int) or bursts < 1 or count & (count - 1):
        raise ModelError(f"{bursts} bursts is not a power of two")
    index = np.arange(count).reshape(bursts, DEPTH, CHANNELS)
    return 2 * math.pi * ((index * STEP) % count) / count


def snr_db(params, seed=1, bursts=BURSTS, read_noise_uv=None, hold_s=0.0):
    """SNR of full-scale sine bursts, each stored sample read once through the model.

    The error of a read is its VOUT less the stored input, less the straight line that fits
    it best. A static offset and a flat gain error are not noise, and the ADC's own gain
    calibration takes them out, so only the distortion that a varying e(VOUT) makes stays
    with the noise. Each read carries Gaussian noise of the model's total at the corner, or
    read_noise_uv when given.
    """
    sigma = (noise_uv(params) if read_noise_uv is None else read_noise_uv) * 1e-6
    if not sigma >= 0:
        raise ModelError(f"read noise {read_noise_uv!r} uV")
    generator = np.random.default_rng(seed)
    stored = CENTRE + AMPLITUDE * np.sin(burst_phases(bursts))

    read = read_vout(params, stored, hold_s=hold_s) + generator.normal(0.0, sigma, stored.shape)
    error = read - stored
    error -= np.polyval(np.polyfit(stored.ravel(), error.ravel(), 1), stored)

    power = np.mean(error ** 2)
    if power == 0:
        return math.inf
    return 10 * math.log10((AMPLITUDE ** 2 / 2) / power)
