"""Clock-gate probes: the gated clock's arcs, the enables' checks and the clock's pulse widths."""
from __future__ import annotations

import dataclasses
import hashlib
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import aging, kit, probes, run, search
from .characterise import (ROOT, T_START_PS, TSTEP_PS, Point, deck_template, first_aid, indexed, port_nodes, pwl_edge,
                           pwl_text, side_sources)
from .errors import RunError, TableError
from .kit import when_states
from .probes import (PROBE_MAX_STEP_PS, PROBE_OPTIONS, RELAXED_MARGIN_PS, ProbeSetup, add_tools, constraint_load,
                     nearest_built, probe_step, reference_point, threshold_time)
from .pulse_width import (KIND, RETRY_OPTIONS, built_groups, clock_slews, group_result, pulse, run_retried,
                          shipped_groups)

# The CLK-high phase of a check probe, from the rise's 50% point to the fall's: GCLK is judged over all of it
CLOCK_HIGH_PS = 500.0
# An enabled cycle's GCLK reaches and keeps 90% of the window until CLK falls; a disabled cycle's stays below 10%
HIGH_SHARE = 0.90
RUNT_SHARE = 0.10
# A disabled low pulse is followed by a CLK-high phase this long, through which GCLK must stay low once
# it has fallen below 10% of the window: taken from GCLK's waveform, since at a wide clock slew GCLK is
# still falling from the pulse's first edge when CLK's second edge passes its trip point. By its end IQ
# must be within 10% of Vss: a latch still deciding may raise GCLK later
NEXT_HIGH_PS = 500.0
# A low pulse follows a CLK rise that latched the other IQ: the enables move this long after the rise has
# ended, at this slew, and CLK falls this long after their edge has ended
LATCH_GAP_PS = 250.0
ENABLE_SLEW_PS = 5.0
WAVEFORM = "gclk.txt"
# The wide pulse of a pulse-width entry, and the run past its last edge
WIDE_PULSE_PS = 1000.0
WIDE_SETTLE_PS = 1000.0
# A pulse search with no seed starts from this share of the wide pulse's CLK-to-GCLK
WIDE_SHARE = 1.0


# ---------------------------------------------------------------- states and storage


def gate_of(spec: kit.CellSpec) -> kit.ClockGate:
    if spec.clock_gate is None:
        raise TableError(f"E640 cell {spec.name} has no [clock_gate] description")
    return spec.clock_gate


def latched(gate: kit.ClockGate, levels: dict) -> int:
    """IQ that the open latch takes from the enables: ENA + SE."""
    return 1 if levels[gate.enable] or levels[gate.test] else 0


def gate_storage(gate: kit.ClockGate, iq: int, sup: aging.Supplies) -> str:
    """.ic of the latch's nets at IQ."""
    parts = []
    for net, level in sorted(gate.storage.items()):
        high = iq if level == "IQ" else 1 - iq
        parts.append(f"v(xdut.{net.lower()})={sup.vdd if high else sup.vss:.6g}")
    return ".ic " + " ".join(parts)


def state_text(levels: dict) -> str:
    return " ".join(f"{p} {v}" for p, v in levels.items())


# ---------------------------------------------------------------- the gated clock's arcs


