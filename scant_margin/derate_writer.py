"""The derate SDC of a grid point, judged before it is written"""
from __future__ import annotations

import csv
import fnmatch
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import replace
from pathlib import Path

from . import derate, derate_judge, liberty
from .errors import ScantError

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "derates"
READ_SDC_TCL = Path(__file__).resolve().parent / "sta" / "read_sdc.tcl"


class DerateWriteError(ScantError):
    """E96x: the derate step."""


def pending_key(record: dict) -> str:
    """The pending list's key of a line left out: scant-margin:derate:CLASS/KIND/EARLY_LATE/EDGE/CORNER."""
    klass = record["class"].replace(" ", "-")
    return (f"scant-margin:derate:{klass}/{record['kind']}/{record['early_late']}/{record['edge']}/"
            f"{record['corner']}")


def unlisted(left_out: list[dict], rows: list[tuple[str, str]]) -> list[str]:
    """The keys of lines left out that no row of the pending list covers (its keys may hold *)."""
    keys = [key for key, _ in rows]
    return [pending_key(r) for r in left_out if not any(fnmatch.fnmatchcase(pending_key(r), k) for k in keys)]


def read_with_opensta(sdc_path: Path, fresh_lib: Path) -> str:
    """OpenSTA reads the SDC over the fresh library; any warning or error refuses it."""
    if shutil.which("sta") is None:
        raise DerateWriteError("E963 OpenSTA (sta) is not on PATH: no SDC is written unread")
    with tempfile.TemporaryDirectory(prefix="read_sdc_") as work:
        env = dict(os.environ, LIBERTY=str(fresh_lib), SDC=str(sdc_path), WORK=work)
        try:
            proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(READ_SDC_TCL)], env=env,
                                  capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired as exc:
            raise DerateWriteError(f"E963 OpenSTA did not read {sdc_path} within 300 s") from exc
    output = proc.stdout + proc.stderr
    if proc.returncode != 0 or "Warning" in output or "Error" in output or "scant-margin: read" not in output:
        raise DerateWriteError(f"E964 OpenSTA read {sdc_path} over {fresh_lib} with a warning or an error "
                               f"(exit {proc.returncode}):\n{output[-2000:]}")
    return output


def _line_record(line: derate.DerateLine, corner: str) -> dict:
    return {"corner": corner, "class": line.cell_class, "kind": line.kind, "early_late": line.early_late,
            "edge": line.edge, "factor": line.factor, "cells": list(line.cells)}


def _same_line(row: dict, line: derate.DerateLine) -> bool:
    return (row["class"], row["kind"], row["early_late"], row["edge"]) == \
        (line.cell_class, line.kind, line.early_late, line.edge)


def _write_rows(rows: list[dict], path: Path) -> None:
    tmp = path.with_suffix(".csv.tmp")
    with open(tmp, "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=list(derate_judge.ROW_FIELDS), extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    tmp.replace(path)


def _write_json(data: dict, path: Path) -> None:
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)


