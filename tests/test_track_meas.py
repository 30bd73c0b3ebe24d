"""Short cases for the track mode's logic on the model (meas/track.py): the trial's decision at
the calibration's criterion, one update's moves, the dead band (the held code is the
calibration's nearest code, and no limit cycle on any cut-offs), the range's ends, the sweep's
path and its held codes on a known 1/T drift, the parameters between block runs, inputs that
fail.
"""

import numpy as np
import pytest

from meas import model_params as mp
from meas import track as tr

T = 100e3
N0 = 56.0


def law(scale=1.0, n0=N0, codes=range(128)):
    """A model-like cut-off with the half-LSB cell on: fc proportional to N0 + code + 1/2."""
    return {c: scale * 1.03e3 * (n0 + c + 0.5) for c in codes}


def drifting(temp):
    """fc at each code over temperature as the frozen drift's 1/T (27 C's scale 1)."""
    return law(300.15 / (temp + 273.15))


# --- the trial's decision -----------------------------------------------------------------

def test_trial_is_the_midpoint_of_the_filters_neighbouring_codes():
    fcs = {40: 99.0e3, 41: 100.0e3, 42: 101.0e3}
    assert not tr.too_high(fcs, 41, 99.6e3)      # midpoint 99.5 kHz below
    assert tr.too_high(fcs, 41, 99.5e3)          # a tie counts as too high
    assert tr.too_high(fcs, 41, 99.4e3)
    assert tr.too_high(fcs, 42, 100.5e3) and not tr.too_high(fcs, 42, 100.6e3)


@pytest.mark.parametrize("k", [0, 128, -3])
def test_no_trial_outside_1_127(k):
    with pytest.raises(tr.TrackError, match="trial"):
        tr.too_high(law(), k, T)


# --- one update ---------------------------------------------------------------------------

def test_update_moves_one_lsb_at_most():
    fcs = law()
    near = mp.nearest_code(fcs, T)
    for code in range(128):
        new = tr.update(fcs, code, T)
        assert abs(new - code) <= 1
        assert new == code + (code < near) - (code > near)


def test_update_tests_code_plus_one_first():
    # gm too low at code + 1 moves up without looking at code
    fcs = {9: 50e3, 10: 99.0e3, 11: 99.9e3}
    assert tr.update(fcs, 10, T) == 11


def test_update_holds_in_the_dead_band():
    fcs = {39: 98.6e3, 40: 99.6e3, 41: 100.6e3}
    assert tr.update(fcs, 40, T) == 40            # 99.1 < 100 <= 100.1: hold
    assert tr.update(fcs, 40, 100.2e3) == 41
    assert tr.update(fcs, 40, 99.0e3) == 39


@pytest.mark.parametrize("target,want", [(1e3, 0), (1e9, 127)])
def test_range_ends(target, want):
    fcs = law()
    code, moved = tr.settle(fcs, 64, target)
    assert code == want and moved == abs(want - 64)
    assert tr.update(fcs, want, target) == want   # held at the end: no trial beyond it


def test_at_127_the_first_trial_is_skipped():
    fcs = {126: 90e3, 127: 95e3}                  # 128 does not exist and is not asked for
    assert tr.update(fcs, 127, T) == 127
    assert tr.update(fcs, 127, 90e3) == 126


def test_at_0_no_move_down():
    fcs = {0: 120e3, 1: 121e3}                    # -1 does not exist and is not asked for
    assert tr.update(fcs, 0, T) == 0


# --- the dead band: the calibration's code holds, no limit cycle --------------------------

@pytest.mark.parametrize("seed", range(20))
def test_settled_code_is_the_calibrations_nearest_code(seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e3, 2.0e3, 128)        # any rising cut-offs, uneven steps
    fcs = dict(enumerate(40e3 + np.cumsum(steps)))
    target = rng.uniform(fcs[0] - 1e3, fcs[127] + 1e3)
    near = mp.nearest_code(fcs, target)
    for start in (0, int(rng.integers(0, 128)), 127):
        assert tr.settle(fcs, start, target)[0] == near
    assert tr.settle(fcs, near, target) == (near, 0)     # the calibration's code holds at once


def test_tie_goes_to_the_lower_code_as_nearest_code():
    fcs = {40: 99.5e3, 41: 100.5e3, 42: 101.5e3, 39: 98.5e3}
    assert mp.nearest_code(fcs, T) == 40
    assert tr.settle(fcs, 41, T)[0] == 40 and tr.settle(fcs, 39, T)[0] == 40


@pytest.mark.parametrize("seed", range(20))
def test_no_limit_cycle_on_any_cut_offs(seed):
    """Cut-offs in any order: the updates hold, and never turn on the way."""
    rng = np.random.default_rng(100 + seed)
    fcs = dict(enumerate(rng.uniform(60e3, 140e3, 128)))
    code = int(rng.integers(0, 128))
    seen, last = [code], None
    for _ in range(200):
        new = tr.update(fcs, code, T)
        if new == code:
            break
        step = new - code
        assert last is None or step == last
        last, code = step, new
        seen.append(code)
    else:
        pytest.fail(f"no hold: {seen[-10:]}")
    assert tr.settle(fcs, seen[0], T) == (code, len(seen) - 1)