@dataclass(frozen=True)
class ArcGroup:
    """One timing group of GCLK as the shipped cell lists it: its type, when state and table kinds."""

    timing_type: str
    when: str
    sdf_cond: str
    kinds: tuple  # of cell_rise, rise_transition, cell_fall, fall_transition


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def shipped_arc_groups(cell: str) -> list[ArcGroup]:
    """The timing groups of the shipped cell's gated clock related to its clock, in the shipped order."""
    spec = kit.cell_spec(cell)
    gate = gate_of(spec)
    path = kit.library_path(spec.group)
    group = kit.parse_library(path).get_group("cell", cell)
    if group is None:
        raise TableError(f"E642 shipped Liberty {path} has no cell {cell}")
    out = []
    for pin in (p for p in group.get_groups("pin") if _unquote(p.args[0]) == gate.output):
        for timing in pin.get_groups("timing"):
            if timing["related_pin"] is None or _unquote(timing["related_pin"]) != gate.clock:
                continue
            kinds = tuple(t.group_name for t in timing.groups if t.group_name in kit.TABLE_KINDS)
            timing_type = _unquote(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            when = _unquote(timing["when"]) if timing["when"] is not None else ""
            sdf = _unquote(timing["sdf_cond"]) if timing["sdf_cond"] is not None else ""
            out.append(ArcGroup(timing_type, when, sdf, kinds))
    if not out:
        raise TableError(f"E642 shipped {cell} in {path} has no timing group of {gate.output} related to {gate.clock}")
    return out


def edge_states(gate: kit.ClockGate, when: str, rising: bool) -> list[dict]:
    """The enable levels of a when state in which GCLK makes the edge: a rise needs IQ latched high from
    the enables; a fall starts from IQ latched high at the CLK rise, whatever the enables did after."""
    states = when_states(when, gate.enables())
    return [s for s in states if latched(gate, s)] if rising else states


def arc_deck(spec: kit.CellSpec, point: Point, header: kit.Header, levels: dict, rising: bool,
             slew_ps: float, load_ff: float) -> run.Job:
    """CLK to GCLK with the enables held at `levels`: a rise from IQ latched from them, a fall from IQ
    latched high with CLK high."""
    gate, sup, pct = gate_of(spec), point.supplies, header.pct
    iq = latched(gate, levels) if rising else 1
    side_text, nodes = side_sources(levels, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", gate.clock: "clk", gate.output: "out"})
    edge = pwl_edge(header, slew_ps, rising, sup, T_START_PS)
    key = "rise" if rising else "fall"
    lower, upper = pct[f"slew_lower_threshold_pct_{key}"], pct[f"slew_upper_threshold_pct_{key}"]
    slew_from, slew_to = (lower, upper) if rising else (upper, lower)
    past = upper + (100 - upper) / 2 if rising else lower / 2
    values = dict(
        cell=spec.name, clock=gate.clock, pin=gate.output, clock_edge=key, side_state=state_text(levels), iq=iq,
        slew_ps=f"{slew_ps:g}", load_ff=f"{load_ff:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, pwl=pwl_text([(0.0, edge[0][1])] + edge), ports=port_nodes(spec.name, nodes),
        storage=gate_storage(gate, iq, sup), tstep_ps=f"{TSTEP_PS:g}", tmax_ps=f"{edge[-1][0] + 5000.0:.6g}",
        stop_cmp=">" if rising else "<", v_stop=f"{sup.level(past):.6g}", in_edge=key, out_edge=key,
        v_in=f"{sup.level(pct[f'input_threshold_pct_{key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{key}']):.6g}",
        v_slew_from=f"{sup.level(slew_from):.6g}", v_slew_to=f"{sup.level(slew_to):.6g}",
    )
    return run.Job("clock_gate_arc", deck_template("clock_gate_arc").substitute(values, **first_aid().values()),
                   ("cell_delay", "transition"))


def state_tables(spec: kit.CellSpec, point: Point, header: kit.Header, slews, loads) -> dict:
    """(state, rising) -> {delay kind: table, transition kind: table} for every enable state and
    edge that GCLK makes."""
    gate = gate_of(spec)
    jobs, keys = [], []
    for levels in when_states("", gate.enables()):
        for rising in (True, False):
            if rising and not latched(gate, levels):
                continue
            for i, j in itertools.product(range(len(slews)), range(len(loads))):
                jobs.append(arc_deck(spec, point, header, levels, rising, slews[i], loads[j]))
                keys.append((tuple(sorted(levels.items())), rising, i, j))
    derate = header.pct["slew_derate_from_library"]
    out: dict = {}
    for (state, rising, i, j), res in zip(keys, run.run_jobs(jobs)):
        delay, slew = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
        tables = out.setdefault((state, rising), {delay: np.zeros((len(slews), len(loads))),
                                                  slew: np.zeros((len(slews), len(loads)))})
        tables[delay][i, j] = res["cell_delay"] * 1e12
        tables[slew][i, j] = res["transition"] * 1e12 / derate
    return out


def slowest(tables: list[np.ndarray]) -> np.ndarray:
    """The entry-by-entry largest of a group's state tables: a when state's delay is its slowest state's."""
    if not tables:
        raise TableError("E643 a gated-clock group has no state in which its edge exists")
    shapes = {t.shape for t in tables}
    if len(shapes) != 1:
        raise TableError(f"E643 the state tables of a gated-clock group differ in shape: {sorted(shapes)}")
    return np.max(np.stack(tables), axis=0)


def group_tables(spec: kit.CellSpec, by_state: dict) -> list[tuple[ArcGroup, dict]]:
    """The tables of each shipped group: each kind the largest over the states its when allows."""
    gate = gate_of(spec)
    out = []
    for group in shipped_arc_groups(spec.name):
        tables = {}
        for kind in group.kinds:
            rising = kind in ("cell_rise", "rise_transition")
            states = [tuple(sorted(s.items())) for s in edge_states(gate, group.when, rising)]
            tables[kind] = slowest([by_state[(s, rising)][kind] for s in states])
        out.append((group, tables))
    return out


def arc_results(spec: kit.CellSpec, point: Point, header: kit.Header, index: dict) -> list[dict]:
    """The gated clock's timing groups at a grid point, as a cell result lists its arcs."""
    arc = spec.arcs[0]
    key = f"{arc.related_pin}->{arc.pin}"
    x1, x2, misses = indexed(index, key, spec.name)
    by_state = state_tables(spec, point, header, x1, x2)
    return [{"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
             "timing_type": group.timing_type, "when": group.when, "sdf_cond": group.sdf_cond,
             "index_1": x1, "index_2": x2, "misses": misses,
             "tables": {k: v.tolist() for k, v in tables.items()}}
            for group, tables in group_tables(spec, by_state)]


def refine_simulator(spec: kit.CellSpec, header: kit.Header):
    """simulate(point, index_1, index_2) for refine_index: every table of every state."""
    def simulate(point, slews, loads):
        by_state = state_tables(spec, point, header, slews, loads)
        return {f"{state}:{rising}:{kind}": table for (state, rising), tables in by_state.items()
                for kind, table in tables.items()}
    return simulate


# ---------------------------------------------------------------- the enables' checks


def enabled_cycle(ps: ProbeSetup) -> bool:
    """Setup with a rising enable and hold with a falling one open the gate; the others close it."""
    return ps.data_rising == ps.is_setup


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float, relaxed_ps: float | None,
               options: str = PROBE_OPTIONS) -> run.Job:
    """Clock-gate probe: CLK rises once and falls CLOCK_HIGH_PS later; the enable edge sits `margin_ps`
    on the relaxed side of the rise (before it for setup, after it for hold, 50% points), the other
    enable low. `relaxed_ps` (the relaxed CLK-to-GCLK, None on the relaxed run) sets the run's tail."""
    gate, sup, pct = gate_of(ps.spec), point.supplies, header.pct
    if ps.data_pin not in gate.enables():
        raise TableError(f"E644 {ps.spec.name} {ps.timing_type}: '{ps.data_pin}' is not an enable of the gate")
    other = gate.test if ps.data_pin == gate.enable else gate.enable
    e_key = "rise" if ps.data_rising else "fall"
    t50c = threshold_time(header, ps.clock_slew_ps, pct["input_threshold_pct_rise"], True)
    t50f = threshold_time(header, ps.clock_slew_ps, pct["input_threshold_pct_fall"], False)
    t50e = threshold_time(header, ps.data_slew_ps, pct[f"input_threshold_pct_{e_key}"], ps.data_rising)
    sign = -1.0 if ps.is_setup else 1.0  # setup: the enable before the clock; hold: after

    # Place the rise after both edges can start, and the fall CLOCK_HIGH_PS after it
    t_rise = T_START_PS + max(t50c, t50e - sign * margin_ps)
    t_fall = t_rise + CLOCK_HIGH_PS
    rise = pwl_edge(header, ps.clock_slew_ps, True, sup, t_rise - t50c)
    fall = pwl_edge(header, ps.clock_slew_ps, False, sup, t_fall - t50f)
    enable = pwl_edge(header, ps.data_slew_ps, ps.data_rising, sup, t_rise + sign * margin_ps - t50e)
    tail = CLOCK_HIGH_PS / 2 if relaxed_ps is None else 2 * relaxed_ps
    side_text, nodes = side_sources({other: 0}, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", gate.clock: "clk", ps.data_pin: "enable", gate.output: "out"})
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, enable=ps.data_pin, enable_edge=e_key,
        cycle="enabled" if enabled_cycle(ps) else "disabled", other=other, margin_ps=f"{margin_ps:.6g}",
        enable_slew_ps=f"{ps.data_slew_ps:g}", clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner,
        clock=gate.clock, t_rise_ps=f"{t_rise:.6g}", t_fall_ps=f"{t_fall:.6g}", clock_high_ps=f"{CLOCK_HIGH_PS:g}",
        tail_ps=f"{tail:.6g}", pin=gate.output, temp_c=f"{point.temp_c:g}", models=point.models,
        netlist=point.netlist, probe_options=options, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, clock_pwl=pwl_text([(0.0, rise[0][1])] + rise + fall),
        enable_pwl=pwl_text([(0.0, enable[0][1])] + enable), ports=port_nodes(ps.spec.name, nodes),
        load_ff=f"{ps.load_ff:g}", tstep_ps=f"{PROBE_MAX_STEP_PS:g}", t_end_ps=f"{t_fall + tail:.6g}",
        v_in=f"{sup.level(pct['input_threshold_pct_rise']):.6g}",
        v_out=f"{sup.level(pct['output_threshold_pct_rise']):.6g}",
        v_low=f"{sup.level(100 * RUNT_SHARE):.6g}", v_high=f"{sup.level(100 * HIGH_SHARE):.6g}",
    )
    return run.Job("clock_gate_probe", deck_template("clock_gate_probe").substitute(values, **first_aid().values()), ("gclk_peak",),
                   ("clk_to_gclk", "gclk_transition", "gclk_high_at", "gclk_dip_at"))


def fall_time(job: run.Job) -> float:
    """The CLK fall's 50% point (ps) that a probe deck states in its text."""
    found = re.search(r"the fall's 50% point at (\S+) ps", job.text)
    if found is None:
        raise TableError(f"E645 deck '{job.deck}' states no CLK fall")
    return float(found.group(1))


def _value(result: dict, name: str, job: run.Job) -> float | None:
    value = result.get(name)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"E646 clock gate probe result holds no finite {name} ({value!r}): deck '{job.deck}'")
    return float(value)


