"""The scant-margin command and its steps."""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import (aging, aid_study, cells, characterise, check_constraints, check_tables, constraints, correlate, derate,
               derate_judge, derate_writer, fit, forms, guardband, kit, liberty, netlist, pending, probes, pulse_width,
               report, run)
from .errors import ScantError

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- checkers


def check_cell(name: str) -> str:
    kit.cell_spec(name)
    return name


def check_corner(name: str) -> str:
    aging.grid_point(name)
    return name


def check_fit_corner(name: str) -> str:
    check_corner(name)
    if name not in {p.name for p in aging.fit_points()}:
        raise ScantError(f"E118 corner {name} is not a fit point of config/grid.toml")
    return name


def check_constraint_index(text: str) -> bool:
    """True for a refined constraint index, False for the shipped one."""
    if text not in ("refined", "shipped"):
        raise ScantError(f"E122 constraint index '{text}' is not refined or shipped")
    return text == "refined"


def check_pulse_width(text: str) -> bool:
    """True to search a flop's or latch's min_pulse_width tables, False to leave them out."""
    if text not in ("yes", "no"):
        raise ScantError(f"E623 pulse width '{text}' is not yes or no")
    return text == "yes"


def check_fit_list_or_none(text: str) -> list[str]:
    """Fit points, or 'none' (an empty list: reuse the stored index)."""
    return [] if text == "none" else _list(check_fit_corner)(text)


def _list(checker):
    def parse(text: str) -> list[str]:
        items = [t for t in text.split(",") if t]
        if not items:
            raise ScantError("E119 an empty list was given")
        return [checker(t) for t in items]
    return parse


# ---------------------------------------------------------------- steps


CONSTRAINT_DECKS = ("constraint_probe", "relaxed_probe", "relaxed_clk_to_q", "probe_start")
PULSE_DECKS = ("pulse_width", "wide_pulse", "pulse_width_start")


def _entry_runs_since(start: int, before: dict) -> str:
    """Probes per constraint entry searched since `start`, and the ngspice runs that the searches
    made (probes, relaxed runs and start states not read from the cache) per entry."""
    runs = constraints.CONSTRAINT_RUNS[start:]
    if not runs:
        return "no constraint entry searched"
    made = sum(run.STATS.get(f"simulated:{d}", 0) - before.get(f"simulated:{d}", 0) for d in CONSTRAINT_DECKS)
    return (f"{len(runs)} constraint entries searched, {sum(runs) / len(runs):.2f} probes an entry "
            f"on average, {max(runs)} at most; {made} constraint runs simulated, {made / len(runs):.2f} "
            "an entry")


def _pulse_runs_since(start: int, before: dict) -> str:
    """Runs per pulse-width entry searched since `start` (probes and the wide run), and the ngspice
    runs that those searches made."""
    runs = pulse_width.PULSE_RUNS[start:]
    if not runs:
        return "no pulse-width entry searched"
    made = sum(run.STATS.get(f"simulated:{d}", 0) - before.get(f"simulated:{d}", 0) for d in PULSE_DECKS)
    return (f"{len(runs)} pulse-width entries searched, {sum(runs) / len(runs):.2f} runs an entry on average, "
            f"{max(runs)} at most; {made} pulse-width runs simulated")


def _runs_since(before: dict) -> str:
    jobs = run.STATS["jobs"] - before["jobs"]
    sims = run.STATS["simulated"] - before["simulated"]
    secs = run.STATS["seconds"] - before["seconds"]
    per = f", {secs / sims:.3f} s a run" if sims else ""
    return f"{jobs} runs asked, {sims} simulated, {jobs - sims} from the cache{per}"


STEPS = {}
OPTIONAL = ("--refine-over", "--signoff", "--forms", "--constraint-index", "--history", "--pulse-width", "--studied",
            "--slews", "--loads", "--entries", "--pending")


def step(name: str, help_text: str, args: list[tuple[str, object, str]]):
    """Declare a step with its arguments once: (flag, checker, help). main() parses them and checks each
    value with its named checker."""
    def wrap(fn):
        STEPS[name] = (fn, help_text, args)
        return fn
    return wrap


