"""Flop probes: setup and hold of the data against the capture edge, in clocked use."""
from __future__ import annotations

import dataclasses
import math
import threading

import numpy as np

from . import kit, run, search
from .characterise import (NO_START, T_START_PS, Aid, Point, first_aid, captured_output, clock_arc_deck, deck_template,
                           port_nodes, pwl_edge, pwl_text, read_raw_points, run_clock_arc, side_sources,
                           start_state_deck, start_state_nodeset, storage_lines)
from .errors import RunError, TableError
from .probes import PROBE_MAX_STEP_PS, PROBE_OPTIONS, SETTLED_PCT, ProbeSetup, run_retries, threshold_time

# A flop in clocked use: each probe and relaxed run of an entry continues the clock cycle that the entry's
# cycle deck runs. A first clock edge stores the old level; for a hold check the constrained pin moves to
# its pre-edge level while the clock is active, as data launched by that edge does, and for a setup check
# it keeps the stored level until the probe's own edge; the clock then rests at its inactive level for
# CLOCK_REST_PS before the measured edge begins. Each edge begins CYCLE_GAP_PS after the one before it
# ends. An operating point is no such state: the flop's floating pmos-stack nets keep what the last clock
# and data edges left them.
CLOCK_REST_PS = 700.0
CYCLE_GAP_PS = 100.0  # between the end of one edge of the cycle and the start of the next
# A setup's relaxed run places the data edge this far ahead of the clock, within the same cycle
RELAXED_SETUP_MARGIN_PS = 300.0
# The cycle deck writes every net at this spacing from the cycle's t_rest to the measured edge's start; a
# probe continues from the last of these states at least T_START_PS before its first edge
SNAPSHOT_STEP_PS = 50.0


@dataclasses.dataclass(frozen=True)
class Cycle:
    """The clock cycle before a measured edge: its waveforms (time ps, volt), the measured edge's 50%
    point, and the span over which its states are written."""

    clock: list
    data: list
    t_measured: float
    t_rest: float  # the states start here: a hold's pin edge ends, or a setup's clock fall
    t_last: float  # the last whole step from t_rest at least T_START_PS before the measured edge begins


def fingerprint_constants() -> str:
    """The clock cycle's times, for the constraint fingerprint."""
    return (f"cycle {CLOCK_REST_PS} {CYCLE_GAP_PS} {RELAXED_SETUP_MARGIN_PS} {SNAPSHOT_STEP_PS} "
            f"{T_START_PS}")


def data_pin(ps: ProbeSetup) -> str:
    return ps.data_pin or ps.spec.clocked.data


def _levels(ps: ProbeSetup) -> tuple[int, int]:
    """(first, pre): the constrained pin's level at the cycle's first edge, which stores the old output,
    and its level before the probe's own edge."""
    pre = 0 if ps.data_rising else 1
    return (pre if ps.is_setup else 1 - pre), pre


def _edge_length(header: kit.Header, slew_ps: float) -> float:
    return float(header.driver.times_at(slew_ps)[-1])


def cycle_waveforms(ps: ProbeSetup, header: kit.Header, sup) -> Cycle:
    """The clock cycle of an entry up to its measured edge."""
    clocked, pct = ps.spec.clocked, header.pct
    clk_rising = clocked.clock_edge == "rise"
    first, pre = _levels(ps)
    len_c, len_d = _edge_length(header, ps.clock_slew_ps), _edge_length(header, ps.data_slew_ps)
    t50c = threshold_time(header, ps.clock_slew_ps, pct[f"input_threshold_pct_{clocked.clock_edge}"], clk_rising)

    # Store the old level on a first edge
    clock = pwl_edge(header, ps.clock_slew_ps, clk_rising, sup, T_START_PS)
    first_end = T_START_PS + len_c
    data = [(0.0, sup.vdd if first else sup.vss)]

    # Move a hold's pin to its pre-edge level while the clock is active; a setup's keeps the stored level
    last_end = first_end
    if first != pre:
        data += pwl_edge(header, ps.data_slew_ps, bool(pre), sup, first_end + CYCLE_GAP_PS)
        last_end = first_end + CYCLE_GAP_PS + len_d

    # Rest the clock for CLOCK_REST_PS before the measured edge
    inactive = pwl_edge(header, ps.clock_slew_ps, not clk_rising, sup, last_end + CYCLE_GAP_PS)
    clock_end = last_end + CYCLE_GAP_PS + len_c
    t_measured = clock_end + CLOCK_REST_PS + t50c
    t_rest = last_end if first != pre else clock_end

    # Write states at whole steps from t_rest: ngspice adds a point past a part step
    steps = math.floor((t_measured - t50c - T_START_PS - _written(t_rest)) / SNAPSHOT_STEP_PS + 1e-9)
    return Cycle([(0.0, clock[0][1])] + clock + inactive, data, t_measured, t_rest,
                 _written(t_rest) + steps * SNAPSHOT_STEP_PS)


