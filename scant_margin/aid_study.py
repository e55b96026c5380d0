"""Convergence aids against weaker ones"""
from __future__ import annotations

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, clock_gate, constraints, kit, probes, pulse_width, run, search
from .characterise import ROOT, Aid
from .errors import ScantError, TableError

STUDY_CORNER = "dv50_vw500"
MOVES_FILE = ROOT / "config" / "aid_moves.toml"
# A study of some of the cells only, which the gate never reads
PART_FILE = ROOT / "build" / "aid_study" / "aid_moves.toml"
# A searched margin moves by at most this much between an aid and one a hundred times weaker
BOUND_PS = 0.5
WEAKER_FACTOR = 100.0
# The cells and constrained pins of each kind that the study searches
STUDIED = (("DFFHQNx1_ASAP7_75t_R", "D"), ("DFFLQNx2_ASAP7_75t_R", "D"), ("DHLx1_ASAP7_75t_R", "D"),
           ("DLLx1_ASAP7_75t_R", "D"), ("ICGx1_ASAP7_75t_R", "ENA"), ("SDFHx1_ASAP7_75t_R", "D"),
           ("SDFHx1_ASAP7_75t_R", "SE"), ("SDFHx1_ASAP7_75t_R", "SI"))


class AidStudyError(ScantError):
    pass


def aid_kind(spec: kit.CellSpec) -> str:
    """The kind of clocked probe a cell takes: flop, scan flop, latch or clock gate."""
    if spec.is_clock_gate:
        return "clock gate"
    if spec.clocked is None:
        raise AidStudyError(f"E801 {spec.name} has no clocked probe, so no convergence aid kind")
    if spec.is_latch:
        return "latch"
    return "scan flop" if any(con.whens for con in spec.constraints) else "flop"


@dataclass(frozen=True)
class StudyEntry:
    """One searched margin of the study: a check entry, or a min_pulse_width entry (`timing_type`)."""

    cell: str
    pin: str
    timing_type: str
    data_rising: bool  # the data edge; a pulse entry: a high pulse
    data_slew_ps: float  # nan for a pulse entry
    clock_slew_ps: float
    when: str = ""

    @property
    def is_pulse(self) -> bool:
        return self.timing_type == pulse_width.TIMING_TYPE

    @property
    def name(self) -> str:
        kind = "rise_constraint" if self.data_rising else "fall_constraint"
        where = f" when {self.when}" if self.when else ""
        if self.is_pulse:
            return f"{self.pin} {self.timing_type} {kind}{where}, clock slew {self.clock_slew_ps:g} ps"
        return (f"{self.pin} {self.timing_type} {kind}{where}, data slew {self.data_slew_ps:g} ps, "
                f"clock slew {self.clock_slew_ps:g} ps")


