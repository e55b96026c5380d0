"""Flop probes: setup and hold of the data against the capture edge."""
from __future__ import annotations

import dataclasses

import numpy as np

from . import kit, run, search
from .characterise import (T_START_PS, Aid, Point, first_aid, captured_output, clock_arc_deck, deck_template,
                           port_nodes, pwl_edge, pwl_text, run_clock_arc, side_sources, start_state_deck,
                           start_state_nodeset, storage_lines)
from .errors import RunError, TableError
from .probes import (NO_START, PROBE_MAX_STEP_PS, PROBE_OPTIONS, RELAXED_MARGIN_PS, SETTLED_PCT, ProbeSetup,
                     run_retries, threshold_time)

def _probe_nodes(ps: ProbeSetup, point: Point) -> tuple[dict, str]:
    """Nodes of the probe's ports and the storage lines of its start: .ic on the slave at the old
    output, .nodeset on the master at the data present before the first edge (the old data for
    setup, the kept data for hold)."""
    clocked, sup = ps.spec.clocked, point.supplies
    q_new = captured_output(clocked, ps.captured_data)
    q_start = captured_output(clocked, ps.start_data)
    nodes = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", data_pin(ps): "data", ps.pin: "out"}
    return nodes, storage_lines(clocked, 1 - q_new, q_start, sup)


def data_pin(ps: ProbeSetup) -> str:
    return ps.data_pin or ps.spec.clocked.data


def start_deck(ps: ProbeSetup, point: Point, aid: Aid | None = None) -> run.Job:
    """The operating point that every probe of a check and data edge starts from."""
    _, storage = _probe_nodes(ps, point)
    return start_state_deck(ps.spec, point, 0 if ps.data_rising else 1, storage, PROBE_OPTIONS, ps.load_ff,
                            ps.pin, "probe_start", data_pin(ps), dict(ps.side), aid)


def start_nodeset(ps: ProbeSetup, point: Point) -> str:
    """.nodeset of every net of the cell at the probes' start, but those the storage lines set."""
    _, storage = _probe_nodes(ps, point)
    return start_state_nodeset(lambda aid: start_deck(ps, point, aid), storage, point.corner)


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float,
               relaxed_ps: float, relaxed_transition_ps: float, start: str | None = None,
               options: str = PROBE_OPTIONS, aid: Aid | None = None, step_ps: float = PROBE_MAX_STEP_PS) -> run.Job:
    """Constraint probe: the data edge `margin_ps` on the relaxed side of the clock (50% points).
    `start` is the .nodeset of its starting state (default: from its start deck); `aid` its convergence
    aid (default: the ladder's first), whose own step takes the place of `step_ps`."""
    aid = aid or first_aid()
    step_ps = aid.step_ps or step_ps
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
    side_text, nodes = side_sources(dict(ps.side), sup)
    probe_nodes, storage = _probe_nodes(ps, point)
    nodes.update(probe_nodes)
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=data_pin(ps), data_edge=d_key,
        clock=clocked.clock, clock_edge=in_key, margin_ps=f"{margin_ps:.6g}",
        data_slew_ps=f"{ps.data_slew_ps:g}", clock_slew_ps=f"{ps.clock_slew_ps:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, clock_pwl=pwl_text([(0.0, clock[0][1])] + clock),
        data_pwl=pwl_text([(0.0, data[0][1])] + data), ports=port_nodes(ps.spec.name, nodes),
        load_ff=f"{ps.load_ff:g}", storage=storage,
        start=start_nodeset(ps, point) if start is None else start,
        tstep_ps=f"{step_ps:g}", probe_options=options,
        t_end_ps=f"{t_end:.6g}", out_edge=out_key, stop_cmp=">" if q_new else "<",
        v_settled=f"{sup.level(SETTLED_PCT if q_new else 100.0 - SETTLED_PCT):.6g}",
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
    )
    return run.Job("constraint_probe", deck_template("constraint_probe").substitute(values, **aid.values()), ("q_final",),
                   ("clk_to_q",))



def run_probe(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float, relaxed_ps: float,
              relaxed_transition_ps: float, deck: str = "constraint_probe") -> tuple[run.Job, dict]:
    """Run a probe from its start state, and where ngspice stops it, without its start at each of the
    retry options in turn, then up the aid ladder, then at the step aid; a probe that fails every
    way raises, never reads as a miss."""
    def job_from(start: str | None, options: str = PROBE_OPTIONS, aid: Aid | None = None,
                 step_ps: float = PROBE_MAX_STEP_PS) -> run.Job:
        job = probe_deck(ps, point, header, margin_ps, relaxed_ps, relaxed_transition_ps, start=start,
                         options=options, aid=aid, step_ps=step_ps)
        return dataclasses.replace(job, deck=deck)

    try:
        job = job_from(None)
        return job, run.run_single(job)
    except RunError as exc:
        return run_retries(lambda options, aid, step: job_from(NO_START, options, aid, step), exc,
                           PROBE_MAX_STEP_PS)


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
    """Clock-to-Q and output transition (ps) with the data settled long before the edge."""
    arc = next(a for a in ps.spec.arcs if a.pin == ps.pin and a.related_pin == ps.spec.clocked.clock)
    levels = {**dict(ps.side), data_pin(ps): ps.held_level} if ps.side else None
    res = run_clock_arc(lambda aid: dataclasses.replace(clock_arc_deck(
        ps.spec, arc, point, header, ps.captured_data, ps.clock_slew_ps, ps.load_ff, levels=levels, aid=aid),
        deck="relaxed_clk_to_q"))
    held_ps, held_tr = res["cell_delay"] * 1e12, res["transition"] * 1e12

    # Keep the held data for a hold check: its probes hold the old data from the start too
    if not ps.is_setup:
        return held_ps, held_tr

    # Probe 1 ns ahead for a setup check, the data edge at the driver's shortest slew: 1 ns ahead a
    # 320 ps data edge moves clock-to-Q by 0.01 ps against a 5 ps one (dv0_vw700, dv50_vw500), so one
    # relaxed probe serves every data slew
    shared = dataclasses.replace(ps, data_slew_ps=float(header.driver.slews[0]))
    job, res = run_probe(shared, point, header, RELAXED_MARGIN_PS, held_ps, held_tr, deck="relaxed_probe")
    if not read_probe(res, shared, point, held_ps, job).captured:
        raise TableError(f"E528 {ps.spec.name} {ps.timing_type} at {point.corner}: the relaxed probe "
                         f"{RELAXED_MARGIN_PS:g} ps ahead did not capture, deck '{job.deck}'")
    return res["clk_to_q"] * 1e12, held_tr