@step("netlists", "write the aged netlists build/netlists/CORNER/CELL.sp",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated")])
def do_netlists(a):
    for corner in a.corners:
        for cell in a.cells:
            print(netlist.write_cell_netlist(cell, corner).relative_to(ROOT))


CONSTRAINT_INDEX_HELP = "refined (default) or shipped: the constraint tables' index"
PULSE_WIDTH_HELP = ("yes (default) or no: search each flop's and latch's min_pulse_width tables on the clock "
                    "pin, on the shipped 7-point clock-slew index (no refinement)")


@step("refine", "refine each arc's index over fit points (build/index/CELL.json)",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_fit_corner), "fit points, comma-separated"),
       ("--constraint-index", check_constraint_index, CONSTRAINT_INDEX_HELP)])
def do_refine(a):
    refined = True if a.constraint_index is None else a.constraint_index
    for cell in a.cells:
        t0, before, start = time.time(), dict(run.STATS), len(constraints.CONSTRAINT_RUNS)
        result = cells.refine_cell(cell, a.corners, refined)
        print(f"{cell} refined over {','.join(a.corners)}: {_runs_since(before)}; "
              f"{_entry_runs_since(start, before)}")
        for arc, idx in result.items():
            print(f"{cell} {arc}: index_1 {len(idx['index_1'])}, index_2 {len(idx['index_2'])}, "
                  f"misses {len(idx['misses'])} ({time.time() - t0:.1f} s)")
            for miss in idx["misses"]:
                print(f"W701 {cell} {arc}: interval {miss['interval']} of index_{miss['axis']} misses "
                      f"the refinement bound by {miss['excess_ps']} ps after {characterise.MAX_HALVINGS} halvings")


@step("characterise", "tables, pin capacitance and leakage of cells at grid points",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated"),
       ("--pulse-width", check_pulse_width, PULSE_WIDTH_HELP)])
def do_characterise(a):
    pulse = True if a.pulse_width is None else a.pulse_width
    for corner in a.corners:
        for cell in a.cells:
            t0, before, start = time.time(), dict(run.STATS), len(constraints.CONSTRAINT_RUNS)
            pulse_start = len(pulse_width.PULSE_RUNS)
            path = cells.characterise_cell(cell, corner, pulse)
            print(f"{cell} {corner}: {path.relative_to(ROOT)} ({time.time() - t0:.1f} s; "
                  f"{_runs_since(before)}; {_entry_runs_since(start, before)}; "
                  f"{_pulse_runs_since(pulse_start, before)})")
            if not pulse and kit.cell_spec(cell).clocked is not None:
                print(f"W713 {cell} {corner}: min_pulse_width tables not searched (--pulse-width no)")
            for s in json.loads(path.read_text()).get("leakage_left_out", []):
                if s["value"] is None:
                    print(f"{s.get('warning', 'W706')} {cell} {corner} leakage state {s['when']} left out: "
                          f"{s['reason']}")
                    continue
                print(f"W702 {cell} {corner} leakage state {s['when']} left out: {s['value']:.4g} pW from "
                      f"all sources against {s['reaching']:.4g} pW reaching the other sources "
                      f"(past the factor {characterise.LEAKAGE_AGREEMENT})")


