"""Pulse widths at held-out points against direct searches."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, clock_gate, kit, liberty, pulse_width
from .characterise import CELLS_DIR, Point
from .errors import TableError
from .pulse_width import KIND, TIMING_TYPE, ShippedPulseGroup, constraint_fingerprint, stored_table


def chosen_entries(fresh, aged) -> list[int]:
    """Both ends, the centre, and the entries of highest and lowest aged-minus-fresh change."""
    fresh, aged = np.asarray(fresh, dtype=float), np.asarray(aged, dtype=float)
    if fresh.shape != aged.shape or fresh.ndim != 1 or len(fresh) < 2:
        raise TableError(f"E625 min_pulse_width fit tables of shape {fresh.shape} and {aged.shape} do not pair")
    n = len(fresh)
    change = aged - fresh
    return list(dict.fromkeys([0, n - 1, n // 2, int(np.argmax(change)), int(np.argmin(change))]))


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as exc:
        raise TableError(f"E595 result {path} is missing") from exc
    except json.JSONDecodeError as exc:
        raise TableError(f"E595 result {path} is garbled: {exc}") from exc


def check_fingerprints(cell: str, cells_dir: Path = CELLS_DIR) -> str:
    """Refuse fit-point pulse-width tables searched under another fingerprint than the direct searches'."""
    current = clock_gate.current_pulse_fingerprint(cell) if kit.cell_spec(cell).is_clock_gate \
        else constraint_fingerprint(cell)
    for point in aging.fit_points():
        path = cells_dir / point.name / f"{cell}.json"
        for group in _read(path).get("pulse_width", []):
            stored = group.get("constraint_fingerprint")
            if stored != current:
                raise TableError(
                    f"E597 min_pulse_width when {group.get('when')} of {cell} at fit point {point.name} ({path}) "
                    f"was searched under fingerprint {stored}, the direct searches run under {current}: a fit and "
                    "its judge must share decks, options, netlist writer, models and tools; rebuild the fit points")
    return current


@dataclass(frozen=True)
class PulseEntry:
    """One entry of a written min_pulse_width table to judge by a direct search."""

    when: str
    kind: str
    j: int  # index into the clock slews
    clock_slew_ps: float
    value_ps: float  # as the Liberty file states it
    slope: float | None
    i: int  # the when state's place among the cell's groups


def judged_entries(cell: str, corner: str, library: Path, cells_dir: Path = CELLS_DIR) -> list[PulseEntry]:
    """The entries to judge: chosen from the neighbouring fit points' tables, with the values and
    slews that the Liberty file states. A cell whose fit points hold no pulse-width table has none."""
    fresh_c, aged_c = aging.neighbour_fit_points(corner)
    fresh = _read(cells_dir / fresh_c / f"{cell}.json").get("pulse_width", [])
    aged = {g.get("when"): g for g in _read(cells_dir / aged_c / f"{cell}.json").get("pulse_width", [])}
    if not fresh and not aged:
        return []
    check_fingerprints(cell, cells_dir)
    written = {g["when"]: g for g in liberty.read_pulse_widths(library, cell)}
    entries = []
    for i, group in enumerate(fresh):
        when = group.get("when")
        if when not in aged:
            raise TableError(f"E595 min_pulse_width when {when!r} of {cell} is at fit point {fresh_c} but not at "
                             f"{aged_c} ({cells_dir})")
        stated = written.get(when)
        # Judge the kinds the fit points hold: a latch's groups hold its transparent pulse alone
        for kind in (k for k in KIND.values() if k in group.get("tables", {})):
            fresh_values = stored_table(group, kind, f"{cells_dir / fresh_c / cell}.json")
            aged_values = stored_table(aged[when], kind, f"{cells_dir / aged_c / cell}.json")
            if stated is None or kind not in stated["tables"]:
                raise TableError(f"E598 Liberty file {library} lacks {kind} of min_pulse_width when {when} of {cell} "
                                 f"pin {group.get('pin')}, which the fit points hold")
            if len(stated["index_1"]) != len(group["index_1"]) or not np.allclose(
                    stated["index_1"], group["index_1"], rtol=1e-5, atol=1e-9):
                raise TableError(f"E599 Liberty file {library} states {kind} of min_pulse_width when {when} of {cell} "
                                 f"on index_1 {stated['index_1']}; the fit points hold {group['index_1']}")
            slopes = aged[when].get("slopes", {}).get(kind)
            for j in chosen_entries(fresh_values, aged_values):
                entries.append(PulseEntry(when, kind, j, float(stated["index_1"][j]),
                                          float(stated["tables"][kind][j]), slopes[j] if slopes else None, i))
    return entries


def direct_row(entry: PulseEntry, cell: str, corner: str, point: Point, header: kit.Header,
               library: Path) -> dict:
    """A direct search of one entry against the value that the Liberty file states."""
    spec = kit.cell_spec(cell)
    if spec.is_clock_gate:
        found = clock_gate.widest_pulse(spec, entry.when, entry.kind == KIND[True], entry.clock_slew_ps, point, header,
                                        [entry.value_ps], entry.slope)
    else:
        group = ShippedPulseGroup(spec.clocked.clock, spec.clocked.clock, entry.when, entry.when, "")
        found, _ = pulse_width.widest_entry(spec, group, entry.kind == KIND[True], entry.clock_slew_ps, point,
                                            header, [entry.value_ps], entry.slope)
    return {"cell": cell, "corner": corner, "timing_type": TIMING_TYPE, "table": entry.kind, "i": entry.i,
            "j": entry.j, "data_slew_ps": float("nan"), "clock_slew_ps": entry.clock_slew_ps,
            "table_ps": entry.value_ps, "direct_ps": found.margin_ps, "error_ps": entry.value_ps - found.margin_ps,
            "runs": found.runs, "library": str(library), "when": entry.when}