def read_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float, job: run.Job) -> search.Probe:
    """An enabled cycle passes when GCLK reaches 90% of the window and stays there until CLK falls,
    its rise pushed out by at most 10% over the relaxed one; a disabled cycle takes GCLK's peak over
    the window as the push-out, to pass below 10%."""
    sup = point.supplies
    peak = _value(result, "gclk_peak", job)
    if peak is None:
        raise TableError(f"E646 clock gate probe result holds no gclk_peak: deck '{job.deck}'")
    if not enabled_cycle(ps):
        return search.Probe(True, max(peak - sup.vss, 0.0) / sup.window)

    # Refuse a GCLK that never reached 90%, or fell back through it before CLK fell
    high_at, dip_at = _value(result, "gclk_high_at", job), _value(result, "gclk_dip_at", job)
    if peak < sup.level(100 * HIGH_SHARE) or high_at is None:
        return search.Probe(False)
    if dip_at is not None and dip_at * 1e12 < fall_time(job):
        return search.Probe(False)
    delay = _value(result, "clk_to_gclk", job)
    if delay is None:
        raise TableError(f"E647 clock gate probe reached 90% but printed no clk_to_gclk: deck '{job.deck}' "
                         f"({ps.spec.name} {ps.timing_type}, margin in the deck title)")
    return search.Probe(True, (delay * 1e12 - relaxed_ps) / relaxed_ps)


