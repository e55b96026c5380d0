"""Constraint tables of the clocked cells: each entry searched by its cell's kind of probe."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, characterise, clock_gate, flop, kit, latch, probes, run, search
from .characterise import ROOT, ArcIndex, INDEX_DIR, CELLS_DIR, Point, indexed, point_for, refine_index, write_json
from .errors import TableError
from .probes import (RELAXED_MARGIN_PS, ProbeSetup, add_tools, constraint_load,
                     nearest_built, reference_point)


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float, relaxed_ps: float,
               relaxed_transition_ps: float, start: list | None = None) -> run.Job:
    """The probe of one margin by the cell's kind: a flop's continuing its clock cycle (`start`: the
    cycle's states), a latch's at its closing edge (it takes no start), a clock gate's over the CLK-high
    phase."""
    if ps.spec.is_clock_gate:
        return clock_gate.probe_deck(ps, point, header, margin_ps, relaxed_ps)
    if ps.spec.is_latch:
        return latch.latch_probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_transition_ps)
    return flop.probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_transition_ps, start)


def read_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float, job: run.Job) -> search.Probe:
    """A probe's outcome by the cell's kind."""
    if ps.spec.is_clock_gate:
        return clock_gate.read_probe(result, ps, point, relaxed_ps, job)
    if ps.spec.is_latch:
        return latch.read_latch_probe(result, ps, point, relaxed_ps, job)
    return flop.read_probe(result, ps, point, relaxed_ps, job)


def relaxed_clock_to_q(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """The relaxed reference of an entry: a flop's clock-to-Q and output transition (ps) with the data
    settled long before the edge; a latch's transparent D-to-Q and D-to-settled; a clock gate's
    CLK-to-GCLK and GCLK's rise in the enabled cycle."""
    if ps.spec.is_clock_gate:
        return clock_gate.relaxed_clock_to_gclk(ps, point, header)
    if ps.spec.is_latch:
        return latch.relaxed_d_to_q(ps, point, header)
    return flop.relaxed_clock_to_q(ps, point, header)


def search_entry(ps: ProbeSetup, point: Point, header: kit.Header, seeds: list,
                 slope: float | None = None) -> search.SearchResult:
    """One constraint entry: the margin at which clock-to-Q is pushed out by 10%; `slope` is a
    neighbour's log push-out slope near its crossing."""
    if ps.spec.is_clock_gate:
        return clock_gate.search_entry(ps, point, header, seeds, slope)
    relaxed_ps, relaxed_tr = relaxed_clock_to_q(ps, point, header)

    def probe(margin: float) -> search.Probe:
        if ps.spec.is_latch:
            job, result = latch.run_latch_probe(ps, point, header, margin, relaxed_ps, relaxed_tr)
            return latch.read_latch_probe(result, ps, point, relaxed_ps, job)
        job, result = flop.run_probe(ps, point, header, margin, relaxed_ps, relaxed_tr)
        return flop.read_probe(result, ps, point, relaxed_ps, job)

    # Judge a latch hold probe by its disturbance; keep a flop's within its clock cycle
    target = {"target": latch.HOLD_DISTURBANCE} if ps.spec.is_latch and not ps.is_setup else {}
    if not ps.spec.is_latch:
        target["limits"] = flop.margin_limits(ps, point, header)
    deck = latch.LATCH_DECKS[ps.is_setup] if ps.spec.is_latch else "constraint_probe"
    try:
        return search.find_margin(probe, seeds, slope=slope, **target)
    except search.SearchError as exc:
        raise search.SearchError(
            f"{exc}: {ps.spec.name} {ps.timing_type} {'rise' if ps.data_rising else 'fall'}_constraint "
            f"at data slew {ps.data_slew_ps:g} ps, clock slew {ps.clock_slew_ps:g} ps, {point.corner}, "
            f"deck '{deck}'") from exc


def constraint_tables(spec: kit.CellSpec, con: kit.Constraint, timing_type: str, point: Point,
                      header: kit.Header, d_slews, clk_slews, load_ff: float, seeder: Seeder | None = None,
                      memo: dict | None = None, slopes: dict | None = None, when: str = "",
                      aids: dict | None = None) -> dict:
    """rise_constraint / fall_constraint (ps) of one check over (data slew, clock slew).

    Each row (data edge, data slew) is a chain over the clock slews: each entry is seeded from the one
    before it and from the same table at another grid point (`seeder`), and takes the slope of the one
    before it. An entry already in `memo` ((kind, data slew, clock slew) -> ps, searched at this same
    point) is taken from it, not searched again; new results are added to it. The slope of each entry
    searched is added to `slopes` ((kind, data slew, clock slew) -> per ps), and the convergence aids
    its runs took to `aids` (the same key -> names).
    """
    pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
    side = probes.check_side(spec, con.pin, when)
    memo = {} if memo is None else memo
    seeder = seeder or Seeder(None, None)
    # The first entry of each row, (value, slope), for the row below when no other point seeds it
    firsts = {(r, i): (threading.Event(), []) for r in (True, False) for i in range(len(d_slews))}

    def chain(data_rising: bool, i: int) -> list:
        kind = "rise_constraint" if data_rising else "fall_constraint"
        out, previous, before, slope = [], None, None, None
        try:
            for j, clk_slew in enumerate(clk_slews):
                key = (kind, float(d_slews[i]), float(clk_slew))
                if key in memo:
                    previous, before = memo[key], previous
                    out.append((j, previous, None))
                    continue
                ps = ProbeSetup(spec, pin, timing_type, data_rising, d_slews[i], clk_slew, load_ff, con.pin, side, when)
                seeds = seeder.seeds(ps, point, kind, clk_slews, j, previous, before)
                hint = slope or seeder.slope(ps, point, kind)

                # Seed a row's first entry from the two rows above where no other point seeds it
                if not seeds and j == 0 and i > 0:
                    done, above = firsts[(data_rising, i - 1)]
                    done.wait()
                    if above:
                        two_above = None
                        if i > 1:
                            done_two, second = firsts[(data_rising, i - 2)]
                            done_two.wait()
                            two_above = second[0][0] if second else None
                        seeds, hint = extrapolated(above[0][0], two_above), hint or above[0][1]
                with run.recording_aids() as used:
                    result = search_entry(ps, point, header, seeds, hint)
                previous, before, slope = result.margin_ps, previous, result.slope or slope
                if slopes is not None:
                    slopes[key] = result.slope
                if aids is not None:
                    aids[key] = sorted(used)
                if j == 0:
                    firsts[(data_rising, i)][1].append((result.margin_ps, result.slope))
                    firsts[(data_rising, i)][0].set()
                out.append((j, result.margin_ps, result.runs))
        finally:
            firsts[(data_rising, i)][0].set()  # a failed or memo-fed row never holds the one below
        return out

    tables = {k: np.zeros((len(d_slews), len(clk_slews))) for k in ("rise_constraint", "fall_constraint")}
    runs = []
    chains = [(r, i) for r in (True, False) for i in range(len(d_slews))]
    done = [0]

    # Report each finished row to the progress hook
    def counted(row):
        out = chain(*row)
        with probes.PROGRESS_LOCK:
            done[0] += len(out)
            if probes.on_progress is not None:
                probes.on_progress(f"{spec.name} {point.corner} {con.pin} {timing_type}{' when ' + when if when else ''}: {done[0]} of "
                            f"{2 * len(d_slews) * len(clk_slews)} entries")
        return out

    with ThreadPoolExecutor(max_workers=max(1, len(chains))) as pool:
        for (rising, i), results in zip(chains, pool.map(run.carried(counted), chains)):
            kind = "rise_constraint" if rising else "fall_constraint"
            for j, value, n_runs in results:
                tables[kind][i, j] = value
                memo[(kind, float(d_slews[i]), float(clk_slews[j]))] = value
                if n_runs is not None:
                    runs.append(n_runs)
    CONSTRAINT_RUNS.extend(runs)
    return tables




def constraint_fingerprint(cell: str) -> str:
    """What every constraint search of a cell runs with, whatever the grid point."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    con = spec.constraints[0] if spec.constraints else None
    digest = hashlib.sha256()

    # Render the probe and clock-to-Q decks of one reference entry
    if con is not None:
        point = reference_point(cell)
        x = kit.shipped_cell(cell).constraint_index[(con.pin, con.related_pin, con.timing_types[0])]
        pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
        ps = ProbeSetup(spec, pin, con.timing_types[0], True, float(x[0][0]), float(x[1][0]),
                        constraint_load(cell))
        if con.whens:
            ps = dataclasses.replace(ps, data_pin=con.pin, side=probes.check_side(spec, con.pin, con.whens[0]),
                                     when=con.whens[0])
        if spec.is_clock_gate:
            jobs = clock_gate.constraint_decks(spec, header, dataclasses.replace(ps, data_pin=con.pin))
        elif spec.is_latch:
            # Render a latch's probe of each check: its relaxed run is its setup probe
            jobs = [latch.latch_probe_deck(dataclasses.replace(ps, timing_type=t), point, header, 10.0, 50.0, 20.0)
                    for t in con.timing_types]
        else:
            arc = next(a for a in spec.arcs if a.pin == pin and a.related_pin == spec.clocked.clock)
            levels = {**dict(ps.side), con.pin: ps.held_level} if ps.side else None
            # Render the cycle of the first entry too, where the data's edge sets the measured edge
            widest = dataclasses.replace(ps, data_slew_ps=float(x[0][-1]))
            jobs = [flop.probe_deck(ps, point, header, 10.0, 50.0, 20.0, start=[(0.0, "START")]),
                    flop.cycle_deck(ps, point, header, start="START"),
                    flop.cycle_deck(widest, point, header, start="START"), flop.start_deck(ps, point),
                    characterise.clock_arc_deck(spec, arc, point, header, ps.captured_data, ps.clock_slew_ps,
                                                ps.load_ff, start="START", levels=levels)]
        for job in jobs:
            digest.update(job.text.replace(str(ROOT), "$ROOT").encode())

    add_tools(digest, cell)
    digest.update(f"{search.PUSH_OUT} {search.RESOLUTION_PS} {search.MAX_RUNS} {RELAXED_MARGIN_PS}".encode())
    if spec.clocked is not None and not spec.is_latch:
        digest.update(flop.fingerprint_constants().encode())
    if spec.is_clock_gate:
        digest.update(clock_gate.fingerprint_constants().encode())
    if spec.is_latch:
        digest.update(f"{latch.LATCH_OPEN_PS} {latch.SETTLED_SHARE} {latch.HOLD_DISTURBANCE} "
                      f"{latch.CLOSED_SHARE} retry '{latch.RETRY_OPTIONS}'".encode())
    return digest.hexdigest()[:16]


def fingerprint(cell: str, point: Point) -> str:
    """The constraint fingerprint of a cell with the aged netlist of one grid point."""
    digest = hashlib.sha256(constraint_fingerprint(cell).encode())
    digest.update(run.file_hash(Path(point.netlist)).encode())
    return digest.hexdigest()[:16]


def aid_tables(used: dict, tables: dict, d_slews, clk_slews) -> dict:
    """Per table kind, entry by entry, the convergence aids that its search ran at (from `used`,
    (kind, data slew, clock slew) -> names); an entry not in `used` holds None."""
    return {k: [[used.get((k, float(d), float(c))) for c in clk_slews] for d in d_slews] for k in tables}


def aids_by_entry(table: dict) -> dict:
    """(kind, data slew, clock slew) -> aid names of a stored table's entries that recorded them."""
    out = {}
    for kind, rows in table.get("aids", {}).items():
        for i, d in enumerate(table["index_1"]):
            for j, c in enumerate(table["index_2"]):
                if rows[i][j] is not None:
                    out[(kind, float(d), float(c))] = rows[i][j]
    return out


def memo_from(table: dict | None, cell: str, point: Point | None = None) -> dict:
    """(kind, data slew, clock slew) -> ps of a stored constraint table of the same grid point, if it
    was searched with the same netlist, decks and tools (its fingerprint)."""
    memo: dict = {}
    if table and point is not None and table.get("fingerprint") == fingerprint(cell, point):
        for kind, values in table["tables"].items():
            for i, d in enumerate(table["index_1"]):
                for j, c in enumerate(table["index_2"]):
                    memo[(kind, float(d), float(c))] = float(values[i][j])
    return memo


# Runs per constraint entry (probes plus the relaxed run), for reports/runs.md.
CONSTRAINT_RUNS: list = []


REFINE_CONSTRAINT_PS = 1.0  # half the specification's 2 ps, absolute: constraints cross zero


def constraint_key(con: kit.Constraint, timing_type: str, when: str = "") -> str:
    return f"{con.pin}<-{con.related_pin}:{timing_type}" + (f"|{when}" if when else "")


def checks(spec: kit.CellSpec) -> list[tuple]:
    """(constraint, timing_type, when) of every table a cell's constraints search: one a when state."""
    return [(con, timing_type, when) for con in spec.constraints for timing_type in con.timing_types
            for when in (con.whens or ("",))]


def sdf_cond(when: str) -> str:
    """An SDF condition of a when state: ~ for !, & for *, | for +."""
    return when.replace("!", "~").replace("*", "&").replace("+", "|")




@dataclass
class Seeder:
    """Seeds of a table's searches from the same table at another grid point."""

    table: dict | None  # that point's constraint table: index_1, index_2, tables
    point: Point | None  # that point, for its relaxed clock-to-Q
    header: kit.Header | None = None

    def value(self, kind: str, d_slew: float, clk_slew: float) -> float | None:
        """The entry there, interpolated on that point's index."""
        if not self.table:
            return None
        x1, x2 = np.array(self.table["index_1"]), np.array(self.table["index_2"])
        t = np.array(self.table["tables"][kind])
        i = int(np.clip(np.searchsorted(x1, d_slew) - 1, 0, len(x1) - 2))
        j = int(np.clip(np.searchsorted(x2, clk_slew) - 1, 0, len(x2) - 2))
        u = (d_slew - x1[i]) / (x1[i + 1] - x1[i])
        v = (clk_slew - x2[j]) / (x2[j + 1] - x2[j])
        return float((1 - u) * (1 - v) * t[i, j] + u * (1 - v) * t[i + 1, j]
                     + (1 - u) * v * t[i, j + 1] + u * v * t[i + 1, j + 1])

    def ratio(self, ps: ProbeSetup, here: Point) -> float:
        """Relaxed clock-to-Q here over there: constraints scale about as the cell's delay does."""
        if self.point is None or self.header is None or self.point.corner == here.corner:
            return 1.0
        return relaxed_clock_to_q(ps, here, self.header)[0] / relaxed_clock_to_q(ps, self.point, self.header)[0]

    def slope(self, ps: ProbeSetup, here: Point, kind: str) -> float | None:
        """The log push-out slope of the nearest entry there, over the ratio (a margin that scales by
        the ratio has a slope that scales by its inverse); None where that table stored none."""
        slopes = (self.table or {}).get("slopes", {}).get(kind)
        if not slopes:
            return None
        i = int(np.argmin(np.abs(np.array(self.table["index_1"]) - ps.data_slew_ps)))
        j = int(np.argmin(np.abs(np.array(self.table["index_2"]) - ps.clock_slew_ps)))
        value = slopes[i][j]
        return None if value is None else value / self.ratio(ps, here)

    def seeds(self, ps: ProbeSetup, here: Point, kind: str, clk_slews, j: int, previous,
              before: float | None = None) -> list:
        """The entry there scaled by the ratio, moved onto this point's previous entry where there is
        one: of DFFHQNx1's fit points each from its nearest, that seed was 0.69 ps off at the median
        and 5.4 ps at worst, the scaled entry alone 2.3 and 19 ps. With no other point, the line
        through this row's two entries before (`before`, `previous`)."""
        there = self.value(kind, ps.data_slew_ps, clk_slews[j])
        if there is None:
            return extrapolated(previous, before)
        ratio = self.ratio(ps, here)
        if previous is None or j == 0:
            return [there * ratio]
        step = there - self.value(kind, ps.data_slew_ps, clk_slews[j - 1])
        return [previous + step * ratio, previous]


@dataclass
class StateSeeder(Seeder):
    """Seeds of a when state's table from the other state's table of the same check at this point
    (`table`, `point`), moved by the difference between the two states at the point that `own` seeds
    from (`other_there`: the other state's table there)."""

    own: Seeder | None = None
    other_there: dict | None = None

    def seeds(self, ps: ProbeSetup, here: Point, kind: str, clk_slews, j: int, previous,
              before: float | None = None) -> list:
        other_here = self.value(kind, ps.data_slew_ps, clk_slews[j])
        own_there = self.own.value(kind, ps.data_slew_ps, clk_slews[j]) if self.own else None
        if other_here is None:
            return self.own.seeds(ps, here, kind, clk_slews, j, previous, before) if self.own else []
        if own_there is None or not self.other_there:
            return [other_here]
        other_there = Seeder(self.other_there, None).value(kind, ps.data_slew_ps, clk_slews[j])
        return [other_here + (own_there - other_there) * self.own.ratio(ps, here)]


def same_capture(spec: kit.CellSpec, con: kit.Constraint, timing_type: str, when: str, other: str) -> bool:
    """Whether a check stores the same level in two when states at each data edge. Of SDFHx1's states at
    dv0_vw600, seeded from dv0_vw700, the other state's entry moved by the two states' difference there
    was 0.17 to 0.56 ps off at the median for D and SI (0.64 to 0.79 ps the entry there alone) and 2.0
    to 2.7 ps for SE, whose two states store opposite levels (0.84 to 1.0 ps); at dv0_vw700, with no
    point to seed from, the other state's entry alone was 0.6 to 30 ps off, the row's line 1.5 to 2.1."""
    def stored(state: str, rising: bool) -> int:
        side = probes.check_side(spec, con.pin, state)
        return ProbeSetup(spec, "", timing_type, rising, 0.0, 0.0, 0.0, con.pin, side, state).captured_data
    return all(stored(when, rising) == stored(other, rising) for rising in (True, False))


def extrapolated(previous: float | None, before: float | None) -> list:
    """Seeds from a row's two entries before, on an index that doubles at each step: the line through
    them, then the previous entry. At DFFHQNx1's dv0_vw700 that seed was 1.7 ps off at the median and
    3.4 ps at the 90th percentile, the previous entry alone 5.7 and 14 ps."""
    if previous is None:
        return []
    if before is None:
        return [previous]
    return [previous + (previous - before), previous]



def _constraint_simulator(spec, con, timing_type, header, load_ff, known: dict, when: str = ""):
    """simulate(point, d_slews, clk_slews) for refine_index, seeding from the nearest known point;
    entries searched before at the same point (a grown index, a midpoint line) are not searched again."""
    memos: dict = {}
    aids: dict = {}

    def simulate(point, d_slews, clk_slews):
        # Seed from this point's own table first (a midpoint line, a re-run on a grown index)
        if known.get(point.corner):
            seeder = Seeder(known[point.corner], point, header)
        else:
            corner, table = nearest_built(spec.name, point.corner, known)
            seeder = Seeder(table, point_for(spec.name, corner) if corner else None, header)
        used = aids.setdefault(point.corner, {})
        tables = constraint_tables(spec, con, timing_type, point, header, d_slews, clk_slews, load_ff,
                                   seeder, memos.setdefault(point.corner, {}), when=when, aids=used)
        if len(d_slews) > 1 and len(clk_slews) > 1:  # a whole table, not a midpoint line
            known[point.corner] = {"index_1": list(d_slews), "index_2": list(clk_slews),
                                   "tables": {k: v.tolist() for k, v in tables.items()},
                                   "aids": aid_tables(used, tables, d_slews, clk_slews),
                                   "fingerprint": fingerprint(spec.name, point)}
        return tables
    return simulate


def refine_constraints(cell: str, corners: list[str], points: list[Point], header: kit.Header) -> dict:
    """Refine every constraint's index over the given fit points; store the constraint tables searched
    on it in build/index/CELL.CORNER.json."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    searched: dict = {c: {} for c in corners}
    jobs = checks(spec)

    def refine_one(job):
        con, timing_type, when = job
        x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
        if x is None:
            raise TableError(f"E516 shipped {cell} has no {timing_type} table of {con.pin}")
        # Seed from this refinement's own searches only, so a build does not hang on earlier ones
        known: dict = {c: None for c in corners}
        sim = _constraint_simulator(spec, con, timing_type, header, constraint_load(cell), known, when)
        x1, x2, misses = refine_index(x[0], x[1], sim, points, 0.0, REFINE_CONSTRAINT_PS)
        return con, timing_type, when, x1, x2, misses, known

    result = {}
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for con, timing_type, when, x1, x2, misses, known in pool.map(run.carried(refine_one), jobs):
            key = constraint_key(con, timing_type, when)
            result[key] = ArcIndex(x1, x2, list(corners), misses).__dict__
            for c in corners:
                searched[c][key] = known[c]

    # Store the searched tables of each fit point
    for c in corners:
        if searched[c]:
            path = INDEX_DIR / f"{cell}.{c}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            write_json(path, searched[c])
    return result


def shipped_constraint_index(cell: str, corners: list[str]) -> dict:
    """The shipped index of every constraint table, unrefined."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    result = {}
    for con, timing_type, when in checks(spec):
        x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
        if x is None:
            raise TableError(f"E516 shipped {cell} has no {timing_type} table of {con.pin}")
        result[constraint_key(con, timing_type, when)] = ArcIndex([float(v) for v in x[0]], [float(v) for v in x[1]],
                                                                  list(corners), []).__dict__
    return result


def _stored_constraint(cell: str, corner: str, key: str) -> dict | None:
    path = INDEX_DIR / f"{cell}.{corner}.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text()).get(key)
    except json.JSONDecodeError as exc:
        raise TableError(f"E517 {path} is garbled: {exc}") from exc


def constraints_at(spec: kit.CellSpec, point: Point, header: kit.Header, index: dict) -> list:
    """Constraint tables at a grid point: those searched during refinement on the same index, else
    new searches seeded from the nearest grid point built. The checks are searched side by side, but
    the two when states of a check that store the same level in both, one after the other."""

    def one(job, other: dict | None = None) -> dict:
        con, timing_type, when = job
        key = constraint_key(con, timing_type, when)
        x1, x2, misses = indexed(index, key, spec.name)
        stored = _stored_constraint(spec.name, point.corner, key)
        built = _built_constraint(spec.name, point.corner, key)
        here = fingerprint(spec.name, point)
        if stored and stored["index_1"] == x1 and stored["index_2"] == x2 and stored.get("fingerprint") == here:
            tables, searched_slopes, searched_aids = stored["tables"], {}, stored.get("aids", {})

        # Take back this point's own table of a build before, searched with the same fingerprint: searched
        # again, seeded from other points built since, it would cost as much again
        elif built and built["index_1"] == x1 and built["index_2"] == x2 and built.get("fingerprint") == here:
            tables, searched_slopes, searched_aids = built["tables"], built.get("slopes", {}), built.get("aids", {})
        else:
            # Seed from this point's refinement tables, else from the nearest point built
            known = {c.name: _built_constraint(spec.name, c.name, key) for c in aging.grid_points()}
            corner = None
            if stored:
                seeder = Seeder(stored, point, header)
            else:
                corner, table = nearest_built(spec.name, point.corner, known)
                seeder = Seeder(table, point_for(spec.name, corner) if corner else None, header)

            # Seed a second when state from the first at this point, moved by their difference at the
            # nearest point built, where both states store the same level
            other_there = None
            if other is not None and not stored and corner:
                other_there = _built_constraint(spec.name, corner, constraint_key(con, timing_type, other["when"]))
            if other_there and same_capture(spec, con, timing_type, when, other["when"]):
                seeder = StateSeeder(other, point, header, seeder, other_there)
            slopes, used = {}, {}
            memo = memo_from(stored, spec.name, point)
            found = constraint_tables(spec, con, timing_type, point, header, x1, x2,
                                      constraint_load(spec.name), seeder, memo, slopes, when, used)
            tables = {k: v.tolist() for k, v in found.items()}
            searched_slopes = {k: [[slopes.get((k, float(d), float(c))) for c in x2] for d in x1]
                               for k in tables}

            # Keep the aids of entries taken from this point's refinement tables
            if stored:
                used.update(aids_by_entry(stored))
            searched_aids = aid_tables(used, tables, x1, x2)
        found = {"pin": con.pin, "related_pin": con.related_pin, "timing_type": timing_type,
                 "index_1": x1, "index_2": x2, "misses": misses, "tables": tables,
                 "slopes": searched_slopes, "aids": searched_aids,
                 "constraint_fingerprint": constraint_fingerprint(spec.name),
                 "fingerprint": here}

        # Name a check by its when state: a clock gate's enable's, with the other enable low
        if spec.is_clock_gate:
            found["when"], found["sdf_cond"] = clock_gate.check_when(spec, con.pin)
        elif when:
            found["when"], found["sdf_cond"] = when, sdf_cond(when)
        return found

    # Search the when states of one pin and check in turn where the first seeds the second
    def states_in_turn(group: list) -> list:
        found: list = []
        for job in group:
            found.append(one(job, found[-1] if found and job[2] else None))
        return found

    groups: dict = {}
    for job in checks(spec):
        con, timing_type, when = job
        seeded = len(con.whens) == 2 and same_capture(spec, con, timing_type, *con.whens)
        groups.setdefault((con.pin, timing_type) if seeded else job, []).append(job)
    with ThreadPoolExecutor(max_workers=max(1, len(groups))) as pool:
        return [found for group in pool.map(run.carried(states_in_turn), groups.values()) for found in group]


def _built_constraint(cell: str, corner: str, key: str) -> dict | None:
    path = CELLS_DIR / corner / f"{cell}.json"
    if not path.exists():
        return None
    for c in json.loads(path.read_text()).get("constraints", []):
        # Match a clock gate's check, named by its when state but keyed without it, too
        plain = constraint_key(kit.Constraint(c["pin"], c["related_pin"], ()), c["timing_type"])
        if key in (plain, constraint_key(kit.Constraint(c["pin"], c["related_pin"], ()), c["timing_type"],
                                         c.get("when", ""))):
            return c
    return None


