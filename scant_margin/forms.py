"""Fit forms and their leave-one-out error."""
from __future__ import annotations

from dataclasses import dataclass
from functools import partial

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

START_VT, START_A = 0.25, 1.3  # V and the alpha-power exponent: the fixed starting point
VT_BOUNDS, A_BOUNDS = (-1.0, 0.44), (0.3, 4.0)  # vt + dvth stays below the narrowest window (0.5 V)
# The lattice forms may take the window as 1 / (vwin - WINDOW_VT), in which an alpha-power delay with
# exponent 1 is a straight line; 0.25 V is the alpha-power fit's own starting threshold.
WINDOW_VT = 0.25


def alpha_power(p, dvth_v, vwin_v):
    k, vt, a, t0 = p[:4]
    return k * vwin_v / np.power(vwin_v - vt - dvth_v, a) + t0


# The linear terms are taken about the centre of the fit lattice, so that they leave t0 its meaning.
CENTRE_DVTH, CENTRE_VWIN = 0.025, 0.6


def alpha_linear(p, dvth_v, vwin_v):
    """The alpha-power law with a term linear in the window and the shift beside it."""
    return alpha_power(p, dvth_v, vwin_v) + p[4] * (vwin_v - CENTRE_VWIN) + p[5] * (dvth_v - CENTRE_DVTH)


def alpha_power_jac(p, dvth_v, vwin_v):
    """Derivatives of the law in k, vt, a and t0."""
    k, vt, a = p[:3]
    u = vwin_v - vt - dvth_v
    g = vwin_v / np.power(u, a)
    return np.stack([g, k * a * g / u, -k * g * np.log(u), np.ones_like(g)], axis=1)


def alpha_linear_jac(p, dvth_v, vwin_v):
    return np.hstack([alpha_power_jac(p, dvth_v, vwin_v),
                      np.stack([vwin_v - CENTRE_VWIN, dvth_v - CENTRE_DVTH], axis=1)])


def _start(dvth_v, vwin_v, t):
    """Fixed start: vt and a fixed; k and t0 from a straight line through the data in that shape."""
    shape = vwin_v / np.power(vwin_v - START_VT - dvth_v, START_A)
    k, t0 = np.polyfit(shape, t, 1)
    return np.array([k, START_VT, START_A, t0])


def _solve(function, jacobian, start, lo, hi, dvth_v, vwin_v, t) -> tuple | None:
    try:
        sol = least_squares(lambda p: function(p, dvth_v, vwin_v) - t, start,
                            jac=lambda p: jacobian(p, dvth_v, vwin_v), bounds=(lo, hi), x_scale="jac",
                            max_nfev=2000)
    except (ValueError, FloatingPointError):
        return None
    if not sol.success or not np.all(np.isfinite(function(sol.x, dvth_v, vwin_v))):
        return None
    return tuple(float(x) for x in sol.x)


LO = [-np.inf, VT_BOUNDS[0], A_BOUNDS[0], -np.inf]
HI = [np.inf, VT_BOUNDS[1], A_BOUNDS[1], np.inf]


def fit_alpha(dvth_v, vwin_v, t, vt_max: float = VT_BOUNDS[1]) -> tuple | None:
    """Alpha-power parameters by least squares from the fixed start, or None where it fails; vt at
    most `vt_max`."""
    start = _start(dvth_v, vwin_v, t)
    start[1] = min(start[1], vt_max - 0.001)
    hi = [HI[0], vt_max] + HI[2:]
    return _solve(alpha_power, alpha_power_jac, start, LO, hi, dvth_v, vwin_v, t)


def fit_alpha_linear(dvth_v, vwin_v, t, vt_max: float = VT_BOUNDS[1]) -> tuple | None:
    """The law with its linear terms, started from the law's own fit with both terms zero."""
    law = fit_alpha(dvth_v, vwin_v, t, vt_max)
    start = np.array(list(law) if law is not None else list(_start(dvth_v, vwin_v, t)))
    start[1] = min(start[1], vt_max - 0.001)
    hi = [HI[0], vt_max] + HI[2:] + [np.inf] * 2
    return _solve(alpha_linear, alpha_linear_jac, np.concatenate([start, [0.0, 0.0]]), LO + [-np.inf] * 2, hi,
                  dvth_v, vwin_v, t)