def relaxed_clock_to_gclk(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """CLK-to-GCLK and GCLK's rise transition (ps) of the enabled cycle of the entry's check with the
    enable edge 1 ns on the relaxed side, at the driver's shortest enable slew: the reference of an
    enabled cycle's push-out and the delay that scales a disabled cycle's seeds."""
    enabled = dataclasses.replace(ps, data_rising=ps.is_setup, data_slew_ps=float(header.driver.slews[0]))
    job, result = run_retried(lambda options: dataclasses.replace(
        probe_deck(enabled, point, header, RELAXED_MARGIN_PS, None, options), deck="relaxed_gate_probe"))
    delay = _value(result, "clk_to_gclk", job)
    if delay is None or not read_probe(result, enabled, point, delay * 1e12, job).passes(search.PUSH_OUT):
        raise TableError(f"E648 {ps.spec.name} {ps.timing_type} of {ps.data_pin} at {point.corner}: the relaxed "
                         f"probe {RELAXED_MARGIN_PS:g} ps away did not pass GCLK high through the CLK-high phase, "
                         f"deck '{job.deck}'")
    transition = _value(result, "gclk_transition", job) or 0.0
    return delay * 1e12, transition * 1e12


def search_entry(ps: ProbeSetup, point: Point, header: kit.Header, seeds: list,
                 slope: float | None = None) -> search.SearchResult:
    """One clock-gate entry: the least margin at which the probe passes its cycle's rule."""
    relaxed_ps, _ = relaxed_clock_to_gclk(ps, point, header)

    # Run a probe once more at ngspice's own reltol where the probes' own stop it
    def probe(margin: float) -> search.Probe:
        job, result = run_retried(lambda options: probe_deck(ps, point, header, margin, relaxed_ps, options))
        return read_probe(result, ps, point, relaxed_ps, job)

    target = search.PUSH_OUT if enabled_cycle(ps) else RUNT_SHARE
    try:
        return search.find_margin(probe, seeds, target=target, slope=slope)
    except search.SearchError as exc:
        raise search.SearchError(
            f"{exc}: {ps.spec.name} {ps.timing_type} of {ps.data_pin} {'rise' if ps.data_rising else 'fall'}_constraint "
            f"at enable slew {ps.data_slew_ps:g} ps, clock slew {ps.clock_slew_ps:g} ps, {point.corner}, "
            "deck 'clock_gate_probe'") from exc


def check_when(spec: kit.CellSpec, pin: str) -> tuple[str, str]:
    """The when state of an enable's searched check, and its sdf_cond: the other enable low."""
    gate = gate_of(spec)
    other = gate.test if pin == gate.enable else gate.enable
    return f"!{other}", f"~{other}"


def constraint_decks(spec: kit.CellSpec, header: kit.Header, ps: ProbeSetup) -> list[run.Job]:
    """The decks of a fingerprint: a probe of each cycle of the entry's check at the reference point."""
    point = reference_point(spec.name)
    return [probe_deck(dataclasses.replace(ps, data_rising=rising), point, header, 10.0, 50.0)
            for rising in (True, False)]


def fingerprint_constants() -> str:
    return f"{CLOCK_HIGH_PS} {HIGH_SHARE} {RUNT_SHARE} retry '{RETRY_OPTIONS}'"


# ---------------------------------------------------------------- the clock's pulse widths


@dataclass(frozen=True)
class GatePulse:
    """One pulse-width entry of the clock: the pulse's level, the enables' levels, the slew and load."""

    spec: kit.CellSpec
    high: bool
    levels: tuple  # ((pin, level), ...) of the enables
    when: str
    clock_slew_ps: float
    load_ff: float
    before: tuple = ()  # the enables' levels at the CLK rise before a low pulse

    @property
    def kind(self) -> str:
        return "rise_constraint" if self.high else "fall_constraint"

    @property
    def enabled(self) -> bool:
        return bool(latched(gate_of(self.spec), dict(self.levels)))

    @property
    def capture_at_first_edge(self) -> bool:
        return True


def pulse_levels(spec: kit.CellSpec, when: str) -> dict:
    """The enables' levels of a pulse-width when state: the first state it allows, in the order ENA
    high before low, then SE low before high (the enabled state is ENA high, SE low)."""
    gate = gate_of(spec)
    states = when_states(when, gate.enables())
    if not states:
        raise TableError(f"E641 when '{when}' of {spec.name} allows no state of {gate.enables()}")
    return sorted(states, key=lambda s: (-s[gate.enable], s[gate.test]))[0]


def histories(gate: kit.ClockGate, levels: dict, high: bool) -> list[dict]:
    """The enables' levels at the CLK rise before a low pulse: an enabled pulse's latch took IQ low from
    all enables low; a disabled pulse's took IQ high from one enable high, each in turn. A high pulse
    starts from the open latch and has none."""
    if high:
        return [{}]
    if latched(gate, levels):
        return [{pin: 0 for pin in levels}]
    return [{pin: int(pin == high_pin) for pin in levels} for high_pin in gate.enables()]


@dataclass(frozen=True)
class History:
    """The CLK rise and enable edges before a low pulse, and the time they shift the pulse by."""

    clock: list  # (ps, V) of CLK up to the pulse
    enables: dict  # pin -> (ps, V) of its source
    shift_ps: float


def low_pulse_history(setup: GatePulse, header: kit.Header, sup: aging.Supplies) -> History:
    """CLK low, then its rise latches IQ from `before`; the enables move to the state's levels LATCH_GAP_PS
    after the rise has ended, and the pulse's first edge starts LATCH_GAP_PS after theirs."""
    levels, before = dict(setup.levels), dict(setup.before)
    if set(before) != set(levels):
        raise TableError(f"E651 low pulse of {setup.spec.name} when {setup.when}: the levels before it "
                         f"({before}) do not name the enables {sorted(levels)}")
    rise = pwl_edge(header, setup.clock_slew_ps, True, sup, T_START_PS)
    t_move = rise[-1][0] + LATCH_GAP_PS
    enables = {}
    for pin, level in levels.items():
        if before[pin] == level:
            enables[pin] = [(0.0, sup.vdd if level else sup.vss)]
        else:
            edge = pwl_edge(header, ENABLE_SLEW_PS, bool(level), sup, t_move)
            enables[pin] = [(0.0, edge[0][1])] + edge
    moved = float(header.driver.times_at(ENABLE_SLEW_PS)[-1])
    return History([(0.0, sup.vss)] + rise, enables, t_move + moved + LATCH_GAP_PS - T_START_PS)


def pulse_deck(setup: GatePulse, point: Point, header: kit.Header, width_ps: float, wide_ps: float | None,
               options: str = PROBE_OPTIONS, step_ps: float | None = None) -> run.Job:
    """A pulse of CLK `width_ps` wide between its trip points. A high pulse starts from IQ as the open
    latch holds it; a low pulse from the CLK rise of its history (`low_pulse_history`), an enabled one
    from IQ latched low, a disabled one from IQ latched high. An enabled state's pulse runs past its
    second edge by twice the wide pulse's delay (None: the wide run itself); a disabled low pulse is
    followed by NEXT_HIGH_PS of CLK high."""
    gate, sup, pct = gate_of(setup.spec), point.supplies, header.pct
    levels = dict(setup.levels)
    shape = pulse(setup, header, sup, width_ps)
    if setup.high:
        clock, shift, start = shape.points, 0.0, dict(levels)
        side_text, nodes = side_sources(levels, sup)
    else:
        history = low_pulse_history(setup, header, sup)
        shift, start = history.shift_ps, dict(setup.before)
        clock = history.clock + [(t + shift, v) for t, v in shape.points[1:]]
        side_text = "\n".join(f"vside_{pin.lower()} side_{pin.lower()} 0 pwl({pwl_text(points)})"
                               for pin, points in sorted(history.enables.items()))
        nodes = {pin: f"side_{pin.lower()}" for pin in levels}
    if not setup.enabled:
        t_end = shape.second_trip_ps + NEXT_HIGH_PS
    elif wide_ps is None:
        t_end = shape.last_ps + WIDE_SETTLE_PS
    else:
        t_end = shape.second_trip_ps + 2 * wide_ps
    iq = latched(gate, start)
    iq_net = next(net for net, level in sorted(gate.storage.items()) if level == "IQ")
    nodes.update({"VDD": "vdd", "VSS": "vss", gate.clock: "clk", gate.output: "out"})
    first = "rise"
    values = dict(
        cell=setup.spec.name, clock=gate.clock, level="high" if setup.high else "low", width_ps=f"{width_ps:.6g}",
        side_state=state_text(levels), when=setup.when, clock_slew_ps=f"{setup.clock_slew_ps:g}",
        corner=point.corner, pin=gate.output,
        start=f"IQ {iq} at the start" if setup.high else f"after a CLK rise with {state_text(start)}",
        start_note=(f".ic on the latch's nets starts IQ at {iq}." if setup.high else
                    f"CLK starts low with {state_text(start)} (.ic on the latch's nets at IQ {iq}) and rises;\n"
                    f"* the enables move {LATCH_GAP_PS:g} ps after that rise has ended ({ENABLE_SLEW_PS:g} ps slew), and the "
                    f"pulse starts\n* {LATCH_GAP_PS:g} ps after their edge has ended."),
        waveform="" if setup.enabled else f"\nwrdata {WAVEFORM} v(out)",
        waveform_note="" if setup.enabled else (f"\n* {WAVEFORM} holds {gate.output}'s waveform, from which the"
                                                " pulse is judged after GCLK's lowest point below 10% of the window."),
        temp_c=f"{point.temp_c:g}", models=point.models, netlist=point.netlist,
        probe_options=options, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}", side_sources=side_text,
        clock_pwl=" ".join(f"{t:.4f}p {v:.6g}" for t, v in clock), ports=port_nodes(setup.spec.name, nodes),
        load_ff=f"{setup.load_ff:g}", storage=gate_storage(gate, iq, sup), tstep_ps=f"{step_ps or probe_step(t_end):g}",
        t_from_ps=f"{shift + T_START_PS:.6g}", t_end_ps=f"{t_end + shift:.6g}", t_run_ps=f"{t_end + shift + 1.0:.6g}",
        first_edge=first, iq_node=f"xdut.{iq_net.lower()}",
        v_in=f"{sup.level(pct[f'input_threshold_pct_{first}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{first}']):.6g}",
    )
    return run.Job("clock_gate_pulse", deck_template("clock_gate_pulse").substitute(values, **first_aid().values()),
                   ("gclk_max", "gclk_min", "iq_end"), ("clk_to_gclk",), files=() if setup.enabled else (WAVEFORM,))


