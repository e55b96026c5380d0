"""Derate SDC judge."""
from __future__ import annotations

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import aging, characterise, check_constraints, clock_gate, constraints, derate, kit, liberty, probes, run
from .errors import ScantError

# The specification's bounds: a delay within 5% of SPICE or 2 ps, whichever is larger; a check within 2 ps
DELAY_PCT = 5.0
DELAY_PS = 2.0
CHECK_PS = 2.0
ENTRY_LISTS = ("ci", "all")
DELAY_TABLES = ("cell_rise", "cell_fall")
CLOCK_ARC_TYPES = ("rising_edge", "falling_edge")
# A Liberty file states its indexes to six significant digits: a value within this share of a range
# end lies in the range
INDEX_RTOL = 1e-5
SOURCES = ("table", "ngspice", "check-constraints")
ROW_FIELDS = ("corner", "cell", "class", "kind", "early_late", "edge", "factor", "timing_type", "table",
              "related_pin", "pin", "when", "i", "j", "slew_ps", "index_2", "index_2_unit", "fresh_ps", "aged_ps",
              "derated_ps", "direct_ps", "error_ps", "error_pct", "bound_ps", "source", "aids", "passes")


class DerateJudgeError(ScantError):
    """E950-E959: the judge of a written SDC."""


# ---------------------------------------------------------------- bounds and the verdict


def delay_bound(direct_ps: float) -> float:
    """The larger of 5% of the direct delay and 2 ps."""
    return max(DELAY_PCT / 100.0 * abs(direct_ps), DELAY_PS)


def _number(row: dict, key: str) -> float:
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError) as exc:
        raise DerateJudgeError(f"E958 a judged row of {row.get('cell')} at {row.get('corner')} holds no {key}") from exc
    if not math.isfinite(value):
        raise DerateJudgeError(f"E958 a judged row of {row.get('cell')} at {row.get('corner')} holds {key} {value}")
    return value


def _bound(row: dict) -> float:
    bound = _number(row, "bound_ps")
    if bound <= 0:
        raise DerateJudgeError(f"E958 a judged row of {row.get('cell')} at {row.get('corner')} holds bound {bound} ps")
    return bound


def row_passes(row: dict) -> bool:
    """|derated - direct| within the row's bound, from its figures (never from its stored verdict)."""
    return abs(_number(row, "error_ps")) <= _bound(row)


def _use(row: dict) -> float:
    """A row's error as a share of its bound: the worst row is the one that uses most of its bound."""
    return abs(_number(row, "error_ps")) / _bound(row)


def line_name(row: dict) -> str:
    return f"{row['class']} {row['kind']} -{row['early_late']} -{row['edge']} {float(row['factor']):.6f}"


def entry_name(row: dict) -> str:
    when = f" when {row['when']}" if row.get("when") else ""
    unit = row.get("index_2_unit", "")
    pct = row.get("error_pct")
    share = f", {float(pct):+.2f}%" if pct not in (None, "") else ""
    return (f"{_number(row, 'error_ps'):+.3f} ps{share} against {_bound(row):.3f} ps at {row['cell']} "
            f"{row['related_pin']}->{row['pin']} {row['timing_type']}{when} {row['table']}[{row['i']}][{row['j']}] "
            f"({_number(row, 'slew_ps'):g} ps, {_number(row, 'index_2'):g} {unit}; derated "
            f"{_number(row, 'derated_ps'):.3f} ps, direct {_number(row, 'direct_ps'):.3f} ps by {row['source']})")


def judge(rows: list[dict]) -> str:
    """The gate: every row within its bound. The text names the worst row of each line; a miss
    raises, naming the worst row past its bound."""
    if not rows:
        raise DerateJudgeError("E951 the derate judge judged no entry")
    lines: dict = {}
    for row in rows:
        lines.setdefault((row["corner"], line_name(row)), []).append(row)
    text = []
    for (corner, name), judged in lines.items():
        worst = max(judged, key=_use)
        past = sum(not row_passes(r) for r in judged)
        text.append(f"{corner} {name}: {len(judged)} entries, {past} past their bound; worst {entry_name(worst)}")
    missed = [r for r in rows if not row_passes(r)]
    if missed:
        worst = max(missed, key=_use)
        raise DerateJudgeError(f"E950 derate judge: {len(missed)} of {len(rows)} entries past their bound; worst "
                               f"{worst['corner']} {line_name(worst)}: {entry_name(worst)}\n" + "\n".join(text))
    return "\n".join(text)


