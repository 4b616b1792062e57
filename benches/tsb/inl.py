#=====================================================================
# tsb/inl.py   endpoint-fit integral nonlinearity
#=====================================================================
import numpy as np


def endpoint_inl(vin, vout):
    """Largest |deviation| from the line through the first and last points.

    Inputs in volts. Returns (inl in mV, deviation of every point in mV).
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vout.ndim != 1 or len(vin) != len(vout):
        raise ValueError(f"{vin.size} inputs and {vout.size} outputs")
    if len(vin) < 3:
        raise ValueError(f"{len(vin)} points, at least 3 needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("points that are not finite")
    steps = np.diff(vin)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("input is not strictly monotonic")
    if vout[-1] == vout[0]:
        raise ValueError("output endpoints are equal")

    slope = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    errors_mv = 1e3 * (vout - (vout[0] + slope * (vin - vin[0])))
    return float(np.max(np.abs(errors_mv))), errors_mv