def study_entries(cell: str, pin: str, pulse: bool = True) -> list[StudyEntry]:
    """Setup and hold of `pin` at both data edges, each with the greatest data slew and the least clock
    slew of the shipped index and the other way round; and the first min_pulse_width group's first level
    at the least clock slew (`pulse`). A slow data edge leaves the floating nets longest between rails."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    con = next((c for c in spec.constraints if c.pin == pin), None)
    if con is None:
        raise AidStudyError(f"E802 {cell} has no setup or hold check on pin {pin} in config/cells.toml")
    setup_type, hold_type = con.timing_types
    when = con.whens[0] if con.whens else ""
    entries = []
    picks = [(rising, i, j) for rising in (True, False) for i, j in ((-1, 0), (0, -1))]
    for timing_type in (setup_type, hold_type):
        x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
        if x is None:
            raise AidStudyError(f"E803 shipped {cell} has no {timing_type} table of {pin}")
        entries += [StudyEntry(cell, pin, timing_type, rising, float(x[0][i]), float(x[1][j]), when)
                    for rising, i, j in picks]
    if pulse:
        group = pulse_width.shipped_groups(cell)[0]
        slews = pulse_width.clock_slews(cell)
        entries.append(StudyEntry(cell, group.pin, pulse_width.TIMING_TYPE, group.levels[0],
                                  math.nan, float(min(slews)), group.when))
    return entries


def all_entries(studied=STUDIED) -> list[StudyEntry]:
    """Every entry of the study: a pulse entry once a cell."""
    out, seen = [], set()
    for cell, pin in studied:
        out += study_entries(cell, pin, pulse=cell not in seen)
        seen.add(cell)
    return out


def searched(entry: StudyEntry, point: characterise.Point, header: kit.Header, aid: Aid, seeds: list) -> tuple:
    """(margin ps, aids its runs named) of one entry with every deck at `aid` alone."""
    spec = kit.cell_spec(entry.cell)
    with characterise.forced_aid(aid), run.recording_aids() as used:
        if entry.is_pulse and spec.is_clock_gate:
            found = clock_gate.widest_pulse(spec, entry.when, entry.data_rising, entry.clock_slew_ps, point, header, seeds)
        elif entry.is_pulse:
            group = next(g for g in pulse_width.shipped_groups(entry.cell) if g.when == entry.when)
            found, _ = pulse_width.widest_entry(spec, group, entry.data_rising, entry.clock_slew_ps, point, header, seeds)
        else:
            output = next(a.pin for a in spec.arcs if a.related_pin == spec.clock_pin)
            side = probes.check_side(spec, entry.pin, entry.when)
            ps = probes.ProbeSetup(spec, output, entry.timing_type, entry.data_rising, entry.data_slew_ps,
                                   entry.clock_slew_ps, probes.constraint_load(entry.cell), entry.pin, side,
                                   entry.when if spec.clocked else "")
            found = constraints.search_entry(ps, point, header, seeds)
    return found.margin_ps, sorted(used)


def first_seed(entry: StudyEntry) -> list:
    """A rough start: the search brackets by doubling from it."""
    if entry.is_pulse:
        return [50.0]
    return [50.0] if entry.timing_type.startswith("setup") else [0.0]


def study_entry(entry: StudyEntry, rungs: tuple) -> list[dict]:
    """One row a rung: the margin under the rung and under the rung a hundred times weaker; a search
    that ngspice stops is a row with its message in place of the margin."""
    spec = kit.cell_spec(entry.cell)
    point = characterise.point_for(entry.cell, STUDY_CORNER)
    header = kit.read_header(spec.group)
    rows, seeds = [], first_seed(entry)
    for aid in rungs:
        row = {"kind": aid_kind(spec), "cell": entry.cell, "entry": entry.name, "rung": aid.name,
               "in_use_ps": None, "weaker_ps": None, "move_ps": None, "error": ""}
        weaker = aid.weaker(WEAKER_FACTOR)
        try:
            row["in_use_ps"], used = searched(entry, point, header, aid, seeds)
            if used != [aid.name]:
                raise AidStudyError(f"E804 {entry.cell} {entry.name}: runs forced to {aid.name} named {used}")
            seeds = [row["in_use_ps"]]
            row["weaker_ps"], _ = searched(entry, point, header, weaker, seeds)
            row["move_ps"] = row["weaker_ps"] - row["in_use_ps"]
        except (run.RunError, search.SearchError, TableError) as exc:
            which = weaker.name if row["in_use_ps"] is not None else aid.name
            row["error"] = f"at {which}: {first_line(str(exc))}"
        rows.append(row)
        if probes.on_progress is not None:
            probes.on_progress(f"aid study {entry.cell} {entry.name}: {aid.name} {describe(row)}")
    return rows


def first_line(text: str) -> str:
    """The ngspice message of a failed run, without its folders."""
    text = re.sub(r": deck '.*$", "", text.splitlines()[0])
    return text.strip()


def describe(row: dict) -> str:
    if row["error"]:
        return f"not measured ({row['error']})"
    return f"{row['in_use_ps']:.3f} ps, weaker {row['weaker_ps']:.3f} ps, move {row['move_ps']:+.3f} ps"


def run_study(entries: list[StudyEntry], rungs: tuple | None = None) -> list[dict]:
    """Every entry at every rung, the entries side by side."""
    rungs = rungs or characterise.rungs()
    with ThreadPoolExecutor(max_workers=max(1, len(entries))) as pool:
        return [row for rows in pool.map(lambda e: study_entry(e, rungs), entries) for row in rows]


def kind_moves(rows: list[dict]) -> dict:
    """Per kind and rung, the largest |move| over the kind's measured rows."""
    out: dict = {}
    for row in rows:
        if row["move_ps"] is None:
            continue
        rungs = out.setdefault(row["kind"], {})
        rungs[row["rung"]] = max(rungs.get(row["rung"], 0.0), abs(row["move_ps"]))
    return out