@step("check-tables", "load monotony and shift/window sense of built tables",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated")])
def do_check_tables(a):
    report = check_tables.check_cells(a.cells, a.corners)
    print(report)


@step("liberty", "assemble build/lib/CORNER/scant_margin_CORNER.lib from per-cell results",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated")])
def do_liberty(a):
    for corner in a.corners:
        # Refuse a predicted cell with constraints: only the libraries step judges it before writing
        for cell in a.cells:
            result = liberty.CELLS_DIR / corner / f"{cell}.json"
            if result.exists() and kit.cell_spec(cell).constraints \
                    and json.loads(result.read_text()).get("predicted"):
                raise ScantError(f"E620 {cell} at {corner} is written from the fit and has constraint "
                                 "tables: write its library with the libraries step, which judges them first")
        print(liberty.write_library(corner, a.cells).relative_to(ROOT))


@step("libraries", "one Liberty file per grid point from every listed cell that has a result there; "
      "at held-out points each cell with constraints is judged from the file before it is renamed",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated")])
def do_libraries(a):
    for corner in a.corners:
        present = [c for c in a.cells if (liberty.CELLS_DIR / corner / f"{c}.json").exists()]
        for cell in a.cells:
            if cell not in present:
                print(f"W704 {cell} has no result at {corner}: left out of its library")
        if not present:
            print(f"W705 no cell has a result at {corner}: no library written")
            continue

        # Write the netlists that signoff re-simulates the library's tables on
        for cell in present:
            netlist.write_cell_netlist(cell, corner)

        # Judge the library under its temporary name, then rename it
        judged = check_constraints.write_judged_library(corner, present, liberty.CELLS_DIR, liberty.LIB_DIR,
                                                        check_constraints.OUT_DIR)
        for entry in judged.left_out:
            print(check_constraints.left_out_note(entry))
        if judged.rows:
            rows_path, _ = check_constraints.record_paths(corner, check_constraints.OUT_DIR)
            left_out = ", ".join(e["cell"] for e in judged.left_out) or "none"
            print(f"{_shown(rows_path)}: {len(judged.rows)} entries judged; left out: {left_out}")
        if judged.path is None:
            print(f"W708 every cell at {corner} was left out: "
                  f"{_shown(liberty.lib_path(corner, liberty.LIB_DIR))} is not written, and none of an earlier "
                  "build is left in place")
            continue
        print(_shown(judged.path))


def _shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


@step("build", "netlists, index refinement over the fit points given, tables, checks and Liberty",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated"),
       ("--refine-over", check_fit_list_or_none, "fit points whose union sets the index "
        "(default: the fit points among --corners; none: reuse build/index)"),
       ("--constraint-index", check_constraint_index, CONSTRAINT_INDEX_HELP),
       ("--pulse-width", check_pulse_width, PULSE_WIDTH_HELP)])
def do_build(a):
    fit = {p.name for p in aging.fit_points()}
    over = a.refine_over if a.refine_over is not None else [c for c in a.corners if c in fit]
    if over:
        do_refine(argparse.Namespace(cells=a.cells, corners=over, constraint_index=a.constraint_index))
    do_characterise(a)
    do_check_tables(a)
    do_liberty(a)


@step("fit", "fit every table entry over the nine fit points; write the held-out points' results",
      [("--cells", _list(check_cell), "cells, comma-separated")])
def do_fit(a):
    fits = [p.name for p in aging.fit_points()]
    held = [p.name for p in aging.held_out_points()]
    for cell in a.cells:
        summary = fit.write_fit(cell, fits, held)
        laws = ", ".join(f"{name} {count}" for name, count in sorted(summary.items()) if name != "pchip")
        print(f"{cell}: {sum(summary.values())} entries; laws accepted: {laws or 'none'}; "
              f"piecewise-cubic fallback for {summary.get('pchip', 0)}; {len(held)} held-out points written")


def check_form(name: str) -> str:
    if name not in forms.FORMS:
        raise ScantError(f"E121 form '{name}' is not one of {sorted(forms.FORMS)}")
    return name


TABLE_SETS = ("all", "constraints", "delays")


def check_table_set(value: str) -> str:
    if value not in TABLE_SETS:
        raise ScantError(f"E134 tables '{value}' is not one of {', '.join(TABLE_SETS)}")
    return value


@step("fit-forms", "leave-one-out error of each fit form over the nine fit points (build/fit/CELL.forms.csv)",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--forms", _list(check_form), "forms, comma-separated (default: all)"),
       ("--tables", check_table_set, "constraints, delays or all (default: all)")])
def do_fit_forms(a):
    import pandas as pd

    fits = [p.name for p in aging.fit_points()]
    names = a.forms or list(forms.FORMS)
    frames = []
    for cell in a.cells:
        print(f"{cell}: leave-one-out of {len(names)} forms over {len(fits)} fit points")
        rows = pd.DataFrame(fit.compare_forms(cell, fits, names, tables=a.tables or "all", workers=run.workers()))
        path = fit.FIT_DIR / f"{cell}.forms.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        rows.to_csv(path.with_suffix(".csv.tmp"), index=False)
        path.with_suffix(".csv.tmp").replace(path)
        print(f"{_shown(path)}: {len(rows)} rows")
        _rank_forms(rows, names, cell)
        frames.append(rows)
    if len(frames) > 1:
        _rank_forms(pd.concat(frames, ignore_index=True), names, "all cells given")


def _rank_forms(rows, names: list[str], label: str) -> None:
    """Print the forms of each class ranked by leave-one-out error over all nine points, then over the
    points that lie between two others (the held-out points' case), in ps for constraints and in %
    for delay and slew."""
    rows = rows.assign(percent=100 * rows["error_ps"] / rows["value_ps"].abs())
    for constraint, group in rows.groupby("constraint"):
        column, unit = ("error_ps", "ps") if constraint else ("percent", "%")
        kind = "constraints" if constraint else "delay and slew"
        for points, part in (("all nine points", group), ("points between two others", group[group["inside"]])):
            errors = {name: part.loc[part["form"] == name, column].to_numpy() for name in names}
            order = forms.ranked(errors)
            print(f"  {label}, {kind}, {points} ({len(part) // len(names)} values a form):")
            for name, worst, p99, median in order:
                print(f"    {name:34s} worst |error| {worst:8.3f} {unit}, 99th {p99:7.3f} {unit}, "
                      f"median {median:6.3f} {unit}")
            print(f"    least leave-one-out error: {order[0][0]}; the fit takes {fit.FIT_FORM[bool(constraint)]}")


@step("check-constraints", "direct constraint searches at held-out points against the written libraries",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "held-out points, comma-separated")])
def do_check_constraints(a):
    path = check_constraints.OUT_DIR / "results.csv"
    path.unlink(missing_ok=True)
    rows, left_out = [], []
    for corner in a.corners:
        library = liberty.lib_path(corner, liberty.LIB_DIR)
        written = liberty.cell_names(liberty.read_library(library), library) if library.exists() else []
        for cell in a.cells:
            if not kit.cell_spec(cell).constraints:
                continue
            if cell in written:
                rows += check_constraints.check_point(cell, corner, library, check_constraints.CELLS_DIR)
            else:
                print(check_constraints.absence_note(cell, corner, check_constraints.CELLS_DIR, liberty.LIB_DIR,
                                                     check_constraints.OUT_DIR))
                left_out += check_constraints.left_out_rows(cell, corner, check_constraints.OUT_DIR)

    # Record the rows of cells left out beside the gate's own, for the report; the gate judges written ones
    check_constraints.write_rows(rows + left_out, path)
    print(f"{_shown(path)}: {len(rows)} entries of the libraries written, {len(left_out)} of cells left out")
    print(check_constraints.judge(rows))


