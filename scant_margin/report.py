"""Error histograms and the accuracy report."""
from __future__ import annotations

import json
import math
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import aging, kit
from .errors import ConfigError, ScantError

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_JSON = ROOT / "build" / "signoff" / "ci" / "report.json"
CONSTRAINTS_CSV = ROOT / "build" / "check_constraints" / "results.csv"
REPORT_DIR = ROOT / "reports"
BULK_DIR = ROOT / "build" / "report"
KIT_CORNER = "dv0_vw700"
CLASSES = ("delay", "slew", "setup", "hold", "clock-gate setup", "clock-gate hold", "pulse width")
# Take delay and slew errors in % of ngspice's value, with the ps beside, and setup and hold errors in ps:
# constraints cross zero, so no error is divided by one
UNIT = {"delay": "%", "slew": "%", "setup": "ps", "hold": "ps", "clock-gate setup": "ps", "clock-gate hold": "ps",
        "pulse width": "ps"}
SETS = ("fit", "held-out")
TABLE_CLASS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# Take a check of either clock edge into its class
CONSTRAINT_CLASS = {"setup_rising": "setup", "setup_falling": "setup",
                    "hold_rising": "hold", "hold_falling": "hold", "min_pulse_width": "pulse width"}
# Classes whose kit section the report requires: signoff's kit comparison holds no pulse width
KIT_REQUIRED = ("delay", "slew", "setup", "hold")
KIT_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
RESULT_COLUMNS = ("cell", "corner", "timing_type", "table", "i", "j", "data_slew_ps", "clock_slew_ps",
                  "table_ps", "direct_ps", "error_ps", "runs")
ERROR_COLUMNS = ("source", "class", "set", "place", "cell", "corner", "what", "status",
                 "table_ps", "reference_ps", "error_pct", "error_ps")
NOT_RUN = "not run in this build"
NONE_READ = "none in this run"
SUM_TOLERANCE_PS = 1e-6  # error_ps is written as table_ps - direct_ps from the same floats
# Take a cell name as Liberty writes one: it heads a row of the per-cell table
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
CELL_COLUMNS = ("cell", "class", "set", "count", "worst", "unit", "worst_ps", "note")


class ReportError(ScantError):
    pass


@dataclass(frozen=True)
class ItemName:
    """An arcs item of signoff: CELL/CORNER/KIND[/PINS/EDGE[/between]]."""

    cell: str
    corner: str
    kind: str
    what: str
    place: str  # "entry" (at a table entry) or "between" (between entries); "" for other kinds
    set: str  # "fit" or "held-out"


# ---------------------------------------------------------------- inputs


def check_run_text(text: str) -> str:
    """The run that made the figures: one line of text, named in every document written."""
    if not text.strip() or "\n" in text or "\r" in text:
        raise ReportError(f"E569 the run must be named on one non-empty line, not {text!r}")
    return text.strip()


def point_set(corner: str, where: str, code: str = "E563") -> str:
    """'fit' for a grid point of the fit set, 'held-out' for the others; off the grid is an error."""
    try:
        point = aging.grid_point(corner)
    except ConfigError as exc:
        raise ReportError(f"{code} {where}: corner '{corner}' is not a grid point ({exc})") from exc
    return "fit" if point in aging.fit_points() else "held-out"


def classify_item(name: str) -> ItemName:
    """Cell, corner, kind and place of an arcs item, from its name."""
    parts = name.split("/") if isinstance(name, str) else []
    if len(parts) < 3 or not all(parts[:3]):
        raise ReportError(f"E563 arcs item '{name}' is not of the form CELL/CORNER/KIND/...")
    cell, corner, kind = parts[:3]
    if not CELL_NAME.match(cell):
        raise ReportError(f"E563 arcs item '{name}': cell '{cell}' is not a Liberty cell name")
    place = ""
    if kind in ("delay", "slew"):
        edge_ok = len(parts) >= 5 and parts[4] in ("rise", "fall") and parts[3]
        if not edge_ok or len(parts) > 6 or (len(parts) == 6 and parts[5] != "between"):
            raise ReportError(f"E563 {kind} item '{name}' is not of the form CELL/CORNER/{kind}/PINS/EDGE[/between]")
        place = "between" if len(parts) == 6 else "entry"
    return ItemName(cell, corner, kind, "/".join(parts[3:]), place, point_set(corner, f"arcs item '{name}'"))


def read_signoff(path: Path) -> dict:
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError as exc:
        raise ReportError(f"E560 signoff report {path} is missing") from exc
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ReportError(f"E561 signoff report {path} is garbled: {exc}") from exc
    if not isinstance(report, dict):
        raise ReportError(f"E561 signoff report {path} is garbled: not a JSON object")
    return report


