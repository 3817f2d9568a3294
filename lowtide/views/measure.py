# ------------------------------------------------------------------
# measure.py : waveform measurements for characterisation
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from lowtide.views.liberty import DELAY_POINT, SLEW_HIGH, SLEW_LOW

SLEW_SPAN = (SLEW_HIGH - SLEW_LOW) / 100


class MeasureError(Exception):
    pass


def full_ramp(index):
    """0-to-100% ramp time of a straight edge whose 20-80% transition is index."""
    if index <= 0:
        raise MeasureError(f"transition index {index} must be positive")
    return index / SLEW_SPAN


def numeric_rows(path, lines, width):
    """Array of the (number, text) lines of a waveform file, each of width finite values in time order."""
    rows = []
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: expected {width} finite values, found {len(values)}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows ({len(rows)})")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = enumerate(path.read_text(errors="replace").splitlines(), 1)
    data = numeric_rows(path, lines, len(names) + 1)
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        columns[name] = data[:, index]
    return columns


def crossing(time, value, level, rising, start=0.0):
    """First time after start at which value crosses level in the given sense."""
    above = value >= level
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if rising and not above[k - 1] and above[k] or not rising and above[k - 1] and not above[k]:
            v0, v1 = value[k - 1], value[k]
            t0, t1 = time[k - 1], time[k]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at >= start:
                return at
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {start:.4g} s")


def delay(time, stimulus, response, vdd, in_rising, out_rising, start=0.0):
    """Delay between the 50% points of stimulus and response."""
    level = vdd * DELAY_POINT / 100
    t_edge = crossing(time, stimulus, vdd * (0.01 if in_rising else 0.99), in_rising, start)
    t_in = crossing(time, stimulus, level, in_rising, start)
    t_out = crossing(time, response, level, out_rising, t_edge)
    return t_out - t_in


def transition(time, value, vdd, rising, start=0.0):
    """20-80% transition of the first edge of the given sense after start."""
    low, high = vdd * SLEW_LOW / 100, vdd * SLEW_HIGH / 100
    if rising:
        t_low = crossing(time, value, low, True, start)
        return crossing(time, value, high, True, t_low) - t_low
    t_high = crossing(time, value, high, False, start)
    return crossing(time, value, low, False, t_high) - t_high


def energy(time, voltage, current, t0, t1):
    """Energy delivered by a source between t0 and t1 (ngspice current sign)."""
    mask = (time >= t0) & (time <= t1)
    if mask.sum() < 2:
        raise MeasureError(f"no samples between {t0:.4g} and {t1:.4g} s")
    power = -voltage[mask] * current[mask]
    return float(np.trapezoid(power, time[mask]))


def charge(time, current, t0, t1):
    """Charge delivered by a source between t0 and t1."""
    mask = (time >= t0) & (time <= t1)
    if mask.sum() < 2:
        raise MeasureError(f"no samples between {t0:.4g} and {t1:.4g} s")
    return float(-np.trapezoid(current[mask], time[mask]))