# ---------------------------------------------------------------- the entries of a table


def in_range(index, span) -> list[int]:
    """Positions of an index whose values lie within a stated range (low, high); None takes the whole
    index, and a range that reaches past the index is refused."""
    if span is None:
        return list(range(len(index)))
    low, high = (float(v) for v in span)
    if low < min(index) - INDEX_RTOL * abs(min(index)) or high > max(index) + INDEX_RTOL * abs(max(index)):
        raise DerateJudgeError(f"E955 the stated range {low:g} to {high:g} reaches past the index "
                               f"{min(index):g} to {max(index):g}: its entries cannot all be judged")
    return [k for k, x in enumerate(index)
            if low - INDEX_RTOL * abs(low) <= x <= high + INDEX_RTOL * abs(high)]


def ratio(fresh, aged) -> np.ndarray:
    """Aged over fresh delay, entry by entry; a delay that is not positive is refused."""
    fresh, aged = np.asarray(fresh, dtype=float), np.asarray(aged, dtype=float)
    if fresh.shape != aged.shape:
        raise DerateJudgeError(f"E954 written tables of shape {fresh.shape} and {aged.shape} do not pair")
    if not (fresh > 0).all() or not (aged > 0).all():
        raise DerateJudgeError("E956 a written delay table holds a delay that is not positive")
    return aged / fresh


def listed_entries(fresh_fit, aged_fit, spread) -> list[tuple[int, int]]:
    """The CI list of one table: its four corners, its centre, the entries of highest and lowest
    aged-minus-fresh change at the neighbouring fit points, then the entries of least and greatest
    `spread` (a delay's aged-over-fresh ratio, a check's predicted error), each entry once."""
    spread = np.asarray(spread, dtype=float)
    picks = check_constraints.chosen_entries(fresh_fit, aged_fit)
    if spread.shape != np.asarray(fresh_fit).shape:
        raise DerateJudgeError(f"E954 written tables of shape {spread.shape} and fit tables of shape "
                               f"{np.asarray(fresh_fit).shape} do not pair")
    least = np.unravel_index(int(np.argmin(spread)), spread.shape)
    greatest = np.unravel_index(int(np.argmax(spread)), spread.shape)
    picks += [(int(least[0]), int(least[1])), (int(greatest[0]), int(greatest[1]))]
    return list(dict.fromkeys(picks))


def _sub(table, rows: list[int], cols: list[int]) -> np.ndarray:
    return np.asarray(table, dtype=float)[np.ix_(rows, cols)]


def _same_index(a, b) -> bool:
    return len(a) == len(b) and np.allclose(a, b, rtol=INDEX_RTOL, atol=1e-9)


# ---------------------------------------------------------------- direct runs


def clock_arc_data(spec: kit.CellSpec, kind: str) -> int:
    """The data level whose capture makes a clock-to-Q arc's output edge of `kind`."""
    want = 1 if kind == "cell_rise" else 0
    found = [d for d in (0, 1) if characterise.captured_output(spec.clocked, d) == want]
    return found[0]


def spec_arc(spec: kit.CellSpec, group: dict) -> kit.Arc:
    """The configured arc of a written timing group."""
    found = [a for a in spec.arcs if (a.related_pin, a.pin, a.timing_type)
             == (group["related_pin"], group["pin"], group.get("timing_type", "combinational"))]
    if len(found) != 1:
        raise DerateJudgeError(f"E954 {spec.name} {group['related_pin']}->{group['pin']} "
                               f"{group.get('timing_type', 'combinational')}: config/cells.toml holds "
                               f"{len(found)} such arcs, not one")
    return found[0]


