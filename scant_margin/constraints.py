"""Constraint probes and tables."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, kit, netlist, run, search
from .characterise import (CELLS_DIR, INDEX_DIR, ROOT, T_START_PS, TRANSIENT_STOPPED, TSTEP_PS, ArcIndex, Point,
                           _indexed, _ports, _pwl_text, _side_sources, _write_json, captured_output,
                           clock_arc_deck, deck_template, nodeset_of, point_for, pwl_edge, refine_index,
                           start_state_deck, storage_lines)
from .errors import RunError, TableError


def threshold_time(header: kit.Header, slew_ps: float, pct: float, rising: bool) -> float:
    """Time (ps) from the start of a driver-waveform edge to its pct point."""
    share = pct / 100.0 if rising else 1.0 - pct / 100.0
    return float(np.interp(share, header.driver.voltages, header.driver.times_at(slew_ps)))


# A probe decides capture and a push-out against 10%: reltol 3e-3 moves a DFFHQNx1 clock-to-Q at
# dv50_vw500 by 0.03 ps (0.016%) and takes 0.35 s where 1e-3 takes 0.57 s.
PROBE_OPTIONS = "reltol=3e-3"


def probe_step(t_end_ps: float) -> float:
    """Largest step of a pulse-width probe: 1/200 of its run, between 1 and 5 ps. Measured on a
    DFFHQNx1 probe at dv50_vw500: clock-to-Q moves 0.12% from 1 to 5 ps, and the run takes a third."""
    return float(min(5.0, max(TSTEP_PS, round(t_end_ps / 200.0, 1))))


# Largest step of a setup or hold probe, a flop's or a latch's. Against 1/200 of the run (1 to 5 ps),
# DFFHQNx1's 196 entries at dv0_vw700 moved by 0.24 ps at most and the table took 28% less time.
PROBE_MAX_STEP_PS = 5.0
# A probe's output within 10% of the window from its new rail has settled there: the run ends
SETTLED_PCT = 90.0


@dataclass(frozen=True)
class ProbeSetup:
    """One constraint entry's fixed part: which check, which data edge, the two slews and the load."""

    spec: kit.CellSpec
    pin: str  # the output watched
    timing_type: str  # setup_rising / hold_rising (or _falling)
    data_rising: bool
    data_slew_ps: float
    clock_slew_ps: float
    load_ff: float

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def captured_data(self) -> int:
        """Setup: the new data must be captured; hold: the old data must be kept."""
        new = 1 if self.data_rising else 0
        return new if self.is_setup else 1 - new


def _probe_nodes(ps: ProbeSetup, point: Point) -> tuple[dict, str]:
    """Nodes of the probe's ports and the storage lines of its start: .ic on the slave at the old
    output, .nodeset on the master at the data present before the first edge (the old data for
    setup, the kept data for hold)."""
    clocked, sup = ps.spec.clocked, point.supplies
    q_new = captured_output(clocked, ps.captured_data)
    q_start = captured_output(clocked, (0 if ps.data_rising else 1))
    nodes = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", ps.pin: "out"}
    return nodes, storage_lines(clocked, 1 - q_new, q_start, sup)


def start_deck(ps: ProbeSetup, point: Point) -> run.Job:
    """The operating point that every probe of a check and data edge starts from."""
    _, storage = _probe_nodes(ps, point)
    return start_state_deck(ps.spec, point, 0 if ps.data_rising else 1, storage, PROBE_OPTIONS, ps.load_ff,
                            ps.pin, "probe_start")