def arcs_items(report: dict, path: Path) -> list[dict]:
    """checks.arcs.items; a report without them has not judged the tables, which fails here."""
    checks = report.get("checks")
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"E562 signoff report {path} has no checks.arcs.items: the arcs check was not run")
    if not all(isinstance(it, dict) and "name" in it for it in arcs["items"]):
        raise ReportError(f"E562 signoff report {path}: an item of checks.arcs has no name")
    return arcs["items"]


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"E564 {what} is {value!r}, not a finite number")
    return float(value)


def ngspice_ps(value, name: str) -> float:
    """ngspice's figure of an item: a number, or the first of a list of numbers."""
    if isinstance(value, list):
        if not value:
            raise ReportError(f"E564 arcs item '{name}': ngspice_ps is an empty list")
        value = value[0]
    ps = _number(value, f"arcs item '{name}': ngspice_ps")
    if ps <= 0:
        raise ReportError(f"E564 arcs item '{name}': ngspice_ps {ps} ps is not a positive delay or slew")
    return ps


def item_error(item: dict) -> dict:
    """One delay or slew item: (table - ngspice) / ngspice in %, and table - ngspice in ps."""
    name = classify_item(item["name"])
    table = _number(item.get("table_ps"), f"arcs item '{item['name']}': table_ps")
    spice = ngspice_ps(item.get("ngspice_ps"), item["name"])
    return {"source": "signoff arcs", "class": name.kind, "set": name.set, "place": name.place,
            "cell": name.cell, "corner": name.corner, "what": name.what, "status": item.get("status", ""),
            "table_ps": table, "reference_ps": spice, "error_pct": (table - spice) / spice * 100.0,
            "error_ps": table - spice}


def arc_errors(items: list[dict]) -> tuple[pd.DataFrame, dict[str, int]]:
    """Errors of the delay and slew items, and the count of every other kind of item left out. Signoff's
    setup and hold items say only where the cell works and where it is disturbed near the table's value,
    not a measured error against a direct search, so they stay out of the histograms."""
    rows, left_out = [], {}
    for item in items:
        name = classify_item(item["name"])
        if name.kind in ("delay", "slew"):
            rows.append(item_error(item))
        else:
            left_out[name.kind] = left_out.get(name.kind, 0) + 1
    if not any(r["class"] == "delay" for r in rows) or not any(r["class"] == "slew" for r in rows):
        raise ReportError("E570 checks.arcs holds no delay or no slew item: the tables were not judged")
    return pd.DataFrame(rows, columns=ERROR_COLUMNS), left_out


def _read_csv(path: Path, columns: tuple[str, ...], code: str) -> pd.DataFrame:
    try:
        data = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (OSError, UnicodeDecodeError, pd.errors.ParserError, pd.errors.EmptyDataError) as exc:
        raise ReportError(f"{code} {path} is garbled: {exc}") from exc
    missing = [c for c in columns if c not in data.columns]
    if missing:
        raise ReportError(f"{code} {path} is garbled: it lacks the columns {', '.join(missing)}")
    if data.empty:
        raise ReportError(f"{code} {path} holds no entries")
    short = (data[list(columns)].isna() | (data[list(columns)] == "")).any(axis=1).to_numpy()
    if short.any():
        raise ReportError(f"{code} {path} data row {int(np.flatnonzero(short)[0]) + 1} has an empty or missing field")
    return data


def _numbers(data: pd.DataFrame, columns: tuple[str, ...], path: Path, code: str) -> pd.DataFrame:
    for col in columns:
        values = pd.to_numeric(data[col].str.strip(), errors="coerce")
        bad = values.isna() | ~np.isfinite(values.astype(float))
        if bad.any():
            row = int(np.flatnonzero(bad.to_numpy())[0])
            raise ReportError(f"{code} {path} data row {row + 1}: {col} '{data[col].iloc[row]}' is not a number")
        data[col] = values.astype(float)
    return data