def check_studied(text: str) -> tuple:
    """(cell, pin) pairs as CELL:PIN, each one of the study's."""
    out = []
    for item in _list(str)(text):
        cell, _, pin = item.partition(":")
        if (cell, pin) not in aid_study.STUDIED:
            raise ScantError(f"E810 '{item}' is not one of the aid study's cells and pins "
                             f"({', '.join(f'{c}:{p}' for c, p in aid_study.STUDIED)})")
        out.append((cell, pin))
    return tuple(out)


@step("aid-study", f"searched margins at {aid_study.STUDY_CORNER} under each rung of the aid ladder and under "
      "an aid a hundred times weaker; writes config/aid_moves.toml",
      [("--run", report.check_run_text, "the run that made the figures, as the file names it"),
       ("--studied", check_studied, "CELL:PIN pairs (default: every kind of the study); a study of some "
        "pairs is written to build/aid_study/, where neither the gate nor the report reads it")])
def do_aid_study(a):
    entries = aid_study.all_entries(a.studied or aid_study.STUDIED)
    print(f"aid study: {len(entries)} entries at {len(characterise.rungs())} rungs, {aid_study.STUDY_CORNER}")
    rows = aid_study.run_study(entries)
    for kind, moved in sorted(aid_study.kind_moves(rows).items()):
        print(f"{kind}: " + ", ".join(f"{rung} {move:.3f} ps" for rung, move in moved.items()))
    # Write a study of some cells apart: the gate and the report read the whole study only
    path = aid_study.write_moves(rows, a.run, aid_study.PART_FILE if a.studied else aid_study.MOVES_FILE)
    print(_shown(path))
    if not a.studied:
        accuracy = report.REPORT_DIR / "accuracy.md"
        print(report.shown(report.replace_section(accuracy, report.AID_HEADING,
                                                  report.aid_markdown(aid_study.read_moves(path), path))))
    past = [r for r in rows if r["move_ps"] is not None and abs(r["move_ps"]) > aid_study.BOUND_PS]
    for r in past:
        print(f"W811 {r['cell']} {r['entry']} at {r['rung']}: the margin moves {r['move_ps']:+.3f} ps against "
              f"an aid {aid_study.WEAKER_FACTOR:g} times weaker, past {aid_study.BOUND_PS} ps")