def start_nodeset(ps: ProbeSetup, point: Point) -> str:
    """.nodeset of every net of the cell at the probes' start, but those the storage lines set."""
    _, storage = _probe_nodes(ps, point)
    return nodeset_of(start_deck(ps, point), storage, point.corner)


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float,
               relaxed_ps: float, relaxed_transition_ps: float, start: str | None = None) -> run.Job:
    """Constraint probe: the data edge `margin_ps` on the relaxed side of the clock (50% points).
    `start` is the .nodeset of its starting state (default: from its start deck)."""
    # Probe a latch at its closing edge
    if ps.spec.is_latch:
        return latch_probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_transition_ps)
    clocked, sup, pct = ps.spec.clocked, point.supplies, header.pct
    q_new = captured_output(clocked, ps.captured_data)
    clk_rising = clocked.clock_edge == "rise"
    in_key = clocked.clock_edge
    d_key = "rise" if ps.data_rising else "fall"
    t50c = threshold_time(header, ps.clock_slew_ps, pct[f"input_threshold_pct_{in_key}"], clk_rising)
    t50d = threshold_time(header, ps.data_slew_ps, pct[f"input_threshold_pct_{d_key}"], ps.data_rising)
    sign = -1.0 if ps.is_setup else 1.0  # setup: data before the clock; hold: after
    t_clk50 = T_START_PS + max(t50c, t50d - sign * margin_ps)
    clock = pwl_edge(header, ps.clock_slew_ps, clk_rising, sup, t_clk50 - t50c)
    data = pwl_edge(header, ps.data_slew_ps, ps.data_rising, sup, t_clk50 + sign * margin_ps - t50d)
    # Set the stop time from the relaxed run
    t_end = max(t_clk50 + 2 * relaxed_ps, max(clock[-1][0], data[-1][0]) + relaxed_ps) \
        + relaxed_transition_ps
    out_key = "rise" if q_new else "fall"
    side_text, nodes = _side_sources({}, sup)
    probe_nodes, storage = _probe_nodes(ps, point)
    nodes.update(probe_nodes)
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=clocked.data, data_edge=d_key,
        clock=clocked.clock, clock_edge=in_key, margin_ps=f"{margin_ps:.6g}",
        data_slew_ps=f"{ps.data_slew_ps:g}", clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, clock_pwl=_pwl_text([(0.0, clock[0][1])] + clock),
        data_pwl=_pwl_text([(0.0, data[0][1])] + data), ports=_ports(ps.spec.name, nodes),
        load_ff=f"{ps.load_ff:g}", storage=storage,
        start=start_nodeset(ps, point) if start is None else start,
        tstep_ps=f"{PROBE_MAX_STEP_PS:g}", probe_options=PROBE_OPTIONS,
        t_end_ps=f"{t_end:.6g}", out_edge=out_key, stop_cmp=">" if q_new else "<",
        v_settled=f"{sup.level(SETTLED_PCT if q_new else 100.0 - SETTLED_PCT):.6g}",
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
    )
    return run.Job("constraint_probe", deck_template("constraint_probe").substitute(values), ("q_final",),
                   ("clk_to_q",))


def read_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float,
               job: run.Job) -> search.Probe:
    """Captured when q_final, the output's last value, sits past its 50% point toward its new value;
    then clock-to-Q."""
    if ps.spec.is_latch:
        return read_latch_probe(result, ps, point, relaxed_ps, job)
    q_new = captured_output(ps.spec.clocked, ps.captured_data)
    mid = point.supplies.level(50.0)
    q_final = result.get("q_final")
    if not isinstance(q_final, (int, float)) or not np.isfinite(q_final):
        raise TableError(f"E520 probe result holds no finite q_final ({q_final!r}): deck '{job.deck}' "
                         f"({ps.timing_type})")
    captured = q_final > mid if q_new else q_final < mid
    if not captured:
        return search.Probe(False)
    if "clk_to_q" not in result:
        raise TableError(f"E515 probe captured but printed no clk_to_q: deck '{job.deck}' "
                         f"({ps.timing_type}, margin in the deck title)")
    return search.Probe(True, (result["clk_to_q"] * 1e12 - relaxed_ps) / relaxed_ps)


# A setup's relaxed run places the data edge 1 ns ahead of the clock in the probe deck itself. DFFHQNx1's
# floating pmos stack nets keep the data edge's history for nanoseconds: at dv50_vw500 clock-to-Q is
# 161.94 ps with the data held from the operating point and 170.41 ps 1 ns after a rising data edge
# (170.04 ps after 4 ns), so a relaxed run without the edge misplaces the 10% push-out.
RELAXED_MARGIN_PS = 1000.0