def peak_after_fall(text: str, sup: aging.Supplies, where: str, from_ps: float = 0.0) -> float:
    """GCLK's highest value, as a share of the window, after the lowest point it reaches once below 10%
    of the window from `from_ps` on (a second pulse rises from there); where it never falls below 10%,
    its lowest point."""
    if not text.strip():
        raise TableError(f"E650 the waveform of {where} is empty")
    try:
        rows = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as exc:
        raise TableError(f"E650 the waveform of {where} is garbled: {exc}") from exc
    if rows.shape[0] < 2 or rows.shape[1] < 2 or not np.isfinite(rows).all():
        raise TableError(f"E650 the waveform of {where} holds {rows.shape[0]} rows of {rows.shape[1]} numbers")
    volts = rows[rows[:, 0] >= from_ps * 1e-12, 1]
    if len(volts) < 2:
        raise TableError(f"E650 the waveform of {where} ends before {from_ps:g} ps")
    low = np.nonzero(volts < sup.level(100 * RUNT_SHARE))[0]
    if not len(low):
        return float(volts.min() - sup.vss) / sup.window
    trough = low[0] + int(np.argmin(volts[low[0]:]))
    return float(volts[trough:].max() - sup.vss) / sup.window


def pulse_start(job: run.Job) -> float:
    """The time (ps) from which a pulse deck states that its pulse begins."""
    found = re.search(r"lowest values from (\S+) ps on", job.text)
    if found is None:
        raise TableError(f"E645 deck '{job.deck}' states no start of its pulse")
    return float(found.group(1))


