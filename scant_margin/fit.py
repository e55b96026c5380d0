"""The fit of every table entry over the grid."""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import aging, forms, pulse_width
from .errors import ScantError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
FIT_DIR = ROOT / "build" / "fit"
DELAY_PCT, DELAY_PS, CONSTRAINT_PS = 1.0, 0.5, 0.5
# The form of delay and slew entries and of constraint entries. Constraints fall back in the window
# coordinate 1 / (vwin - 0.25 V). Leave-one-out over the fit points ranks the law alone above it, but
# that law left 32 (cell, corner) pairs out of the release build's held-out libraries against 8, so
# this form stays (reports/accuracy.md).
FIT_FORM = {False: "alpha+pchip", True: "alpha+pchip-inverse"}
FALLBACK = {constraint: forms.FORMS[name].lattice for constraint, name in FIT_FORM.items()}


class FitError(ScantError):
    pass


@dataclass
class EntryModel:
    """One table entry over the grid: a law's parameters, or the piecewise-cubic fallback."""

    form: str  # a law of forms.LAWS, or "pchip" for the lattice fallback
    params: tuple | None  # the law's parameters ((k, vt, a, t0, ...) with dvth and vwin in V, t in ps)
    worst_ps: float  # worst error of the law at its own fit points (the first law on a fallback)


def accepted(t: np.ndarray, predicted: np.ndarray, constraint: bool) -> bool:
    """Every fit point within the acceptance bound: max(1%, 0.5 ps) for delay and slew, 0.5 ps for a
    constraint."""
    err = np.abs(predicted - t)
    bound = CONSTRAINT_PS if constraint else np.maximum(DELAY_PCT / 100 * np.abs(t), DELAY_PS)
    return bool(np.all(err <= bound))


def fit_entry(dvth_v, vwin_v, t, constraint: bool) -> EntryModel:
    """Fit one entry's nine values by the laws of its form in turn, the first within its acceptance
    bound taken; past them the form's lattice fallback, or its last law where it has none."""
    dvth_v, vwin_v, t = (np.asarray(x, dtype=float) for x in (dvth_v, vwin_v, t))
    if not np.all(np.isfinite(t)):
        raise FitError("E540 a fit point's value is not finite")
    form = forms.FORMS[FIT_FORM[constraint]]
    fitted: dict = {}
    name, params = form.choose(dvth_v, vwin_v, t, fitted, accept=lambda t_, p_: accepted(t_, p_, constraint))
    if name != "lattice":
        return EntryModel(name, params, _worst(name, params, dvth_v, vwin_v, t))
    if form.lattice is None:
        raise FitError(f"E585 no law of the form {form.name} fits the entry's values {np.round(t, 3).tolist()}")

    # Keep the first law's fit beside the fallback, as the record of how far it missed
    first = next((n for n in form.laws if fitted.get(n) is not None), None)
    if first is None:
        return EntryModel("pchip", None, float("inf"))
    return EntryModel("pchip", fitted[first], _worst(first, fitted[first], dvth_v, vwin_v, t))


def _worst(name: str, params, dvth_v, vwin_v, t) -> float:
    return float(np.max(np.abs(forms.law_value(name, params, dvth_v, vwin_v) - t)))


def lattice_interpolate(dvth_axis, vwin_axis, grid: np.ndarray, dvth: float, vwin: float) -> float:
    """Monotone piecewise-cubic (PCHIP) over the fit lattice: along vwin at each dvth, then along dvth."""
    d, w = np.asarray(dvth_axis, dtype=float), np.asarray(vwin_axis, dtype=float)
    order = np.argsort(w)
    along_w = [PchipInterpolator(w[order], grid[i][order])(vwin) for i in range(len(d))]
    return float(PchipInterpolator(d, np.array(along_w))(dvth))


# ---------------------------------------------------------------- a cell over the fit lattice


def _lattice(corners: list[str]) -> tuple[list[float], list[float]]:
    fit = {p.name for p in aging.fit_points()}
    refused = [c for c in corners if c not in fit]
    if refused:
        raise FitError(f"E541 fit.py takes fit points only; {refused} are held out or off the fit set")
    points = [aging.parse_corner(c) for c in corners]
    d = sorted({p.dvth_mv for p in points})
    w = sorted({p.vwin_mv for p in points})
    full = {aging.GridPoint(x, y) for x in d for y in w}
    if len(points) != len(full) or set(points) != full or len(d) < 2 or len(w) < 2:
        raise FitError(f"E542 the fit points {corners} do not form a full lattice, each point once")
    return d, w