def relaxed_clock_to_q(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """Clock-to-Q and output transition (ps) with the data settled long before the edge; of a latch,
    its transparent D-to-Q and D-to-settled."""
    if ps.spec.is_latch:
        return relaxed_d_to_q(ps, point, header)
    arc = next(a for a in ps.spec.arcs if a.pin == ps.pin and a.related_pin == ps.spec.clocked.clock)
    job = clock_arc_deck(ps.spec, arc, point, header, ps.captured_data, ps.clock_slew_ps, ps.load_ff)
    res = run.run_single(dataclasses.replace(job, deck="relaxed_clk_to_q"))
    held_ps, held_tr = res["cell_delay"] * 1e12, res["transition"] * 1e12

    # Keep the held data for a hold check: its probes hold the old data from the start too
    if not ps.is_setup:
        return held_ps, held_tr

    # Probe 1 ns ahead for a setup check, the data edge at the driver's shortest slew: 1 ns ahead a
    # 320 ps data edge moves clock-to-Q by 0.01 ps against a 5 ps one (dv0_vw700, dv50_vw500), so one
    # relaxed probe serves every data slew
    shared = dataclasses.replace(ps, data_slew_ps=float(header.driver.slews[0]))
    job = dataclasses.replace(probe_deck(shared, point, header, RELAXED_MARGIN_PS, held_ps, held_tr),
                              deck="relaxed_probe")
    res = run.run_single(job)
    if not read_probe(res, shared, point, held_ps, job).captured:
        raise TableError(f"E528 {ps.spec.name} {ps.timing_type} at {point.corner}: the relaxed probe "
                         f"{RELAXED_MARGIN_PS:g} ps ahead did not capture, deck '{job.deck}'")
    return res["clk_to_q"] * 1e12, held_tr


def search_entry(ps: ProbeSetup, point: Point, header: kit.Header, seeds: list,
                 slope: float | None = None) -> search.SearchResult:
    """One constraint entry: the margin at which clock-to-Q is pushed out by 10%; `slope` is a
    neighbour's log push-out slope near its crossing."""
    relaxed_ps, relaxed_tr = relaxed_clock_to_q(ps, point, header)

    def probe(margin: float) -> search.Probe:
        if ps.spec.is_latch:
            job, result = run_latch_probe(ps, point, header, margin, relaxed_ps, relaxed_tr)
            return read_probe(result, ps, point, relaxed_ps, job)
        job = probe_deck(ps, point, header, margin, relaxed_ps, relaxed_tr)
        return read_probe(run.run_single(job), ps, point, relaxed_ps, job)

    # Judge a latch hold probe by its disturbance
    target = {"target": HOLD_DISTURBANCE} if ps.spec.is_latch and not ps.is_setup else {}
    deck = LATCH_DECKS[ps.is_setup] if ps.spec.is_latch else "constraint_probe"
    try:
        return search.find_margin(probe, seeds, slope=slope, **target)
    except search.SearchError as exc:
        raise search.SearchError(
            f"{exc}: {ps.spec.name} {ps.timing_type} {'rise' if ps.data_rising else 'fall'}_constraint "
            f"at data slew {ps.data_slew_ps:g} ps, clock slew {ps.clock_slew_ps:g} ps, {point.corner}, "
            f"deck '{deck}'") from exc


def constraint_tables(spec: kit.CellSpec, con: kit.Constraint, timing_type: str, point: Point,
                      header: kit.Header, d_slews, clk_slews, load_ff: float, seeder: Seeder | None = None,
                      memo: dict | None = None, slopes: dict | None = None) -> dict:
    """rise_constraint / fall_constraint (ps) of one check over (data slew, clock slew).

    Each row (data edge, data slew) is a chain over the clock slews: each entry is seeded from the one
    before it and from the same table at another grid point (`seeder`), and takes the slope of the one
    before it. An entry already in `memo` ((kind, data slew, clock slew) -> ps, searched at this same
    point) is taken from it, not searched again; new results are added to it. The slope of each entry
    searched is added to `slopes` ((kind, data slew, clock slew) -> per ps).
    """
    pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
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
                ps = ProbeSetup(spec, pin, timing_type, data_rising, d_slews[i], clk_slew, load_ff)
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
                result = search_entry(ps, point, header, seeds, hint)
                previous, before, slope = result.margin_ps, previous, result.slope or slope
                if slopes is not None:
                    slopes[key] = result.slope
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
        with _PROGRESS_LOCK:
            done[0] += len(out)
            if on_progress is not None:
                on_progress(f"{spec.name} {point.corner} {timing_type}: {done[0]} of "
                            f"{2 * len(d_slews) * len(clk_slews)} entries")
        return out

    with ThreadPoolExecutor(max_workers=max(1, len(chains))) as pool:
        for (rising, i), results in zip(chains, pool.map(counted, chains)):
            kind = "rise_constraint" if rising else "fall_constraint"
            for j, value, n_runs in results:
                tables[kind][i, j] = value
                memo[(kind, float(d_slews[i]), float(clk_slews[j]))] = value
                if n_runs is not None:
                    runs.append(n_runs)
    CONSTRAINT_RUNS.extend(runs)
    return tables


REFERENCE_CORNER = "dv0_vw700"
REFERENCE_SHIFT_MV = 12.5  # the netlist writer's output at one shift stands for its form and sign


def constraint_fingerprint(cell: str) -> str:
    """What every constraint search of a cell runs with, whatever the grid point."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    con = spec.constraints[0] if spec.constraints else None
    digest = hashlib.sha256()

    # Render the probe and clock-to-Q decks of one reference entry
    if con is not None:
        sup = aging.supplies(aging.parse_corner(REFERENCE_CORNER).vwin_mv)
        point = Point(REFERENCE_CORNER, sup, Path("NETLIST"), kit.kit_path("models"),
                      kit.nominal_temperature(spec.group))
        x = kit.shipped_cell(cell).constraint_index[(con.pin, con.related_pin, con.timing_types[0])]
        pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
        ps = ProbeSetup(spec, pin, con.timing_types[0], True, float(x[0][0]), float(x[1][0]),
                        constraint_load(cell))
        if spec.is_latch:
            # Render a latch's probe of each check: its relaxed run is its setup probe
            jobs = [latch_probe_deck(dataclasses.replace(ps, timing_type=t), point, header, 10.0, 50.0, 20.0)
                    for t in con.timing_types]
        else:
            arc = next(a for a in spec.arcs if a.pin == pin and a.related_pin == spec.clocked.clock)
            jobs = [probe_deck(ps, point, header, 10.0, 50.0, 20.0, start="START"), start_deck(ps, point),
                    clock_arc_deck(spec, arc, point, header, ps.captured_data, ps.clock_slew_ps,
                                   ps.load_ff, start="START")]
        for job in jobs:
            digest.update(job.text.replace(str(ROOT), "$ROOT").encode())

    add_tools(digest, cell)
    digest.update(f"{search.PUSH_OUT} {search.RESOLUTION_PS} {search.MAX_RUNS} {RELAXED_MARGIN_PS}".encode())
    if spec.is_latch:
        digest.update(f"{LATCH_OPEN_PS} {SETTLED_SHARE} {HOLD_DISTURBANCE} {CLOSED_SHARE} "
                      f"retry '{RETRY_OPTIONS}'".encode())
    return digest.hexdigest()[:16]


def add_tools(digest, cell: str) -> None:
    """Add the aged netlist writer, the models and the tools to a fingerprint's digest."""
    digest.update(netlist.aged_subckts(cell, REFERENCE_SHIFT_MV).encode())
    for path in (kit.kit_path("models"), kit.kit_path("osdi")):
        digest.update(run.file_hash(Path(path)).encode())
    digest.update(run.ngspice_version().encode())
    digest.update(run.spiceinit_text().replace(str(ROOT), "$ROOT").encode())


def fingerprint(cell: str, point: Point) -> str:
    """The constraint fingerprint of a cell with the aged netlist of one grid point."""
    digest = hashlib.sha256(constraint_fingerprint(cell).encode())
    digest.update(run.file_hash(Path(point.netlist)).encode())
    return digest.hexdigest()[:16]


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


def constraint_key(con: kit.Constraint, timing_type: str) -> str:
    return f"{con.pin}<-{con.related_pin}:{timing_type}"


def constraint_load(cell: str) -> float:
    """The output load during constraint probes: the smallest load of the clock-to-Q index."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    return float(min(shipped.index[(a.related_pin, a.pin)][1][0] for a in spec.arcs))


# Called with a line of progress as rows of a constraint table finish (the CLI prints it)
on_progress = None
_PROGRESS_LOCK = threading.Lock()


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


def extrapolated(previous: float | None, before: float | None) -> list:
    """Seeds from a row's two entries before, on an index that doubles at each step: the line through
    them, then the previous entry. At DFFHQNx1's dv0_vw700 that seed was 1.7 ps off at the median and
    3.4 ps at the 90th percentile, the previous entry alone 5.7 and 14 ps."""
    if previous is None:
        return []
    if before is None:
        return [previous]
    return [previous + (previous - before), previous]


def nearest_built(cell: str, corner: str, known: dict) -> tuple[str | None, dict | None]:
    """(corner, tables) of the grid point nearest to `corner` among those known (lattice steps as distance)."""
    here = aging.parse_corner(corner)
    best, best_distance = (None, None), None
    for other, tables in known.items():
        if other == corner or tables is None:
            continue
        there = aging.parse_corner(other)
        distance = abs(there.dvth_mv - here.dvth_mv) / 12.5 + abs(there.vwin_mv - here.vwin_mv) / 50.0
        if best_distance is None or distance < best_distance:
            best, best_distance = (other, tables), distance
    return best


def _constraint_simulator(spec, con, timing_type, header, load_ff, known: dict):
    """simulate(point, d_slews, clk_slews) for refine_index, seeding from the nearest known point;
    entries searched before at the same point (a grown index, a midpoint line) are not searched again."""
    memos: dict = {}

    def simulate(point, d_slews, clk_slews):
        # Seed from this point's own table first (a midpoint line, a re-run on a grown index)
        if known.get(point.corner):
            seeder = Seeder(known[point.corner], point, header)
        else:
            corner, table = nearest_built(spec.name, point.corner, known)
            seeder = Seeder(table, point_for(spec.name, corner) if corner else None, header)
        tables = constraint_tables(spec, con, timing_type, point, header, d_slews, clk_slews, load_ff,
                                   seeder, memos.setdefault(point.corner, {}))
        if len(d_slews) > 1 and len(clk_slews) > 1:  # a whole table, not a midpoint line
            known[point.corner] = {"index_1": list(d_slews), "index_2": list(clk_slews),
                                   "tables": {k: v.tolist() for k, v in tables.items()},
                                   "fingerprint": fingerprint(spec.name, point)}
        return tables
    return simulate


def refine_constraints(cell: str, corners: list[str], points: list[Point], header: kit.Header) -> dict:
    """Refine every constraint's index over the given fit points; store the constraint tables searched
    on it in build/index/CELL.CORNER.json."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    searched: dict = {c: {} for c in corners}
    jobs = [(con, t) for con in spec.constraints for t in con.timing_types]

    def refine_one(job):
        con, timing_type = job
        x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
        if x is None:
            raise TableError(f"E516 shipped {cell} has no {timing_type} table of {con.pin}")
        # Seed from this refinement's own searches only, so a build does not hang on earlier ones
        known: dict = {c: None for c in corners}
        sim = _constraint_simulator(spec, con, timing_type, header, constraint_load(cell), known)
        x1, x2, misses = refine_index(x[0], x[1], sim, points, 0.0, REFINE_CONSTRAINT_PS)
        return con, timing_type, x1, x2, misses, known

    result = {}
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for con, timing_type, x1, x2, misses, known in pool.map(refine_one, jobs):
            key = constraint_key(con, timing_type)
            result[key] = ArcIndex(x1, x2, list(corners), misses).__dict__
            for c in corners:
                searched[c][key] = known[c]

    # Store the searched tables of each fit point
    for c in corners:
        if searched[c]:
            path = INDEX_DIR / f"{cell}.{c}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            _write_json(path, searched[c])
    return result


def shipped_constraint_index(cell: str, corners: list[str]) -> dict:
    """The shipped index of every constraint table, unrefined."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    result = {}
    for con in spec.constraints:
        for timing_type in con.timing_types:
            x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
            if x is None:
                raise TableError(f"E516 shipped {cell} has no {timing_type} table of {con.pin}")
            result[constraint_key(con, timing_type)] = ArcIndex([float(v) for v in x[0]], [float(v) for v in x[1]],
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
    new searches seeded from the nearest grid point built. The checks are searched side by side."""

    def one(job) -> dict:
        con, timing_type = job
        key = constraint_key(con, timing_type)
        x1, x2, misses = _indexed(index, key, spec.name)
        stored = _stored_constraint(spec.name, point.corner, key)
        if stored and stored["index_1"] == x1 and stored["index_2"] == x2 \
                and stored.get("fingerprint") == fingerprint(spec.name, point):
            tables, searched_slopes = stored["tables"], {}
        else:
            # Seed from this point's refinement tables, else from the nearest point built
            known = {c.name: _built_constraint(spec.name, c.name, key) for c in aging.grid_points()}
            if stored:
                seeder = Seeder(stored, point, header)
            else:
                corner, table = nearest_built(spec.name, point.corner, known)
                seeder = Seeder(table, point_for(spec.name, corner) if corner else None, header)
            slopes: dict = {}
            found = constraint_tables(spec, con, timing_type, point, header, x1, x2,
                                      constraint_load(spec.name), seeder, memo_from(stored, spec.name, point),
                                      slopes)
            tables = {k: v.tolist() for k, v in found.items()}
            searched_slopes = {k: [[slopes.get((k, float(d), float(c))) for c in x2] for d in x1]
                               for k in tables}
        return {"pin": con.pin, "related_pin": con.related_pin, "timing_type": timing_type,
                "index_1": x1, "index_2": x2, "misses": misses, "tables": tables,
                "slopes": searched_slopes, "constraint_fingerprint": constraint_fingerprint(spec.name)}

    jobs = [(con, timing_type) for con in spec.constraints for timing_type in con.timing_types]
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        return list(pool.map(one, jobs))


def _built_constraint(cell: str, corner: str, key: str) -> dict | None:
    path = CELLS_DIR / corner / f"{cell}.json"
    if not path.exists():
        return None
    for c in json.loads(path.read_text()).get("constraints", []):
        if constraint_key(kit.Constraint(c["pin"], c["related_pin"], ()), c["timing_type"]) == key:
            return c
    return None


# ---------------------------------------------------------------- latch checks at the closing edge

# A latch probe holds its latch open from the operating point for at least this long before the
# closing edge's 50% point
LATCH_OPEN_PS = 500.0
# A latch's output within 10% of the window from a rail has settled there
SETTLED_SHARE = 0.10
# A latch hold probe passes while its output stays within 10% of the window from the stored rail
HOLD_DISTURBANCE = 0.10
# A clock within 10% of the window from its closed rail at the end of a run has closed the latch
CLOSED_SHARE = 0.10
LATCH_DECKS = {True: "latch_setup_probe", False: "latch_hold_probe"}
RETRY_OPTIONS = ""  # ngspice's own reltol, 1e-3
# Titles of the latch probes run again at ngspice's own reltol, for reports/runs.md
RETRIED: list = []


def closing_edge(clocked: kit.Clocked) -> str:
    """The edge that closes a latch: the other one than its opening clock edge."""
    return kit.OTHER_EDGE[clocked.clock_edge]


def latch_storage(ps: ProbeSetup, point: Point) -> str:
    """.ic of the latch loop at the old output: the old data, which the open latch passes."""
    old = 0 if ps.data_rising else 1
    return storage_lines(ps.spec.clocked, captured_output(ps.spec.clocked, old), old, point.supplies)


def latch_probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float,
                     relaxed_ps: float, relaxed_settled_ps: float, options: str = PROBE_OPTIONS) -> run.Job:
    """Latch probe: the clock open from the operating point, then its closing edge; the data edge
    `margin_ps` on the relaxed side of it (before it for setup, after it for hold, 50% points).
    `relaxed_ps` and `relaxed_settled_ps` are the relaxed D-to-Q and D-to-settled; `options` the
    solver options (the probes' own, or ngspice's own reltol on a retry).

    It takes no start .nodeset: its own operating point, with the latch open, takes 0.015 s of a
    0.30 s run at dv50_vw500 (DHLx1, gmin stepping) against one started from a start state."""
    clocked, sup, pct = ps.spec.clocked, point.supplies, header.pct
    closing = closing_edge(clocked)
    clk_rising = closing == "rise"
    d_key = "rise" if ps.data_rising else "fall"
    t50c = threshold_time(header, ps.clock_slew_ps, pct[f"input_threshold_pct_{closing}"], clk_rising)
    t50d = threshold_time(header, ps.data_slew_ps, pct[f"input_threshold_pct_{d_key}"], ps.data_rising)
    sign = -1.0 if ps.is_setup else 1.0  # setup: data before the closing edge; hold: after

    # Close the latch after its open time, and after both edges can start
    t_close = max(LATCH_OPEN_PS, T_START_PS + t50c, T_START_PS + t50d - sign * margin_ps)
    t_data = t_close + sign * margin_ps
    clock = pwl_edge(header, ps.clock_slew_ps, clk_rising, sup, t_close - t50c)
    data = pwl_edge(header, ps.data_slew_ps, ps.data_rising, sup, t_data - t50d)

    # Run twice the relaxed D-to-Q and D-to-settled past the last input edge
    t_end = max(t_data, clock[-1][0], data[-1][0]) + 2 * (relaxed_ps + relaxed_settled_ps)
    q_new = captured_output(clocked, 1 if ps.data_rising else 0)
    out_key = "rise" if q_new else "fall"
    settled = 100.0 * (1 - SETTLED_SHARE if q_new else SETTLED_SHARE)
    nodes = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", ps.pin: "out"}
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=clocked.data, data_edge=d_key,
        clock=clocked.clock, closing_edge=closing, pin=ps.pin, margin_ps=f"{margin_ps:.6g}",
        data_slew_ps=f"{ps.data_slew_ps:g}", clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner,
        temp_c=f"{point.temp_c:g}", models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}",
        vss=f"{sup.vss:.6g}", clock_pwl=_pwl_text([(0.0, clock[0][1])] + clock),
        data_pwl=_pwl_text([(0.0, data[0][1])] + data), ports=_ports(ps.spec.name, nodes),
        load_ff=f"{ps.load_ff:g}", storage=latch_storage(ps, point),
        tstep_ps=f"{PROBE_MAX_STEP_PS:g}", probe_options=options, t_close_ps=f"{t_close:.6g}",
        t_settled_ps=f"{t_data + (1 + search.PUSH_OUT) * relaxed_settled_ps:.6g}",
        t_end_ps=f"{t_end:.6g}", t_run_ps=f"{t_end + TSTEP_PS:.6g}", out_edge=out_key,
        v_data=f"{sup.level(pct[f'input_threshold_pct_{d_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}", v_settled=f"{sup.level(settled):.6g}",
    )
    name = LATCH_DECKS[ps.is_setup]
    if ps.is_setup:
        return run.Job(name, deck_template(name).substitute(values), ("q_final", "q_settled", "clk_final"),
                       ("d_to_q", "d_to_settled"))
    return run.Job(name, deck_template(name).substitute(values), ("q_max", "q_min", "clk_final"))