def write_judged_sdc(corner: str, cells: list[str], slews=None, loads=None, entries: str = "ci",
                     lib_dir: Path = liberty.LIB_DIR, out_dir: Path = OUT_DIR) -> tuple[list[dict], list[str]]:
    """The SDC of one grid point: factors from its written library over the fresh one of its window,
    every line judged from a candidate SDC, a line that misses (or that OpenSTA would warn on) left out,
    then the SDC written and read by OpenSTA. Returns the lines left out, each with its measured error,
    and the notes to print; a corner without its libraries writes no SDC and says so."""
    notes = []
    fresh_point = derate.fresh_corner(corner)
    aged_lib, fresh_lib = liberty.lib_path(corner, lib_dir), liberty.lib_path(fresh_point, lib_dir)
    sdc_path = derate.sdc_path(corner, lib_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for path in (aged_lib, fresh_lib):
        if not path.exists():
            sdc_path.unlink(missing_ok=True)
            _write_json({"corner": corner, "written": False, "reason": f"no library {path}"},
                        out_dir / f"{corner}.json")
            return [], [f"W965 no SDC at {corner}: {path} is not written"]

    # Take the cells that both libraries hold: a cell left out of a held-out library has no line there
    held = set(liberty.cell_names(liberty.read_library(aged_lib), aged_lib)) & \
        set(liberty.cell_names(liberty.read_library(fresh_lib), fresh_lib))
    present = [c for c in cells if c in held]
    for cell in (c for c in cells if c not in held):
        notes.append(f"W966 {cell} is not in both {aged_lib.name} and {fresh_lib.name}: its class's lines at {corner} "
              "leave it out")
    found = derate.factors(aged_lib, fresh_lib, corner, present, slews, loads)

    # Leave out a check line that no factor brings within 2 ps, and a factor OpenSTA would warn on
    left_out = [dict(_line_record(fit.line, corner), reason="no factor up to 2.0 brings the check within 2 ps of "
                     "the aged table", error_ps=fit.error_ps, worst=fit.worst.name) for fit in found.check_misses]
    candidates = []
    for line in found.lines:
        if line.factor > derate.FACTOR_LIMIT:
            left_out.append(dict(_line_record(line, corner), reason=f"factor above {derate.FACTOR_LIMIT} (OpenSTA "
                                 "warning 469)", error_ps=None, worst=""))
        else:
            candidates.append(line)
    sdc = derate.Sdc(corner, fresh_point, slews, loads, tuple(candidates))

    # Judge every candidate line from the SDC as it would be written
    rows, runs = [], {}
    if candidates:
        candidate_path = derate.write_sdc(sdc, out_dir / f"{corner}.candidate.sdc", liberty.library_name(fresh_point),
                                          fresh_lib)
        rows = derate_judge.judge_sdc(candidate_path, corner, lib_dir, entries=entries, runs=runs)
        candidate_path.unlink()
    kept = []
    for line in candidates:
        judged = [r for r in rows if _same_line(r, line)]
        missed = [r for r in judged if not derate_judge.row_passes(r)]
        if missed:
            worst = max(missed, key=lambda r: abs(float(r["error_ps"])) - float(r["bound_ps"]))
            left_out.append(dict(_line_record(line, corner), reason="the judge's direct runs miss",
                                 error_ps=float(worst["error_ps"]), error_pct=worst.get("error_pct"),
                                 worst=derate_judge.entry_name(worst), missed=len(missed), judged=len(judged)))
        else:
            kept.append(line)

    # Write the SDC of the lines kept, then have OpenSTA read it
    final = derate.write_sdc(replace(sdc, lines=tuple(kept)), sdc_path, liberty.library_name(fresh_point), fresh_lib)
    read_with_opensta(final, fresh_lib)
    if rows:
        _write_rows(rows, out_dir / f"{corner}.csv")
    spreads = [{"class": s.cell_class, "edge": s.edge, "least": s.least.ratio, "greatest": s.greatest.ratio,
                "least_at": s.least.name, "greatest_at": s.greatest.name, "entries": s.entries}
               for s in found.ratios.values()]
    checks = [{"class": f.cell_class, "check": f.check, "edge": f.edge, "factor": f.factor, "error_ps": f.error_ps,
               "worst": f.worst.name, "entries": f.entries} for f in found.checks]
    _write_json({"corner": corner, "written": True, "sdc": str(final), "fresh_corner": fresh_point,
                 "cells": present, "entries": entries, "slews": slews, "loads": loads,
                 "lines": [_line_record(line, corner) for line in kept], "left_out": left_out,
                 "spreads": spreads, "checks": checks, "judged_rows": len(rows), "runs": runs},
                out_dir / f"{corner}.json")
    for record in left_out:
        error = "" if record["error_ps"] is None else f", measured error {record['error_ps']:+.3f} ps"
        notes.append(f"W967 {pending_key(record)} left out of {final.name}: {record['reason']}{error}")
    notes.append(f"{final.relative_to(ROOT) if final.is_relative_to(ROOT) else final}: {len(kept)} lines, "
                 f"{len(left_out)} left out, {len(rows)} entries judged")
    return left_out, notes
