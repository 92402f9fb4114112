import math

import numpy as np

from .snm import MeasurementError, as_vectors, stored_state


# WRITE MARGIN

def write_margin(vbl, q, qb, resolved: float = 0.05) -> float:
    vbl, q, qb = as_vectors(vbl=vbl, q=q, qb=qb)
    if np.any(np.diff(vbl) >= 0):
        step = int(np.flatnonzero(np.diff(vbl) >= 0)[0])
        raise MeasurementError(
            f"vbl must fall from vdd point by point, rises or repeats after point {step} ({vbl[step]:g} V)"
        )

    state = stored_state(q, qb, resolved)
    flipped = np.flatnonzero((q - qb) * state < 0)
    if flipped.size == 0:
        raise MeasurementError(f"cell never flipped down to vbl = {vbl[-1] * 1e3:.1f} mV")
    return float(vbl[flipped[0]])


def worst_write_margin(sweeps, resolved: float = 0.05) -> float:
    margins = [write_margin(vbl, q, qb, resolved) for vbl, q, qb in sweeps]
    if not margins:
        raise MeasurementError("no write sweeps given")
    return min(margins)


# SENSE TRIP

def _check_supply(vdd) -> float:
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd must be a positive voltage, is {vdd}")
    return vdd


def sense_trip(vin, vout, vdd) -> float:
    vin, vout = as_vectors(vin=vin, vout=vout)
    half = _check_supply(vdd) / 2
    steps = np.diff(vin)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("vin must move monotonically")

    # Points exactly at mid-swing are dropped, so a touch counts once
    offset = vout - half
    keep = np.flatnonzero(offset != 0)
    changes = np.flatnonzero(np.sign(offset[keep[:-1]]) != np.sign(offset[keep[1:]]))
    if changes.size == 0:
        raise MeasurementError(f"sense output never crosses vdd/2 = {half * 1e3:.1f} mV")
    if changes.size > 1:
        crossings = ", ".join(f"{vin[keep[k]]:g}" for k in changes)
        raise MeasurementError(f"sense output crosses vdd/2 {changes.size} times (near vin = {crossings} V)")

    first, second = keep[changes[0]], keep[changes[0] + 1]
    if second - first > 1:
        return float(vin[first + 1])
    fraction = offset[first] / (offset[first] - offset[second])
    return float(vin[first] + fraction * (vin[second] - vin[first]))


def current_at(vin, current, level) -> float:
    """A swept current where its sweep voltage passes level, interpolated."""
    vin, current = as_vectors(vin=vin, current=current)
    level = float(level)
    if not math.isfinite(level):
        raise MeasurementError(f"level must be a finite voltage, is {level}")
    if not np.all(np.diff(vin) > 0):
        raise MeasurementError("vin must rise point by point")
    if not vin[0] <= level <= vin[-1]:
        raise MeasurementError(f"level {level:g} V is outside the sweep {vin[0]:g} to {vin[-1]:g} V")
    return float(np.interp(level, vin, current))


# READ BITLINE MARGIN

def rbl_margin(time, rbl, window, trip, vdd) -> float:
    time, rbl, window = as_vectors(time=time, rbl=rbl, window=window)
    half = _check_supply(vdd) / 2
    trip = float(trip)
    if not math.isfinite(trip):
        raise MeasurementError(f"trip must be a finite voltage, is {trip}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")

    above = window >= half
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasurementError("sense window never opens")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError(f"sense window never closes before {time[-1] * 1e9:.3f} ns")

    # Interpolate on the closing segment itself, which also copes with repeated time points
    k = falls[0]
    fraction = (window[k] - half) / (window[k] - window[k + 1])
    level = rbl[k] + fraction * (rbl[k + 1] - rbl[k])
    return float(level - trip)