def run_latch_probe(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float, relaxed_ps: float,
                    relaxed_settled_ps: float, deck: str | None = None) -> tuple[run.Job, dict]:
    """Run a latch probe at the probes' options, and once more at ngspice's own reltol (1e-3) where
    its transient stops on a timestep too small: at 3e-3 a DHLx1 hold probe at dv0_vw700 (data slew
    20 ps, clock slew 320 ps, 40.08 ps after closing) stopped at node n_m0_g and ran at 1e-3. A deck
    that fails at both raises, never reads as a failed probe. `deck` names the run in messages."""
    job = latch_probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_settled_ps)
    job = dataclasses.replace(job, deck=deck or job.deck)
    try:
        return job, run.run_single(job)
    except RunError as exc:
        if TRANSIENT_STOPPED not in str(exc):
            raise
        job = dataclasses.replace(job, text=latch_probe_deck(ps, point, header, margin_ps, relaxed_ps,
                                                             relaxed_settled_ps, RETRY_OPTIONS).text)
        RETRIED.append(job.text.splitlines()[0])
        return job, run.run_single(job)


def _latch_value(result: dict, name: str, ps: ProbeSetup, job: run.Job) -> float:
    value = result.get(name)
    if not isinstance(value, (int, float)) or not np.isfinite(value):
        raise TableError(f"E573 latch probe result holds no finite {name} ({value!r}): deck '{job.deck}' "
                         f"({ps.spec.name} {ps.timing_type})")
    return float(value)