def _toml_value(value) -> str:
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.4f}"
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(v) for v in value) + "]"
    return str(value)


def write_moves(rows: list[dict], run_text: str, path: Path | None = None) -> Path:
    """The study's file: the largest move per kind, each cell's fingerprint, and every row."""
    path = path or MOVES_FILE
    cells = sorted({row["cell"] for row in rows})
    lines = ["# The convergence aids' moves of searched margins, at dv50_vw500: each rung of the aid ladder",
             f"# against the same aid {WEAKER_FACTOR:g} times weaker.",
             "# Generated by 'scant-margin aid-study' (scant_margin/aid_study.py); do not edit by hand.",
             f"run = {_toml_value(run_text)}", f"corner = {_toml_value(STUDY_CORNER)}",
             f"bound_ps = {BOUND_PS}", "", "[fingerprints]"]
    lines += [f"{cell} = {_toml_value(constraints.constraint_fingerprint(cell))}" for cell in cells]
    for kind, moved in sorted(kind_moves(rows).items()):
        lines += ["", "[[kind]]", f"name = {_toml_value(kind)}",
                  "moves_ps = {" + ", ".join(f"{_toml_value(r)} = {_toml_value(m)}" for r, m in moved.items()) + "}"]
    for row in rows:
        lines += ["", "[[row]]"] + [f"{key} = {_toml_value(value)}" for key, value in row.items() if value is not None]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".toml.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path


def read_moves(path: Path | None = None) -> dict:
    path = path or MOVES_FILE
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError as exc:
        raise AidStudyError(f"E805 the aid study's file {path} is missing: run 'scant-margin aid-study'") from exc
    except tomllib.TOMLDecodeError as exc:
        raise AidStudyError(f"E806 the aid study's file {path} is garbled: {exc}") from exc
    for key in ("fingerprints", "kind", "row"):
        if key not in data:
            raise AidStudyError(f"E806 the aid study's file {path} lacks '{key}'")
    return data


def aid_move(cell: str, used: set, path: Path | None = None) -> float:
    """The largest move measured for a cell's kind at the aids its searches ran at (`used`). Refused: a
    kind with no measured move, a cell studied under another fingerprint, and an aid that the cell's
    searches ran at but at which the study measured no move of its kind."""
    spec = kit.cell_spec(cell)
    kind = aid_kind(spec)
    path = path or MOVES_FILE
    data = read_moves(path)
    studied = data["fingerprints"].get(cell)
    if studied is None:
        raise AidStudyError(f"E807 the aid study ({path}) did not search {cell}: run 'scant-margin aid-study'")
    if studied != constraints.constraint_fingerprint(cell):
        raise AidStudyError(f"E807 {cell} was studied under constraint fingerprint {studied}, its searches run "
                            f"under {constraints.constraint_fingerprint(cell)}: run 'scant-margin aid-study' again")
    found = next((k for k in data["kind"] if k.get("name") == kind), None)
    moves = found.get("moves_ps") if found else None
    if not isinstance(moves, dict) or not moves:
        raise AidStudyError(f"E808 the aid study ({path}) measured no move for the {kind} kind of {cell}")
    if not used:
        raise AidStudyError(f"E809 no convergence aid is recorded for {cell}'s searches")
    unmeasured = sorted(set(used) - set(moves))
    if unmeasured:
        raise AidStudyError(f"E809 {cell}'s searches ran at {unmeasured}, at which the aid study ({path}) measured "
                            f"no move of the {kind} kind")
    values = [moves[a] for a in used]
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0 for v in values):
        raise AidStudyError(f"E806 the aid study's file {path} holds a move of the {kind} kind that is not a "
                            f"number of ps: {values}")
    return float(max(values))