def direct_delay(cell: str, group: dict, kind: str, i: int, j: int, point: characterise.Point,
                 header: kit.Header) -> float:
    """One delay entry (ps) of a timing group by the decks that build its table: a clock gate's as the
    slowest state of its when, a clock-to-Q arc's from the data that makes the edge, a combinational
    arc's from the input edge that makes it."""
    spec = kit.cell_spec(cell)
    slew, load = float(group["index_1"][i]), float(group["index_2"][j])
    if kind not in DELAY_TABLES:
        raise DerateJudgeError(f"E954 {cell}: {kind} is not a delay table")

    # Take a clock gate's group as the slowest state its when allows
    if spec.is_clock_gate:
        rising = kind == "cell_rise"
        states = clock_gate.edge_states(spec.clock_gate, group.get("when", ""), rising)
        if not states:
            raise DerateJudgeError(f"E954 {cell} when '{group.get('when', '')}' allows no state with a {kind} edge")
        jobs = [clock_gate.arc_deck(spec, point, header, levels, rising, slew, load) for levels in states]
        return max(r["cell_delay"] for r in run.run_jobs(jobs)) * 1e12

    # Run a clock-to-Q deck up the aid ladder where ngspice stops it
    arc = spec_arc(spec, group)
    if arc.timing_type in CLOCK_ARC_TYPES:
        data = clock_arc_data(spec, kind)
        result = characterise.run_clock_arc(lambda aid: characterise.clock_arc_deck(
            spec, arc, point, header, data, slew, load, aid=aid))
        return result["cell_delay"] * 1e12
    in_rising = next(r for r in (True, False) if characterise.table_kinds(r, arc)[0] == kind)
    return run.run_single(characterise.arc_deck(cell, arc, point, header, in_rising, slew, load))["cell_delay"] * 1e12


def _check_setup(cell: str, group: dict, kind: str, i: int, j: int) -> constraints.ProbeSetup:
    """The probe setup of one check entry, as the constraint gate builds it."""
    spec = kit.cell_spec(cell)
    output = {a.related_pin: a.pin for a in spec.arcs}
    if group["related_pin"] not in output:
        raise DerateJudgeError(f"E954 {cell}: no arc of {group['related_pin']} to watch for {group['timing_type']}")
    when = group.get("when", "")
    return constraints.ProbeSetup(spec, output[group["related_pin"]], group["timing_type"], kind == "rise_constraint",
                                  float(group["index_1"][i]), float(group["index_2"][j]),
                                  constraints.constraint_load(cell), group["pin"],
                                  probes.check_side(spec, group["pin"], when), when if spec.clocked else "")


def direct_check(cell: str, group: dict, kind: str, i: int, j: int, point: characterise.Point,
                 header: kit.Header, seed_ps: float) -> tuple[float, str]:
    """One check entry (ps) by a direct search seeded at `seed_ps`, and the aids its probes ran at."""
    ps = _check_setup(cell, group, kind, i, j)
    with run.recording_aids() as used:
        found = constraints.search_entry(ps, point, header, [seed_ps], None)
    return found.margin_ps, "; ".join(sorted(used))


# ---------------------------------------------------------------- inputs


def _exists(path: Path, what: str) -> Path:
    if not Path(path).exists():
        raise DerateJudgeError(f"E952 {what} {path} is missing")
    return Path(path)


def _read_result(path: Path) -> dict:
    try:
        return liberty.read_cell_result(path)
    except ScantError as exc:
        raise DerateJudgeError(f"E953 the fit-point result {path} cannot serve the judge's entry list: {exc}") from exc


def _key(group: dict) -> tuple:
    return group["pin"], group["related_pin"], group.get("timing_type", "combinational"), group.get("when", "") or ""


