"""Minimum pulse width of a flop's or a latch's clock pin."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, kit, run, search
from .characterise import (AID_LADDER, CELLS_DIR, ROOT, T_START_PS, Aid, Point, aid_ladder, first_aid, captured_output, deck_template,
                           nodeset_of, point_for, port_nodes, pwl_edge, side_sources, storage_lines)
from .probes import (NO_START, PROBE_OPTIONS, add_tools, constraint_load, nearest_built, probe_step, run_retries,
                     reference_point, threshold_time)
from .errors import RunError, TableError

TIMING_TYPE = "min_pulse_width"
KIND = {True: "rise_constraint", False: "fall_constraint"}  # high pulse, low pulse
# The wide-pulse reference: a pulse of 1 ns, as long as the relaxed data of a setup probe, and a run
# that ends 1 ns after its last edge (DFFHQNx1's clock-to-Q is 130 ps at dv50_vw500)
WIDE_PULSE_PS = 1000.0
WIDE_SETTLE_PS = 1000.0
TEMPLATE_VARIABLE = "constrained_pin_transition"
# A search with no seed starts from 0.6 of the wide clock-to-Q: DFFHQNx1's widths at a 5 ps clock slew
# lay between 0.39 and 0.74 of it at dv0_vw700 and dv50_vw500, both levels and when states
WIDE_SHARE = 0.6

# Pulse-width runs per entry (probes plus the wide run), for reports/runs.md
PULSE_RUNS: list = []
_PROGRESS_LOCK = threading.Lock()


# ---------------------------------------------------------------- the shipped groups


@dataclass(frozen=True)
class ShippedPulseGroup:
    """One min_pulse_width group of the shipped cell: its when state, template and the tables it lists
    (a latch's lists its transparent pulse alone)."""

    pin: str
    related_pin: str
    when: str
    sdf_cond: str
    template: str
    kinds: tuple = tuple(KIND.values())

    @property
    def levels(self) -> tuple:
        """The pulse levels of the kinds listed: True for a high pulse, False for a low one."""
        return tuple(high for high, kind in KIND.items() if kind in self.kinds)

    def data_level(self, clocked: kit.Clocked) -> int:
        """D's level throughout the pulse: 1 for when "D", 0 for "!D"."""
        if self.when == clocked.data:
            return 1
        if self.when == f"!{clocked.data}":
            return 0
        raise TableError(f"E594 min_pulse_width when '{self.when}' is not {clocked.data} or !{clocked.data}")

    def states(self, spec: kit.CellSpec) -> list[tuple[int, tuple]]:
        """(D's level, the other inputs' levels) of every state of the when, each storing the same level:
        a flop with D alone has the one state of "D" or "!D"."""
        clocked = spec.clocked
        inputs = tuple(p for p in spec.inputs if p != clocked.clock)
        if inputs == (clocked.data,):
            return [(self.data_level(clocked), ())]
        found = kit.when_states(self.when, inputs)
        stored = {kit.selected(clocked, levels) for levels in found}
        if len(stored) != 1:
            raise TableError(f"E594 min_pulse_width when '{self.when}' of {spec.name} holds states that store "
                             f"{sorted(stored) or 'nothing'}, not one level")
        return [(levels[clocked.data], tuple(sorted((p, v) for p, v in levels.items() if p != clocked.data)))
                for levels in found]


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def shipped_groups(cell: str) -> list[ShippedPulseGroup]:
    """The min_pulse_width groups of the shipped cell's clock pin, in the shipped order."""
    spec = kit.cell_spec(cell)
    if spec.clock_pin is None:
        raise TableError(f"E594 cell {cell} has no [clocked] or [clock_gate] description, so no clock pin")
    path = kit.library_path(spec.group)
    group = kit.parse_library(path).get_group("cell", cell)
    if group is None:
        raise TableError(f"E594 shipped Liberty {path} has no cell {cell}")
    header = kit.read_header(spec.group)
    out = []
    for pin in group.get_groups("pin"):
        if _unquote(pin.args[0]) != spec.clock_pin:
            continue
        for timing in pin.get_groups("timing"):
            if timing["timing_type"] is None or _unquote(timing["timing_type"]) != TIMING_TYPE:
                continue
            names = {_unquote(t.args[0]) for kind in KIND.values() for t in timing.get_groups(kind)}
            kinds = tuple(kind for kind in KIND.values() if timing.get_groups(kind))
            if len(names) != 1 or timing["when"] is None or timing["related_pin"] is None:
                raise TableError(f"E594 a min_pulse_width group of shipped {cell} in {path} states no when, "
                                 f"no related_pin, or templates {sorted(names)} instead of one")
            name = names.pop()
            template = header.templates.get(name)
            if template is None or template.get("variable_1") != TEMPLATE_VARIABLE or "variable_2" in template:
                raise TableError(f"E594 template {name} of shipped {cell} is not a one-variable "
                                 f"{TEMPLATE_VARIABLE} template of the header {path}")
            sdf = _unquote(timing["sdf_cond"]) if timing["sdf_cond"] is not None else _unquote(timing["when"])
            out.append(ShippedPulseGroup(spec.clock_pin, _unquote(timing["related_pin"]),
                                         _unquote(timing["when"]), sdf, name, kinds))
    if not out:
        raise TableError(f"E594 shipped {cell} in {path} has no min_pulse_width group on {spec.clock_pin}")
    return out


def clock_slews(cell: str) -> list[float]:
    """The clock-slew index: the shipped template's, read from the header."""
    spec = kit.cell_spec(cell)
    names = {g.template for g in shipped_groups(cell)}
    indexes = {tuple(float(v) for v in kit.read_header(spec.group).templates[n]["index_1"]) for n in names}
    if len(indexes) != 1:
        raise TableError(f"E594 the min_pulse_width templates of shipped {cell} state different indexes")
    return list(indexes.pop())


def template_name(cell: str, when: str) -> str:
    for g in shipped_groups(cell):
        if g.when == when:
            return g.template
    raise TableError(f"E594 shipped {cell} has no min_pulse_width group when '{when}'")


# ---------------------------------------------------------------- the probe deck


@dataclass(frozen=True)
class PulseSetup:
    """One pulse-width entry's fixed part: the pulse's level, D's level, the clock slew and the load."""

    spec: kit.CellSpec
    pin: str  # the output watched
    high: bool  # a high pulse (rise_constraint) or a low one (fall_constraint)
    data: int  # D's level throughout: the when state, the new value
    clock_slew_ps: float
    load_ff: float
    side: tuple = ()  # ((pin, level), ...) of the other inputs, where the cell has more than D
    group_when: str = ""  # the shipped group's when, where the cell has more than D

    @property
    def kind(self) -> str:
        return KIND[self.high]

    @property
    def capture_at_first_edge(self) -> bool:
        """A pulse of the level that follows the capture edge captures at its first edge; the other
        level opens the master during the pulse and captures at the closing edge. A latch's capture
        edge is its opening edge, so its transparent pulse passes D from its first edge on."""
        return self.high == (self.spec.clocked.clock_edge == "rise")

    @property
    def q_new(self) -> int:
        clocked = self.spec.clocked
        if not self.side:
            return captured_output(clocked, self.data)
        return captured_output(clocked, kit.selected(clocked, {**dict(self.side), clocked.data: self.data}))

    @property
    def when(self) -> str:
        return self.group_when or (self.spec.clocked.data if self.data else f"!{self.spec.clocked.data}")


def _storage(setup: PulseSetup, sup: aging.Supplies) -> str:
    """.ic of the slave at the old output; .nodeset of the master at the new value where the clock
    starts at rest (master open to D), at the old value where it starts active (master closed)."""
    q_old = 1 - setup.q_new
    return storage_lines(setup.spec.clocked, q_old, setup.q_new if setup.capture_at_first_edge else q_old, sup)


def _nodes(setup: PulseSetup) -> dict:
    clocked = setup.spec.clocked
    nodes = {pin: f"side_{pin.lower()}" for pin, _ in setup.side}
    return {**nodes, "VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", setup.pin: "out"}


def _side_text(setup: PulseSetup, sup: aging.Supplies) -> str:
    """The other inputs' sources, on lines after D's."""
    text, _ = side_sources(dict(setup.side), sup)
    return f"\n{text}" if text else ""


# A captured output ends within 10% of the window from its new rail
SETTLED_PCT = 90.0

# The options of a start state or probe where the probes' own stop ngspice
RETRY_OPTIONS = ""


def start_deck(setup: PulseSetup, point: Point, options: str = PROBE_OPTIONS, aid: Aid | None = None) -> run.Job:
    """The operating point before the pulse: the clock at the pulse's starting level, D at its level."""
    clocked, sup = setup.spec.clocked, point.supplies
    values = dict(
        cell=setup.spec.name, clock=clocked.clock, data_pin=clocked.data, load_ff=f"{setup.load_ff:g}",
        corner=point.corner, temp_c=f"{point.temp_c:g}", models=point.models, netlist=point.netlist,
        options=options, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        clock_level=f"{sup.vss if setup.high else sup.vdd:.6g}",
        data_level=f"{sup.vdd if setup.data else sup.vss:.6g}", ports=port_nodes(setup.spec.name, _nodes(setup)),
        storage=_storage(setup, sup), side_sources=_side_text(setup, sup),
    )
    return run.Job("pulse_width_start", deck_template("pulse_width_start").substitute(values, **(aid or first_aid()).values()), (),
                   files=("start.raw",))


def start_nodeset(setup: PulseSetup, point: Point) -> str:
    """.nodeset of the start state at the probes' options, else at ngspice's own reltol, else up the
    aid ladder; NO_START where ngspice stops it every way."""
    storage = _storage(setup, point.supplies)
    try:
        return nodeset_of(start_deck(setup, point), storage, point.corner)
    except RunError:
        pass

    # Retry at ngspice's own reltol (1e-3): at 3e-3 the operating point of DFFLQNx2 with CLK low
    # finds no solution at dv50_vw550, and a tighter tolerance gives the same state more exactly
    try:
        nodeset = nodeset_of(start_deck(setup, point, RETRY_OPTIONS), storage, point.corner)
        return f"* start state at ngspice's own reltol: at {PROBE_OPTIONS} it found no operating point\n{nodeset}"
    except RunError:
        pass
    for aid in aid_ladder()[1:]:
        try:
            nodeset = nodeset_of(start_deck(setup, point, PROBE_OPTIONS, aid), storage, point.corner)
            return f"* start state at {aid.name}: at {AID_LADDER[0].name} it found no operating point\n{nodeset}"
        except RunError:
            continue
    return NO_START


def _envelope(first: list, second: list, high: bool) -> list:
    """(time ps, volt) of a pulse made of two edges: the lower of the two for a high pulse, the higher
    for a low one, so that edges that overlap make a runt whose trip points stay where they were placed."""
    t1, v1 = np.array(first).T
    t2, v2 = np.array(second).T
    times = np.union1d(t1, t2)
    gap = np.interp(times, t1, v1) - np.interp(times, t2, v2)

    # Add the points where the two edges cross: each is linear between the joint breakpoints
    flips = np.nonzero(gap[:-1] * gap[1:] < 0)[0]
    cross = times[flips] + (times[flips + 1] - times[flips]) * gap[flips] / (gap[flips] - gap[flips + 1])
    times = np.union1d(times, cross)
    a, b = np.interp(times, t1, v1), np.interp(times, t2, v2)
    volts = np.minimum(a, b) if high else np.maximum(a, b)

    # Drop points closer than 1 fs to the one before: the deck writes times to 0.1 fs
    kept = [0]
    for k in range(1, len(times)):
        if times[k] - times[kept[-1]] > 1e-3:
            kept.append(k)
    return [(float(times[k]), float(volts[k])) for k in kept]


@dataclass(frozen=True)
class Pulse:
    points: list  # (time ps, volt) from 0
    first_trip_ps: float
    second_trip_ps: float
    capture_trip_ps: float
    last_ps: float  # the end of the second edge


def pulse(setup: PulseSetup, header: kit.Header, sup: aging.Supplies, width_ps: float) -> Pulse:
    """The clock's pulse: its first edge's trip point and its second's `width_ps` apart, each at
    Vss + pct * (Vdd - Vss) with the header's input threshold of its own direction."""
    pct, slew = header.pct, setup.clock_slew_ps
    first_rising = setup.high
    key_first, key_second = ("rise", "fall") if first_rising else ("fall", "rise")
    to_first = threshold_time(header, slew, pct[f"input_threshold_pct_{key_first}"], first_rising)
    to_second = threshold_time(header, slew, pct[f"input_threshold_pct_{key_second}"], not first_rising)

    # Start the second edge no earlier than the first, whatever the width
    start = T_START_PS + max(0.0, to_second - width_ps - to_first)
    first = pwl_edge(header, slew, first_rising, sup, start)
    second = pwl_edge(header, slew, not first_rising, sup, start + to_first + width_ps - to_second)
    points = _envelope(first, second, setup.high)
    trip_first = start + to_first
    trip_second = trip_first + width_ps
    capture = trip_first if setup.capture_at_first_edge else trip_second
    return Pulse([(0.0, points[0][1])] + points, trip_first, trip_second, capture, second[-1][0])


def pulse_pwl_text(points) -> str:
    return " ".join(f"{t:.4f}p {v:.6g}" for t, v in points)


def pulse_deck(setup: PulseSetup, point: Point, header: kit.Header, width_ps: float,
               wide_ps: float | None, start: str | None = None, options: str = PROBE_OPTIONS,
               aid: Aid | None = None, step_ps: float | None = None) -> run.Job:
    """Pulse-width probe of `width_ps`; `wide_ps` is the wide pulse's clock-to-Q, which sets the stop
    time (None: the wide run itself); `start` is the .nodeset of its starting state; `aid` its
    convergence aid (default: the ladder's first), whose own step takes the place of `step_ps`."""
    aid = aid or first_aid()
    step_ps = aid.step_ps or step_ps
    clocked, sup, pct = setup.spec.clocked, point.supplies, header.pct
    shape = pulse(setup, header, sup, width_ps)
    if wide_ps is None:
        t_end = shape.last_ps + WIDE_SETTLE_PS
    else:
        # Read q_final after the output has settled: past the capture by twice the wide clock-to-Q and
        # past the last edge by one, and one more for the output's own edge
        t_end = max(shape.capture_trip_ps + 2 * wide_ps, shape.last_ps + wide_ps) + wide_ps
    capture_key = clocked.clock_edge
    out_key = "rise" if setup.q_new else "fall"
    values = dict(
        cell=setup.spec.name, clock=clocked.clock, level="high" if setup.high else "low",
        width_ps=f"{width_ps:.6g}", data_pin=clocked.data, when=setup.when,
        clock_slew_ps=f"{setup.clock_slew_ps:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        clock_start=f"{shape.points[0][1]:.6g}", capture="first" if setup.capture_at_first_edge else "closing",
        pin=setup.pin, holder="latch" if setup.spec.is_latch else "flop", models=point.models,
        netlist=point.netlist, probe_options=options,
        vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}", clock_pwl=pulse_pwl_text(shape.points),
        data_level=f"{sup.vdd if setup.data else sup.vss:.6g}", ports=port_nodes(setup.spec.name, _nodes(setup)),
        side_sources=_side_text(setup, sup), load_ff=f"{setup.load_ff:g}", storage=_storage(setup, sup),
        start=start_nodeset(setup, point) if start is None else start,
        tstep_ps=f"{step_ps or probe_step(t_end):g}", t_end_ps=f"{t_end:.6g}", t_run_ps=f"{t_end + 1.0:.6g}",
        capture_edge=capture_key, out_edge=out_key,
        v_in=f"{sup.level(pct[f'input_threshold_pct_{capture_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
    )
    return run.Job("pulse_width", deck_template("pulse_width").substitute(values, **aid.values()), ("q_final",),
                   ("clk_to_q",))