def read_constraint_results(path: Path = CONSTRAINTS_CSV) -> pd.DataFrame | None:
    """check_constraints.py's direct searches as errors in ps; None when this build has not run it."""
    if not Path(path).exists():
        return None
    data = _numbers(_read_csv(path, RESULT_COLUMNS, "E568"), ("table_ps", "direct_ps", "error_ps"), path, "E568")
    unknown = sorted(set(data["timing_type"]) - set(CONSTRAINT_CLASS))
    if unknown:
        raise ReportError(f"E568 {path}: timing_type {', '.join(unknown)} is not one of {', '.join(CONSTRAINT_CLASS)}")
    if not data["table"].isin(CONSTRAINT_TABLES).all():
        raise ReportError(f"E568 {path}: a table is not rise_constraint or fall_constraint")
    named = data["cell"].str.match(CELL_NAME)
    if not named.all():
        row = int(np.flatnonzero(~named.to_numpy())[0])
        raise ReportError(f"E568 {path} data row {row + 1}: cell '{data['cell'].iloc[row]}' is not a Liberty cell name")
    if (abs(data["error_ps"] - (data["table_ps"] - data["direct_ps"])) > SUM_TOLERANCE_PS).any():
        raise ReportError(f"E568 {path}: error_ps is not table_ps - direct_ps on every line")
    sets = [point_set(c, f"{path}", "E568") for c in data["corner"]]
    left = data["library"] == "left out" if "library" in data.columns else pd.Series(False, index=data.index)
    return pd.DataFrame({
        "source": "check_constraints", "class": [constraint_class(c, k) for c, k in zip(data["cell"], data["timing_type"])],
        "set": sets,
        "place": "entry", "cell": data["cell"], "corner": data["corner"],
        "what": data["table"] + "[" + data["i"] + "][" + data["j"] + "]",
        "status": np.where(left, "left out", ""),
        "table_ps": data["table_ps"], "reference_ps": data["direct_ps"], "error_pct": np.nan,
        "error_ps": data["error_ps"]}, columns=ERROR_COLUMNS)


def kit_reference_path(signoff_json: Path) -> Path:
    return Path(signoff_json).parent / "models" / f"reference.{KIT_CORNER}.csv"


def constraint_class(cell: str, timing_type: str) -> str | None:
    """A check's class: a clock gate's setup and hold are the clock-gate classes."""
    klass = CONSTRAINT_CLASS.get(timing_type)
    if klass in ("setup", "hold") and cell in kit.load_cells()["cell"] and kit.cell_spec(cell).is_clock_gate:
        return f"clock-gate {klass}"
    return klass


def kit_class(table: str, timing_type: str, cell: str = "") -> str | None:
    if table in TABLE_CLASS:
        return TABLE_CLASS[table]
    if table in CONSTRAINT_TABLES:
        return constraint_class(cell, timing_type)
    return None


def read_kit_reference(path: Path) -> pd.DataFrame:
    """Signoff's entry-by-entry comparison of our dv0_vw700 tables with the kit's shipped ones."""
    if not Path(path).exists():
        raise ReportError(f"E565 kit comparison {path} is missing (signoff writes it when its reference check runs)")
    data = _numbers(_read_csv(path, KIT_COLUMNS, "E566"), ("own_ps", "kit_ps"), path, "E566")
    data["class"] = [kit_class(t, k, c) for t, k, c in zip(data["table"], data["timing_type"], data["cell"])]
    if data["class"].isna().any():
        row = data[data["class"].isna()].iloc[0]
        raise ReportError(f"E566 {path}: table {row['table']} of {row['timing_type']} is no class of this report")
    relative = data["class"].isin(("delay", "slew"))
    if (data.loc[relative, "kit_ps"] <= 0).any():
        raise ReportError(f"E566 {path}: a kit delay or slew is not positive, so no relative error exists")
    data["error_ps"] = data["own_ps"] - data["kit_ps"]
    data["error_pct"] = np.where(relative, data["error_ps"] / data["kit_ps"].where(relative, 1.0) * 100.0, np.nan)
    return data


def require_kit_sections(kit: pd.DataFrame, needed: set[str], path: Path) -> None:
    """Every class that this report shows must have its kit section."""
    missing = [c for c in KIT_REQUIRED if c in needed and not (kit["class"] == c).any()]
    if missing:
        raise ReportError(f"E567 kit comparison {path} has no {', '.join(missing)} entries")


# ---------------------------------------------------------------- figures


