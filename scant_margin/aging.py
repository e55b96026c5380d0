"""Ageing shift and supply window."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import ConfigError

ROOT = Path(__file__).resolve().parent.parent
GRID_TOML = ROOT / "config" / "grid.toml"
DAYS_PER_YEAR = 365.25
CORNER_RE = re.compile(r"^dv(\d+(?:p\d+)?)_vw(\d+(?:p\d+)?)$")


@dataclass(frozen=True)
class GridPoint:
    """One (dvth, vwin) pair: one signoff corner, one Liberty file."""

    dvth_mv: float
    vwin_mv: float

    @property
    def name(self) -> str:
        return corner_name(self.dvth_mv, self.vwin_mv)


@dataclass(frozen=True)
class Supplies:
    vdd: float
    vss: float

    @property
    def window(self) -> float:
        return self.vdd - self.vss

    def level(self, pct: float) -> float:
        """A trip point taken between the rails: Vss + pct * (Vdd - Vss)."""
        return self.vss + pct / 100.0 * (self.vdd - self.vss)


def load_grid(path: Path = GRID_TOML) -> dict:
    try:
        with open(path, "rb") as fh:
            grid = tomllib.load(fh)
    except FileNotFoundError as exc:
        raise ConfigError(f"E101 grid file {path} is missing") from exc
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"E102 grid file {path} is garbled: {exc}") from exc
    for key in ("shift_form", "dvth_mv", "vwin_mv", "fit_dvth_mv", "fit_vwin_mv", "supply", "lifetime"):
        if key not in grid:
            raise ConfigError(f"E103 grid file {path} lacks '{key}'")
    if grid["shift_form"] != "delvtrand":
        raise ConfigError(f"E104 shift_form '{grid['shift_form']}' is not the specification's 'delvtrand'")
    return grid


def _fmt_mv(value: float) -> str:
    text = f"{value:g}"
    if "e" in text or value < 0:
        raise ConfigError(f"E105 {value} mV cannot be written in a corner name")
    return text.replace(".", "p")


def corner_name(dvth_mv: float, vwin_mv: float) -> str:
    """Corner name of a grid point: dv<mV>_vw<mV>, 'p' for a decimal point (dv37p5_vw550)."""
    return f"dv{_fmt_mv(dvth_mv)}_vw{_fmt_mv(vwin_mv)}"


def parse_corner(name: str) -> GridPoint:
    match = CORNER_RE.match(name)
    if not match:
        raise ConfigError(f"E106 '{name}' is not a corner name of the form dv<mV>_vw<mV>")
    dvth, vwin = (float(part.replace("p", ".")) for part in match.groups())
    return GridPoint(dvth, vwin)


def grid_points(grid: dict | None = None) -> list[GridPoint]:
    grid = grid or load_grid()
    return [GridPoint(float(d), float(w)) for d in grid["dvth_mv"] for w in grid["vwin_mv"]]


def fit_points(grid: dict | None = None) -> list[GridPoint]:
    grid = grid or load_grid()
    return [GridPoint(float(d), float(w)) for d in grid["fit_dvth_mv"] for w in grid["fit_vwin_mv"]]


def held_out_points(grid: dict | None = None) -> list[GridPoint]:
    grid = grid or load_grid()
    fit = set(fit_points(grid))
    return [p for p in grid_points(grid) if p not in fit]


def grid_point(name: str, grid: dict | None = None) -> GridPoint:
    """A corner of the specification's lattice; anything else is refused."""
    point = parse_corner(name)
    if point not in grid_points(grid):
        raise ConfigError(f"E107 corner '{name}' is not on the grid of config/grid.toml")
    return point


def shift_mv(years: float, grid: dict | None = None) -> float:
    """BTI shift after a lifetime, by the power law anchored at 33 mV for one year."""
    if not years > 0:
        raise ValueError(f"E108 a lifetime must be positive, not {years} years")
    law = (grid or load_grid())["lifetime"]
    return law["anchor_mv"] * (years / law["anchor_years"]) ** (1.0 / law["time_exponent_inverse"])


def lifetime_years(dvth_mv: float, grid: dict | None = None) -> float:
    """Inverse of shift_mv: the lifetime that gives a shift."""
    if not dvth_mv > 0:
        raise ValueError(f"E109 a shift must be positive to have a lifetime, not {dvth_mv} mV")
    law = (grid or load_grid())["lifetime"]
    return law["anchor_years"] * (dvth_mv / law["anchor_mv"]) ** law["time_exponent_inverse"]


def supplies(vwin_mv: float, grid: dict | None = None) -> Supplies:
    """Vdd and Vss of a window by the droop split (half each by default)."""
    supply = (grid or load_grid())["supply"]
    nominal = supply["nominal_vdd_v"]
    window = vwin_mv / 1000.0
    if not 0 < window <= nominal:
        raise ValueError(f"E110 window {vwin_mv} mV lies outside (0, {nominal * 1000:g}] mV")
    droop = nominal - window
    share = supply["vdd_drop_share"]
    vdd = nominal - droop * share
    vss = droop * (1.0 - share)
    return Supplies(round(vdd, 9), round(vss, 9))


def neighbour_fit_points(corner: str) -> tuple[str, str]:
    """The fresh and the most aged fit point in the fit window nearest the held-out point's window."""
    point = grid_point(corner)
    fits = fit_points()
    windows = sorted({p.vwin_mv for p in fits})
    window = min(windows, key=lambda w: (abs(w - point.vwin_mv), w))
    shifts = sorted({p.dvth_mv for p in fits})
    return corner_name(shifts[0], window), corner_name(shifts[-1], window)