def read_probe(result: dict, setup: PulseSetup, point: Point, header: kit.Header, wide_ps: float,
               job: run.Job) -> search.Probe:
    """Captured when q_final has settled within 10% of the window from the new rail; then the push-out
    of clock-to-Q over the wide pulse's."""
    # Take a settled level, not the output's trip point: a pulse just too short leaves QN hovering
    # near mid-rail (0.349 V against a 0.35 V trip, DFFHQNx1 at dv0_vw500), which is no capture
    settled = point.supplies.level(SETTLED_PCT if setup.q_new else 100.0 - SETTLED_PCT)
    q_final = result.get("q_final")
    if isinstance(q_final, bool) or not isinstance(q_final, (int, float)) or not math.isfinite(q_final):
        raise TableError(f"E591 pulse-width probe result holds no finite q_final ({q_final!r}): deck "
                         f"'{job.deck}' ({setup.kind}, when {setup.when})")
    captured = q_final > settled if setup.q_new else q_final < settled
    if not captured:
        return search.Probe(False)
    value = result.get("clk_to_q")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"E592 pulse-width probe captured but printed no clk_to_q: deck '{job.deck}' "
                         f"({setup.kind}, when {setup.when}, width in the deck title)")
    # Refuse an output that moved before the capture edge: the cell's clock edge is described wrongly
    if value <= 0:
        raise TableError(f"E626 pulse-width probe: {setup.spec.name}'s output switched {-value * 1e12:.4g} ps "
                         f"before the capture edge ({setup.kind}, when {setup.when}): deck '{job.deck}'; is the "
                         f"cell's clock_edge right?")
    return search.Probe(True, (value * 1e12 - wide_ps) / wide_ps)


