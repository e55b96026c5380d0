"""Constraints at held-out points against direct searches."""
from __future__ import annotations

import csv
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, aid_study, characterise, constraints, kit, liberty, probes, pulse_width, pulse_width_judge, run
from .errors import LibertyError, ScantError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
OUT_DIR = ROOT / "build" / "check_constraints"
# The specification's bound; a cell is judged at it less the largest aid move measured for its kind
LIMIT_PS = 2.0


class ConstraintCheckError(ScantError):
    pass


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
    current = constraints.constraint_fingerprint(cell)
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


def _key(con: dict) -> tuple[str, str, str, str]:
    return con["pin"], con["related_pin"], con["timing_type"], con.get("when", "")


def check_worst_states(written: dict, library: Path) -> None:
    """A group without when beside groups of the same check with when states must state, entry by
    entry, the largest of them (to the writer's six digits)."""
    for (pin, related, timing_type, when), group in written.items():
        states = [g for (p, r, t, w), g in written.items() if (p, r, t) == (pin, related, timing_type) and w]
        if when or not states:
            continue
        for kind, values in group["tables"].items():
            worst = np.max(np.stack([np.asarray(s["tables"][kind], dtype=float) for s in states]), axis=0)
            if not np.allclose(values, worst, rtol=1e-5, atol=1e-9):
                raise ConstraintCheckError(
                    f"E560 Liberty file {library}: {timing_type} {kind} of {pin} related to {related} without when "
                    f"is not the largest of its when states {[s['when'] for s in states]}")


def _same_index(stated: list, searched: list) -> bool:
    """The library's index against the fit points' (the writer keeps six significant digits)."""
    return len(stated) == len(searched) and np.allclose(stated, searched, rtol=1e-5, atol=1e-9)


def judged_entries(cell: str, corner: str, library: Path, cells_dir: Path = CELLS_DIR) -> list[tuple]:
    """(group, kind, value, i, j) of every entry to judge: the entries come from the neighbouring fit
    points' tables, the values and slews from the Liberty file."""
    fresh_c, aged_c = aging.neighbour_fit_points(corner)
    fresh, aged = _read(cells_dir / fresh_c / f"{cell}.json"), _read(cells_dir / aged_c / f"{cell}.json")
    aged_groups = {_key(con): con for con in aged.get("constraints", [])}
    written = {_key(con): con for con in liberty.read_constraints(library, cell)}
    check_worst_states(written, library)
    entries = []
    for con in fresh.get("constraints", []):
        # Skip a table that misses its refinement bound: the writer leaves it out, the build lists it (W701)
        if con.get("misses"):
            continue
        name = f"{con['timing_type']} of {cell} pin {con['pin']} related to {con['related_pin']}" + (
            f" when {con['when']}" if con.get("when") else "")
        if _key(con) not in aged_groups:
            raise ConstraintCheckError(f"E550 {name} is at fit point {fresh_c} but not at {aged_c} ({cells_dir})")
        stated = written.get(_key(con))
        for kind, table in con["tables"].items():
            if stated is None or kind not in stated["tables"]:
                raise ConstraintCheckError(f"E558 Liberty file {library} lacks {kind} of {name}, "
                                           f"which the fit points hold")
            same = all(_same_index(stated[k], con[k]) for k in ("index_1", "index_2"))
            if not same:
                raise ConstraintCheckError(
                    f"E559 Liberty file {library} states {kind} of {name} on index_1 {stated['index_1']}, "
                    f"index_2 {stated['index_2']}; the fit points hold index_1 {con['index_1']}, "
                    f"index_2 {con['index_2']}")
            picks = chosen_entries(table, aged_groups[_key(con)]["tables"][kind])
            # Take each entry's slope at the aged neighbour as the search's hint, where it was stored
            slopes = aged_groups[_key(con)].get("slopes", {}).get(kind)
            entries += [(stated, kind, float(stated["tables"][kind][i][j]), i, j,
                         slopes[i][j] if slopes else None) for i, j in picks]
    return entries


