"""Latch probes: setup and hold of the data against the closing edge."""
from __future__ import annotations

import dataclasses

import numpy as np

from . import kit, run, search
from .characterise import (T_START_PS, TRANSIENT_STOPPED, TSTEP_PS, Point, captured_output, deck_template, first_aid, port_nodes,
                           pwl_edge, pwl_text, storage_lines)
from .errors import RunError, TableError
from .probes import PROBE_MAX_STEP_PS, PROBE_OPTIONS, RELAXED_MARGIN_PS, ProbeSetup, threshold_time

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
        vss=f"{sup.vss:.6g}", clock_pwl=pwl_text([(0.0, clock[0][1])] + clock),
        data_pwl=pwl_text([(0.0, data[0][1])] + data), ports=port_nodes(ps.spec.name, nodes),
        load_ff=f"{ps.load_ff:g}", storage=latch_storage(ps, point),
        tstep_ps=f"{PROBE_MAX_STEP_PS:g}", probe_options=options, t_close_ps=f"{t_close:.6g}",
        t_settled_ps=f"{t_data + (1 + search.PUSH_OUT) * relaxed_settled_ps:.6g}",
        t_end_ps=f"{t_end:.6g}", t_run_ps=f"{t_end + TSTEP_PS:.6g}", out_edge=out_key,
        v_data=f"{sup.level(pct[f'input_threshold_pct_{d_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}", v_settled=f"{sup.level(settled):.6g}",
    )
    name = LATCH_DECKS[ps.is_setup]
    if ps.is_setup:
        return run.Job(name, deck_template(name).substitute(values, **first_aid().values()), ("q_final", "q_settled", "clk_final"),
                       ("d_to_q", "d_to_settled"))
    return run.Job(name, deck_template(name).substitute(values, **first_aid().values()), ("q_max", "q_min", "clk_final"))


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