# The equivalent window x = vwin - m * dvth: the multiplier m is taken from this grid, skipping values
# that bring two fit points within 5 mV of each other in x (m = 2 puts dv0_vw600 on dv50_vw700).
SHIFT_MULTIPLIERS = np.round(np.arange(0.0, 3.0 + 1e-9, 0.05), 2)
MIN_SPACING_V = 0.005


def _monotone_cubic(x, t) -> PchipInterpolator:
    order = np.argsort(x)
    return PchipInterpolator(np.asarray(x)[order], np.asarray(t)[order], extrapolate=True)


def _inner_error(x, t) -> float:
    """Worst error of the curve through the other points at each point that has a neighbour in x on
    both sides."""
    order = np.argsort(x)
    worst = 0.0
    for k in order[1:-1]:
        keep = np.arange(len(t)) != k
        worst = max(worst, abs(float(_monotone_cubic(x[keep], t[keep])(x[k])) - t[k]))
    return worst


def fit_equivalent_window(dvth_v, vwin_v, t) -> tuple | None:
    """(m, x..., t...): the multiplier of least inner error, and the points in x it interpolates."""
    best = None
    for m in SHIFT_MULTIPLIERS:
        x = vwin_v - m * dvth_v
        if len(x) < 3 or np.min(np.diff(np.sort(x))) < MIN_SPACING_V:
            continue
        error = _inner_error(x, t)
        if best is None or error < best[0]:
            best = (error, float(m))
    if best is None:
        return None
    m = best[1]
    return (m,) + tuple(float(v) for v in vwin_v - m * dvth_v) + tuple(float(v) for v in t)


def equivalent_window(p, dvth_v, vwin_v):
    """A monotone cubic through the fit points along the equivalent window vwin - m * dvth."""
    n = (len(p) - 1) // 2
    m, x, t = p[0], np.asarray(p[1:1 + n]), np.asarray(p[1 + n:])
    return _monotone_cubic(x, t)(np.asarray(vwin_v, dtype=float) - m * np.asarray(dvth_v, dtype=float))


@dataclass(frozen=True)
class Law:
    """A closed form of an entry over (dvth, vwin): its function and its fit."""

    name: str
    value: object
    fit: object


# The law with its threshold held lower keeps its pole further below the deepest fit point, where a
# fit left one point short can put it within millivolts (vt at most 0.25 V: 0.2 V below dv50_vw500).
BOUNDED_VT = (0.40, 0.35, 0.30, 0.25, 0.20, 0.15)


def _vt_name(law: str, vt_max: float) -> str:
    return f"{law}-vt{round(vt_max * 100)}"


LAWS = {law.name: law for law in (
    Law("alpha", alpha_power, fit_alpha),
    Law("alpha-linear", alpha_linear, fit_alpha_linear),
    Law("equivalent-window", equivalent_window, fit_equivalent_window),
    *(Law(_vt_name("alpha", v), alpha_power, partial(fit_alpha, vt_max=v)) for v in BOUNDED_VT),
    *(Law(_vt_name("alpha-linear", v), alpha_linear, partial(fit_alpha_linear, vt_max=v)) for v in BOUNDED_VT),
)}