def read_pulse(result: dict, setup: GatePulse, point: Point, wide_ps: float, job: run.Job) -> search.Probe:
    """An enabled pulse passes when GCLK rises to 90% of the window, CLK-to-GCLK of its rise pushed out by
    at most 10% over the wide pulse's: a high pulse that GCLK follows, a low pulse in which the latch
    takes IQ high before CLK rises. A disabled low pulse passes when GCLK, once below 10% of the window,
    stays there, and IQ ends within 10% of the window from Vss."""
    sup = point.supplies
    top, bottom = _value(result, "gclk_max", job), _value(result, "gclk_min", job)
    if top is None or bottom is None:
        raise TableError(f"E646 clock gate pulse result holds no gclk_max or gclk_min: deck '{job.deck}'")
    if not setup.enabled:
        text, iq_end = result.get(f"file:{WAVEFORM}"), _value(result, "iq_end", job)
        if not isinstance(text, str):
            raise TableError(f"E650 clock gate pulse result holds no waveform {WAVEFORM}: deck '{job.deck}'")
        if iq_end is None:
            raise TableError(f"E646 clock gate pulse result holds no iq_end: deck '{job.deck}'")
        # Read the outcome alone: GCLK either makes a whole second pulse or none (dv25_vw500, 5 ps, the probe of
        # commit 1d9c224: 99.8% of the window at 47.23 ps, 2.3% at 47.33 ps), and the search bisects such a step
        peak = peak_after_fall(text, sup, f"deck '{job.deck}'", pulse_start(job))
        settled = iq_end < sup.level(100 * RUNT_SHARE)
        return search.Probe(True, 0.0) if peak < RUNT_SHARE and settled else search.Probe(False)
    if top < sup.level(100 * HIGH_SHARE):
        return search.Probe(False)
    delay = _value(result, "clk_to_gclk", job)
    if delay is None:
        raise TableError(f"E647 clock gate pulse reached the far rail but printed no clk_to_gclk: deck '{job.deck}'")
    return search.Probe(True, (delay * 1e12 - wide_ps) / wide_ps)


