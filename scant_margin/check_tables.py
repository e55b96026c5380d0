"""Sense and monotony of built delay and slew tables."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import aging
from .errors import TableError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
# Check delay and slew tables only: constraint tables need no monotony
DELAY_SLEW = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def load_violations(table: np.ndarray) -> list[tuple[int, int]]:
    """Entries (i, j) whose value falls from load j to load j + 1."""
    step = np.diff(np.asarray(table, dtype=float), axis=1)
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(step < 0))]


def dominates(a: aging.GridPoint, b: aging.GridPoint) -> bool:
    """a is at least as aged and at most as wide as b, and differs from it."""
    return a != b and a.dvth_mv >= b.dvth_mv and a.vwin_mv <= b.vwin_mv


REVERSAL_PCT, REVERSAL_PS = 2.5, 1.0  # the refinement bound: the accuracy the tables are built to


def _pair(slow, fast) -> tuple[np.ndarray, np.ndarray]:
    slow, fast = np.asarray(slow, dtype=float), np.asarray(fast, dtype=float)
    if slow.shape != fast.shape:
        raise TableError(f"E520 tables of one arc differ in shape ({slow.shape}, {fast.shape}): "
                         "the index must be shared by every grid point")
    return slow, fast


def sense_violations(slow: np.ndarray, fast: np.ndarray) -> list[tuple[int, int]]:
    """Entries where the more aged / narrower point's table lies below the other's."""
    slow, fast = _pair(slow, fast)
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(slow < fast))]


def table_reversed(slow: np.ndarray, fast: np.ndarray) -> bool:
    """The table as a whole goes the wrong way: its median entry is reversed."""
    slow, fast = _pair(slow, fast)
    return bool(np.median(slow - fast) < 0)


def large_reversals(slow: np.ndarray, fast: np.ndarray) -> list[tuple[int, int]]:
    """Entries reversed by more than max(2.5%, 1 ps) of the faster point's value."""
    slow, fast = _pair(slow, fast)
    bound = np.maximum(REVERSAL_PCT / 100 * np.abs(fast), REVERSAL_PS)
    return [(int(i), int(j)) for i, j in zip(*np.nonzero(fast - slow > bound))]


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as exc:
        raise TableError(f"E521 cell result {path} is missing") from exc
    except json.JSONDecodeError as exc:
        raise TableError(f"E522 cell result {path} is garbled: {exc}") from exc


def check_cell_results(results: dict[str, dict], notes: list | None = None) -> list[str]:
    """Every violation, as a message, over one cell's results by corner; small single-entry
    reversals go to `notes`."""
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
                if kind not in arc_s["tables"] or kind not in arc_f["tables"]:
                    continue
                slow, fast = arc_s["tables"][kind], arc_f["tables"][kind]
                name = f"{results[slow_c]['cell']} {arc_s['related_pin']}->{arc_s['pin']} {kind}"
                if table_reversed(slow, fast):
                    faults.append(f"E525 {name}: the table at {slow_c} lies below {fast_c} (median entry)")
                large = large_reversals(slow, fast)
                for i, j in large:
                    faults.append(f"E527 {name}[{i}][{j}]: {slow_c} lies below {fast_c} by more than "
                                  f"max({REVERSAL_PCT}%, {REVERSAL_PS} ps)")

                # Note a smaller reversal only: with a slow input and a light load the output transition
                # follows the input, and a weaker device that turns on later in the ramp switches faster
                # (NAND2xp5 B->Y rise_transition at 40 ps and 0.36 fF: 18.867 ps at dv25_vw600, 18.820 ps
                # at dv50_vw600)
                if notes is not None:
                    for i, j in sense_violations(slow, fast):
                        if (i, j) not in large:
                            notes.append(f"W703 {name}[{i}][{j}]: {slow_c} lies below {fast_c} by "
                                         f"{np.asarray(fast)[i][j] - np.asarray(slow)[i][j]:.3g} ps")
    return faults


def check_cells(cells: list[str], corners: list[str], cells_dir: Path = CELLS_DIR) -> str:
    faults, notes = [], []
    for cell in cells:
        results = {c: _read(cells_dir / c / f"{cell}.json") for c in corners}
        faults += check_cell_results(results, notes)
    if faults:
        raise TableError("E526 tables break sense or monotony:\n  " + "\n  ".join(faults))
    return "\n".join(notes + [f"check-tables: {len(cells)} cells at {len(corners)} grid points: load "
                               f"monotony and sense hold ({len(notes)} small single-entry reversals noted)"])
