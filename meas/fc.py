"""The -3 dB point of a low-pass filter from a multitone transient.

The input and output are projected on each tone over a whole number of the multitone's
periods. The complex gains are fitted by linear least squares with a rational function of
normalised frequency, H = N(s)/D(s), N of degree 2 and D of degree 3 with D(0) = 1: a biquad
fits it exactly, and the extra terms take up what a real follower filter adds (a feedforward
zero pair through gate capacitances, far poles). The -3 dB point is where the fitted |H(jw)|
first falls to |H(0)|/sqrt(2). A run whose DC gain is not positive (a swapped polarity), whose
fit leaves more than 1 % residual, or whose window is not covered by the data fails with
MeasureError. A plain biquad fit gives K, f0 and Q for the record.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

# The cal bench's nine tones: multiples of 20 kHz, so 100 us holds two whole periods of all.
CAL_TONES = [20e3, 40e3, 60e3, 80e3, 100e3, 120e3, 140e3, 160e3, 200e3]


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


@dataclass
class FilterFit:
    k: float        # DC gain of the rational fit
    f3db: float     # -3 dB frequency, Hz
    resid: float    # largest relative error of the rational fit over the tones
    f0: float       # natural frequency of the plain biquad fit, Hz
    q: float        # quality factor of the plain biquad fit


def tone_gains(t, vin, vout, tones, t0, t1, points_per_period=64):
    """Complex gain vout/vin at each tone, projected over [t0, t1] on a uniform grid."""
    t = np.asarray(t, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g}..{t1:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    fmax = max(tones)
    n = int(np.ceil((t1 - t0) * fmax * points_per_period))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    xi = np.interp(grid, t, vin)
    xo = np.interp(grid, t, vout)
    gains = []
    for f in tones:
        cycles = (t1 - t0) * f
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"the window holds {cycles:g} periods of {f:g} Hz, not a whole number")
        e = np.exp(-2j * np.pi * f * (grid - t0))
        a_in = 2.0 * np.mean(xi * e)
        a_out = 2.0 * np.mean(xo * e)
        if abs(a_in) < 1e-12:
            raise MeasureError(f"no input at {f:g} Hz")
        gains.append(a_out / a_in)
    return np.array(gains)


def _lstsq(cols, h):
    a = np.column_stack(cols)
    sol, *_ = linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([h.real, h.imag]))
    return sol


def fit_filter(freqs, gains, nnum=2, nden=3) -> FilterFit:
    """Rational fit N/D of the complex gains; the -3 dB point of the fitted response."""
    f = np.asarray(freqs, dtype=float)
    h = np.asarray(gains, dtype=complex)
    if len(f) < nnum + nden + 2:
        raise MeasureError(f"{len(f)} tones are too few for the fit")
    fs = float(np.median(f))
    s = 1j * f / fs
    # N(s) - H*(D(s) - 1) = H
    sol = _lstsq([s ** i for i in range(nnum + 1)] + [-h * s ** i for i in range(1, nden + 1)], h)
    num = np.polynomial.Polynomial(sol[:nnum + 1])
    den = np.polynomial.Polynomial(np.concatenate([[1.0], sol[nnum + 1:]]))
    k = float(sol[0])
    if k <= 0:
        raise MeasureError(f"DC gain {k:.3g} is not positive: output polarity swapped")
    model = num(s) / den(s)
    resid = float(np.max(np.abs(model / h - 1)))
    if resid > 0.01:
        raise MeasureError(f"the fit leaves {resid:.1%} residual: not a clean low-pass response")

    def excess(x):  # |H(jx)|/|H(0)| - 1/sqrt(2), x in units of fs
        return abs(num(1j * x) / den(1j * x)) / k - 1 / np.sqrt(2)

    xs = np.linspace(1e-3, f[-1] / fs * 1.5, 3000)
    vals = np.array([excess(x) for x in xs])
    below = np.nonzero(vals < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the fitted response does not cross -3 dB within the tones")
    i = int(below[0])
    x3 = optimize.brentq(excess, xs[i - 1], xs[i])
    f0, q = _biquad(f, h)
    return FilterFit(k=k, f3db=float(x3 * fs), resid=resid, f0=f0, q=q)


def _biquad(f, h):
    """Plain biquad K/(1 + a1*s + a2*s^2) by linear least squares: (f0, Q), for the record."""
    s = 2j * np.pi * f
    k, a1, a2 = _lstsq([np.ones_like(s), -h * s, -h * s * s], h)
    if a1 <= 0 or a2 <= 0:
        raise MeasureError(f"not a stable low-pass (a1={a1:.3g}, a2={a2:.3g})")
    return float(1 / np.sqrt(a2) / (2 * np.pi)), float(np.sqrt(a2) / a1)


def multitone_f3db(t, vin, vout, tones, t0, t1) -> FilterFit:
    """-3 dB point of vout/vin from a multitone over [t0, t1]."""
    return fit_filter(tones, tone_gains(t, vin, vout, tones, t0, t1))
