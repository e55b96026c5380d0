"""Constraints at held-out points: direct searches against the fitted tables (architecture section 8).

On a fixed list of entries per constraint table (its four corners, its centre, and the entries whose
aged-minus-fresh change is highest and lowest at the neighbouring fit points), the table written from
the fit is compared with a direct search at the held-out point. Worst absolute error at most 2 ps: an
accuracy gate, never a pending row. Constraints cross zero, so no value is divided by one (R6).
"""
from __future__ import annotations

import csv
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import aging, characterise, kit
from .errors import ScantError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
OUT_DIR = ROOT / "build" / "check_constraints"
LIMIT_PS = 2.0


class ConstraintCheckError(ScantError):
    pass


def neighbour_fit_points(corner: str) -> tuple[str, str]:
    """The fresh and the most aged fit point in the fit window nearest the held-out point's window."""
    point = aging.grid_point(corner)
    fits = aging.fit_points()
    windows = sorted({p.vwin_mv for p in fits})
    window = min(windows, key=lambda w: (abs(w - point.vwin_mv), w))
    shifts = sorted({p.dvth_mv for p in fits})
    return aging.corner_name(shifts[0], window), aging.corner_name(shifts[-1], window)


def chosen_entries(fresh: np.ndarray, aged: np.ndarray) -> list[tuple[int, int]]:
    """Four corners, the centre, and the entries of highest and lowest aged-minus-fresh change."""
    fresh, aged = np.asarray(fresh, dtype=float), np.asarray(aged, dtype=float)
    if fresh.shape != aged.shape or fresh.ndim != 2:
        raise ConstraintCheckError(f"E550 fit tables of shape {fresh.shape} and {aged.shape} do not pair")
    m, n = fresh.shape
    change = aged - fresh
    hi = np.unravel_index(int(np.argmax(change)), change.shape)
    lo = np.unravel_index(int(np.argmin(change)), change.shape)
    picks = [(0, 0), (0, n - 1), (m - 1, 0), (m - 1, n - 1), (m // 2, n // 2),
             (int(hi[0]), int(hi[1])), (int(lo[0]), int(lo[1]))]
    return list(dict.fromkeys(picks))


def worst(rows: list[dict]) -> dict:
    """The row of largest absolute error (the first one on a tie)."""
    if not rows:
        raise ConstraintCheckError("E551 no constraint entry was checked")
    return max(rows, key=lambda r: abs(r["error_ps"]))


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as exc:
        raise ConstraintCheckError(f"E552 result {path} is missing") from exc
    except json.JSONDecodeError as exc:
        raise ConstraintCheckError(f"E553 result {path} is garbled: {exc}") from exc


def check_fingerprints(cell: str, cells_dir: Path = CELLS_DIR) -> str:
    """Refuse fit-point tables searched under another fingerprint than the direct searches'."""
    current = characterise.constraint_fingerprint(cell)
    for point in aging.fit_points():
        path = cells_dir / point.name / f"{cell}.json"
        for con in _read(path).get("constraints", []):
            stored = con.get("constraint_fingerprint")
            if stored != current:
                raise ConstraintCheckError(
                    f"E557 {con['timing_type']} of {cell} at fit point {point.name} ({path}) was searched "
                    f"under fingerprint {stored}, the direct searches run under {current}: a fit and its "
                    "judge must share decks, options, netlist writer, models and tools; rebuild the fit points")
    return current


def check_point(cell: str, corner: str, cells_dir: Path = CELLS_DIR) -> list[dict]:
    """Direct searches at one held-out point on the fixed entries of every constraint table."""
    if corner in {p.name for p in aging.fit_points()}:
        raise ConstraintCheckError(f"E554 {corner} is a fit point, not a held-out one")
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    predicted = _read(cells_dir / corner / f"{cell}.json")
    if not predicted.get("predicted"):
        raise ConstraintCheckError(f"E555 {cell} at {corner} was not written from the fit")
    check_fingerprints(cell, cells_dir)
    fresh_c, aged_c = neighbour_fit_points(corner)
    fresh, aged = _read(cells_dir / fresh_c / f"{cell}.json"), _read(cells_dir / aged_c / f"{cell}.json")
    point = characterise.point_for(cell, corner)
    pin = {a.related_pin: a.pin for a in spec.arcs}
    entries = []
    for k, con in enumerate(predicted.get("constraints", [])):
        for kind, table in con["tables"].items():
            picks = chosen_entries(fresh["constraints"][k]["tables"][kind], aged["constraints"][k]["tables"][kind])
            entries += [(con, kind, float(table[i][j]), i, j) for i, j in picks]

    def direct(entry) -> dict:
        con, kind, value, i, j = entry
        ps = characterise.ProbeSetup(spec, pin[con["related_pin"]], con["timing_type"],
                                     kind == "rise_constraint", con["index_1"][i], con["index_2"][j],
                                     characterise.constraint_load(cell))
        found = characterise.search_entry(ps, point, header, [value])
        return {"cell": cell, "corner": corner, "timing_type": con["timing_type"], "table": kind,
                "i": i, "j": j, "data_slew_ps": con["index_1"][i], "clock_slew_ps": con["index_2"][j],
                "table_ps": value, "direct_ps": found.margin_ps, "error_ps": value - found.margin_ps,
                "runs": found.runs}

    # searches of different entries are independent: they share the worker pool of run.py
    with ThreadPoolExecutor(max_workers=max(1, len(entries))) as pool:
        return list(pool.map(direct, entries))


def write_rows(rows: list[dict], path: Path) -> None:
    if not rows:
        raise ConstraintCheckError("E551 no constraint entry was checked")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".csv.tmp")
    with open(tmp, "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    tmp.replace(path)


def judge(rows: list[dict], limit: float = LIMIT_PS) -> str:
    """The gate: the worst absolute error of all entries at most `limit` ps."""
    w = worst(rows)
    text = (f"check-constraints: {len(rows)} entries; worst {w['error_ps']:+.3f} ps at {w['cell']} "
            f"{w['corner']} {w['timing_type']} {w['table']}[{w['i']}][{w['j']}] (bound {limit} ps)")
    if abs(w["error_ps"]) > limit:
        raise ConstraintCheckError("E556 " + text)
    return text