def run_retried(make_job) -> tuple[run.Job, dict]:
    """Run the deck that `make_job(options)` renders at the probes' options, and once more at ngspice's own
    reltol (1e-3) where those stop it: at 3e-3 a DFFLQNx2 probe at dv25_vw700 stopped on a timestep too
    small. A deck that fails at both raises, never reads as a failed pulse."""
    job = make_job(PROBE_OPTIONS)
    try:
        return job, run.run_single(job)
    except RunError:
        job = make_job(RETRY_OPTIONS)
        return job, run.run_single(job)


def run_ladder(make_job) -> tuple[run.Job, dict]:
    """Run the deck that `make_job(options, start, aid, step)` renders from its start state as
    `run_retried` does, then without it at each of the probes' retry options in turn, then up the aid
    ladder, then at the step aid (step None: the deck's own); a deck that fails every way raises."""
    try:
        return run_retried(lambda options: make_job(options, None, None, None))
    except RunError as exc:
        return run_retries(lambda options, aid, step: make_job(options, NO_START, aid, step), exc, None)


def wide_clock_to_q(setup: PulseSetup, point: Point, header: kit.Header, start: str | None = None) -> float:
    """Clock-to-Q (ps) of the wide pulse, the reference of every probe of the entry."""
    where = (f"{setup.spec.name} {setup.kind} when {setup.when} at clock slew {setup.clock_slew_ps:g} ps, "
             f"{point.corner}, deck 'wide_pulse'")
    try:
        job, result = run_ladder(lambda options, other, aid, step: dataclasses.replace(
            pulse_deck(setup, point, header, WIDE_PULSE_PS, None, other or start, options, aid, step),
            deck="wide_pulse"))
    except RunError as exc:
        raise TableError(f"E590 the wide-pulse run of {where} failed: {exc}") from exc
    probe = read_probe(result, setup, point, header, 1.0, job)
    if not probe.captured:
        raise TableError(f"E593 {where}: no capture at the widest pulse ({WIDE_PULSE_PS:g} ps), "
                         f"q_final {result['q_final']:.4g} V")
    return float(result["clk_to_q"]) * 1e12