def check_point(cell: str, corner: str, library: Path, cells_dir: Path = CELLS_DIR) -> list[dict]:
    """Direct searches at one held-out point on the fixed entries of every constraint table, against
    the values that the Liberty file `library` states."""
    if corner in {p.name for p in aging.fit_points()}:
        raise ConstraintCheckError(f"E554 {corner} is a fit point, not a held-out one")
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    predicted = _read(cells_dir / corner / f"{cell}.json")
    if not predicted.get("predicted"):
        raise ConstraintCheckError(f"E555 {cell} at {corner} was not written from the fit")
    check_fingerprints(cell, cells_dir)
    entries = judged_entries(cell, corner, library, cells_dir)
    entries += pulse_width_judge.judged_entries(cell, corner, library, cells_dir)
    point = characterise.point_for(cell, corner)
    pin = {a.related_pin: a.pin for a in spec.arcs}

    def direct(entry) -> dict:
        with run.recording_aids() as used:
            row = searched(entry)
        return dict(row, aids="; ".join(sorted(used)))

    def searched(entry) -> dict:
        if isinstance(entry, pulse_width_judge.PulseEntry):
            return pulse_width_judge.direct_row(entry, cell, corner, point, header, library)
        con, kind, value, i, j, slope = entry
        when = con.get("when", "")
        ps = constraints.ProbeSetup(spec, pin[con["related_pin"]], con["timing_type"],
                                    kind == "rise_constraint", con["index_1"][i], con["index_2"][j],
                                    constraints.constraint_load(cell), con["pin"],
                                    probes.check_side(spec, con["pin"], when), when if spec.clocked else "")
        found = constraints.search_entry(ps, point, header, [value], slope)
        return {"cell": cell, "corner": corner, "timing_type": con["timing_type"], "table": kind,
                "i": i, "j": j, "data_slew_ps": con["index_1"][i], "clock_slew_ps": con["index_2"][j],
                "table_ps": value, "direct_ps": found.margin_ps, "error_ps": value - found.margin_ps,
                "runs": found.runs, "library": str(library), "when": con.get("when", "")}

    # Search the entries in parallel; a search that raises stops the check with its error
    done = [0]

    def counted(entry) -> dict:
        row = direct(entry)
        with probes.PROGRESS_LOCK:
            done[0] += 1
            if probes.on_progress is not None and (done[0] % 5 == 0 or done[0] == len(entries)):
                probes.on_progress(f"{cell} {corner} direct searches: {done[0]} of {len(entries)} entries")
        return row

    with ThreadPoolExecutor(max_workers=max(1, len(entries))) as pool:
        rows = list(pool.map(run.carried(counted), entries))

    # Judge at the bound less the aid move of the cell's kind, over every aid its tables and searches took
    used = fit_point_aids(cell, cells_dir) | {a for r in rows for a in r["aids"].split("; ") if a}
    bound = round(LIMIT_PS - aid_study.aid_move(cell, used), 4)
    return [dict(r, bound_ps=bound) for r in rows]


def fit_point_aids(cell: str, cells_dir: Path = CELLS_DIR) -> set:
    """Every convergence aid that the searches of a cell's constraint and pulse-width tables at the fit
    points ran at; an entry that recorded none is refused."""
    used = set()
    for point in aging.fit_points():
        path = cells_dir / point.name / f"{cell}.json"
        result = _read(path)
        for group in result.get("constraints", []) + result.get("pulse_width", []):
            for kind in group.get("tables", {}):
                recorded = group.get("aids", {}).get(kind)
                entries = recorded if group.get("timing_type") == pulse_width.TIMING_TYPE else \
                    [e for row in recorded or [] if isinstance(row, list) for e in row]
                if not entries or any(not isinstance(e, list) or not e for e in entries):
                    raise ConstraintCheckError(
                        f"E561 {group.get('timing_type')} {kind} of {cell} at fit point {point.name} ({path}) "
                        "does not record the convergence aid of every entry's search")
                used.update(a for names in entries for a in names)
    return used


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


def bound_of(row: dict) -> float:
    """The bound a row is judged at: its cell's, as check_point set it."""
    try:
        return float(row["bound_ps"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ConstraintCheckError(f"E562 a judged row of {row.get('cell')} at {row.get('corner')} holds no bound") from exc


def judge(rows: list[dict]) -> str:
    """The gate: every entry's absolute error at most its cell's bound."""
    w = worst(rows)
    past = [r for r in rows if abs(float(r["error_ps"])) > bound_of(r)]
    bounds = ", ".join(f"{c} {b:g} ps" for c, b in sorted({(r["cell"], bound_of(r)) for r in rows}))
    text = (f"check-constraints: {len(rows)} entries; worst {w['error_ps']:+.3f} ps at {w['cell']} "
            f"{w['corner']} {w['timing_type']} {w['table']}[{w['i']}][{w['j']}] (bounds: {bounds})")
    if past:
        p = max(past, key=lambda r: abs(float(r["error_ps"])) - bound_of(r))
        raise ConstraintCheckError(f"E556 {text}; {len(past)} past their bound, first {p['cell']} {p['corner']} "
                                   f"{p['timing_type']} {p['table']}[{p['i']}][{p['j']}] {float(p['error_ps']):+.3f} ps "
                                   f"against {bound_of(p):g} ps")
    return text


# ---------------------------------------------------------------- libraries judged before they are renamed


@dataclass
class JudgedLibrary:
    path: Path | None  # the library renamed into place; None when every cell was left out
    rows: list  # every judged row, those of cells left out included
    left_out: list  # {"cell", "corner", "error_ps", "worst"} of each cell left out


def record_paths(corner: str, out_dir: Path = OUT_DIR) -> tuple[Path, Path]:
    """The judged rows and the cells left out by the libraries step at one grid point."""
    return out_dir / f"{corner}.csv", out_dir / f"{corner}.left_out.json"


def _write_record(corner: str, rows: list[dict], left_out: list[dict], out_dir: Path) -> None:
    rows_path, left_path = record_paths(corner, out_dir)
    if rows:
        write_rows(rows, rows_path)
    else:
        rows_path.unlink(missing_ok=True)
    left_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = left_path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"corner": corner, "left_out": left_out}, indent=1) + "\n")
    tmp.replace(left_path)


