#=====================================================================
# model/memory.py   write-read error model of one cell
#=====================================================================
import math

import numpy as np

from .parameters import ModelError, Terms, pair
from .trim import LARGEST

BOLTZMANN  = 1.380649e-23     # J/K
KELVIN     = 273.15
ITERATIONS = 4
mV, uV     = 1e-3, 1e-6


# ---------------------------------------------------------------------
# terms at a temperature and supply
# ---------------------------------------------------------------------
def terms_at(params, temp=None, vdd=None):
    """Offset, pedestal and trim LSB at the corner, or at a point of the grid."""
    temp = params.temp if temp is None else temp
    vdd = params.vdd if vdd is None else vdd
    if pair(temp, vdd) == pair(params.temp, params.vdd):
        return Terms(params.vos_mv, params.pedestal_mv, params.lsb_mv)
    if params.grid is None:
        raise ModelError(f"{params.corner} has no grid, so {temp:g} C, {vdd:g} V is not known")
    if pair(temp, vdd) not in params.grid:
        raise ModelError(f"the grid holds no point at {temp:g} C, {vdd:g} V")
    return params.grid[pair(temp, vdd)]


# ---------------------------------------------------------------------
# read
# ---------------------------------------------------------------------
def open_loop_gain(params, vout):
    """A(VOUT), linear in dB between the table points and held at its ends."""
    return 10 ** (np.interp(vout, params.gain_vout, params.gain_db) / 20)


def gain_error(params, vout):
    """e(VOUT) = C_FB / C + (1 + (C_SUM + C_FB) / C) / A(VOUT).

    C_FB is the capacitance from SUM and the cell's top plate to OUT outside the
    cell. It is discharged in the reset and charged to VOUT - VCM in the read, so
    it is a feedback capacitor beside C that holds no sample. On the extracted
    array and amplifier it is about 2 fF, and its 1e-3 outweighs the finite gain.
    """
    cell, feedback = params.cell_f, params.feedback_f
    return feedback / cell + (1 + (params.sum_f + feedback) / cell) / open_loop_gain(params, vout)


def read_loss(params, vout):
    """Change of the stored value that one read leaves, in V.

    When RT opens, C_FB still holds (VOUT - VCM) C_FB of the cell's charge, so
    every read moves the next one by -(C_FB / C)(VOUT - VCM), on top of the
    signal-independent read shift of the block run at VCM.
    """
    return params.read_shift_mv * mV - params.feedback_f / params.cell_f * (vout - params.vcm)


def read_vout(params, vin, terms=None, code=0, hold_s=0.0, reads_before=0):
    """VOUT of a read, in V.

    VOUT = VCM + (VIN - VCM)(1 - e(VOUT)) + Vos + Vped + code LSB - I_leak t / C + n read shift

    The read shift of the n earlier reads is n (read_shift - (C_FB / C)(VOUT - VCM)).

    The gain error is referenced to VCM, so a cell holding VCM reads without it. Because e
    depends on VOUT, the equation is solved by fixed-point iteration, and its slope is about
    1e-5, so four passes leave nothing.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > LARGEST:
        raise ModelError(f"trim code {code!r} is not an integer from -{LARGEST} to {LARGEST}")
    if hold_s < 0 or reads_before < 0:
        raise ModelError(f"hold time {hold_s:g} s and {reads_before} earlier reads must not be negative")
    terms = terms_at(params) if terms is None else terms
    vin = np.asarray(vin, dtype=float)
    vcm = params.vcm

    vos = terms.vos_mv * mV
    vped = terms.pedestal_mv * mV
    trim = code * terms.lsb_mv * mV
    droop = params.leak_a * hold_s / params.cell_f

    vout = vin + vos + vped + trim - droop
    for _ in range(ITERATIONS):
        shift = reads_before * read_loss(params, vout)
        vout = vcm + (vin - vcm) * (1 - gain_error(params, vout)) + vos + vped + trim - droop + shift
    return vout


def offset_mv(params, terms, code=0, vin=1.5):
    """VOUT - VIN of a first read right after the write, in mV."""
    return float(read_vout(params, vin, terms, code) - vin) / mV


def predict_ramp(params, vins, hold_s=0.0):
    """VOUT of a first read at code 0 for each input, in V."""
    vins = np.asarray(vins, dtype=float)
    if vins.ndim != 1 or not vins.size or not np.all(np.isfinite(vins)):
        raise ModelError("ramp inputs must be a non-empty list of finite voltages")
    return read_vout(params, vins, hold_s=hold_s)


# ---------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------
def ktc_uv(capacitance_f, temp_c):
    """RMS kT/C noise of a sampled capacitance, in uV."""
    if not capacitance_f > 0 or not temp_c > -KELVIN:
        raise ModelError(f"kT/C of {capacitance_f:g} F at {temp_c:g} C")
    return math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance_f) / uV


def noise_terms_uv(params, temp=None):
    """Sampling, reset and read noise of one write and read, in uV rms.

    The sampling term is kT/C of the cell at the temperature asked for. The reset and
    read terms are the block runs' at the corner's own temperature.
    """
    temp = params.temp if temp is None else temp
    return {"ktc": ktc_uv(params.cell_f, temp), "reset": params.noise_reset_uv, "read": params.noise_read_uv}


def noise_uv(params, temp=None):
    """Total noise of one write and read, root sum square of its terms, in uV rms."""
    return math.sqrt(sum(term ** 2 for term in noise_terms_uv(params, temp).values()))


# ---------------------------------------------------------------------
# agreement with transistors
# ---------------------------------------------------------------------
def max_error_mv(predicted, measured):
    """Largest |model - transistors| over the points, VOUT in V, result in mV."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.ndim != 1 or measured.ndim != 1:
        raise ModelError("model and transistor points must be flat lists")
    if len(predicted) != len(measured):
        raise ModelError(f"{len(predicted)} model points and {len(measured)} transistor points")
    if not len(predicted):
        raise ModelError("no points to compare")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise ModelError("model or transistor points that are not finite")
    return float(np.max(np.abs(predicted - measured))) / mV