def prober(setup: PulseSetup, point: Point, header: kit.Header):
    """(probe of a width, wide clock-to-Q) of one state at a grid point."""
    start = start_nodeset(setup, point)
    wide = wide_clock_to_q(setup, point, header, start)

    def probe(width: float) -> search.Probe:
        job, result = run_ladder(lambda options, other, aid, step: pulse_deck(
            setup, point, header, width, wide, other or start, options, aid, step))
        return read_probe(result, setup, point, header, wide, job)
    return probe, wide


def passes_at(setup: PulseSetup, point: Point, header: kit.Header, width_ps: float) -> bool:
    """Whether one probe of `width_ps` captures within the push-out."""
    probe, _ = prober(setup, point, header)
    return probe(width_ps).passes(search.PUSH_OUT)


def search_entry(setup: PulseSetup, point: Point, header: kit.Header, seeds: list,
                 slope: float | None = None) -> search.SearchResult:
    """The narrowest pulse (0.1 ps) that captures with clock-to-Q pushed out by at most 10%."""
    probe, wide = prober(setup, point, header)
    seeds = [s for s in seeds if s is not None] or [WIDE_SHARE * wide]
    try:
        result = search.find_margin(probe, seeds, slope=slope)
    except search.SearchError as exc:
        raise search.SearchError(f"{exc}: {setup.spec.name} {TIMING_TYPE} {setup.kind} when {setup.when} at "
                                 f"clock slew {setup.clock_slew_ps:g} ps, {point.corner}, deck 'pulse_width'") from exc
    return result


