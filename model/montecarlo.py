#=====================================================================
# model/montecarlo.py   production trim over Monte Carlo parts
#=====================================================================
from dataclasses import dataclass

import numpy as np

from . import trim
from .memory import noise_uv, offset_mv
from .parameters import PAIRS, ModelError, Terms, pair

TRIM_TEMP   = 27.0
TRIM_VDD    = 3.3
TRIM_VIN    = 1.5       # V
WITHIN_MV   = 1.5
PERCENTILES = (50, 90, 99)


@dataclass
class MonteCarlo:
    pairs: tuple                    # (temp, vdd) of each column
    untrimmed_mv: np.ndarray        # part, at 27 C and 3.3 V
    untrimmed_all_mv: np.ndarray    # part x pair, code 0
    codes: np.ndarray               # part
    trimmed_mv: np.ndarray          # part x pair
    worst_trimmed_mv: np.ndarray    # part
    worst_untrimmed_mv: np.ndarray  # part
    within_share: float
    samples: int
    seed: int
    read_noise_uv: float

    def summary(self):
        """Comment lines for a report, each starting with '# '."""
        def spread(values):
            levels = np.percentile(values, PERCENTILES)
            return ", ".join(f"p{level} {value:.3f}" for level, value in zip(PERCENTILES, levels)) + \
                f", worst {np.max(values):.3f} mV"

        parts = len(self.codes)
        lines = [
            f"{parts} parts drawn from {self.samples} mismatch samples, seed {self.seed}, "
            f"trim reads with {self.read_noise_uv:.1f} uV rms noise",
            f"|untrimmed| at 27 C, 3.3 V: {spread(np.abs(self.untrimmed_mv))}",
            f"|untrimmed| worst of 9 points: {spread(self.worst_untrimmed_mv)}",
            f"|trimmed| worst of 9 points: {spread(self.worst_trimmed_mv)}",
            f"codes {int(self.codes.min()):+d} to {int(self.codes.max()):+d}",
            f"{self.within_share:.1%} of parts within {WITHIN_MV} mV at every point",
        ]
        worst = int(np.argmax(self.worst_trimmed_mv))
        column = int(np.argmax(np.abs(self.trimmed_mv[worst])))
        temp, vdd = self.pairs[column]
        lines.append(f"worst part {worst}: code {int(self.codes[worst]):+d}, "
                     f"{self.trimmed_mv[worst, column]:+.3f} mV at {temp:g} C, {vdd:.1f} V")
        return ["# " + line for line in lines]


def worst_mv(offsets_mv):
    """Largest |offset| of each part (last axis), in mV."""
    offsets_mv = np.asarray(offsets_mv, dtype=float)
    if offsets_mv.size == 0 or not np.all(np.isfinite(offsets_mv)):
        raise ModelError("offsets must be a non-empty array of finite values")
    return np.max(np.abs(offsets_mv), axis=-1)


# ---------------------------------------------------------------------
# mismatch spread
# ---------------------------------------------------------------------
def deviations(params):
    """Each sample's offset change (mV) and LSB ratio against the grid, one row a sample."""
    rows = []
    for sample in params.mismatch:
        vos = [sample[key][0] - params.grid[key].vos_mv for key in PAIRS]
        ratio = [sample[key][1] / params.grid[key].lsb_mv for key in PAIRS]
        rows.append(vos + ratio)
    return np.array(rows)


def draw_parts(params, parts, generator):
    """Offset changes and LSB ratios of each part, from a normal fit of the samples.

    A few samples give a covariance of low rank, which the eigh method accepts.
    """
    rows = deviations(params)
    mean = rows.mean(axis=0)
    covariance = np.cov(rows, rowvar=False)
    drawn = generator.multivariate_normal(mean, covariance, size=parts, method="eigh")
    return drawn[:, :len(PAIRS)], drawn[:, len(PAIRS):]


# ---------------------------------------------------------------------
# trim and sweep
# ---------------------------------------------------------------------
def monte_carlo(params, parts=200, seed=1, read_noise_uv=None):
    """Production trim of drawn parts at 27 C and 3.3 V, then their offsets at 9 points.

    Each read of the search carries the write-read noise, by default the model's total
    at 27 C. The sweep after the trim is noiseless.
    """
    if params.grid is None or params.mismatch is None:
        missing = " and ".join(name for name in ("grid", "mismatch") if getattr(params, name) is None)
        raise ModelError(f"the Monte Carlo needs grid and mismatch, and {params.corner} has no {missing}")
    if isinstance(parts, bool) or not isinstance(parts, int) or parts < 1:
        raise ModelError(f"{parts!r} parts")
    sigma_mv = (noise_uv(params, TRIM_TEMP) if read_noise_uv is None else read_noise_uv) * 1e-3
    if not sigma_mv >= 0:
        raise ModelError(f"read noise {read_noise_uv!r} uV")
    generator = np.random.default_rng(seed)
    vos_changes, lsb_ratios = draw_parts(params, parts, generator)
    trim_column = PAIRS.index(pair(TRIM_TEMP, TRIM_VDD))

    untrimmed = np.empty((parts, len(PAIRS)))
    trimmed = np.empty((parts, len(PAIRS)))
    codes = np.empty(parts, dtype=int)
    for part in range(parts):
        terms = [Terms(params.grid[key].vos_mv + vos_changes[part, column], params.grid[key].pedestal_mv,
                       params.grid[key].lsb_mv * lsb_ratios[part, column])
                 for column, key in enumerate(PAIRS)]

        def read(code):
            return offset_mv(params, terms[trim_column], code, TRIM_VIN) + generator.normal(0.0, sigma_mv)

        codes[part] = trim.search(read).code
        for column in range(len(PAIRS)):
            untrimmed[part, column] = offset_mv(params, terms[column], 0, TRIM_VIN)
            trimmed[part, column] = offset_mv(params, terms[column], int(codes[part]), TRIM_VIN)

    worst_trimmed = worst_mv(trimmed)
    return MonteCarlo(
        pairs=PAIRS,
        untrimmed_mv=untrimmed[:, trim_column],
        untrimmed_all_mv=untrimmed,
        codes=codes,
        trimmed_mv=trimmed,
        worst_trimmed_mv=worst_trimmed,
        worst_untrimmed_mv=worst_mv(untrimmed),
        within_share=float(np.mean(worst_trimmed <= WITHIN_MV)),
        samples=len(params.mismatch),
        seed=seed,
        read_noise_uv=sigma_mv * 1e3,
    )