def latch_settled(value: float, q_new: int, sup) -> bool:
    """Whether a latch's output lies within the settled share of the window from the new rail."""
    return abs(value - (sup.vdd if q_new else sup.vss)) <= SETTLED_SHARE * sup.window


def require_closed(result: dict, ps: ProbeSetup, point: Point, job: run.Job) -> None:
    """A latch run must end with its clock at the closed rail: else it has no closed phase."""
    sup = point.supplies
    clk_final = _latch_value(result, "clk_final", ps, job)
    closed_rail = sup.vdd if closing_edge(ps.spec.clocked) == "rise" else sup.vss
    if abs(clk_final - closed_rail) > CLOSED_SHARE * sup.window:
        raise TableError(f"E574 {ps.spec.name} {ps.timing_type}: the clock ends at {clk_final:.4g} V, not "
                         f"within {CLOSED_SHARE:.0%} of the window from its closed rail {closed_rail:.4g} V, "
                         f"so the run has no closed phase: deck '{job.deck}'")


def read_latch_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float,
                     job: run.Job) -> search.Probe:
    """Setup: passed the new value when Q has settled at it by 10% past the relaxed D-to-settled and
    stays there to the end; then the D-to-Q push-out. Hold: Q's largest excursion from its stored
    rail while closed, over the window, as the push-out."""
    clocked, sup = ps.spec.clocked, point.supplies
    require_closed(result, ps, point, job)

    # Read the hold probe's excursion from the stored rail toward the other one. An overshoot past
    # the stored rail keeps the value and is not counted: DLLx1's Q overshoots by 7.1% of the window
    # with its data falling at the closing edge (dv50_vw500, 40 ps slews)
    q_new = captured_output(clocked, 1 if ps.data_rising else 0)
    if not ps.is_setup:
        q_max, q_min = _latch_value(result, "q_max", ps, job), _latch_value(result, "q_min", ps, job)
        if q_max < q_min:
            raise TableError(f"E573 latch probe result holds q_max {q_max:.4g} V below q_min {q_min:.4g} V: "
                             f"deck '{job.deck}' ({ps.spec.name} {ps.timing_type})")
        excursion = q_max - sup.vss if q_new else sup.vdd - q_min
        return search.Probe(True, max(excursion, 0.0) / sup.window)

    # Read the setup probe's settled values, then its D-to-Q
    q_settled, q_final = _latch_value(result, "q_settled", ps, job), _latch_value(result, "q_final", ps, job)
    if not (latch_settled(q_settled, q_new, sup) and latch_settled(q_final, q_new, sup)):
        return search.Probe(False)
    if "d_to_q" not in result:
        raise TableError(f"E575 latch probe settled at the new value but printed no d_to_q: deck "
                         f"'{job.deck}' ({ps.spec.name} {ps.timing_type}, margin in the deck title)")
    return search.Probe(True, (result["d_to_q"] * 1e12 - relaxed_ps) / relaxed_ps)