def widest_entry(spec: kit.CellSpec, group: ShippedPulseGroup, high: bool, slew_ps: float, point: Point,
                 header: kit.Header, seeds: list, slope: float | None = None,
                 first: int = 0) -> tuple[search.SearchResult, int]:
    """(result, state) of a when state's entry: the widest of its states' narrowest pulses, with the runs
    of all its probes, and which state it is; a flop with D alone has one state.

    The state `first` is searched first. Each other state is probed once at its width: one that passes
    there is no wider, and only one that fails is searched, from that width."""
    states = group.states(spec)
    group_when = group.when if states[0][1] else ""
    setups = [PulseSetup(spec, output_pin(spec), high, data, slew_ps, constraint_load(spec.name), side, group_when)
              for data, side in states]
    first = first if 0 <= first < len(setups) else 0
    found = {first: search_entry(setups[first], point, header, seeds, slope)}
    width = found[first].margin_ps

    # Probe the other states at the first one's width
    def other(k: int) -> search.SearchResult | None:
        if passes_at(setups[k], point, header, width):
            return None
        return search_entry(setups[k], point, header, [width], slope)

    others = [k for k in range(len(setups)) if k != first]
    if others:
        with ThreadPoolExecutor(max_workers=len(others)) as pool:
            for k, result in zip(others, pool.map(run.carried(other), others)):
                if result is not None:
                    found[k] = result
    widest = max(found, key=lambda k: found[k].margin_ps)
    runs = sum(r.runs for r in found.values()) + len(others) - (len(found) - 1)
    return dataclasses.replace(found[widest], runs=runs), widest


