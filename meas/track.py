"""The track mode on the model (issue 13): the logic's updates, their dead band, over temperature.

The logic (rtl/thetasf_sar.sv with track high after done) runs an update every period. An update
tests code + 1 with the half-LSB cell off: gm there below the SC reference (the comparator says
0) moves the code up by one and ends the update; else it tests the code itself: gm there above
the reference (1) moves the code down by one; else the code holds. At 127 the first test is
skipped as "too high"; at 0 the code does not move down. Between updates the filter runs at
code + 1/2 (the half-LSB cell on).

The comparator's decision on the model is the calibration's own criterion. The model bench
calibrates at the code whose cut-off with the half-LSB cell on (fc[c], the filter at c + 1/2)
is nearest 100 kHz (model_params.nearest_code, the lower code on a tie). A trial at code k, cell
off, draws I_u*(N0 + k): halfway between the filter's currents at k - 1 and k. So

    too_high(k) = (fc[k - 1] + fc[k]) / 2 >= target,

the midpoint at which nearest_code turns from k - 1 to k. An update then holds exactly at the
nearest code wherever fc rises with the code, and a calibration's code holds at its own
temperature. The dead band is one LSB: the code holds while gm(code) < reference <= gm(code + 1)
(a tie counts as too high). A move up needs too_high(code + 1) false and the move back down
needs it true (likewise down and back up), so on cut-offs that do not change the code never
turns: no limit cycle, whatever the cut-offs.

- too_high, update, settle: a trial's decision; one update; updates until one holds.
- path: the temperatures of a sweep from a calibration at tc: up to the top, down to the
  bottom, up again to just below tc; each temperature once rising and once falling.
- sweep: the code that the updates hold at each temperature of a path (settled at each).
- worst_pct: the largest |fc - target| / target in % over sweeps.
- between: the model's parameters at a temperature, linear between the temperatures of the
  block runs that gave them.

Cut-offs that cannot give a decision (a code without one, a non-positive value) fail with
TrackError; so does a settle that does not end within its bound of updates.
"""

from __future__ import annotations

from typing import Callable, Iterable

TOP = 127          # the 7-bit code's range is 0..TOP


class TrackError(ValueError):
    """The cut-offs given cannot carry the update asked for."""


def _fc(fcs: dict, k: int) -> float:
    if k not in fcs:
        raise TrackError(f"no cut-off at code {k} (codes {min(fcs, default=None)}.."
                         f"{max(fcs, default=None)} given)")
    f = fcs[k]
    if not f > 0:
        raise TrackError(f"the cut-off at code {k} is {f}: not positive")
    return float(f)


def too_high(fcs: dict, k: int, target: float) -> bool:
    """The comparator's decision at trial code k (half-LSB cell off): gm above the reference."""
    if not 1 <= k <= TOP:
        raise TrackError(f"no trial at code {k}: the trials are at 1..{TOP}")
    return 0.5 * (_fc(fcs, k - 1) + _fc(fcs, k)) >= target


def update(fcs: dict, code: int, target: float) -> int:
    """One update from code: code + 1, code - 1 or code."""
    if not 0 <= code <= TOP:
        raise TrackError(f"code {code} is outside 0..{TOP}")
    if not target > 0:
        raise TrackError(f"the target {target} is not positive")
    if code < TOP and not too_high(fcs, code + 1, target):
        return code + 1                       # trial 1: gm too low at code + 1
    if code > 0 and too_high(fcs, code, target):
        return code - 1                       # trial 2: gm too high at code
    return code


def settle(fcs: dict, code: int, target: float, max_updates: int = TOP + 1) -> tuple[int, int]:
    """Updates until one holds: (the held code, the number of updates that moved it)."""
    for moved in range(max_updates + 1):
        new = update(fcs, code, target)
        if new == code:
            return code, moved
        code = new
    raise TrackError(f"no update held within {max_updates} updates")


def path(tc: int, lo: int, hi: int, step: int = 1) -> list[tuple[int, str]]:
    """(temperature, "up" or "down") of a sweep from a calibration at tc: tc up to hi, hi down
    to lo, lo up to tc - step. tc and hi count as rising (tc is where the sweep starts), hi and
    lo as falling too (the turns)."""
    if not (lo <= tc <= hi and step > 0 and (tc - lo) % step == 0 and (hi - lo) % step == 0):
        raise TrackError(f"no sweep from {tc} over {lo}..{hi} in steps of {step}")
    out = [(t, "up") for t in range(tc, hi + 1, step)]
    out += [(t, "down") for t in range(hi, lo - 1, -step)]
    out += [(t, "up") for t in range(lo, tc, step)]
    return out


def sweep(fc_at: Callable[[int], dict], steps: Iterable[tuple[int, str]], code: int,
          target: float) -> list[dict]:
    """The code the updates hold at each step of a path, starting from a calibration's code.

    fc_at(t) gives the model's cut-offs by code at temperature t (at least the codes the
    updates test). Each row: temp, dir, code (held), fc (the filter's cut-off there, at
    code + 1/2), moved (updates that moved the code at that step)."""
    rows = []
    for t, d in steps:
        fcs = fc_at(t)
        code, moved = settle(fcs, code, target)
        rows.append(dict(temp=t, dir=d, code=code, fc=_fc(fcs, code), moved=moved))
    if not rows:
        raise TrackError("the sweep has no steps")
    return rows


def worst_pct(rows: Iterable[dict], target: float) -> float:
    """The largest |fc - target| / target over the rows, in %."""
    errs = [abs(r["fc"] / target - 1.0) * 100.0 for r in rows]
    if not errs:
        raise TrackError("no rows to judge")
    return max(errs)


def between(points: dict, temp: float, keys: Iterable[str]) -> dict:
    """The parameters keys at temp, linear between the two temperatures of points (a dict of
    parameter dicts by temperature) around it; exactly a point's own at its temperature."""
    ts = sorted(points)
    if len(ts) < 2 or not ts[0] <= temp <= ts[-1]:
        raise TrackError(f"{temp} C is outside the block runs' temperatures {ts}")
    if temp in points:
        return {k: points[temp][k] for k in keys}
    hi = next(t for t in ts if t > temp)
    lo = max(t for t in ts if t < temp)
    w = (temp - lo) / (hi - lo)
    return {k: (1.0 - w) * points[lo][k] + w * points[hi][k] for k in keys}