def wide_delay(setup: GatePulse, point: Point, header: kit.Header) -> float:
    """CLK-to-GCLK (ps) of GCLK's rise with a wide pulse, in the enabled state of its level: the reference
    of an enabled pulse's push-out and the scale of a disabled pulse's first seed."""
    gate = gate_of(setup.spec)
    levels = {gate.enable: 1, gate.test: 0}
    enabled = setup if setup.enabled else dataclasses.replace(
        setup, levels=tuple(sorted(levels.items())), before=tuple(sorted(histories(gate, levels, setup.high)[0].items())))
    job, result = run_pulse(lambda options, step: dataclasses.replace(
        pulse_deck(enabled, point, header, WIDE_PULSE_PS, None, options, step), deck="wide_gate_pulse"))
    delay = _value(result, "clk_to_gclk", job)
    if delay is None or not read_pulse(result, enabled, point, delay * 1e12, job).passes(search.PUSH_OUT):
        raise TableError(f"E649 {setup.spec.name} {setup.kind} when {setup.when} at {point.corner}: the wide pulse "
                         f"({WIDE_PULSE_PS:g} ps) did not pass GCLK's pulse, deck '{job.deck}'")
    return delay * 1e12


# A pulse that ngspice stops at both the probes' reltol and its own runs once more at this largest step:
# high pulses of 19.29 ps at dv50_vw600 (5 ps clock slew) stopped on a timestep too small at the clock
# source under KLU at either reltol, with Gear integration too, and ran at 0.5 ps
RETRY_STEP_PS = 0.5


def run_pulse(make_job) -> tuple[run.Job, dict]:
    """Run a pulse deck that `make_job(options, step)` renders at the probes' options, at ngspice's own
    reltol, then at that reltol and RETRY_STEP_PS; a deck that fails at all three raises, never reads as a
    failed pulse."""
    try:
        return run_retried(lambda options: make_job(options, None))
    except RunError:
        job = make_job(RETRY_OPTIONS, RETRY_STEP_PS)
        return job, run.run_single(job)


def pulse_search_entry(setup: GatePulse, point: Point, header: kit.Header, seeds: list,
                       slope: float | None = None) -> search.SearchResult:
    """The narrowest CLK pulse (0.1 ps) that passes the state's rule."""
    wide = wide_delay(setup, point, header)

    # Run a pulse once more at ngspice's own reltol where the probes' own stop it: at reltol 3e-3 a
    # disabled low pulse of ICGx1 at dv0_vw500 (80 ps clock slew) stopped on a timestep too small at node n_m17_d
    def probe(width: float) -> search.Probe:
        job, result = run_pulse(lambda options, step: pulse_deck(setup, point, header, width, wide, options, step))
        return read_pulse(result, setup, point, wide, job)

    seeds = [s for s in seeds if s is not None] or [WIDE_SHARE * wide]
    target = search.PUSH_OUT if setup.enabled else RUNT_SHARE
    try:
        return search.find_margin(probe, seeds, target=target, slope=slope)
    except search.SearchError as exc:
        raise search.SearchError(f"{exc}: {setup.spec.name} min_pulse_width {setup.kind} when {setup.when} at "
                                 f"clock slew {setup.clock_slew_ps:g} ps, {point.corner}, deck 'clock_gate_pulse'") from exc


def pulse_setup(spec: kit.CellSpec, when: str, high: bool, slew_ps: float, levels: dict | None = None,
                before: dict | None = None) -> GatePulse:
    """A pulse entry in `levels` (the when state's first by default), after `before` (its first history)."""
    levels = levels or pulse_levels(spec, when)
    before = histories(gate_of(spec), levels, high)[0] if before is None else before
    return GatePulse(spec, high, tuple(sorted(levels.items())), when, slew_ps, constraint_load(spec.name),
                     tuple(sorted(before.items())))


