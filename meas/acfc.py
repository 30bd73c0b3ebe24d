"""The -3 dB point of an .ac run: the complex gain from a raw plot, through fc.fit_filter.

The gain is (v(outp) - v(outn)) / (v(inp) - v(inn)) at each frequency of the plot (a plot that
lacks a vector fails in rawfile); its -3 dB point is that of fc.fit_filter's rational fit, the
same extraction as the cal bench's multitone (a swapped polarity or a response that is no clean
low-pass fails with MeasureError).
"""

from __future__ import annotations

import numpy as np

from meas import fc


def gain(plot, outp: str = "v(outp)", outn: str = "v(outn)", inp: str = "v(inp)",
         inn: str = "v(inn)"):
    """(frequencies in Hz, complex differential gain) of an .ac plot."""
    if not plot.complex:
        raise fc.MeasureError(f"plot {plot.plotname!r} is not complex: not an .ac run")
    f = np.real(plot["frequency"])
    vin = plot[inp] - plot[inn]
    if np.any(np.abs(vin) == 0):
        raise fc.MeasureError("the input is zero at some frequency")
    return f, (plot[outp] - plot[outn]) / vin


def cutoff(plot, outp: str = "v(outp)", outn: str = "v(outn)") -> float:
    """The -3 dB frequency (Hz) of the differential gain of an .ac plot."""
    f, h = gain(plot, outp, outn)
    return fc.fit_filter(f, h).f3db
