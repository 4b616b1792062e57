#=====================================================================
# model/__init__.py   error model of the sample memory
#=====================================================================
import os

# numpy's idle threads otherwise cost three times the CPU of the model
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .memory import (gain_error, ktc_uv, max_error_mv, noise_terms_uv, noise_uv,  # noqa: E402
                     offset_mv, predict_ramp, read_vout, terms_at)
from .montecarlo import MonteCarlo, monte_carlo, worst_mv  # noqa: E402
from .parameters import ModelError, Parameters, Terms, load_parameters, parse_parameters  # noqa: E402
from .snr import snr_db  # noqa: E402

__all__ = ["ModelError", "MonteCarlo", "Parameters", "Terms", "gain_error", "ktc_uv", "load_parameters",
           "max_error_mv", "monte_carlo", "noise_terms_uv", "noise_uv", "offset_mv", "parse_parameters",
           "predict_ramp", "read_vout", "snr_db", "terms_at", "worst_mv"]