def relaxed_d_to_q(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """Transparent D-to-Q and D-to-settled (ps) of the entry's data edge, data slew and load: the
    setup probe with the data edge 1 ns before the closing edge, at the driver's shortest clock slew,
    so that one run serves setup and hold and every clock slew (the clock edge comes after both)."""
    setup_type = "setup" + kit.CONSTRAINT_SUFFIX[closing_edge(ps.spec.clocked)]
    shared = dataclasses.replace(ps, timing_type=setup_type, clock_slew_ps=float(header.driver.slews[0]))

    # End the run with the closing edge, its output settled long before; its q_settled is not read
    job, res = run_latch_probe(shared, point, header, RELAXED_MARGIN_PS, 0.0, 0.0, "relaxed_latch_probe")
    require_closed(res, shared, point, job)
    q_new = captured_output(ps.spec.clocked, 1 if ps.data_rising else 0)
    passed = latch_settled(_latch_value(res, "q_final", shared, job), q_new, point.supplies) \
        and "d_to_q" in res and "d_to_settled" in res
    if not passed or res["d_to_settled"] * 1e12 > RELAXED_MARGIN_PS / 2:
        raise TableError(f"E576 {ps.spec.name} {ps.timing_type} at {point.corner}: the relaxed latch probe "
                         f"{RELAXED_MARGIN_PS:g} ps ahead did not settle at the new value within "
                         f"{RELAXED_MARGIN_PS / 2:g} ps, deck '{job.deck}'")
    return res["d_to_q"] * 1e12, res["d_to_settled"] * 1e12
