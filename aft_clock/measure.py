"""Waveform measurements"""

import numpy as np


class MeasureError(RuntimeError):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != wave.shape:
        raise MeasureError("waveform has %d time points and %d values" % (time.size, wave.size))
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        raise MeasureError("waveform holds a value that is not a number")
    return time, wave


def _crossings(time, wave, level, direction):
    """Interpolated times of every crossing of `level` in one direction."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1, not %r" % (direction,))
    shifted = (wave - level) * direction
    hits = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = wave[hits], wave[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, wave, level, direction, after=0.0):
    """First time at or after `after` at which `wave` crosses `level` rising (+1) or falling (-1)."""
    time, wave = _checked(time, wave)
    times = _crossings(time, wave, level, direction)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def delay_and_transition(time, wave, vdd, direction, input_mid_time, after, thresholds=(0.2, 0.5, 0.8)):
    """Delay from the input's 50% time and 20%-80% transition of the first output edge after `after`."""
    low, mid, high = thresholds
    t_mid = crossing(time, wave, mid * vdd, direction, after)
    if t_mid is None:
        return None, None
    first, second = (low, high) if direction > 0 else (high, low)
    t_first = _last_crossing_before(time, wave, first * vdd, direction, t_mid)
    t_second = crossing(time, wave, second * vdd, direction, t_mid)
    if t_first is None or t_second is None:
        return t_mid - input_mid_time, None
    return t_mid - input_mid_time, t_second - t_first


def _last_crossing_before(time, wave, level, direction, limit):
    time, wave = _checked(time, wave)
    times = _crossings(time, wave, level, direction)
    times = times[times <= limit]
    return float(times[-1]) if times.size else None


def value_at(time, wave, t):
    time, wave = _checked(time, wave)
    if t < time[0] or t > time[-1]:
        raise MeasureError("time %.4g is outside the waveform (%.4g to %.4g)" % (t, time[0], time[-1]))
    return float(np.interp(t, time, wave))


def largest_excursion(time, wave, level, start, stop=None):
    """Largest distance of `wave` from `level` between two times."""
    time, wave = _checked(time, wave)
    stop = time[-1] if stop is None else stop
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise MeasureError("no waveform points between %.4g and %.4g" % (start, stop))
    return float(np.max(np.abs(wave[mask] - level)))