def widest_pulse(spec: kit.CellSpec, when: str, high: bool, slew_ps: float, point: Point, header: kit.Header,
                 seeds: list, slope: float | None = None) -> search.SearchResult:
    """The entry of a when state: the widest of its states' narrowest pulses, each after every history of
    the state (its slowest way in), with the runs of all its searches."""
    gate = gate_of(spec)
    setups = [pulse_setup(spec, when, high, slew_ps, levels, before)
              for levels in when_states(when, gate.enables()) for before in histories(gate, levels, high)]
    with ThreadPoolExecutor(max_workers=len(setups)) as pool:
        found = list(pool.map(run.carried(lambda setup: pulse_search_entry(setup, point, header, seeds, slope)), setups))
    widest = max(found, key=lambda r: r.margin_ps)
    return dataclasses.replace(widest, runs=sum(r.runs for r in found))


def pulse_tables(spec: kit.CellSpec, point: Point, header: kit.Header, groups: list, slews: list,
                 nearest: list | None, on_progress=None) -> dict:
    """(when, kind) -> [(width, slope, runs, aids)] over the clock slews for each shipped group and level;
    each chain seeded from the entry before it and the same entry of the nearest grid point built."""
    there = {(g.get("when"), k): v for g in nearest or [] for k, v in g.get("tables", {}).items()}
    total = sum(len(g.levels) for g in groups) * len(slews)
    done = [0]

    def chain(job) -> list:
        group, high = job
        kind = "rise_constraint" if high else "fall_constraint"
        out, previous, slope = [], None, None
        for j, slew in enumerate(slews):
            seeds = [v[j] for v in [there.get((group.when, kind))] if v and len(v) == len(slews)]
            if previous is not None:
                seeds = [previous] + seeds
            with run.recording_aids() as used:
                result = widest_pulse(spec, group.when, high, slew, point, header, seeds, slope)
            previous, slope = result.margin_ps, result.slope or slope
            out.append((result.margin_ps, result.slope, result.runs + 1, sorted(used)))
        with probes.PROGRESS_LOCK:
            done[0] += len(out)
            if on_progress is not None:
                on_progress(f"{spec.name} {point.corner} min_pulse_width: {done[0]} of {total} entries")
        return out

    jobs = [(g, high) for g in groups for high in g.levels]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(zip(jobs, pool.map(run.carried(chain), jobs)))
    return {(g.when, "rise_constraint" if h else "fall_constraint"): found[(g, h)] for g, h in jobs}


def pulse_decks(spec: kit.CellSpec, header: kit.Header, groups: list, slew_ps: float) -> list[run.Job]:
    """The decks of the pulse fingerprint: each group's level at one entry of the reference point."""
    point = reference_point(spec.name)
    return [pulse_deck(pulse_setup(spec, g.when, high, slew_ps), point, header, 20.0, wide)
            for g in groups for high in g.levels for wide in (50.0, None)]


def pulse_fingerprint(spec: kit.CellSpec, header: kit.Header, groups: list, slew_ps: float) -> str:
    """What every pulse-width search of a clock gate runs with, whatever the grid point."""
    digest = hashlib.sha256()
    for job in pulse_decks(spec, header, groups, slew_ps):
        digest.update(job.text.replace(str(ROOT), "$ROOT").encode())
    add_tools(digest, spec.name)
    digest.update(f"{search.PUSH_OUT} {search.RESOLUTION_PS} {search.MAX_RUNS} {WIDE_PULSE_PS} {WIDE_SETTLE_PS} "
                  f"{NEXT_HIGH_PS} {HIGH_SHARE} {RUNT_SHARE} iq_end below {RUNT_SHARE} retry '{RETRY_OPTIONS}' "
                  f"then {RETRY_STEP_PS} ps".encode())
    return digest.hexdigest()[:16]


def pulse_width_at(spec: kit.CellSpec, point: Point, header: kit.Header, on_progress=None) -> list[dict]:
    """The clock's min_pulse_width groups at a grid point, as the shipped cell lists them, seeded from
    the nearest grid point built."""
    groups = shipped_groups(spec.name)
    slews = clock_slews(spec.name)
    known = {c.name: built_groups(spec.name, c.name) for c in aging.grid_points()}
    _, nearest = nearest_built(spec.name, point.corner, known)
    found = pulse_tables(spec, point, header, groups, slews, nearest, on_progress)
    fingerprint = pulse_fingerprint(spec, header, groups, slews[0])
    return [group_result(g, slews, {KIND[h]: found[(g.when, KIND[h])] for h in g.levels}, fingerprint) for g in groups]


def current_pulse_fingerprint(cell: str) -> str:
    """The pulse fingerprint of a clock gate at the shipped clock-slew index."""
    spec = kit.cell_spec(cell)
    return pulse_fingerprint(spec, kit.read_header(spec.group), shipped_groups(cell), clock_slews(cell)[0])