def _table_of(groups: list[dict], key: tuple, kind: str, where: str) -> np.ndarray:
    """A table of the group `key`; a group without when whose check is searched per when state
    is the largest of those states' tables, as the library writes it."""
    found = [g for g in groups if _key(g) == key]
    if not found and not key[3]:
        found = [g for g in groups if _key(g)[:3] == key[:3] and _key(g)[3]]
        if found and all(kind in g["tables"] for g in found):
            return np.max(np.stack([np.asarray(g["tables"][kind], dtype=float) for g in found]), axis=0)
    if len(found) != 1 or kind not in found[0]["tables"]:
        raise DerateJudgeError(f"E954 {where} holds no {kind} of {key[1]}->{key[0]} {key[2]}"
                               + (f" when {key[3]}" if key[3] else ""))
    return np.asarray(found[0]["tables"][kind], dtype=float)


def read_check_constraints(corner: str, out_dir: Path = check_constraints.OUT_DIR) -> dict:
    """The direct searches that check-constraints recorded at a grid point, by (cell, corner,
    timing_type, table, i, j, when); none where it recorded none."""
    path, _ = check_constraints.record_paths(corner, out_dir)
    if not path.exists():
        return {}
    out = {}
    try:
        with open(path, newline="") as fh:
            for row in csv.DictReader(fh):
                if row.get("timing_type") == "min_pulse_width":
                    continue
                key = (row["cell"], row["corner"], row["timing_type"], row["table"], int(row["i"]), int(row["j"]),
                       row.get("when") or "")
                out[key] = {"direct_ps": float(row["direct_ps"]), "data_slew_ps": float(row["data_slew_ps"]),
                            "clock_slew_ps": float(row["clock_slew_ps"]), "aids": row.get("aids") or ""}
    except (KeyError, TypeError, ValueError, csv.Error) as exc:
        raise DerateJudgeError(f"E957 the check-constraints record {path} is garbled: {exc}") from exc
    return out


# ---------------------------------------------------------------- the judge


@dataclass
class Table:
    """One written table a line applies to: fresh and aged groups, the kind, and the entries to judge."""

    cell: str
    group: dict  # the fresh library's timing group
    aged_group: dict | None  # the aged library's same group (None where nothing needs it)
    kind: str
    entries: list = field(default_factory=list)

    def fresh(self, i: int, j: int) -> float:
        return float(self.group["tables"][self.kind][i][j])

    def aged(self, i: int, j: int) -> float | None:
        return None if self.aged_group is None else float(self.aged_group["tables"][self.kind][i][j])