def write_judged_library(corner: str, cells: list[str], cells_dir: Path = CELLS_DIR,
                         lib_dir: Path = liberty.LIB_DIR, out_dir: Path = OUT_DIR,
                         limit: float | None = None) -> JudgedLibrary:
    """A grid point's library under its temporary name; at a held-out point each cell with
    constraint tables is judged from that file, a cell past its bound (`limit` where given) is left out
    and the library written again; only then is it renamed into place."""
    if not cells:
        raise LibertyError(f"E608 no cells to write at {corner}")
    held_out = corner not in {p.name for p in aging.fit_points()}
    judged = [c for c in cells if held_out and kit.cell_spec(c).constraints]
    kept, rows_of, left_out = list(cells), {}, []
    while kept:
        tmp = liberty.write_temporary(corner, kept, cells_dir, lib_dir)
        failing = []
        try:
            for cell in (c for c in kept if c in judged):
                rows_of[cell] = check_point(cell, corner, tmp, cells_dir)
                w = worst(rows_of[cell])
                if abs(w["error_ps"]) > (bound_of(w) if limit is None else limit):
                    failing.append({"cell": cell, "corner": corner, "error_ps": w["error_ps"], "worst": w})
        except BaseException:
            tmp.unlink(missing_ok=True)
            raise
        if not failing:
            break
        left_out += failing
        kept = [c for c in kept if c not in {f["cell"] for f in failing}]
        tmp.unlink()

    # Record the judgement before any library is renamed
    rows = [dict(r, in_library=cell in kept) for cell in judged if cell in rows_of for r in rows_of[cell]]
    if held_out:
        _write_record(corner, rows, left_out, out_dir)

    # Remove a library of an earlier build when no cell is left to write
    if not kept:
        liberty.lib_path(corner, lib_dir).unlink(missing_ok=True)
        return JudgedLibrary(None, rows, left_out)
    return JudgedLibrary(liberty.install(corner, lib_dir), rows, left_out)


def left_out_rows(cell: str, corner: str, out_dir: Path = OUT_DIR) -> list[dict]:
    """The judged rows of a cell that the libraries step left out at a grid point, marked so."""
    rows_path, _ = record_paths(corner, out_dir)
    if not rows_path.exists():
        return []
    with open(rows_path, newline="") as fh:
        rows = [r for r in csv.DictReader(fh) if r.get("cell") == cell and r.get("in_library") == "False"]
    for r in rows:
        r.pop("in_library", None)
        r["library"] = "left out"
    return rows


def left_out_note(entry: dict) -> str:
    """The note that names a cell left out of a library, its worst entry and error."""
    w = entry["worst"]
    where = (f"when {w['when']}" if w.get("timing_type") == pulse_width.TIMING_TYPE
             else f"data slew {w['data_slew_ps']:g} ps")
    return (f"W707 {entry['cell']} left out of the {entry['corner']} library: worst {w['error_ps']:+.3f} ps "
            f"at {w['timing_type']} {w['table']}[{w['i']}][{w['j']}] ({where}, "
            f"clock slew {w['clock_slew_ps']:g} ps; bound {bound_of(w):g} ps)")


def absence_note(cell: str, corner: str, cells_dir: Path = CELLS_DIR, lib_dir: Path = liberty.LIB_DIR,
                 out_dir: Path = OUT_DIR) -> str:
    """Why a cell is not in a grid point's library: left out by the libraries step, or no result there."""
    _, left_path = record_paths(corner, out_dir)
    if left_path.exists():
        for entry in _read(left_path).get("left_out", []):
            if entry.get("cell") == cell:
                if not isinstance(entry.get("worst"), dict):
                    raise ConstraintCheckError(f"E553 result {left_path} is garbled: {cell} has no worst entry")
                return left_out_note(entry)
    if not (cells_dir / corner / f"{cell}.json").exists():
        return f"W704 {cell} has no result at {corner}: not in its library, not judged"
    raise ConstraintCheckError(f"E571 {cell} has a result at {corner} but is not in its library "
                               f"{liberty.lib_path(corner, lib_dir)}, and no record of the libraries step "
                               f"({left_path}) names it left out")
