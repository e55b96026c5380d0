"""Sense and monotony of every built delay and slew table (architecture §6, §7).

Delay and slew entries rise with load (index_2) and, at equal index, with the shift and against the
window: a grid point that is at least as aged and at most as wide as another has no smaller entry.
Constraint tables need no monotony (design review R4).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import aging
from .errors import TableError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
DELAY_SLEW = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def load_violations(table: np.ndarray) -> list[tuple[int, int]]:
    """Entries (i, j) whose value falls from load j to load j + 1."""
    step = np.diff(np.asarray(table, dtype=float), axis=1)
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(step < 0))]


def dominates(a: aging.GridPoint, b: aging.GridPoint) -> bool:
    """a is at least as aged and at most as wide as b, and differs from it."""
    return a != b and a.dvth_mv >= b.dvth_mv and a.vwin_mv <= b.vwin_mv


def sense_violations(slow: np.ndarray, fast: np.ndarray) -> list[tuple[int, int]]:
    """Entries where the more aged / narrower point's table lies below the other's."""
    slow, fast = np.asarray(slow, dtype=float), np.asarray(fast, dtype=float)
    if slow.shape != fast.shape:
        raise TableError(f"E520 tables of one arc differ in shape ({slow.shape}, {fast.shape}): "
                         "the index must be shared by every grid point")
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(slow < fast))]


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as exc:
        raise TableError(f"E521 cell result {path} is missing") from exc
    except json.JSONDecodeError as exc:
        raise TableError(f"E522 cell result {path} is garbled: {exc}") from exc


def check_cell_results(results: dict[str, dict]) -> list[str]:
    """Every violation, as a message, over one cell's results by corner."""
    faults = []
    for corner, res in results.items():
        for arc in res["arcs"]:
            for kind in DELAY_SLEW:
                if kind not in arc["tables"]:
                    continue
                for i, j in load_violations(arc["tables"][kind]):
                    faults.append(f"E523 {res['cell']} {corner} {arc['related_pin']}->{arc['pin']} {kind}"
                                  f"[{i}][{j}]: falls with load")
    points = {c: aging.parse_corner(c) for c in results}
    for slow_c, fast_c in ((s, f) for s in points for f in points if dominates(points[s], points[f])):
        for arc_s, arc_f in zip(results[slow_c]["arcs"], results[fast_c]["arcs"]):
            if arc_s["index_1"] != arc_f["index_1"] or arc_s["index_2"] != arc_f["index_2"]:
                faults.append(f"E524 {results[slow_c]['cell']} {arc_s['related_pin']}->{arc_s['pin']}: "
                              f"index differs between {slow_c} and {fast_c}")
                continue
            for kind in DELAY_SLEW:
                if kind in arc_s["tables"] and kind in arc_f["tables"]:
                    for i, j in sense_violations(arc_s["tables"][kind], arc_f["tables"][kind]):
                        faults.append(f"E525 {results[slow_c]['cell']} {arc_s['related_pin']}->{arc_s['pin']} "
                                      f"{kind}[{i}][{j}]: {slow_c} lies below {fast_c}")
    return faults


def check_cells(cells: list[str], corners: list[str], cells_dir: Path = CELLS_DIR) -> str:
    faults, pairs = [], 0
    for cell in cells:
        results = {c: _read(cells_dir / c / f"{cell}.json") for c in corners}
        faults += check_cell_results(results)
        pairs += len(results)
    if faults:
        raise TableError("E526 tables break sense or monotony:\n  " + "\n  ".join(faults))
    return f"check-tables: {len(cells)} cells at {len(corners)} grid points: load monotony and sense hold"