def worst(values) -> float | None:
    """The signed error of largest magnitude (the first one on a tie); None for no values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        return None
    return float(values[int(np.argmax(np.abs(values)))])


def median_abs(values) -> float | None:
    values = np.asarray(values, dtype=float)
    return float(np.median(np.abs(values))) if values.size else None


def figures(errors: pd.DataFrame, klass: str) -> dict:
    """Count, worst and median of |error| of one class in its unit, and the same in ps."""
    main = errors["error_pct"] if UNIT[klass] == "%" else errors["error_ps"]
    return {"count": len(errors), "worst": worst(main), "median": median_abs(main),
            "worst_ps": worst(errors["error_ps"]), "median_ps": median_abs(errors["error_ps"])}


def summarise(errors: pd.DataFrame, kit: pd.DataFrame, constraints_run: bool) -> pd.DataFrame:
    """One row per class and set (fit, held-out, and the kit at dv0_vw700)."""
    rows = []
    for klass in CLASSES:
        for set_name in SETS:
            part = errors[(errors["class"] == klass) & (errors["set"] == set_name)]
            note = NOT_RUN if UNIT[klass] == "ps" and not constraints_run else ""
            note = note or ("" if len(part) else NONE_READ)
            rows.append({"class": klass, "set": set_name, **figures(part, klass), "unit": UNIT[klass], "note": note})
        part = kit[kit["class"] == klass]
        note = "" if len(part) else "no kit entries read"
        rows.append({"class": klass, "set": f"kit {KIT_CORNER}", **figures(part, klass), "unit": UNIT[klass],
                     "note": note})
    table = pd.DataFrame(rows, columns=["class", "set", "count", "worst", "median", "unit",
                                        "worst_ps", "median_ps", "note"])
    for col in ("count", "worst", "median", "worst_ps", "median_ps"):
        table.loc[table["note"] == NOT_RUN, col] = None
    return table


def summarise_cells(errors: pd.DataFrame, constraints_run: bool) -> pd.DataFrame:
    """One row per cell, class and set: count and worst in the class's unit, and the worst in ps."""
    rows = []
    for cell in sorted(set(errors["cell"])):
        for klass in CLASSES:
            not_run = UNIT[klass] == "ps" and not constraints_run
            for set_name in SETS:
                part = errors[(errors["cell"] == cell) & (errors["class"] == klass) & (errors["set"] == set_name)]
                found = figures(part, klass)
                note = NOT_RUN if not_run else ("" if len(part) else NONE_READ)
                rows.append({"cell": cell, "class": klass, "set": set_name,
                             "count": None if not_run else found["count"], "worst": found["worst"],
                             "unit": UNIT[klass], "worst_ps": found["worst_ps"], "note": note})
    return pd.DataFrame(rows, columns=CELL_COLUMNS)


