"""Total harmonic distortion of a sine response over a whole number of periods."""

from __future__ import annotations

import numpy as np

from meas.fc import MeasureError


def harmonics(t, v, f0, t0, t1, nharm=7, points_per_period=256):
    """Amplitudes of harmonics 1..nharm of v over [t0, t1], a whole number of periods of f0."""
    t = np.asarray(t, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g}..{t1:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    cycles = (t1 - t0) * f0
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:g} periods, not a whole number")
    n = int(round(cycles)) * points_per_period
    grid = t0 + (t1 - t0) * np.arange(n) / n
    x = np.interp(grid, t, v)
    x = x - np.mean(x)
    return np.array([abs(2.0 * np.mean(x * np.exp(-2j * np.pi * k * f0 * (grid - t0))))
                     for k in range(1, nharm + 1)])


def thd_db(t, v, f0, t0, t1, nharm=7) -> float:
    """THD in dB: the harmonics 2..nharm against the fundamental."""
    amps = harmonics(t, v, f0, t0, t1, nharm)
    if amps[0] < 1e-9:
        raise MeasureError("no fundamental in the window")
    return float(20 * np.log10(np.sqrt(np.sum(amps[1:] ** 2)) / amps[0]))
