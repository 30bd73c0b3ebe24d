"""Post script of the cal bench: the -3 dB point, the supply current and the code, after done.

Reads cal.raw (written by benches/cal.sp) in $SIGNOFF_DIR and prints fc_khz, idd_ua, code and
range_flag (the logic's rail output in the window: 1 when the search ended at code 0 or 127).
Exits non-zero, printing nothing, when the run cannot give them.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import fc, rawfile  # noqa: E402

TONES = fc.CAL_TONES
SETTLE = 15e-6   # after done, before the window (the filter settles in ~10 us)
WINDOW = 50e-6   # one period of the 20 kHz grid (every tone a whole number of cycles)


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR", ".")
    plot = rawfile.read(os.path.join(run, "cal.raw"))[0]
    t = plot["time"]
    vdd = float(np.max(plot["v(en)"]))
    done = plot["v(done)"] > vdd / 2
    if not done.any():
        raise fc.MeasureError("done never rose")
    t_done = t[np.argmax(done)]
    t0, t1 = t_done + SETTLE, t_done + SETTLE + WINDOW
    fit = fc.multitone_f3db(t, plot["v(inp)"] - plot["v(inn)"], plot["v(outp)"] - plot["v(outn)"],
                            TONES, t0, t1)
    sel = (t >= t0) & (t <= t1)
    idd = -np.trapezoid(plot["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    bits = [plot[f"v(code{i})"][sel] for i in range(7)]
    codes = sum((b > vdd / 2).astype(int) << i for i, b in enumerate(bits))
    if codes.min() != codes.max():
        raise fc.MeasureError("the code moved after done")
    rail = plot["v(rail)"][sel] > vdd / 2
    if rail.min() != rail.max():
        raise fc.MeasureError("the range flag moved after done")
    if bool(rail[0]) != (int(codes[0]) in (0, 127)):
        raise fc.MeasureError(f"the range flag is {int(rail[0])} at code {int(codes[0])}")
    print(f"fc_khz = {fit.f3db / 1e3:.4f}")
    print(f"q_fit = {fit.q:.4f}")
    print(f"dc_gain_fit = {fit.k:.4f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"code = {int(codes[0])}")
    print(f"range_flag = {int(rail[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