# ---------------------------------------------------------------- tables


def output_pin(spec: kit.CellSpec) -> str:
    return next(a.pin for a in spec.arcs if a.related_pin == spec.clocked.clock)


@dataclass
class PulseSeeder:
    """Seeds of a table's searches from the same table at another grid point."""

    groups: list | None  # that point's pulse_width groups
    point: Point | None
    header: kit.Header | None = None

    def _table(self, when: str, kind: str):
        for g in self.groups or []:
            if g.get("when") == when and kind in g.get("tables", {}):
                return np.asarray(g["index_1"], dtype=float), np.asarray(g["tables"][kind], dtype=float)
        return None

    def value(self, when: str, kind: str, slew: float) -> float | None:
        found = self._table(when, kind)
        return None if found is None else float(np.interp(slew, *found))

    def ratio(self, setup: PulseSetup, here: Point) -> float:
        """Wide clock-to-Q here over there: a pulse width scales about as the cell's delay does."""
        if self.point is None or self.header is None or self.point.corner == here.corner:
            return 1.0
        return wide_clock_to_q(setup, here, self.header) / wide_clock_to_q(setup, self.point, self.header)

    def seeds(self, setup: PulseSetup, here: Point, slews: list, j: int, previous) -> list:
        there = self.value(setup.when, setup.kind, slews[j])
        if there is None:
            return [] if previous is None else [previous]
        ratio = self.ratio(setup, here)
        if previous is None or j == 0:
            return [there * ratio]
        return [previous + (there - self.value(setup.when, setup.kind, slews[j - 1])) * ratio, previous]