def _cycle_storage(ps: ProbeSetup, sup) -> str:
    """.ic on the slave at the old output, .nodeset on the master at the level of the first edge."""
    clocked = ps.spec.clocked
    first, _ = _levels(ps)
    q_new = captured_output(clocked, ps.captured_data)
    stored = kit.selected(clocked, {**dict(ps.side), data_pin(ps): first}) if ps.side else first
    return storage_lines(clocked, 1 - q_new, captured_output(clocked, stored), sup)


def _nodes(ps: ProbeSetup, sup) -> tuple[str, dict]:
    side_text, nodes = side_sources(dict(ps.side), sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", ps.spec.clocked.clock: "clk", data_pin(ps): "data", ps.pin: "out"})
    return side_text, nodes


def start_deck(ps: ProbeSetup, point: Point, aid: Aid | None = None) -> run.Job:
    """The operating point that the clock cycle of an entry starts from."""
    first, _ = _levels(ps)
    return start_state_deck(ps.spec, point, first, _cycle_storage(ps, point.supplies), PROBE_OPTIONS, ps.load_ff,
                            ps.pin, "probe_start", data_pin(ps), dict(ps.side), aid)


def start_nodeset(ps: ProbeSetup, point: Point) -> str:
    """.nodeset of every net of the cell at the cycle's start, but those the storage lines set."""
    return start_state_nodeset(lambda aid: start_deck(ps, point, aid), _cycle_storage(ps, point.supplies),
                               point.corner)


def cycle_deck(ps: ProbeSetup, point: Point, header: kit.Header, start: str | None = None,
               options: str = PROBE_OPTIONS, aid: Aid | None = None, step_ps: float = PROBE_MAX_STEP_PS) -> run.Job:
    """The clock cycle of an entry, from its operating point (`start`: its .nodeset, default from the start
    deck) to the measured edge, writing its states as raw data."""
    aid = aid or first_aid()
    sup = point.supplies
    cycle = cycle_waveforms(ps, header, sup)
    side_text, nodes = _nodes(ps, sup)
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=data_pin(ps),
        data_edge="rise" if ps.data_rising else "fall", clock=ps.spec.clocked.clock,
        clock_edge=ps.spec.clocked.clock_edge, data_slew_ps=f"{ps.data_slew_ps:g}",
        clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, clock_pwl=pwl_text(cycle.clock), data_pwl=pwl_text(cycle.data),
        ports=port_nodes(ps.spec.name, nodes), load_ff=f"{ps.load_ff:g}", storage=_cycle_storage(ps, sup),
        start=start_nodeset(ps, point) if start is None else start, options=options,
        tstep_ps=f"{aid.step_ps or step_ps:g}", snapshot_ps=f"{SNAPSHOT_STEP_PS:g}",
        t_rest_ps=f"{_written(cycle.t_rest):.6g}", t_last_ps=f"{cycle.t_last:.6g}",
    )
    return run.Job("flop_cycle", deck_template("flop_cycle").substitute(values, **aid.values()), (),
                   files=("cycle.raw",))


def cycle_ic(job: run.Job, result: dict, corner: str) -> list[tuple[float, str]]:
    """(time ps, .ic of every net of the cell and of the output) of each state the cycle wrote."""
    states = []
    raw = result.get("file:cycle.raw", "")
    for t, state in read_raw_points(raw, f"deck '{job.deck}' at {corner}", "the clock cycle", "E531"):
        nets = [(n, v) for n, v in sorted(state.items()) if n.lower().startswith("xdut.") or n.lower() == "out"]
        if not any(n.lower().startswith("xdut.") for n, _ in nets):
            raise TableError(f"E531 the clock cycle of deck '{job.deck}' at {corner} names no net of the cell")
        lines = [" ".join(f"v({n})={v:.9g}" for n, v in nets[k:k + 6]) for k in range(0, len(nets), 6)]
        states.append((t, ".ic " + "\n+ ".join(lines)))
    return states