def law_value(name: str, params, dvth_v, vwin_v):
    if name not in LAWS:
        raise ValueError(f"E584 fit law '{name}' is not one of {sorted(LAWS)}")
    return LAWS[name].value(params, dvth_v, vwin_v)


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
    """A form of an entry over the grid: closed laws tried in turn, the first within `accept_ps` at
    every one of its own points taken, else the lattice form (or, with none, the last law fitted)."""

    name: str
    lattice: tuple | None  # (kind, coordinate) of the lattice part
    laws: tuple = ()  # names in LAWS, tried in this order
    accept_ps: float | None = None  # a law's acceptance at its own points; None: the law alone

    def choose(self, dvth_v, vwin_v, t, fitted: dict | None = None, accept=None) -> tuple[str, tuple | None]:
        """(law, params) of the law taken, or ("lattice", None); `fitted` caches each law's fit on
        the same points; `accept(t, predicted)` may replace the test against `accept_ps`."""
        fitted = {} if fitted is None else fitted
        for name in self.laws:
            if name not in fitted:
                fitted[name] = LAWS[name].fit(dvth_v, vwin_v, t)
            params = fitted[name]
            if params is None:
                continue
            predicted = law_value(name, params, dvth_v, vwin_v)
            if self.accept_ps is None:
                return name, params
            if accept(t, predicted) if accept else np.all(np.abs(predicted - t) <= self.accept_ps):
                return name, params

        # Take the last law that fitted where there is no lattice part
        if self.lattice is None:
            for name in reversed(self.laws):
                if fitted.get(name) is not None:
                    return name, fitted[name]
        return "lattice", None

    def predict(self, dvth_v, vwin_v, t, dvth: float, vwin: float, fitted: dict | None = None) -> float:
        """The form fitted on the points given, at (dvth, vwin)."""
        dvth_v, vwin_v, t = (np.asarray(x, dtype=float) for x in (dvth_v, vwin_v, t))
        name, params = self.choose(dvth_v, vwin_v, t, fitted)
        if name != "lattice":
            return float(law_value(name, params, dvth, vwin))
        if self.lattice is None:
            return float("nan")
        return lattice_value(dvth_v, vwin_v, t, dvth, vwin, *self.lattice)


FORMS = {f.name: f for f in (
    Form("alpha", None, ("alpha",)),
    Form("alpha+pchip", ("pchip", "vwin"), ("alpha",), accept_ps=0.5),
    Form("alpha+pchip-inverse", ("pchip", "inverse"), ("alpha",), accept_ps=0.5),
    Form("alpha+pchip-1ps", ("pchip", "vwin"), ("alpha",), accept_ps=1.0),
    Form("alpha+pchip-0.2ps", ("pchip", "vwin"), ("alpha",), accept_ps=0.2),
    Form("pchip", ("pchip", "vwin")),
    Form("pchip-inverse", ("pchip", "inverse")),
    Form("quadratic-inverse", ("quadratic", "inverse")),
    *(Form(_vt_name("alpha", v), None, (_vt_name("alpha", v),)) for v in BOUNDED_VT),
    Form("alpha-linear|alpha", None, ("alpha-linear", "alpha")),
    Form("alpha|alpha-linear", None, ("alpha", "alpha-linear"), accept_ps=0.5),
    Form("alpha|alpha-linear+pchip-inverse", ("pchip", "inverse"), ("alpha", "alpha-linear"), accept_ps=0.5),
    Form("alpha-linear-vt35|alpha-vt35", None, ("alpha-linear-vt35", "alpha-vt35")),
    Form("alpha|equivalent-window", None, ("alpha", "equivalent-window"), accept_ps=0.5),
)}


def leave_one_out(chosen: list[Form], dvth_v, vwin_v, t) -> dict:
    """Prediction less value at each point, each form fitted on all the others."""
    dvth_v, vwin_v, t = (np.asarray(x, dtype=float) for x in (dvth_v, vwin_v, t))
    errors = {f.name: np.empty(len(t)) for f in chosen}
    for k in range(len(t)):
        keep = np.arange(len(t)) != k
        fitted: dict = {}
        for f in chosen:
            errors[f.name][k] = f.predict(dvth_v[keep], vwin_v[keep], t[keep], dvth_v[k], vwin_v[k],
                                          fitted) - t[k]
    return errors


def between_others(dvth_v, vwin_v) -> np.ndarray:
    """Whether each lattice point lies between two others of its row or its column: a point that the
    others enclose, so that leaving it out tests interpolation as the held-out points do."""
    dvth_v, vwin_v = np.asarray(dvth_v, dtype=float), np.asarray(vwin_v, dtype=float)
    out = np.zeros(len(dvth_v), dtype=bool)
    for k, (d, w) in enumerate(zip(dvth_v, vwin_v)):
        row, column = vwin_v[dvth_v == d], dvth_v[vwin_v == w]
        out[k] = (row.min() < w < row.max()) or (column.min() < d < column.max())
    return out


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