def built_groups(cell: str, corner: str, cells_dir: Path = CELLS_DIR) -> list | None:
    path = cells_dir / corner / f"{cell}.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text()).get("pulse_width") or None
    except json.JSONDecodeError:
        return None  # seeds only: the result's own reader reports a garbled file


def pulse_tables(spec: kit.CellSpec, point: Point, header: kit.Header, seeder: PulseSeeder | None = None,
                 on_progress=None) -> list[dict]:
    """Every min_pulse_width group of the shipped cell: rise_constraint (high pulse) and
    fall_constraint (low pulse) over the clock slew, those that the shipped group lists, for each when
    state. Each (when, level) is a chain over the clock slews, each entry seeded from the one before
    and from another grid point."""
    groups = shipped_groups(spec.name)
    slews = clock_slews(spec.name)
    load = constraint_load(spec.name)
    pin = output_pin(spec)
    seeder = seeder or PulseSeeder(None, None)
    done = [0]
    total = sum(len(g.levels) for g in groups) * len(slews)

    def chain(job) -> list:
        group, high = job
        out, previous, slope, state = [], None, None, 0
        for j, slew in enumerate(slews):
            data, side = group.states(spec)[0]
            setup = PulseSetup(spec, pin, high, data, slew, load, side, group.when if side else "")
            # Search first the state that was widest at the clock slew before
            with run.recording_aids() as used:
                result, state = widest_entry(spec, group, high, slew, point, header,
                                             seeder.seeds(setup, point, slews, j, previous), slope, state)
            previous, slope = result.margin_ps, result.slope or slope
            out.append((result.margin_ps, result.slope, result.runs + 1, sorted(used)))
        with _PROGRESS_LOCK:
            done[0] += len(out)
            if on_progress is not None:
                on_progress(f"{spec.name} {point.corner} {TIMING_TYPE}: {done[0]} of {total} entries")
        return out

    jobs = [(g, high) for g in groups for high in g.levels]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(zip(jobs, pool.map(run.carried(chain), jobs)))
    fp = constraint_fingerprint(spec.name)
    return [group_result(g, slews, {KIND[h]: found[(g, h)] for h in g.levels}, fp) for g in groups]


def point_fingerprint(cell: str, point: Point) -> str:
    """The pulse-width fingerprint of a cell with the aged netlist of one grid point."""
    digest = hashlib.sha256(constraint_fingerprint(cell).encode())
    digest.update(run.file_hash(Path(point.netlist)).encode())
    return digest.hexdigest()[:16]