def check_span(text: str) -> tuple[float, float]:
    """A stated range LOW,HIGH of two numbers, LOW not above HIGH."""
    parts = text.split(",")
    try:
        low, high = (float(v) for v in parts)
    except ValueError as exc:
        raise ScantError(f"E960 range '{text}' is not LOW,HIGH") from exc
    if not (np.isfinite(low) and np.isfinite(high) and 0 <= low <= high):
        raise ScantError(f"E960 range '{text}' is not LOW,HIGH with 0 <= LOW <= HIGH")
    return low, high


def check_entries(text: str) -> str:
    if text not in derate_judge.ENTRY_LISTS:
        raise ScantError(f"E961 entries '{text}' is not one of {', '.join(derate_judge.ENTRY_LISTS)}")
    return text


ENTRIES_HELP = ("ci (default): the fixed entries of each table and the least and greatest aged-over-fresh ratio; "
                "all: every entry of the stated range")


@step("derates", "the SDC of timing derates of each grid point over its fresh library of the same window, "
      "each line judged before it is written: build/lib/CORNER/scant_margin_CORNER.sdc",
      [("--cells", _list(check_cell), "cells, comma-separated"),
       ("--corners", _list(check_corner), "grid points, comma-separated"),
       ("--slews", check_span, "the stated input slew range LOW,HIGH in ps (default: the whole index of each table)"),
       ("--loads", check_span, "the stated load range LOW,HIGH in fF (default: the whole index of each table)"),
       ("--entries", check_entries, ENTRIES_HELP),
       ("--pending", Path, "the pending list that must name every line left out (default signoff/pending)")])
def do_derates(a):
    left_out = []
    for corner in a.corners:
        missed, notes = derate_writer.write_judged_sdc(corner, a.cells, a.slews, a.loads, a.entries or "ci")
        left_out += missed
        for note in notes:
            print(note)
    uncovered = derate_writer.unlisted(left_out, pending.read_rows(a.pending or ROOT / "signoff" / "pending"))
    if uncovered:
        raise ScantError("E962 lines left out of an SDC that signoff/pending does not name: " + "; ".join(uncovered))


@step("derate-judge", "judge a written SDC of one grid point: the derated fresh entries against direct "
      "ngspice runs of the aged cell (5% or 2 ps; checks 2 ps); exits non-zero on any miss",
      [("--sdc", Path, "the SDC as written"),
       ("--corner", check_corner, "its grid point"),
       ("--entries", check_entries, ENTRIES_HELP)])
def do_derate_judge(a):
    rows = derate_judge.judge_sdc(a.sdc, a.corner, entries=a.entries or "ci")
    print(derate_judge.judge(rows))


@step("derate-report", "reports/derates.md from the derate step's records, and its histograms under build/report",
      [("--run", report.check_run_text, "the run that made the figures, as the report names it")])
def do_derate_report(a):
    for path in report.write_derate_report(a.run):
        print(report.shown(path))


@step("time-design", "map the test design with each grid point's library and time it by OpenSTA: aged-library, "
      "derated (the fresh library of its window with its SDC) and fresh nominal STA: build/correlate/CORNER",
      [("--corners", _list(check_corner), "grid points, comma-separated")])
def do_time_design(a):
    for corner in a.corners:
        timing = correlate.time_corner(corner)
        for note in timing.notes:
            print(f"W970 {note}")
        for run, found in timing.runs.items():
            worst_setup = min(found.setup, key=lambda p: p.slack_ps)
            worst_hold = min(found.hold, key=lambda p: p.slack_ps)
            print(f"{corner} {run}: {len(found.setup)} setup paths, worst slack {worst_setup.slack_ps:.2f} ps at "
                  f"{worst_setup.endpoint} (arrival {worst_setup.arrival_ps:.2f} ps); worst hold slack "
                  f"{worst_hold.slack_ps:.2f} ps at {worst_hold.endpoint}")


@step("guardband", "reports/guardband.md: the joint and additive guardbands of the test design from aged-library "
      "and derated STA at every grid point timed",
      [("--run", report.check_run_text, "the run that made the figures, as the report names it")])
def do_guardband(a):
    sources, inputs = guardband_sources()
    top = correlate.design_files(correlate.DESIGN_DIR)[0]
    for path in guardband.write_guardband_report(sources, a.run, design=top, inputs=inputs):
        print(report.shown(path))
        # Print the report's tables: CI shows them in its log
        if path.suffix == ".md":
            print(path.read_text())