def read_fit_results(cell: str, corners: list[str], cells_dir: Path = CELLS_DIR) -> dict:
    out = {}
    for corner in corners:
        path = cells_dir / corner / f"{cell}.json"
        try:
            data = json.loads(path.read_text())
        except OSError as exc:
            raise FitError(f"E543 result {path} of fit point {corner} is missing") from exc
        except json.JSONDecodeError as exc:
            raise FitError(f"E544 result {path} is garbled: {exc}") from exc
        if data.get("predicted"):
            raise FitError(f"E545 result {path} is itself predicted, not characterised")
        missing = [k for k in ("arcs", "pins", "leakage", "corner") if k not in data]
        if missing:
            raise FitError(f"E544 result {path} is garbled: it lacks {missing}")
        out[corner] = data
    return out


def _table(values, where: str) -> np.ndarray:
    try:
        table = np.asarray(values, dtype=float)
    except ValueError as exc:
        raise FitError(f"E546 {where}: the table's rows differ in length") from exc
    if table.ndim != 2:
        raise FitError(f"E546 {where}: the table is not two-dimensional")
    return table


def _groups(result: dict):
    """(group key, table kind, values, constraint?, index) of every fitted table."""
    for a in result["arcs"]:
        group = arc_group(a)
        for kind, table in a["tables"].items():
            yield group, kind, _table(table, f"{result['corner']} {group} {kind}"), False, \
                (tuple(a["index_1"]), tuple(a["index_2"]))
    for c in result.get("constraints", []):
        group = constraint_group(c)
        for kind, table in c["tables"].items():
            yield group, kind, _table(table, f"{result['corner']} {group} {kind}"), True, \
                (tuple(c["index_1"]), tuple(c["index_2"]))
    # Take a one-dimensional pulse-width table as a table of one row
    for p in result.get("pulse_width", []):
        group = pulse_group(p)
        for kind in p["tables"]:
            where = f"{result['corner']} {group}"
            yield group, kind, _table([pulse_width.stored_table(p, kind, where)], where), True, (tuple(p["index_1"]),)


def arc_group(a: dict) -> str:
    """An arc's model key; a timing group with a when state (a clock gate's) adds it."""
    return f"arc:{a['related_pin']}->{a['pin']}" + (f"|{a['when']}" if a.get("when") else "")


def constraint_group(c: dict) -> str:
    return f"con:{c['pin']}<-{c['related_pin']}:{c['timing_type']}" + (f"|{c['when']}" if c.get("when") else "")


def pulse_group(p: dict) -> str:
    return f"mpw:{p['pin']}<-{p['related_pin']}:{p['when']}"


def _pulse_fingerprint(cell: str, results: dict) -> str | None:
    """The one fingerprint of the pulse-width tables of the fit points: all of them or none hold them."""
    held = {c: [p.get("constraint_fingerprint") for p in r.get("pulse_width", [])] for c, r in results.items()}
    without = sorted(c for c, fps in held.items() if not fps)
    if without and len(without) != len(held):
        raise FitError(f"E624 {cell}: fit points {without} hold no min_pulse_width tables and the others do; "
                       "characterise every fit point with one --pulse-width")
    fingerprints = {fp for fps in held.values() for fp in fps}
    if len(fingerprints) > 1 or None in fingerprints:
        raise FitError(f"E596 {cell}: the min_pulse_width tables of the fit points were searched under different "
                       f"fingerprints or none ({sorted(map(str, fingerprints))}); rebuild them with one set of "
                       "decks, options and tools")
    return next(iter(fingerprints), None)