def test_missing_or_bad_cut_off_fails():
    with pytest.raises(tr.TrackError, match="no cut-off at code 42"):
        tr.update({40: 99e3, 41: 99.5e3}, 41, T)
    with pytest.raises(tr.TrackError, match="not positive"):
        tr.update({40: 99e3, 41: 0.0, 42: 101e3}, 41, T)
    with pytest.raises(tr.TrackError, match="outside"):
        tr.update(law(), 128, T)
    with pytest.raises(tr.TrackError, match="target"):
        tr.update(law(), 64, 0.0)


def test_settle_bound():
    with pytest.raises(tr.TrackError, match="within 3 updates"):
        tr.settle(law(), 0, T, max_updates=3)


# --- the sweep ----------------------------------------------------------------------------

@pytest.mark.parametrize("tc", [0, 27, 70])
def test_path_visits_every_temperature_rising_and_falling(tc):
    p = tr.path(tc, 0, 70)
    assert p[0] == (tc, "up")
    for d in ("up", "down"):
        assert sorted(t for t, x in p if x == d) == list(range(71))
    assert all(abs(a[0] - b[0]) <= 1 for a, b in zip(p, p[1:]))     # 1 C a step, no jump


def test_path_in_steps():
    assert tr.path(20, 0, 40, 10) == [(20, "up"), (30, "up"), (40, "up"), (40, "down"),
                                      (30, "down"), (20, "down"), (10, "down"), (0, "down"),
                                      (0, "up"), (10, "up")]


@pytest.mark.parametrize("args", [(80, 0, 70, 1), (5, 0, 70, 10), (0, 0, 70, 0)])
def test_bad_path_fails(args):
    with pytest.raises(tr.TrackError, match="no sweep"):
        tr.path(*args)


@pytest.mark.parametrize("tc", [0, 27, 70])
def test_sweep_follows_a_1_over_t_drift(tc):
    cal = mp.nearest_code(drifting(tc), T)
    rows = tr.sweep(drifting, tr.path(tc, 0, 70), cal, T)
    assert len(rows) == 142
    for r in rows:
        assert r["code"] == mp.nearest_code(drifting(r["temp"]), T)
        assert r["fc"] == drifting(r["temp"])[r["code"]]
        assert r["moved"] <= 1                    # 1 C a step: one update moves enough
    assert rows[0]["moved"] == 0                  # the calibration's code holds where it was found
    # the frozen code drifts by about 20 %; tracked, within half a code's step (largest at 0 C)
    half_step_pct = 1.03e3 * 300.15 / 273.15 / 2 / T * 100
    assert 0.3 < tr.worst_pct(rows, T) <= half_step_pct
    frozen = max(abs(drifting(t)[cal] / T - 1) for t in range(71)) * 100
    assert frozen > 10


def test_sweep_in_coarse_steps_settles_with_several_updates():
    rows = tr.sweep(drifting, tr.path(0, 0, 70, 35), mp.nearest_code(drifting(0), T), T)
    assert max(r["moved"] for r in rows) > 5
    assert all(r["code"] == mp.nearest_code(drifting(r["temp"]), T) for r in rows)


def window(margin):
    def fc_at(temp):
        near = mp.nearest_code(drifting(temp), T)
        return {c: f for c, f in drifting(temp).items() if abs(c - near) <= margin}
    return fc_at


def test_sweep_asks_only_for_the_codes_near_the_held_one():
    # the code arrives from the step before (one off the nearest one): two codes each side do
    rows = tr.sweep(window(2), tr.path(27, 0, 70), mp.nearest_code(drifting(27), T), T)
    assert len(rows) == 142


def test_sweep_asking_a_code_not_run_fails():
    with pytest.raises(tr.TrackError, match="no cut-off at code"):
        tr.sweep(window(1), tr.path(27, 0, 70), mp.nearest_code(drifting(27), T), T)


def test_worst_pct_both_sides():
    assert tr.worst_pct([dict(fc=99.2e3), dict(fc=100.5e3)], T) == pytest.approx(0.8)
    assert tr.worst_pct([dict(fc=100.9e3), dict(fc=99.5e3)], T) == pytest.approx(0.9)
    with pytest.raises(tr.TrackError):
        tr.worst_pct([], T)


# --- the parameters between block runs ----------------------------------------------------

def test_between_is_linear_and_exact_at_the_points():
    pts = {0: dict(n1=1.20, I_u=2.0e-9, x=9.0), 10: dict(n1=1.22, I_u=2.2e-9),
           27: dict(n1=1.25, I_u=2.2e-9)}
    assert tr.between(pts, 10, ("n1", "I_u")) == dict(n1=1.22, I_u=2.2e-9)
    got = tr.between(pts, 4, ("n1", "I_u"))
    assert got["n1"] == pytest.approx(1.208) and got["I_u"] == pytest.approx(2.08e-9)
    assert tr.between(pts, 20, ("n1",))["n1"] == pytest.approx(1.22 + 0.03 * 10 / 17)


@pytest.mark.parametrize("temp", [-1, 71])
def test_between_outside_the_runs_fails(temp):
    with pytest.raises(tr.TrackError, match="outside"):
        tr.between({0: dict(a=1.0), 70: dict(a=2.0)}, temp, ("a",))
