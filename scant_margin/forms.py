"""Fit forms and their leave-one-out error."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

START_VT, START_A = 0.25, 1.3  # V and the alpha-power exponent: the fixed starting point
VT_BOUNDS, A_BOUNDS = (-1.0, 0.44), (0.3, 4.0)  # vt + dvth stays below the narrowest window (0.5 V)
# The lattice forms may take the window as 1 / (vwin - WINDOW_VT), in which an alpha-power delay with
# exponent 1 is a straight line; 0.25 V is the alpha-power fit's own starting threshold.
WINDOW_VT = 0.25


def alpha_power(p, dvth_v, vwin_v):
    k, vt, a, t0 = p
    return k * vwin_v / np.power(vwin_v - vt - dvth_v, a) + t0


def _start(dvth_v, vwin_v, t):
    """Fixed start: vt and a fixed; k and t0 from a straight line through the data in that shape."""
    shape = vwin_v / np.power(vwin_v - START_VT - dvth_v, START_A)
    k, t0 = np.polyfit(shape, t, 1)
    return np.array([k, START_VT, START_A, t0])


def fit_alpha(dvth_v, vwin_v, t) -> tuple | None:
    """Alpha-power parameters by least squares from the fixed start, or None where it fails."""
    lo = [-np.inf, VT_BOUNDS[0], A_BOUNDS[0], -np.inf]
    hi = [np.inf, VT_BOUNDS[1], A_BOUNDS[1], np.inf]
    try:
        sol = least_squares(lambda p: alpha_power(p, dvth_v, vwin_v) - t, _start(dvth_v, vwin_v, t),
                            bounds=(lo, hi), x_scale="jac", max_nfev=2000)
    except (ValueError, FloatingPointError):
        return None
    if not sol.success or not np.all(np.isfinite(alpha_power(sol.x, dvth_v, vwin_v))):
        return None
    return tuple(float(x) for x in sol.x)


def window_axis(vwin_v, coordinate: str):
    """The window as a lattice form takes it: in volts, or as 1 / (vwin - WINDOW_VT)."""
    vwin_v = np.asarray(vwin_v, dtype=float)
    if coordinate == "vwin":
        return vwin_v
    if coordinate == "inverse":
        return 1.0 / (vwin_v - WINDOW_VT)
    raise ValueError(f"E580 window coordinate '{coordinate}' is not vwin or inverse")


def _along(x, y, at: float, kind: str) -> float:
    """One axis of a lattice form through the points given (two points: a straight line)."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    if len(x) < 2:
        raise ValueError(f"E581 a lattice form needs two points on an axis, it has {len(x)}")
    if kind == "pchip":
        return float(PchipInterpolator(x, y, extrapolate=True)(at))
    if kind == "quadratic":
        return float(np.polyval(np.polyfit(x, y, len(x) - 1), at))
    raise ValueError(f"E582 lattice kind '{kind}' is not pchip or quadratic")


def lattice_value(dvth_v, vwin_v, t, dvth: float, vwin: float, kind: str, coordinate: str) -> float:
    """A lattice form at (dvth, vwin): along the window at each shift, then along the shift.

    dvth_v, vwin_v and t list the lattice points given; a shift with a point left out takes its
    window axis through the points it keeps."""
    dvth_v, t = np.asarray(dvth_v, dtype=float), np.asarray(t, dtype=float)
    u = window_axis(vwin_v, coordinate)
    at = float(window_axis(vwin, coordinate))
    shifts = sorted(set(dvth_v.tolist()))
    rows = [_along(u[dvth_v == d], t[dvth_v == d], at, kind) for d in shifts]
    return _along(shifts, rows, dvth, kind)


@dataclass(frozen=True)
class Form:
    """A form of an entry over the grid: the alpha-power law, a lattice form, or the law with a
    lattice fallback where it misses `accept_ps` at one of its own points."""

    name: str
    lattice: tuple | None  # (kind, coordinate) of the lattice part
    alpha: bool = False
    accept_ps: float | None = None  # the law's acceptance at its own points; None: the law alone

    def predict(self, dvth_v, vwin_v, t, dvth: float, vwin: float, params=()) -> float:
        """The form fitted on the points given, at (dvth, vwin); `params` may hold the law's fit
        on the same points, to be reused."""
        dvth_v, vwin_v, t = (np.asarray(x, dtype=float) for x in (dvth_v, vwin_v, t))
        if self.alpha:
            params = fit_alpha(dvth_v, vwin_v, t) if params == () else params
            own = None if params is None else np.abs(alpha_power(params, dvth_v, vwin_v) - t)
            if params is not None and (self.accept_ps is None or np.all(own <= self.accept_ps)):
                return float(alpha_power(params, dvth, vwin))
            if self.lattice is None:
                return float("nan")
        return lattice_value(dvth_v, vwin_v, t, dvth, vwin, *self.lattice)


FORMS = {f.name: f for f in (
    Form("alpha", None, alpha=True),
    Form("alpha+pchip", ("pchip", "vwin"), alpha=True, accept_ps=0.5),
    Form("alpha+pchip-inverse", ("pchip", "inverse"), alpha=True, accept_ps=0.5),
    Form("alpha+pchip-1ps", ("pchip", "vwin"), alpha=True, accept_ps=1.0),
    Form("alpha+pchip-0.2ps", ("pchip", "vwin"), alpha=True, accept_ps=0.2),
    Form("pchip", ("pchip", "vwin")),
    Form("pchip-inverse", ("pchip", "inverse")),
    Form("quadratic-inverse", ("quadratic", "inverse")),
)}


def leave_one_out(chosen: list[Form], dvth_v, vwin_v, t) -> dict:
    """Prediction less value at each point, each form fitted on all the others."""
    dvth_v, vwin_v, t = (np.asarray(x, dtype=float) for x in (dvth_v, vwin_v, t))
    errors = {f.name: np.empty(len(t)) for f in chosen}
    for k in range(len(t)):
        keep = np.arange(len(t)) != k
        params = fit_alpha(dvth_v[keep], vwin_v[keep], t[keep]) if any(f.alpha for f in chosen) else None
        for f in chosen:
            errors[f.name][k] = f.predict(dvth_v[keep], vwin_v[keep], t[keep], dvth_v[k], vwin_v[k],
                                          params) - t[k]
    return errors


RANK_DIGITS = 2  # figures equal to 0.01 ps (or %) rank as a tie


def ranked(errors: dict) -> list[tuple[str, float, float, float]]:
    """Forms from the least leave-one-out error: by worst |error|, then the 99th percentile, then the
    median, each to 0.01; with those three figures."""
    rows = []
    for name, values in errors.items():
        magnitudes = np.abs(np.asarray(values, dtype=float))
        if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
            raise ValueError(f"E583 form {name} has no leave-one-out error or one that is not finite")
        rows.append((name, float(magnitudes.max()), float(np.percentile(magnitudes, 99)),
                     float(np.median(magnitudes))))
    return sorted(rows, key=lambda r: tuple(round(v, RANK_DIGITS) for v in r[1:]))