def fit_cell(cell: str, corners: list[str], cells_dir: Path = CELLS_DIR) -> dict:
    """Models of every table entry of a cell from its fit points; the shared index must agree."""
    d_axis, w_axis = _lattice(corners)
    results = read_fit_results(cell, corners, cells_dir)
    ref = results[corners[0]]
    dvth_v = np.array([aging.parse_corner(c).dvth_mv / 1000 for c in corners])
    vwin_v = np.array([aging.parse_corner(c).vwin_mv / 1000 for c in corners])
    models: dict = {}
    stacks: dict = {}
    indexes: dict = {}
    fingerprints = {c["constraint_fingerprint"] if "constraint_fingerprint" in c else None
                    for corner in corners for c in results[corner].get("constraints", [])}
    if len(fingerprints) > 1 or None in fingerprints:
        raise FitError(f"E549 {cell}: the constraint tables of the fit points were searched under "
                       f"different fingerprints or none ({sorted(map(str, fingerprints))}); rebuild them "
                       "with one set of decks, options and tools")
    pulse_fingerprint = _pulse_fingerprint(cell, results)
    for corner in corners:
        for group, kind, table, constraint, index in _groups(results[corner]):
            stacks.setdefault((group, kind, constraint), []).append(table)
            indexes.setdefault((group, kind), set()).add(index)
    for (group, kind, constraint), tables in stacks.items():
        shapes = {t.shape for t in tables}
        if len(tables) != len(corners) or len(shapes) != 1 or len(indexes[(group, kind)]) != 1:
            raise FitError(f"E546 {cell} {group} {kind}: tables differ in index or shape, or are missing "
                           "at a fit point; the index must be shared")
        stack = np.stack(tables)  # corner x i x j
        entries = [[fit_entry(dvth_v, vwin_v, stack[:, i, j], constraint).__dict__
                    for j in range(stack.shape[2])] for i in range(stack.shape[1])]
        fallback = FALLBACK[constraint]
        models[f"{group}/{kind}"] = {"constraint": constraint, "fallback": list(fallback) if fallback else None,
                                     "entries": entries}
    return {"cell": cell, "corners": corners, "dvth_mv": d_axis, "vwin_mv": w_axis,
            "models": models, "reference": ref["corner"],
            "constraint_fingerprint": next(iter(fingerprints), None), "pulse_fingerprint": pulse_fingerprint}


def _value_at(model: dict, i: int, j: int, values_by_corner: dict, corners, d_axis, w_axis,
              dvth_mv: float, vwin_mv: float) -> float:
    entry = model["entries"][i][j]
    if entry["form"] != "pchip":
        return float(forms.law_value(entry["form"], entry["params"], dvth_mv / 1000, vwin_mv / 1000))
    if not model["fallback"]:
        raise FitError("E586 an entry takes the lattice fallback in a model that has none; fit the cell again")
    kind, coordinate = model["fallback"]
    lattice = [(d, w) for d in d_axis for w in w_axis]
    values = [values_by_corner[aging.corner_name(d, w)][i][j] for d, w in lattice]
    return forms.lattice_value([d / 1000 for d, _ in lattice], [w / 1000 for _, w in lattice], values,
                               dvth_mv / 1000, vwin_mv / 1000, kind, coordinate)


def predict_cell(fitted: dict, corner: str, cells_dir: Path = CELLS_DIR) -> dict:
    """A full cell result at a grid point from the fit alone (tables, pin capacitance, leakage)."""
    point = aging.grid_point(corner)
    corners, d_axis, w_axis = fitted["corners"], fitted["dvth_mv"], fitted["vwin_mv"]
    if not (min(d_axis) <= point.dvth_mv <= max(d_axis) and min(w_axis) <= point.vwin_mv <= max(w_axis)):
        raise FitError(f"E547 {corner} lies outside the fit lattice")
    results = read_fit_results(fitted["cell"], corners, cells_dir)
    out = json.loads(json.dumps(results[fitted["reference"]]))
    sup = aging.supplies(point.vwin_mv)
    out.update({"corner": corner, "vdd": sup.vdd, "vss": sup.vss, "predicted": True})

    def table_at(group: str, kind: str, get) -> list:
        model = fitted["models"][f"{group}/{kind}"]
        by_corner = {c: get(results[c]) for c in corners}
        n_i, n_j = len(model["entries"]), len(model["entries"][0])
        return [[_value_at(model, i, j, by_corner, corners, d_axis, w_axis, point.dvth_mv, point.vwin_mv)
                 for j in range(n_j)] for i in range(n_i)]

    for a_idx, a in enumerate(out["arcs"]):
        group = arc_group(a)
        for kind in a["tables"]:
            a["tables"][kind] = table_at(group, kind, lambda r, k=kind, n=a_idx: r["arcs"][n]["tables"][k])
    for c_idx, c in enumerate(out.get("constraints", [])):
        group = constraint_group(c)
        for kind in c["tables"]:
            c["tables"][kind] = table_at(group, kind,
                                         lambda r, k=kind, n=c_idx: r["constraints"][n]["tables"][k])
    for p in out.get("pulse_width", []):
        for kind in p["tables"]:
            p["tables"][kind] = table_at(pulse_group(p), kind, lambda r, k=kind, g=pulse_group(p): [next(
                q for q in r["pulse_width"] if pulse_group(q) == g)["tables"][k]])[0]
        p.pop("slopes", None)
        p.pop("runs", None)
    for pin, caps in out["pins"].items():
        for key in caps:
            grid = np.array([[results[aging.corner_name(d, w)]["pins"][pin][key] for w in w_axis]
                             for d in d_axis])
            caps[key] = lattice_interpolate(d_axis, w_axis, grid, point.dvth_mv, point.vwin_mv)
    out["leakage"] = _leakage_at(results, d_axis, w_axis, point)
    out["leakage_left_out"] = []
    return out