def guardband_sources() -> tuple[dict, dict]:
    """D of the test design at every grid point from aged-library and from derated STA, each corner that
    was not timed given with its reason (the pending rows that say why), and what was read."""
    aged, derated = {}, {}
    for point in aging.grid_points():
        corner = point.name
        timing = correlate.read_timing(corner)
        reasons = timing["not_timed"]
        if "aged" in timing["runs"]:
            aged[corner] = guardband.critical_delay(setup_rows(corner, "aged"), f"aged-library STA at {corner}")
        else:
            aged[corner] = guardband.NotTimed(f"not timed: {', '.join(reasons.get('aged', []))}")
        if "derated" not in timing["runs"]:
            derated[corner] = guardband.NotTimed(f"not derate-timed: {', '.join(reasons.get('derated', []))}")
        elif timing["check_lines_missing"]:
            derated[corner] = guardband.NotTimed("no derated D: the SDC lacks the check lines "
                                                 f"{check_errors(corner, timing['check_lines_missing'])}")
        else:
            derated[corner] = guardband.critical_delay(setup_rows(corner, "derated"), f"derated STA at {corner}")
    read = "build/correlate/CORNER/{run}.setup.csv of every grid point"
    return ({"aged-library STA": aged, "derated STA": derated},
            {"aged-library STA": read.format(run="aged"), "derated STA": read.format(run="derated")})


def setup_rows(corner: str, run: str) -> list[dict]:
    """The setup paths of one run as the guardband reads them: arrival, the capture's setup time, slack."""
    return [{"endpoint": p.endpoint, "data_arrival_ps": p.arrival_ps, "setup_ps": p.check_ps, "slack_ps": p.slack_ps}
            for p in correlate.read_run(corner, run, "setup")]


def check_errors(corner: str, keys) -> str:
    """The pending keys of check lines left out of a grid point's SDC, each with its measured error."""
    path = derate_writer.OUT_DIR / f"{corner}.json"
    record = json.loads(path.read_text()) if path.exists() else {}
    errors = {derate_writer.pending_key(r): r.get("error_ps") for r in record.get("left_out", [])}
    return ", ".join(f"{k} ({errors[k]:+.2f} ps)" if errors.get(k) is not None else k for k in keys)


@step("device-test", "the device test of the shift's sign (tests/test_device_shift.py)", [])
def do_device_test(a):
    code = subprocess.call([sys.executable, "-m", "pytest", "-q", str(ROOT / "tests" / "test_device_shift.py")],
                           cwd=ROOT)
    if code:
        raise ScantError(f"E120 the device test failed (pytest exit {code})")


@step("pending-check", "fail if a row of the pending list covers an accuracy gate",
      [("--file", Path, "the pending list (signoff/pending)")])
def do_pending_check(a):
    rows = pending.read_rows(a.file)
    gates = pending.gate_rows(rows)
    if gates:
        raise ScantError("E133 accuracy gates stand on the pending list: " + ", ".join(gates))
    print(f"pending-check: {len(rows)} rows, none covers an accuracy gate")


@step("report", "error histograms per arc class, reports/accuracy.md, reports/accuracy.csv and "
      "reports/accuracy-cells.csv",
      [("--signoff", Path, "signoff's report.json (default build/signoff/ci/report.json)"),
       ("--run", report.check_run_text, "the run that made the figures, as the report names it"),
       ("--history", Path, "a committed account of earlier builds, carried below the figures")])
def do_report(a):
    for path in report.write_report(a.signoff or report.SIGNOFF_JSON, a.run, history=a.history):
        print(report.shown(path))


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="scant-margin", description=__doc__)
    sub = p.add_subparsers(dest="step", required=True)
    for name, (fn, help_text, args) in STEPS.items():
        s = sub.add_parser(name, help=help_text)
        for flag, checker, help_arg in args:
            s.add_argument(flag, type=str, required=flag not in OPTIONAL, help=help_arg,
                           dest=flag.lstrip("-").replace("-", "_"))
        s.set_defaults(_fn=fn, _args=args)
    return p


def main(argv=None) -> int:
    ns = parser().parse_args(argv)
    probes.on_progress = lambda line: print(line, flush=True)
    try:
        for flag, checker, _ in ns._args:
            dest = flag.lstrip("-").replace("-", "_")
            value = getattr(ns, dest)
            if value is not None:
                setattr(ns, dest, checker(value))
        ns._fn(ns)
    except ScantError as exc:
        print(f"scant-margin {ns.step}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