# ---------------------------------------------------------------- outputs


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _write_atomic(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def _fmt(value, unit: str) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "—"
    return f"{value:+.3g} {unit}".replace(" %", "%")


def _fmt_abs(value, unit: str) -> str:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "—"
    return f"{value:.3g} {unit}".replace(" %", "%")


def _cell_text(row: pd.Series) -> tuple[str, str, str]:
    """Count, worst and median of one summary row as markdown text."""
    if row["note"] == NOT_RUN:
        return NOT_RUN, "", ""
    if not row["count"]:
        return "0", NONE_READ, ""
    if row["unit"] == "%":
        return (str(int(row["count"])), f"{_fmt(row['worst'], '%')} ({_fmt(row['worst_ps'], 'ps')})",
                f"{_fmt_abs(row['median'], '%')} ({_fmt_abs(row['median_ps'], 'ps')})")
    return str(int(row["count"])), _fmt(row["worst"], "ps"), _fmt_abs(row["median"], "ps")


def _worst_text(row: pd.Series) -> str:
    if row["unit"] == "%":
        return f"{_fmt(row['worst'], '%')} ({_fmt(row['worst_ps'], 'ps')})"
    return _fmt(row["worst"], "ps")


def _cell_worst_text(rows: pd.DataFrame) -> str:
    """Held-out count and worst of one cell and class, then the fit ones where the cell has any."""
    held, fit = rows.loc["held-out"], rows.loc["fit"]
    if held["note"] == NOT_RUN:
        return NOT_RUN
    if not held["count"] and not fit["count"]:
        return NONE_READ
    text = f"held-out {int(held['count'])}: {_worst_text(held)}" if held["count"] else f"held-out: {NONE_READ}"
    if fit["count"]:
        text += f"; fit {int(fit['count'])}: {_worst_text(fit)}"
    return text


def cell_markdown(cells: pd.DataFrame, csv_name: str) -> list[str]:
    lines = ["Worst error per cell and class, the signed error of largest magnitude with the count of "
             f"entries: at the held-out points, and at the fit points where the cell has any ({csv_name}).", "",
             f"| cell | {' | '.join(CLASSES)} |", "|---|" + "---|" * len(CLASSES)]
    for cell in sorted(set(cells["cell"])):
        rows = cells[cells["cell"] == cell]
        texts = [_cell_worst_text(rows[rows["class"] == klass].set_index("set")) for klass in CLASSES]
        lines.append(f"| {cell} | {' | '.join(texts)} |")
    return lines


def markdown(summary: pd.DataFrame, cells: pd.DataFrame, context: dict) -> str:
    lines = [f"Generated by scant_margin/report.py from {context['sources']}.", "",
             "# Accuracy of the tables against ngspice", "",
             f"Run: {context['run']}.", "", context["signoff"], "",
             "| class | fit: count | worst | median \\|error\\| | held-out: count | worst | median \\|error\\| "
             f"| kit {KIT_CORNER}: count | median \\|own − kit\\| |",
             "|---|---|---|---|---|---|---|---|---|"]
    for klass in CLASSES:
        rows = summary[summary["class"] == klass].set_index("set")
        fit, held = _cell_text(rows.loc["fit"]), _cell_text(rows.loc["held-out"])
        kit = _cell_text(rows.loc[f"kit {KIT_CORNER}"])
        lines.append(f"| {klass} | {' | '.join(fit)} | {' | '.join(held)} | {kit[0]} | {kit[2]} |")
    lines += ["", *cell_markdown(cells, context["cells_csv"])]
    lines += ["", *[f"- {note}" for note in context["notes"]], ""]
    if context.get("history"):
        lines += [context["history"].rstrip(), ""]
    return "\n".join(lines)


def summary_csv(summary: pd.DataFrame, sources: str, run: str) -> str:
    body = summary.to_csv(index=False, float_format="%.4g", lineterminator="\n")
    return f"# generated by scant_margin/report.py from {sources}; figures from {run}\n{body}"


def cells_csv(cells: pd.DataFrame, sources: str, run: str) -> str:
    body = cells.to_csv(index=False, float_format="%.4g", lineterminator="\n")
    return f"# generated by scant_margin/report.py from {sources}; figures from {run}\n{body}"


def errors_csv(errors: pd.DataFrame, sources: str, run: str) -> str:
    body = errors.to_csv(index=False, float_format="%.6g", lineterminator="\n")
    return f"# generated by scant_margin/report.py from {sources}; figures from {run}\n{body}"


def draw_histogram(errors: pd.DataFrame, klass: str, path: Path, caption: str) -> Path:
    """Histogram of one class's errors, fit and held-out points stacked."""
    column = "error_pct" if UNIT[klass] == "%" else "error_ps"
    parts = [errors.loc[(errors["class"] == klass) & (errors["set"] == s), column].to_numpy() for s in SETS]
    fig = Figure(figsize=(6.4, 4.2))
    FigureCanvasAgg(fig)
    ax = fig.subplots()
    ax.hist(parts, bins=30, stacked=True, label=[f"{s} ({len(p)})" for s, p in zip(SETS, parts)])
    ax.set_xlabel("(table − ngspice) / ngspice, %" if UNIT[klass] == "%" else "table − direct search, ps")
    ax.set_ylabel("entries")
    ax.set_title(f"{klass}: {sum(len(p) for p in parts)} entries")
    ax.legend()
    return save_figure(fig, path, caption)


def save_figure(fig: Figure, path: Path, caption: str) -> Path:
    """A figure written as PNG with its caption under it, through a temporary name."""
    wrapped = textwrap.fill(caption, 140)
    fig.text(0.01, 0.005, wrapped, fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (wrapped.count("\n") + 1) + 0.01, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    fig.savefig(tmp, format="png", dpi=110, metadata={"Description": caption})
    tmp.replace(path)
    return path


def notes(errors: pd.DataFrame, left_out: dict[str, int], constraints: pd.DataFrame | None,
          constraints_csv: Path, kit_path: Path, bulk_dir: Path) -> list[str]:
    """What was read, how each figure is taken, and what was left out."""
    arcs = errors[errors["source"] == "signoff arcs"]
    corners = ", ".join(f"{c} ({s})" for c, s in sorted(set(zip(arcs["corner"], arcs["set"]))))
    places = arcs["place"].value_counts()
    out = [f"Delay and slew: signoff's arcs items, (table_ps − ngspice_ps) / ngspice_ps, the first ngspice_ps "
           f"where it is a list; {places.get('entry', 0)} at a table entry, {places.get('between', 0)} between "
           f"entries; corners {corners}; cells {', '.join(sorted(set(arcs['cell'])))}.",
           "Worst is the signed error of largest magnitude, median is of |error|; the ps figure beside a % "
           "is picked on its own."]
    if constraints is None:
        out.append(f"Setup, hold and pulse width: {NOT_RUN} ({shown(constraints_csv)} is absent).")
    else:
        corners = ", ".join(f"{c} ({s})" for c, s in sorted(set(zip(constraints["corner"], constraints["set"]))))
        out.append(f"Setup, hold and pulse width: {shown(constraints_csv)}, table − direct search in ps (never divided by a "
                   f"constraint), {len(constraints)} entries; corners {corners}.")
        left = constraints[constraints["status"] == "left out"]
        if len(left):
            where = ", ".join(sorted(set(left["cell"] + " at " + left["corner"])))
            out.append(f"Of these, {len(left)} entries are of a cell that the libraries step left out of its "
                       f"library for missing 2 ps ({where}); they count in the figures above.")
    skipped = {k: n for k, n in left_out.items() if k in ("setup", "hold")}
    others = {k: n for k, n in left_out.items() if k not in skipped}
    if skipped:
        out.append("Signoff's " + " and ".join(f"{n} {k}" for k, n in skipped.items()) + " items are left out: "
                   "they say where the cell works and where it is disturbed near the table's value, "
                   "not a measured error against a direct search.")
    if others:
        out.append("Other arcs items, not arc classes of this report: "
                   + ", ".join(f"{k} {n}" for k, n in sorted(others.items())) + ".")
    out.append(f"Kit: {shown(kit_path)}, our {KIT_CORNER} tables against the kit's shipped tables entry by "
               "entry: delay and slew in % of the kit's value with the ps beside, setup and hold in ps (the "
               "kit's may follow another definition of a constraint: shown, not judged).")
    drawn = [k for k in CLASSES if (errors["class"] == k).any()]
    out.append(f"Histograms {shown(bulk_dir)}/hist_<class>.png ({', '.join(drawn)}) and the raw errors "
               f"{shown(bulk_dir / 'errors.csv')} are bulk outputs, not committed.")
    return out


def signoff_line(report: dict) -> str:
    """Signoff's own account of its run: version, verdict, and the checks it did not run."""
    verdict = report.get("verdict", "not stated")
    not_run = report.get("not_run")
    skipped = ", ".join(not_run) if isinstance(not_run, list) and not_run else "none stated"
    return (f"Signoff {report.get('version', '(version not stated)')} '{report.get('name', '?')}' verdict "
            f"{verdict}; checks it did not run: {skipped}.")


HISTORY_MD = REPORT_DIR / "accuracy-history.md"
AID_HEADING = "## Convergence aids"


def aid_markdown(moves: dict, source: Path) -> str:
    """The section on the convergence aids: per kind and entry, the margin under each rung and under the
    same aid a hundred times weaker, and their difference, from the aid study's file."""
    rows = moves.get("row", [])
    lines = [AID_HEADING, "",
             f"Generated by scant_margin/report.py from {shown(source)}, which 'scant-margin aid-study' writes. "
             f"Run: {moves.get('run', 'not named')}.", "",
             f"Each entry is searched at {moves.get('corner')} with every deck at one rung of the aid ladder, then "
             "with the same aid a hundred times weaker, seeded from the first. The bound is "
             f"{moves.get('bound_ps')} ps. The decks of a cell that stores a state have node 0 at Vss.", "",
             "| kind | rung | entries measured | largest move |", "|---|---|---|---|"]
    for kind in moves.get("kind", []):
        for rung, move in kind.get("moves_ps", {}).items():
            count = sum(1 for r in rows if r.get("kind") == kind["name"] and r.get("rung") == rung and "move_ps" in r)
            total = sum(1 for r in rows if r.get("kind") == kind["name"] and r.get("rung") == rung)
            lines.append(f"| {kind['name']} | {rung} | {count} of {total} | {move:.3f} ps |")
    lines += ["", "| cell | entry | rung | margin | weaker aid | move |", "|---|---|---|---|---|---|"]
    for r in rows:
        if "move_ps" in r:
            lines.append(f"| {r['cell']} | {r['entry']} | {r['rung']} | {r['in_use_ps']:.3f} ps | "
                         f"{r['weaker_ps']:.3f} ps | {r['move_ps']:+.3f} ps |")
        else:
            margin = f"{r['in_use_ps']:.3f} ps" if "in_use_ps" in r else "not run"
            lines.append(f"| {r['cell']} | {r['entry']} | {r['rung']} | {margin} | not run | {r.get('error', '')} |")
    return "\n".join(lines) + "\n"


def replace_section(path: Path, heading: str, text: str) -> Path:
    """`path` with its section under `heading` (to the next second-level heading) replaced by `text`, or
    `text` put before its first second-level heading after the figures."""
    try:
        old = path.read_text()
    except OSError as exc:
        raise ReportError(f"E572 {path} cannot be read: {exc}") from exc
    lines = old.splitlines(keepends=True)
    starts = [k for k, line in enumerate(lines) if line.startswith("## ")]
    at = next((k for k in starts if lines[k].rstrip("\n") == heading), None)
    if at is None:
        place = starts[0] if starts else len(lines)
        new = lines[:place] + [text, "\n"] + lines[place:]
    else:
        end = next((k for k in starts if k > at), len(lines))
        new = lines[:at] + [text, "\n"] + lines[end:]
    return _write_atomic(path, "".join(new))


def read_history(path: Path) -> str:
    """The committed account of earlier builds that the report carries below its figures."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise ReportError(f"E572 the history {path} cannot be read: {exc}") from exc
    if not text.lstrip().startswith("## "):
        raise ReportError(f"E572 the history {path} does not begin with a second-level heading")
    return text


def write_report(signoff_json: Path, run: str, constraints_csv: Path | None = None,
                 report_dir: Path | None = None, bulk_dir: Path | None = None,
                 history: Path | None = None) -> list[Path]:
    """Read the inputs, then write the markdown, the summary CSVs, the raw errors and the histograms."""
    constraints_csv = constraints_csv or CONSTRAINTS_CSV
    report_dir, bulk_dir = report_dir or REPORT_DIR, bulk_dir or BULK_DIR
    run = check_run_text(run)
    report = read_signoff(signoff_json)
    errors, left_out = arc_errors(arcs_items(report, signoff_json))
    constraints = read_constraint_results(constraints_csv)
    if constraints is not None:
        errors = pd.concat([errors, constraints], ignore_index=True)
    kit_path = kit_reference_path(signoff_json)
    kit = read_kit_reference(kit_path)
    require_kit_sections(kit, set(errors["class"]) | ({"setup", "hold"} & set(left_out)), kit_path)
    sources = (f"{shown(signoff_json)}, {shown(kit_path)} and {shown(constraints_csv)}"
               + (" (absent)" if constraints is None else "")
               + (f"; its last section is {shown(history)}" if history else ""))
    summary = summarise(errors, kit, constraints is not None)
    cells = summarise_cells(errors, constraints is not None)
    context = {"sources": sources, "run": run, "signoff": signoff_line(report),
               "cells_csv": shown(report_dir / "accuracy-cells.csv"),
               "notes": notes(errors, left_out, constraints, constraints_csv, kit_path, bulk_dir),
               "history": read_history(history) if history else ""}
    written = [_write_atomic(report_dir / "accuracy.md", markdown(summary, cells, context)),
               _write_atomic(report_dir / "accuracy.csv", summary_csv(summary, sources, run)),
               _write_atomic(report_dir / "accuracy-cells.csv", cells_csv(cells, sources, run)),
               _write_atomic(bulk_dir / "errors.csv", errors_csv(errors, sources, run))]
    caption = f"generated by scant_margin/report.py from {sources}; {run}"
    for klass in CLASSES:
        path = bulk_dir / f"hist_{klass}.png"
        if (errors["class"] == klass).any():
            written.append(draw_histogram(errors, klass, path, caption))
        else:
            path.unlink(missing_ok=True)  # a histogram left from an earlier build would stand for this one
    return written


# ---------------------------------------------------------------- the derate report


DERATES_DIR = ROOT / "build" / "derates"
KEYS = (("cell_delay", "late", "rise"), ("cell_delay", "early", "rise"), ("cell_delay", "late", "fall"),
        ("cell_delay", "early", "fall"))


def read_derate_records(records_dir: Path) -> list[dict]:
    """The derate step's record of each grid point, in the lattice's order."""
    records = []
    for path in sorted(records_dir.glob("*.json")):
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise ReportError(f"E580 derate record {path} cannot be read: {exc}") from exc
        if not isinstance(record, dict) or "corner" not in record or "written" not in record:
            raise ReportError(f"E580 derate record {path} is garbled")
        point_set(record["corner"], str(path), "E580")
        records.append(record)
    if not records:
        raise ReportError(f"E581 no derate record in {records_dir}: run 'scant-margin derates' first")
    order = {p.name: k for k, p in enumerate(aging.grid_points())}
    return sorted(records, key=lambda r: order[r["corner"]])


def _factor_cell(record: dict, klass: str, key: tuple) -> str:
    kind, early_late, edge = key
    for line in record.get("lines", []):
        if (line["class"], line["kind"], line["early_late"], line["edge"]) == (klass, kind, early_late, edge):
            return f"{line['factor']:.4f}"
    for line in record.get("left_out", []):
        if (line["class"], line["kind"], line["early_late"], line["edge"]) == (klass, kind, early_late, edge):
            error = "" if line.get("error_ps") is None else f" {line['error_ps']:+.1f} ps"
            return f"out{error}"
    return "—"


def _spread_cell(record: dict, klass: str, edge: str) -> str:
    found = [s for s in record.get("spreads", []) if s["class"] == klass and s["edge"] == edge]
    if not found:
        return "—"
    least, greatest = found[0]["least"], found[0]["greatest"]
    return f"{least:.3f}–{greatest:.3f} ({100 * (greatest / least - 1):.0f}%)"


def _checks_cell(record: dict, klass: str) -> str:
    kept = [l for l in record.get("lines", []) if l["class"] == klass and l["kind"] == "cell_check"]
    out = [l for l in record.get("left_out", []) if l["class"] == klass and l["kind"] == "cell_check"]
    if not kept and not out:
        return "—"
    worst = max((abs(l["error_ps"]) for l in out if l.get("error_ps") is not None), default=None)
    return f"{len(kept)} kept, {len(out)} out" + ("" if worst is None else f" (worst {worst:.1f} ps)")


def derate_markdown(records: list[dict], rows: pd.DataFrame, run: str, sources: str) -> str:
    lines = [f"Generated by scant_margin/report.py from {sources}.", "",
             "# Timing derates per cell class", "", f"Run: {run}.", "",
             "Each grid point's SDC applies `set_timing_derate` over the fresh library of its own window "
             "(dv0_vwW). A `-cell_delay` line derates delay only; slews stay those of the fresh library. "
             "OpenSTA keys a delay line by the arc's input edge (a clock-to-Q arc by its active clock edge) and a "
             "check line by the constrained edge, the late factor on setup checks and the early one on hold "
             "checks. Late is the greatest aged-over-fresh ratio over the stated range of every cell of the "
             "class, early the least. Each line is judged before it is written: at a fit point against the aged "
             "library's own tables, at a held-out point against direct ngspice runs of the aged cell, within 5% "
             "or 2 ps for delays and 2 ps for checks. A line that misses is left out of that SDC (\"out\", with "
             "its worst measured error) and stands on signoff/pending.", "",
             "| corner | set | class | late -rise | early -rise | late -fall | early -fall | ratio spread, -rise | "
             "ratio spread, -fall | check lines | judged entries | worst judged error |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        corner = record["corner"]
        if not record.get("written"):
            lines.append(f"| {corner} | {point_set(corner, 'derate record')} | no SDC: {record.get('reason', '')} "
                         "| | | | | | | | | |")
            continue
        classes = list(dict.fromkeys([s["class"] for s in record.get("spreads", [])]
                                     + [l["class"] for l in record.get("lines", []) + record.get("left_out", [])]))
        for klass in classes:
            judged = rows[(rows["corner"] == corner) & (rows["class"] == klass)] if len(rows) else rows
            if len(judged):
                use = judged["error_ps"].abs() / judged["bound_ps"]
                worst_row = judged.loc[use.idxmax()]
                pct = worst_row["error_pct"]
                worst = f"{worst_row['error_ps']:+.2f} ps" + ("" if pd.isna(pct) else f" ({pct:+.2f}%)")
            else:
                worst = "—"
            lines.append(f"| {corner} | {point_set(corner, 'derate record')} | {klass} | "
                         + " | ".join(_factor_cell(record, klass, key) for key in KEYS)
                         + f" | {_spread_cell(record, klass, 'rise')} | {_spread_cell(record, klass, 'fall')} | "
                         f"{_checks_cell(record, klass)} | {len(judged)} | {worst} |")
    out_count = sum(len(r.get("left_out", [])) for r in records)
    lines += ["", f"{out_count} lines were left out over {len(records)} grid points. Histograms of derated minus "
              "direct values per arc class are written under build/report/ (derates_delay.png, "
              "derates_check.png), not committed.", ""]
    return "\n".join(lines)


def write_derate_report(run: str, records_dir: Path = DERATES_DIR, report_dir: Path | None = None,
                        bulk_dir: Path | None = None) -> list[Path]:
    """reports/derates.md from the derate step's records and judged rows, and a histogram per arc class."""
    report_dir, bulk_dir = report_dir or REPORT_DIR, bulk_dir or BULK_DIR
    run = check_run_text(run)
    records = read_derate_records(records_dir)
    frames = []
    for path in sorted(records_dir.glob("*.csv")):
        try:
            frames.append(pd.read_csv(path))
        except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as exc:
            raise ReportError(f"E582 judged rows {path} cannot be read: {exc}") from exc
    rows = pd.concat(frames, ignore_index=True) if frames else pd.DataFrame(
        columns=["corner", "class", "kind", "error_ps", "error_pct", "bound_ps"])
    sources = f"{shown(records_dir)}/*.json and *.csv"
    written = [_write_atomic(report_dir / "derates.md", derate_markdown(records, rows, run, sources))]
    caption = f"generated by scant_margin/report.py from {sources}; {run}"
    for kind, column, label, name in (("cell_delay", "error_pct", "(derated − direct) / direct, %", "delay"),
                                      ("cell_check", "error_ps", "derated − direct search, ps", "check")):
        values = rows.loc[rows["kind"] == kind, column].dropna().to_numpy(dtype=float) if len(rows) else []
        path = bulk_dir / f"derates_{name}.png"
        if not len(values):
            path.unlink(missing_ok=True)
            continue
        fig = Figure(figsize=(6.4, 4.2))
        FigureCanvasAgg(fig)
        ax = fig.subplots()
        ax.hist(values, bins=40)
        ax.set_xlabel(label)
        ax.set_ylabel("entries")
        ax.set_title(f"derated {name}: {len(values)} entries")
        written.append(save_figure(fig, path, caption))
    return written