# The states of the cycles run in this process, by entry, grid point and aid: every probe of an entry asks
_STATES: dict = {}
_STATES_LOCK = threading.Lock()
_STATES_KEPT = 512


def cycle_states(ps: ProbeSetup, point: Point, header: kit.Header) -> list[tuple[float, str]]:
    """The states that the entry's probes continue from: its clock cycle from its start state, and where
    ngspice stops it, without its start at each retry option and up the aid ladder; a cycle that fails
    every way raises."""
    key = (ps.spec.name, ps.pin, ps.timing_type, ps.data_rising, ps.data_slew_ps, ps.clock_slew_ps, ps.load_ff,
           data_pin(ps), ps.side, repr(point), first_aid())
    with _STATES_LOCK:
        if key in _STATES:
            return _STATES[key]
    try:
        job = cycle_deck(ps, point, header)
        result = run.run_single(job)
    except RunError as exc:
        job, result = run_retries(lambda options, aid, step: cycle_deck(
            ps, point, header, start=NO_START, options=options, aid=aid, step_ps=step), exc, PROBE_MAX_STEP_PS)
    states = cycle_ic(job, result, point.corner)
    with _STATES_LOCK:
        if len(_STATES) >= _STATES_KEPT:
            _STATES.pop(next(iter(_STATES)))
        _STATES[key] = states
    return states


def margin_limits(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """The least and greatest margin whose data edge begins T_START_PS after the cycle's first state: the
    greatest setup, the least hold."""
    cycle = cycle_waveforms(ps, header, point.supplies)
    d_key = "rise" if ps.data_rising else "fall"
    t50d = threshold_time(header, ps.data_slew_ps, header.pct[f"input_threshold_pct_{d_key}"], ps.data_rising)
    room = cycle.t_measured - _written(cycle.t_rest) - T_START_PS - t50d
    return (-math.inf, room) if ps.is_setup else (-room, math.inf)


def _written(t_ps: float) -> float:
    """A time as the cycle deck writes it: its first state lands there."""
    return float(f"{t_ps:.6g}")


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float | None,
               relaxed_ps: float, relaxed_transition_ps: float, start: list | None = None,
               options: str = PROBE_OPTIONS, aid: Aid | None = None, step_ps: float = PROBE_MAX_STEP_PS) -> run.Job:
    """Constraint probe continuing the entry's clock cycle: the data edge `margin_ps` on the relaxed side
    of the measured clock edge (50% points; None: the data stays at its pre-edge level). It starts from the
    last state of the cycle (`start`: its (time ps, .ic) states, default from its cycle deck) at least
    T_START_PS before its first edge; `aid` is its convergence aid (default: the ladder's first), whose
    own step takes the place of `step_ps`."""
    aid = aid or first_aid()
    step_ps = aid.step_ps or step_ps
    clocked, sup, pct = ps.spec.clocked, point.supplies, header.pct
    cycle = cycle_waveforms(ps, header, sup)
    q_new = captured_output(clocked, ps.captured_data)
    clk_rising = clocked.clock_edge == "rise"
    in_key = clocked.clock_edge
    d_key = "rise" if ps.data_rising else "fall"
    _, pre = _levels(ps)
    t50c = threshold_time(header, ps.clock_slew_ps, pct[f"input_threshold_pct_{in_key}"], clk_rising)
    first_edge = cycle.t_measured - t50c
    if margin_ps is not None:
        t50d = threshold_time(header, ps.data_slew_ps, pct[f"input_threshold_pct_{d_key}"], ps.data_rising)
        sign = -1.0 if ps.is_setup else 1.0  # setup: data before the clock; hold: after
        t_data = cycle.t_measured + sign * margin_ps - t50d
        first_edge = min(first_edge, t_data)

    # Continue from the last state written at least T_START_PS before the first edge
    states = cycle_states(ps, point, header) if start is None else start
    before = [(t, ic) for t, ic in states if t <= first_edge - T_START_PS + 1e-3]
    if not before:
        what = "the clock edge" if margin_ps is None else f"a data edge {margin_ps:g} ps from the clock"
        raise TableError(f"E532 {ps.spec.name} {ps.timing_type} at {point.corner}: {what} at data slew "
                         f"{ps.data_slew_ps:g} ps begins less than {T_START_PS:g} ps after the clock cycle's "
                         f"first state")
    t0, ic = max(before, key=lambda state: state[0])
    clock = pwl_edge(header, ps.clock_slew_ps, clk_rising, sup, cycle.t_measured - t50c - t0)
    data = [(0.0, sup.vdd if pre else sup.vss)]
    if margin_ps is not None:
        data += pwl_edge(header, ps.data_slew_ps, ps.data_rising, sup, t_data - t0)

    # Set the stop time from the relaxed run
    t_clk50 = cycle.t_measured - t0
    t_end = max(t_clk50 + 2 * relaxed_ps, max(clock[-1][0], data[-1][0]) + relaxed_ps) + relaxed_transition_ps
    out_key = "rise" if q_new else "fall"
    side_text, nodes = _nodes(ps, sup)
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=data_pin(ps), data_edge=d_key,
        clock=clocked.clock, clock_edge=in_key, margin_ps="none" if margin_ps is None else f"{margin_ps:.6g}",
        data_slew_ps=f"{ps.data_slew_ps:g}", clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner,
        temp_c=f"{point.temp_c:g}", models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}",
        vss=f"{sup.vss:.6g}", side_sources=side_text, clock_pwl=pwl_text([(0.0, clock[0][1])] + clock),
        data_pwl=pwl_text(data), ports=port_nodes(ps.spec.name, nodes), load_ff=f"{ps.load_ff:g}",
        storage=f"* every net starts where the clock cycle left it {t_clk50:.6g} ps before the clock edge",
        start=ic, tstep_ps=f"{step_ps:g}", probe_options=options,
        t_end_ps=f"{t_end:.6g}", out_edge=out_key, stop_cmp=">" if q_new else "<",
        v_settled=f"{sup.level(SETTLED_PCT if q_new else 100.0 - SETTLED_PCT):.6g}",
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
    )
    return run.Job("constraint_probe", deck_template("constraint_probe").substitute(values, **aid.values()), ("q_final",),
                   ("clk_to_q",))