def group_result(group: ShippedPulseGroup, slews: list, chains: dict, fingerprint: str) -> dict:
    """A cell result's min_pulse_width group from its chains, kind -> [(width, slope, runs, aids)] over
    the clock slews; its runs are counted for reports/runs.md."""
    runs = {kind: [n for _, _, n, _ in chain] for kind, chain in chains.items()}
    PULSE_RUNS.extend(n for k in runs.values() for n in k)
    return {"pin": group.pin, "related_pin": group.related_pin, "timing_type": TIMING_TYPE, "when": group.when,
            "sdf_cond": group.sdf_cond, "index_1": slews,
            "tables": {kind: [v for v, _, _, _ in chain] for kind, chain in chains.items()},
            "slopes": {kind: [s for _, s, _, _ in chain] for kind, chain in chains.items()},
            "aids": {kind: [a for _, _, _, a in chain] for kind, chain in chains.items()},
            "runs": runs, "constraint_fingerprint": fingerprint}


def pulse_width_at(spec: kit.CellSpec, point: Point, header: kit.Header, on_progress=None) -> list[dict]:
    """The pulse-width groups of a cell at a grid point, seeded from the nearest grid point built; this
    point's own groups of a build before where they were searched with the same fingerprint."""
    known = {c.name: built_groups(spec.name, c.name) for c in aging.grid_points()}
    here = known.get(point.corner)
    if here and len(here) == len(shipped_groups(spec.name)) and all(
            g.get("point_fingerprint") == point_fingerprint(spec.name, point) for g in here):
        return here
    corner, groups = nearest_built(spec.name, point.corner, known)
    seeder = PulseSeeder(groups, point_for(spec.name, corner) if corner else None, header)
    return [dict(g, point_fingerprint=point_fingerprint(spec.name, point))
            for g in pulse_tables(spec, point, header, seeder, on_progress)]


def stored_table(group: dict, kind: str, where: str) -> list[float]:
    """One stored min_pulse_width table: a finite number for every clock slew of its index_1."""
    try:
        index, values = group["index_1"], group["tables"][kind]
    except (KeyError, TypeError) as exc:
        raise TableError(f"E595 {where}: the min_pulse_width group when {group.get('when')!r} holds no "
                         f"{exc} ") from exc
    ok = isinstance(values, list) and isinstance(index, list) and len(values) == len(index) and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values + index)
    if not ok:
        raise TableError(f"E595 {where}: {kind} of the min_pulse_width group when {group.get('when')!r} is "
                         f"garbled: {str(values)[:60]} on index_1 {str(index)[:60]}")
    return [float(v) for v in values]


# ---------------------------------------------------------------- the fingerprint


def constraint_fingerprint(cell: str) -> str:
    """What every pulse-width search of a cell runs with, whatever the grid point."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    digest = hashlib.sha256()

    # Render the probe and start decks of each pulse level searched at one reference entry
    point = reference_point(cell)
    groups = shipped_groups(cell)
    data, side = groups[0].states(spec)[0]
    for high in (h for h in (True, False) if any(h in g.levels for g in groups)):
        setup = PulseSetup(spec, output_pin(spec), high, data, clock_slews(cell)[0], constraint_load(cell), side,
                           groups[0].when if side else "")
        for job in (pulse_deck(setup, point, header, 20.0, 50.0, start="START"),
                    pulse_deck(setup, point, header, WIDE_PULSE_PS, None, start="START"), start_deck(setup, point)):
            digest.update(job.text.replace(str(ROOT), "$ROOT").encode())

    add_tools(digest, cell)
    digest.update(f"{search.PUSH_OUT} {search.RESOLUTION_PS} {search.MAX_RUNS} {WIDE_PULSE_PS} "
                  f"{WIDE_SETTLE_PS}".encode())
    return digest.hexdigest()[:16]