def _leakage_at(results: dict, d_axis, w_axis, point) -> list:
    """Leakage states present at every fit point, interpolated in their logarithm."""
    names = None
    for r in results.values():
        present = {s["when"] for s in r["leakage"]}
        names = present if names is None else names & present
    out = []
    for when in sorted(names or []):
        grid = np.array([[np.log(next(s["value"] for s in results[aging.corner_name(d, w)]["leakage"]
                                      if s["when"] == when)) for w in w_axis] for d in d_axis])
        out.append({"when": when, "value": float(np.exp(lattice_interpolate(d_axis, w_axis, grid,
                                                                              point.dvth_mv, point.vwin_mv)))})
    return out


def write_fit(cell: str, corners: list[str], held_out: list[str], cells_dir: Path = CELLS_DIR,
              fit_dir: Path = FIT_DIR) -> dict:
    """Fit a cell and write its predicted results at the held-out points; returns a summary."""
    fit_set = {p.name for p in aging.fit_points()}
    refused = [c for c in held_out if c in fit_set]
    if refused:
        raise FitError(f"E548 {refused} are fit points: they are characterised, not predicted")
    fitted = fit_cell(cell, corners, cells_dir)
    fit_dir.mkdir(parents=True, exist_ok=True)
    _atomic(fit_dir / f"{cell}.json", fitted)
    summary: dict = {"pchip": 0}
    for model in fitted["models"].values():
        for row in model["entries"]:
            for e in row:
                summary[e["form"]] = summary.get(e["form"], 0) + 1
    for corner in held_out:
        path = cells_dir / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        _atomic(path, predict_cell(fitted, corner, cells_dir))
    return summary


def _atomic(path: Path, data) -> None:
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)


# ---------------------------------------------------------------- forms compared by leave-one-out


def _entry_errors(job) -> dict:
    names, dvth_v, vwin_v, t = job
    return forms.leave_one_out([forms.FORMS[n] for n in names], dvth_v, vwin_v, t)


def compare_forms(cell: str, corners: list[str], names: list[str], cells_dir: Path = CELLS_DIR,
                  tables: str = "all", workers: int = 1) -> list[dict]:
    """Leave-one-out error of each form on every entry of a cell, over the fit points only; `tables`
    takes constraint tables, delay and slew tables, or all; entries go to `workers` processes."""
    _lattice(corners)
    results = read_fit_results(cell, corners, cells_dir)
    dvth_v = np.array([aging.parse_corner(c).dvth_mv / 1000 for c in corners])
    vwin_v = np.array([aging.parse_corner(c).vwin_mv / 1000 for c in corners])
    inside = forms.between_others(dvth_v, vwin_v)
    wanted = {"all": (False, True), "constraints": (True,), "delays": (False,)}[tables]
    stacks: dict = {}
    for corner in corners:
        for group, kind, table, constraint, _ in _groups(results[corner]):
            if constraint in wanted:
                stacks.setdefault((group, kind, constraint), []).append(table)
    stacked = {key: np.stack(tables) for key, tables in stacks.items()}
    entries = [(group, kind, constraint, i, j, stack[:, i, j])
               for (group, kind, constraint), stack in stacked.items() for i, j in np.ndindex(stack.shape[1:])]

    # Take the entries in worker processes where more than one is asked for
    jobs = [(names, dvth_v, vwin_v, t) for *_, t in entries]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            all_errors = list(pool.map(_entry_errors, jobs, chunksize=8))
    else:
        all_errors = [_entry_errors(job) for job in jobs]
    rows = []
    for (group, kind, constraint, i, j, t), errors in zip(entries, all_errors):
        for name in names:
            rows += [{"cell": cell, "form": name, "group": group, "table": kind, "i": i, "j": j,
                      "constraint": constraint, "left_out": c, "inside": bool(n), "value_ps": float(v),
                      "error_ps": float(e)}
                     for c, n, v, e in zip(corners, inside, t, errors[name])]
    return rows