class Judge:
    """What the judge of one SDC at one corner reads once: its libraries, fit-point results and records."""

    def __init__(self, sdc, corner: str, lib_dir: Path, cells_dir: Path, entries: str, check_dir: Path):
        if entries not in ENTRY_LISTS:
            raise DerateJudgeError(f"E955 entry list '{entries}' is not one of {', '.join(ENTRY_LISTS)}")
        aging.grid_point(corner)
        if sdc.corner != corner:
            raise DerateJudgeError(f"E955 the SDC is written for {sdc.corner}, not {corner}")
        if sdc.fresh_corner != derate.fresh_corner(corner):
            raise DerateJudgeError(f"E955 the SDC of {corner} applies over {sdc.fresh_corner}, not the fresh "
                                   f"library of its window {derate.fresh_corner(corner)}")
        for what, pair in (("slew", sdc.slews), ("load", sdc.loads)):
            if pair is not None and (len(pair) != 2 or not all(math.isfinite(float(v)) for v in pair)
                                     or float(pair[0]) > float(pair[1])):
                raise DerateJudgeError(f"E955 the SDC of {corner} states the {what} range {pair}, not (low, high)")
        self.sdc, self.corner, self.entries = sdc, corner, entries
        self.lib_dir, self.cells_dir, self.check_dir = Path(lib_dir), Path(cells_dir), Path(check_dir)
        self.fit = corner in {p.name for p in aging.fit_points()}
        self.fresh_path = _exists(liberty.lib_path(sdc.fresh_corner, self.lib_dir), "fresh library")
        self.aged_path = _exists(liberty.lib_path(corner, self.lib_dir), "aged library")
        self.fresh_lib = liberty.read_library(self.fresh_path)
        self.aged_lib = liberty.read_library(self.aged_path)
        self.fresh_cells = liberty.cell_names(self.fresh_lib, self.fresh_path)
        self.aged_cells = liberty.cell_names(self.aged_lib, self.aged_path)
        self.read: dict = {}
        self.memo: dict = {}
        self.recorded: dict | None = None
        self.points: dict = {}

    # ---------------------------------------------------------- reading

    def class_cells(self, line) -> list[str]:
        """The fresh library's cells of the line's class; they must be the cells the line names."""
        cells = [c for c in self.fresh_cells if derate.cell_class(kit.cell_spec(c)) == line.cell_class]
        if not cells:
            raise DerateJudgeError(f"E953 the SDC of {self.corner} holds a {line.kind} line for class "
                                   f"{line.cell_class}, which has no cell in {self.fresh_path}")
        if line.cells and sorted(line.cells) != sorted(cells):
            raise DerateJudgeError(f"E953 the {line.cell_class} {line.kind} line of the SDC of {self.corner} names "
                                   f"{sorted(line.cells)}; {self.fresh_path} holds {sorted(cells)} of the class")
        return cells

    def groups(self, cell: str, aged: bool, checks: bool) -> list[dict]:
        key = (cell, aged, checks)
        if key not in self.read:
            path = self.aged_path if aged else self.fresh_path
            if aged and cell not in self.aged_cells:
                raise DerateJudgeError(f"E953 {cell} is in {self.fresh_path} but not in the aged library {path}: "
                                       "its written aged tables, which the judge needs, are missing")
            lib = self.aged_lib if aged else self.fresh_lib
            self.read[key] = liberty.constraint_groups(lib, cell, path) if checks else \
                liberty.delay_groups(lib, cell, path)
        return self.read[key]

    def aged_group(self, cell: str, group: dict, kind: str, checks: bool) -> dict:
        found = [g for g in self.groups(cell, True, checks) if _key(g) == _key(group)]
        where = f"{cell} {group['related_pin']}->{group['pin']} {group.get('timing_type')}"
        if len(found) != 1 or kind not in found[0]["tables"]:
            raise DerateJudgeError(f"E954 the aged library {self.aged_path} holds no {kind} of {where}"
                                   + (f" when {group['when']}" if group.get("when") else ""))
        if not (_same_index(found[0]["index_1"], group["index_1"]) and _same_index(found[0]["index_2"], group["index_2"])):
            raise DerateJudgeError(f"E954 {kind} of {where} is on another index in {self.aged_path} than in "
                                   f"{self.fresh_path}")
        return found[0]

    def fit_tables(self, cell: str, group: dict, kind: str, checks: bool) -> tuple[np.ndarray, np.ndarray]:
        """The table at the neighbouring fresh and aged fit points, on the written index."""
        out = []
        for fit_corner in aging.neighbour_fit_points(self.corner):
            path = self.cells_dir / fit_corner / f"{cell}.json"
            result = _read_result(path)
            stored = result.get("constraints", []) if checks else result["arcs"]
            found = [g for g in stored if _key(g)[:3] == _key(group)[:3]]
            if found and not all(_same_index(g["index_1"], group["index_1"]) and _same_index(g["index_2"], group["index_2"])
                                 for g in found):
                raise DerateJudgeError(f"E954 {kind} of {cell} {group['related_pin']}->{group['pin']} is on another "
                                       f"index at fit point {fit_corner} ({path}) than in {self.fresh_path}")
            out.append(_table_of(stored, _key(group), kind, f"fit-point result {path}"))
        return out[0], out[1]

    def tables(self, line) -> list[Table]:
        """Every written table of every cell of the line's class that the line applies to."""
        checks = line.kind == "cell_check"
        out = []
        for cell in self.class_cells(line):
            for group in self.groups(cell, False, checks):
                for kind in group["tables"]:
                    if checks:
                        family = "setup" if line.early_late == "late" else "hold"
                        if not group["timing_type"].startswith(family) or derate.check_key(kind) != line.edge:
                            continue
                    elif kind not in DELAY_TABLES or \
                            derate.delay_key(group["timing_type"], group["timing_sense"], kind) != line.edge:
                        continue
                    needs_aged = checks or self.fit or self.entries == "ci"
                    table = Table(cell, group, self.aged_group(cell, group, kind, checks) if needs_aged else None, kind)
                    table.entries = self.entries_of(table, line, checks)
                    out.append(table)
        if not out:
            raise DerateJudgeError(f"E953 the {line.cell_class} {line.kind} -{line.early_late} -{line.edge} line of the "
                                   f"SDC of {self.corner} applies to no table of {self.fresh_path}")
        return out

    def entries_of(self, table: Table, line, checks: bool) -> list[tuple[int, int]]:
        """The entries of a table within the SDC's stated range: all of them, or the CI list."""
        group = table.group
        where = f"{table.cell} {group['related_pin']}->{group['pin']} {group['timing_type']} {table.kind}"
        try:
            rows = in_range(group["index_1"], self.sdc.slews)
            cols = in_range(group["index_2"], self.sdc.slews if checks else self.sdc.loads)
        except DerateJudgeError as exc:
            raise DerateJudgeError(f"{exc} ({where} in {self.fresh_path})") from exc
        if not rows or not cols:
            return []
        if self.entries == "all":
            return [(i, j) for i in rows for j in cols]
        fresh_fit, aged_fit = self.fit_tables(table.cell, group, table.kind, checks)
        fresh = _sub(group["tables"][table.kind], rows, cols)
        aged = _sub(table.aged_group["tables"][table.kind], rows, cols)
        spread = line.factor * fresh - aged if checks else ratio(fresh, aged)
        picks = listed_entries(_sub(fresh_fit, rows, cols), _sub(aged_fit, rows, cols), spread)
        return [(rows[a], cols[b]) for a, b in picks]

    def point(self, cell: str) -> tuple[characterise.Point, kit.Header]:
        if cell not in self.points:
            self.points[cell] = (characterise.point_for(cell, self.corner), kit.read_header(kit.cell_spec(cell).group))
        return self.points[cell]

    # ---------------------------------------------------------- rows

    def row(self, line, table: Table, i: int, j: int, direct_ps: float, source: str, aids: str = "") -> dict:
        checks = line.kind == "cell_check"
        fresh = table.fresh(i, j)
        derated = fresh * float(line.factor)
        error = derated - direct_ps
        bound = CHECK_PS if checks else delay_bound(direct_ps)
        group = table.group
        return {"corner": self.corner, "cell": table.cell, "class": line.cell_class, "kind": line.kind,
                "early_late": line.early_late, "edge": line.edge, "factor": float(line.factor),
                "timing_type": group["timing_type"], "table": table.kind, "related_pin": group["related_pin"],
                "pin": group["pin"], "when": group.get("when", "") or "", "i": i, "j": j,
                "slew_ps": float(group["index_1"][i]), "index_2": float(group["index_2"][j]),
                "index_2_unit": "ps" if checks else "fF", "fresh_ps": fresh, "aged_ps": table.aged(i, j),
                "derated_ps": derated, "direct_ps": direct_ps, "error_ps": error,
                # Give a check no relative error: a constraint crosses zero and is never divided by
                "error_pct": None if checks else 100.0 * error / direct_ps,
                "bound_ps": bound, "source": source, "aids": aids, "passes": abs(error) <= bound}

    def delay_rows(self, lines: list) -> list[dict]:
        """Rows of the delay lines of one class; each entry run once for all its lines."""
        judged = [(line, table, i, j) for line in lines for table in self.tables(line) for i, j in table.entries]
        wanted = {}
        for line, table, i, j in judged:
            wanted.setdefault(self._delay_key(table, i, j), (table, i, j))
        if not self.fit:
            self._run(wanted, lambda item: self._direct_delay(*item))
        rows = []
        for line, table, i, j in judged:
            if self.fit:
                rows.append(self.row(line, table, i, j, table.aged(i, j), "table"))
            else:
                rows.append(self.row(line, table, i, j, self.memo[self._delay_key(table, i, j)], "ngspice"))
        return rows

    def _delay_key(self, table: Table, i: int, j: int) -> tuple:
        return ("delay", table.cell) + _key(table.group) + (table.kind, i, j)

    def _direct_delay(self, table: Table, i: int, j: int) -> None:
        point, header = self.point(table.cell)
        try:
            value = direct_delay(table.cell, table.group, table.kind, i, j, point, header)
        except ScantError as exc:
            raise DerateJudgeError(f"E959 the direct run of {table.cell} {table.kind}[{i}][{j}] of "
                                   f"{table.group['related_pin']}->{table.group['pin']} at {self.corner} failed: {exc}") from exc
        self.memo[self._delay_key(table, i, j)] = value

    def _run(self, wanted: dict, work) -> None:
        """Run each item of `wanted` not yet known, side by side."""
        todo = [item for key, item in wanted.items() if key not in self.memo]
        if not todo:
            return
        with ThreadPoolExecutor(max_workers=max(1, min(run.workers(), len(todo)))) as pool:
            list(pool.map(run.carried(work), todo))

    def check_rows(self, line) -> list[dict]:
        """Rows of one check line: its entries in order of predicted error, stopping after the first miss."""
        order = []
        for table in self.tables(line):
            for i, j in table.entries:
                predicted = table.fresh(i, j) * float(line.factor) - table.aged(i, j)
                order.append((-abs(predicted), len(order), table, i, j))
        order.sort(key=lambda item: item[:2])
        rows = []
        batch = max(1, run.workers())
        for start in range(0, len(order), batch):
            chunk = [(table, i, j) for _, _, table, i, j in order[start:start + batch]]
            if not self.fit:
                searched = {self._check_key(leaf, i, j): (leaf, i, j) for table, i, j in chunk
                            for leaf in self._leaves(table)}
                self._run(searched, lambda item: self._direct_check(*item))
            for table, i, j in chunk:
                rows.append(self.row(line, table, i, j, *self._check_value(table, i, j)))
            if not all(r["passes"] for r in rows):
                break
        return rows

    def _check_key(self, table: Table, i: int, j: int) -> tuple:
        return ("check", table.cell) + _key(table.group) + (table.kind, i, j)

    def _leaves(self, table: Table) -> list[Table]:
        """The tables whose entries are searched for a check table: a group written without when beside
        when states of its check is their largest, so theirs; any other group, its own."""
        if table.group.get("when"):
            return [table]
        states = [g for g in self.groups(table.cell, False, True)
                  if _key(g)[:3] == _key(table.group)[:3] and g.get("when")]
        if not states:
            return [table]
        return [Table(table.cell, g, self.aged_group(table.cell, g, table.kind, True), table.kind) for g in states]

    def _check_value(self, table: Table, i: int, j: int) -> tuple[float, str, str]:
        """A check entry's direct value, its source and its aids; a group written without when beside
        when states, the largest of theirs."""
        if self.fit:
            return table.aged(i, j), "table", ""
        found = [self.memo[self._check_key(leaf, i, j)] for leaf in self._leaves(table)]
        sources = sorted({s for _, s, _ in found}, key=SOURCES.index)
        aids = "; ".join(sorted({a for _, _, names in found for a in names.split("; ") if a}))
        return max(v for v, _, _ in found), "+".join(sources), aids

    def _direct_check(self, table: Table, i: int, j: int) -> None:
        """A check entry's direct value: recorded by check-constraints at the same entry, else searched."""
        group = table.group
        slews = (float(group["index_1"][i]), float(group["index_2"][j]))
        if self.recorded is None:
            self.recorded = read_check_constraints(self.corner, self.check_dir)
        recorded = self.recorded.get((table.cell, self.corner, group["timing_type"], table.kind, i, j,
                                      group.get("when", "") or ""))
        if recorded and np.allclose((recorded["data_slew_ps"], recorded["clock_slew_ps"]), slews,
                                    rtol=INDEX_RTOL, atol=1e-9):
            self.memo[self._check_key(table, i, j)] = (recorded["direct_ps"], "check-constraints", recorded["aids"])
            return
        point, header = self.point(table.cell)
        try:
            value, aids = direct_check(table.cell, group, table.kind, i, j, point, header, table.aged(i, j))
        except ScantError as exc:
            raise DerateJudgeError(f"E959 the direct search of {table.cell} {group['timing_type']} {table.kind}[{i}][{j}] "
                                   f"at {self.corner} failed: {exc}") from exc
        self.memo[self._check_key(table, i, j)] = (value, "ngspice", aids)


