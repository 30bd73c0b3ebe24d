"""The model's parameters from block runs, and the model's worst disagreement with the transistors.

- slope_factor: n_eff = I/(U_T*dI/dV_G) along a DC sweep of a device's gate, at each point.
- fit_inversion: n and I_spec of the moderate-inversion law
      gm = I/(n*U_T) * 2/(1 + sqrt(1 + 4*I/I_spec)),   i.e.   n_eff = n*(1 + sqrt(1 + 4*I/I_spec))/2,
  fitted to n_eff over a current range (the charge-based interpolation of weak and strong
  inversion; in deep weak inversion n_eff = n). I_spec is the device's specific current.
- dac_law: I_u and N0 of I_F = I_u*(N0 + code + done/2) by least squares over measured codes.
- worst_error: the largest |model - transistor| / transistor over the codes, in %, and its code.
- nearest_code: the code whose cut-off is nearest a target.
- worst_drift: the largest |fc(T) - fc(T_ref)| / fc(T_ref) over temperatures, in %.

Data that cannot give the figure (too few points, a non-monotonic sweep, a poor fit, codes that
do not match, a non-positive value) fail with ParamError.
"""

from __future__ import annotations

import numpy as np
from scipy import optimize

K_B = 1.380649e-23
Q_E = 1.602176634e-19


class ParamError(ValueError):
    """The block run's data cannot give the parameter asked for."""


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def slope_factor(vg, i, ut: float):
    """(|I|, n_eff) at each point of a gate sweep; I must change monotonically with V_G."""
    vg = np.asarray(vg, dtype=float)
    ia = np.abs(np.asarray(i, dtype=float))
    if len(vg) < 5 or len(vg) != len(ia) or not np.all(np.isfinite(ia)):
        raise ParamError("the sweep has too few or unreadable points")
    if np.any(ia <= 0):
        raise ParamError("the sweep holds a zero current")
    dl = np.gradient(np.log(ia), vg)
    if not (np.all(dl > 0) or np.all(dl < 0)):
        raise ParamError("the current does not change monotonically with the gate voltage")
    return ia, 1.0 / (ut * np.abs(dl))


def n_eff_law(i, n: float, i_spec: float):
    return n * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(i) / i_spec)) / 2.0


def fit_inversion(i, n_eff, max_resid: float = 0.005):
    """(n, I_spec, worst relative residual) of n_eff = n*(1 + sqrt(1 + 4*I/I_spec))/2."""
    i = np.asarray(i, dtype=float)
    y = np.asarray(n_eff, dtype=float)
    if len(i) < 5 or not np.all(np.isfinite(y)) or np.any(i <= 0):
        raise ParamError("too few or unreadable points for the inversion fit")

    def resid(p):
        return n_eff_law(i, p[0], np.exp(p[1])) / y - 1.0

    p0 = [float(np.min(y)) * 0.95, np.log(10.0 * float(np.max(i)))]
    sol = optimize.least_squares(resid, p0, bounds=([0.5, np.log(1e-12)], [5.0, np.log(1.0)]))
    worst = float(np.max(np.abs(resid(sol.x))))
    if not sol.success or worst > max_resid:
        raise ParamError(f"the inversion law fits n_eff to {worst:.2%} only")
    return float(sol.x[0]), float(np.exp(sol.x[1])), worst


def gm_law(i, n: float, i_spec: float, ut: float):
    """gm of the moderate-inversion law at current i."""
    return np.asarray(i) / (n * ut) * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(i) / i_spec))


def dac_law(codes, dones, currents):
    """(I_u, N0, worst relative residual) of I_F = I_u*(N0 + code + done/2)."""
    x = np.asarray(codes, dtype=float) + 0.5 * np.asarray(dones, dtype=float)
    y = np.asarray(currents, dtype=float)
    if len(y) < 2 or len(set(x.tolist())) < 2 or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise ParamError("the DAC's currents cannot give its law (two distinct codes needed)")
    a = np.column_stack([np.ones_like(x), x])
    (c0, i_u), *_ = np.linalg.lstsq(a, y, rcond=None)
    if i_u <= 0:
        raise ParamError(f"the DAC's unit current is {i_u:.3g} A: the current falls with the code")
    worst = float(np.max(np.abs((c0 + i_u * x) / y - 1.0)))
    return float(i_u), float(c0 / i_u), worst


def worst_error(model: dict, tran: dict):
    """(worst |model - tran| / tran in %, its key) over the keys of both (they must match)."""
    if not model or set(model) != set(tran):
        raise ParamError(f"model and transistor figures are not for the same codes: "
                         f"{sorted(model)} vs {sorted(tran)}")
    worst, key = -1.0, None
    for k in sorted(tran):
        if not tran[k] > 0 or not model[k] > 0:
            raise ParamError(f"a cut-off is not positive at {k}")
        e = abs(model[k] - tran[k]) / tran[k] * 100.0
        if e > worst:
            worst, key = e, k
    return worst, key


def nearest_code(fcs: dict, target: float):
    """The code whose cut-off is nearest the target (the lower code on a tie)."""
    if not fcs:
        raise ParamError("no cut-offs to choose from")
    return min(sorted(fcs), key=lambda c: abs(fcs[c] - target))


def worst_drift(fcs: dict, ref) -> float:
    """The largest |fc(T) - fc(ref)| / fc(ref) over the temperatures, in %."""
    if ref not in fcs or len(fcs) < 2:
        raise ParamError(f"the drift needs the reference {ref} and another temperature")
    if min(fcs.values()) <= 0:
        raise ParamError("a cut-off is not positive")
    return max(abs(f / fcs[ref] - 1.0) * 100.0 for f in fcs.values())