def run_probe(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float | None, relaxed_ps: float,
              relaxed_transition_ps: float, deck: str = "constraint_probe") -> tuple[run.Job, dict]:
    """Run a probe from its clock cycle, and where ngspice stops it, from the same state at each of the
    retry options in turn, then up the aid ladder, then at the step aid; a probe that fails every way
    raises, never reads as a miss."""
    states = cycle_states(ps, point, header)

    def job_from(options: str = PROBE_OPTIONS, aid: Aid | None = None, step_ps: float = PROBE_MAX_STEP_PS) -> run.Job:
        job = probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_transition_ps, start=states,
                         options=options, aid=aid, step_ps=step_ps)
        return dataclasses.replace(job, deck=deck)

    try:
        job = job_from()
        return job, run.run_single(job)
    except RunError as exc:
        return run_retries(job_from, exc, PROBE_MAX_STEP_PS)


def read_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float,
               job: run.Job) -> search.Probe:
    """Captured when q_final, the output's last value, sits past its 50% point toward its new value;
    then clock-to-Q."""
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


def relaxed_clock_to_q(ps: ProbeSetup, point: Point, header: kit.Header) -> tuple[float, float]:
    """Clock-to-Q with the data settled long before the edge in the same clock cycle, and the output
    transition of a capture with the data held (ps). The relaxed run takes the driver's shortest data
    slew, so one serves every data slew: a setup's data edge RELAXED_SETUP_MARGIN_PS ahead of the clock,
    a hold's data at its pre-edge level throughout."""
    arc = next(a for a in ps.spec.arcs if a.pin == ps.pin and a.related_pin == ps.spec.clocked.clock)
    levels = {**dict(ps.side), data_pin(ps): ps.held_level} if ps.side else None
    res = run_clock_arc(lambda aid: dataclasses.replace(clock_arc_deck(
        ps.spec, arc, point, header, ps.captured_data, ps.clock_slew_ps, ps.load_ff, levels=levels, aid=aid),
        deck="relaxed_clk_to_q"))
    held_ps, held_tr = res["cell_delay"] * 1e12, res["transition"] * 1e12

    shared = dataclasses.replace(ps, data_slew_ps=float(header.driver.slews[0]))
    margin = RELAXED_SETUP_MARGIN_PS if ps.is_setup else None
    job, res = run_probe(shared, point, header, margin, held_ps, held_tr, deck="relaxed_probe")
    if not read_probe(res, shared, point, held_ps, job).captured:
        raise TableError(f"E528 {ps.spec.name} {ps.timing_type} at {point.corner}: the relaxed probe of the "
                         f"clock cycle did not capture, deck '{job.deck}'")
    return res["clk_to_q"] * 1e12, held_tr