def judge_derates(sdc, corner: str, lib_dir: Path = liberty.LIB_DIR, cells_dir: Path = characterise.CELLS_DIR,
                  entries: str = "ci", runs: dict | None = None,
                  check_dir: Path = check_constraints.OUT_DIR) -> list[dict]:
    """Judge every line of a read SDC at `corner`: the derated fresh entry against the aged cell's
    direct value, on the CI list (`entries="ci"`) or on every entry of the stated range ("all").
    `runs`, where given, takes per class its rows, the entries run directly and those taken from
    check-constraints, and the ngspice jobs asked for and simulated (cache misses). The jobs come from
    the process's run statistics: judge one SDC at a time in a process."""
    judge_of = Judge(sdc, corner, lib_dir, cells_dir, entries, check_dir)
    for line in sdc.lines:
        if line.kind not in ("cell_delay", "cell_check") or line.early_late not in ("early", "late") \
                or line.edge not in ("rise", "fall") or not (math.isfinite(float(line.factor)) and float(line.factor) > 0):
            raise DerateJudgeError(f"E955 the SDC of {corner} holds a garbled line: {line}")
    classes: dict = {}
    for line in sdc.lines:
        classes.setdefault(line.cell_class, []).append(line)
    rows = []
    for cell_class, lines in classes.items():
        before = dict(run.STATS)
        found = judge_of.delay_rows([line for line in lines if line.kind == "cell_delay"])
        for line in (line for line in lines if line.kind == "cell_check"):
            found += judge_of.check_rows(line)
        for line in lines:
            if not any(line_name(r) == line_name(_line_row(line)) for r in found):
                raise DerateJudgeError(f"E953 the {line.cell_class} {line.kind} -{line.early_late} -{line.edge} line "
                                       f"of the SDC of {corner} has no entry within its stated range")
        jobs, simulated = run.STATS["jobs"] - before["jobs"], run.STATS["simulated"] - before["simulated"]
        searched = {_entry(r) for r in found if r["source"] == "ngspice"}
        reused = {_entry(r) for r in found if r["source"] == "check-constraints"}
        if runs is not None:
            runs[cell_class] = {"rows": len(found), "direct_entries": len(searched), "reused_entries": len(reused),
                                "jobs": jobs, "simulated": simulated}
        if probes.on_progress is not None:
            probes.on_progress(f"derate judge {corner} {cell_class}: {len(found)} rows, {len(searched)} entries run "
                               f"directly, {len(reused)} taken from check-constraints, {jobs} ngspice jobs "
                               f"({simulated} simulated)")
        rows += found
    return rows


def _entry(row: dict) -> tuple:
    return tuple(row[k] for k in ("cell", "related_pin", "pin", "timing_type", "when", "table", "i", "j"))


def _line_row(line) -> dict:
    return {"class": line.cell_class, "kind": line.kind, "early_late": line.early_late, "edge": line.edge,
            "factor": line.factor}


def judge_sdc(sdc_path: Path, corner: str, lib_dir: Path = liberty.LIB_DIR, cells_dir: Path = characterise.CELLS_DIR,
              entries: str = "ci", runs: dict | None = None,
              check_dir: Path = check_constraints.OUT_DIR) -> list[dict]:
    """Judge a written SDC at one corner: judge_derates on the SDC as derate reads it against the fresh
    library it names."""
    fresh = _exists(liberty.lib_path(derate.fresh_corner(corner), Path(lib_dir)), "fresh library")
    return judge_derates(derate.applies_over(_exists(sdc_path, "SDC"), fresh), corner, lib_dir, cells_dir, entries,
                         runs, check_dir)
