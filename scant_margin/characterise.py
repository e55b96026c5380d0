"""Cell x grid point -> NLDM delay and slew tables, pin capacitances and leakage (architecture §7).

Index refinement: the shipped index, plus midpoints where the table's own second differences predict
a linear-interpolation error over half the specification's bound (max(2.5%, 1 ps)) and a simulation
of the midpoint confirms it; at most two halvings per interval; the index of a table is the union
over every fit point built, so all grid points share it (design review R12).
"""
from __future__ import annotations

import hashlib
import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import aging, kit, netlist, run, search
from .errors import TableError

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
INDEX_DIR = ROOT / "build" / "index"
CELLS_DIR = ROOT / "build" / "cells"
REFINE_PCT = 2.5  # half the specification's 5%
REFINE_PS = 1.0  # half the specification's 2 ps
MAX_HALVINGS = 2
T_START_PS = 10.0  # quiet time before the input edge
# Largest time step (ps); ngspice's own step control and the waveform's breakpoints set the rest.
TSTEP_PS = 1.0
RUN_SLACK_PS = 5000.0  # limit of a run past its input edge; 'stop when' ends it far sooner


def deck_template(name: str) -> Template:
    path = DECKS / f"{name}.sp"
    try:
        return Template(path.read_text())
    except OSError as exc:
        raise TableError(f"E501 deck template {path} is missing") from exc


@dataclass(frozen=True)
class Point:
    """Everything a deck needs about a grid point for one cell."""

    corner: str
    supplies: aging.Supplies
    netlist: Path
    models: Path
    temp_c: float = 25.0


def point_for(cell: str, corner: str) -> Point:
    path = netlist.write_cell_netlist(cell, corner)
    grid_point = aging.grid_point(corner)
    return Point(corner, aging.supplies(grid_point.vwin_mv), path, kit.kit_path("models"),
                 kit.nominal_temperature(kit.cell_spec(cell).group))


# ---------------------------------------------------------------- driver waveform and decks


def pwl_edge(header: kit.Header, slew_ps: float, rising: bool, sup: aging.Supplies, t0: float):
    """(time ps, volt) of one input edge by the driver waveform between Vss and Vdd."""
    times = header.driver.times_at(slew_ps)
    share = header.driver.voltages if rising else 1.0 - header.driver.voltages
    return [(t0 + t, sup.vss + s * sup.window) for t, s in zip(times, share)]


def _pwl_text(points) -> str:
    return " ".join(f"{t:.6g}p {v:.6g}" for t, v in points)


def _ports(cell: str, nodes: dict) -> str:
    """Nodes in the .subckt's port order; every port must be given a node."""
    ports = kit.cell_ports(cell)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise TableError(f"E502 cell {cell}: no node for ports {missing}")
    return " ".join(nodes[p] for p in ports)


def _side_sources(side: dict, sup: aging.Supplies) -> tuple[str, dict]:
    lines, nodes = [], {}
    for pin, level in sorted(side.items()):
        if level not in (0, 1):
            raise TableError(f"E503 side level of {pin} is {level}, not 0 or 1")
        node = f"side_{pin.lower()}"
        lines.append(f"v{node} {node} 0 {sup.vdd if level else sup.vss}")
        nodes[pin] = node
    return "\n".join(lines), nodes


def arc_deck(cell: str, arc: kit.Arc, point: Point, header: kit.Header,
             in_rising: bool, slew_ps: float, load_ff: float) -> run.Job:
    sup, pct = point.supplies, header.pct
    out_rising = in_rising if arc.timing_sense == "positive_unate" else not in_rising
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise TableError(f"E504 arc {arc.related_pin}->{arc.pin} of {cell}: sense "
                         f"'{arc.timing_sense}' has no single output edge")
    side_text, nodes = _side_sources(arc.side, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", arc.related_pin: "in", arc.pin: "out"})
    edge = pwl_edge(header, slew_ps, in_rising, sup, T_START_PS)
    pwl = [(0.0, edge[0][1])] + edge
    in_key = "rise" if in_rising else "fall"
    out_key = "rise" if out_rising else "fall"
    lower = pct[f"slew_lower_threshold_pct_{out_key}"]
    upper = pct[f"slew_upper_threshold_pct_{out_key}"]
    slew_from, slew_to = (lower, upper) if out_rising else (upper, lower)
    past = upper + (100 - upper) / 2 if out_rising else lower / 2
    values = dict(
        cell=cell, related_pin=arc.related_pin, pin=arc.pin, in_edge=in_key, out_edge=out_key,
        slew_ps=f"{slew_ps:g}", load_ff=f"{load_ff:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, pwl=_pwl_text(pwl), ports=_ports(cell, nodes),
        tstep_ps=f"{TSTEP_PS:g}", tmax_ps=f"{pwl[-1][0] + RUN_SLACK_PS:.6g}",
        stop_cmp=">" if out_rising else "<", v_stop=f"{sup.level(past):.6g}",
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
        v_slew_from=f"{sup.level(slew_from):.6g}", v_slew_to=f"{sup.level(slew_to):.6g}",
    )
    text = deck_template("arc").substitute(values)
    return run.Job("arc", text, ("cell_delay", "transition"))


# ---------------------------------------------------------------- tables


def table_kinds(in_rising: bool, arc: kit.Arc) -> tuple[str, str]:
    out_rising = in_rising if arc.timing_sense == "positive_unate" else not in_rising
    return ("cell_rise", "rise_transition") if out_rising else ("cell_fall", "fall_transition")


def simulate_arc(cell: str, arc: kit.Arc, point: Point, header: kit.Header,
                 slews, loads) -> dict:
    """Delay and slew tables (ps) of one arc at one grid point over the given index."""
    jobs, keys = [], []
    for in_rising in (True, False):
        for i, j in itertools.product(range(len(slews)), range(len(loads))):
            jobs.append(arc_deck(cell, arc, point, header, in_rising, slews[i], loads[j]))
            keys.append((in_rising, i, j))
    results = run.run_jobs(jobs)
    derate = header.pct["slew_derate_from_library"]
    tables = {}
    for (in_rising, i, j), res in zip(keys, results):
        delay_kind, slew_kind = table_kinds(in_rising, arc)
        for kind in (delay_kind, slew_kind):
            tables.setdefault(kind, np.zeros((len(slews), len(loads))))
        # Liberty: a table's transition times slew_derate_from_library is the threshold-to-threshold time.
        tables[delay_kind][i, j] = res["cell_delay"] * 1e12
        tables[slew_kind][i, j] = res["transition"] * 1e12 / derate
    return tables


def arc_tables(cell: str, arc: kit.Arc, point: Point, header: kit.Header, slews, loads) -> dict:
    """Delay and slew tables of a combinational or a clock-to-Q arc."""
    if arc.timing_type == "combinational":
        return simulate_arc(cell, arc, point, header, slews, loads)
    if arc.timing_type in ("rising_edge", "falling_edge"):
        return simulate_clock_arc(cell, arc, point, header, slews, loads)
    raise TableError(f"E512 arc {arc.related_pin}->{arc.pin} of {cell}: timing_type "
                     f"'{arc.timing_type}' has no deck")


# ---------------------------------------------------------------- clock-to-Q and constraints


def threshold_time(header: kit.Header, slew_ps: float, pct: float, rising: bool) -> float:
    """Time (ps) from the start of a driver-waveform edge to its pct point."""
    share = pct / 100.0 if rising else 1.0 - pct / 100.0
    return float(np.interp(share, header.driver.voltages, header.driver.times_at(slew_ps)))


def storage_lines(clocked: kit.Clocked, q_slave: int, q_master: int, sup: aging.Supplies | None) -> str:
    """.ic of the slave nets (the output's old value: one capture edge a run) and .nodeset of the
    master nets (the value the data gives it) so the operating point finds the intended state."""
    def levels(nets: dict, q: int) -> str:
        parts = []
        for net, expr in sorted(nets.items()):
            if expr not in ("Q", "!Q"):
                raise TableError(f"E513 storage net {net}: level '{expr}' is not Q or !Q")
            level = q if expr == "Q" else 1 - q
            if sup is None:  # filled in by the caller
                parts.append(f"v(xdut.{net.lower()})={{{'vdd' if level else 'vss'}}}")
            else:
                parts.append(f"v(xdut.{net.lower()})={sup.vdd if level else sup.vss:.6g}")
        return " ".join(parts)

    return f".ic {levels(clocked.storage, q_slave)}\n.nodeset {levels(clocked.master, q_master)}"


def captured_output(clocked: kit.Clocked, data: int) -> int:
    """Output level after capturing a data level."""
    return 1 - data if clocked.output_inverts else data


def clock_arc_deck(spec: kit.CellSpec, arc: kit.Arc, point: Point, header: kit.Header, data: int,
                   slew_ps: float, load_ff: float) -> run.Job:
    """Clock-to-Q with the data held at `data` long before the active clock edge."""
    clocked, sup, pct = spec.clocked, point.supplies, header.pct
    if clocked is None:
        raise TableError(f"E514 cell {spec.name} has no [clocked] description")
    q_new = captured_output(clocked, data)
    clk_rising = clocked.clock_edge == "rise"
    side_text, nodes = _side_sources({clocked.data: data}, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", arc.pin: "out"})
    edge = pwl_edge(header, slew_ps, clk_rising, sup, T_START_PS)
    in_key, out_key = clocked.clock_edge, ("rise" if q_new else "fall")
    lower = pct[f"slew_lower_threshold_pct_{out_key}"]
    upper = pct[f"slew_upper_threshold_pct_{out_key}"]
    slew_from, slew_to = (lower, upper) if q_new else (upper, lower)
    past = upper + (100 - upper) / 2 if q_new else lower / 2
    values = dict(
        cell=spec.name, clock=clocked.clock, pin=arc.pin, clock_edge=in_key, data_pin=clocked.data,
        data_level=data, slew_ps=f"{slew_ps:g}", load_ff=f"{load_ff:g}", corner=point.corner, temp_c=f"{point.temp_c:g}",
        models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        side_sources=side_text, pwl=_pwl_text([(0.0, edge[0][1])] + edge), ports=_ports(spec.name, nodes),
        storage=storage_lines(clocked, 1 - q_new, q_new, sup),
        tstep_ps=f"{TSTEP_PS:g}", tmax_ps=f"{edge[-1][0] + RUN_SLACK_PS:.6g}",
        stop_cmp=">" if q_new else "<", v_stop=f"{sup.level(past):.6g}",
        in_edge=in_key, out_edge=out_key,
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
        v_slew_from=f"{sup.level(slew_from):.6g}", v_slew_to=f"{sup.level(slew_to):.6g}",
    )
    return run.Job("clk_to_q", deck_template("clk_to_q").substitute(values), ("cell_delay", "transition"))


def simulate_clock_arc(cell: str, arc: kit.Arc, point: Point, header: kit.Header, slews, loads) -> dict:
    """cell_rise/rise_transition (output rising) and cell_fall/fall_transition of a clock-to-Q arc."""
    spec = kit.cell_spec(cell)
    jobs, keys = [], []
    for data in (0, 1):
        for i, j in itertools.product(range(len(slews)), range(len(loads))):
            jobs.append(clock_arc_deck(spec, arc, point, header, data, slews[i], loads[j]))
            keys.append((data, i, j))
    derate = header.pct["slew_derate_from_library"]
    tables: dict = {}
    for (data, i, j), res in zip(keys, run.run_jobs(jobs)):
        rising = captured_output(spec.clocked, data) == 1
        d_kind, s_kind = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
        for kind in (d_kind, s_kind):
            tables.setdefault(kind, np.zeros((len(slews), len(loads))))
        tables[d_kind][i, j] = res["cell_delay"] * 1e12
        tables[s_kind][i, j] = res["transition"] * 1e12 / derate
    return tables


# A probe decides capture and a push-out against 10%: reltol 3e-3 moves a DFFHQNx1 clock-to-Q at
# dv50_vw500 by 0.03 ps (0.016%) and takes 0.35 s where 1e-3 takes 0.57 s.
PROBE_OPTIONS = "reltol=3e-3"


def probe_step(t_end_ps: float) -> float:
    """Largest step of a constraint probe: 1/200 of its run, between 1 and 5 ps. Measured on a
    DFFHQNx1 probe at dv50_vw500: clock-to-Q moves 0.12% from 1 to 5 ps, and the run takes a third."""
    return float(min(5.0, max(TSTEP_PS, round(t_end_ps / 200.0, 1))))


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
    clocked, sup = ps.spec.clocked, point.supplies
    nodes, storage = _probe_nodes(ps, point)
    clock_rest = sup.vss if clocked.clock_edge == "rise" else sup.vdd
    values = dict(
        cell=ps.spec.name, constraint=ps.timing_type, data_pin=clocked.data,
        data_edge="rise" if ps.data_rising else "fall", clock=clocked.clock, clock_edge=clocked.clock_edge,
        load_ff=f"{ps.load_ff:g}", corner=point.corner, temp_c=f"{point.temp_c:g}", models=point.models,
        netlist=point.netlist, probe_options=PROBE_OPTIONS, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        clock_level=f"{clock_rest:.6g}", data_level=f"{sup.vss if ps.data_rising else sup.vdd:.6g}",
        ports=_ports(ps.spec.name, nodes), storage=storage,
    )
    return run.Job("probe_start", deck_template("probe_start").substitute(values), (), files=("start.raw",))


def read_raw_start(text: str, where: str) -> dict:
    """Node voltages at the first point of an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        at = lines.index("Variables:")
        names = [re.sub(r"^v\((.*)\)$", r"\1", lines[at + 1 + k].split()[1]) for k in range(count)]
        first = lines.index("Values:") + 1
        values = [float(lines[first].split()[1])] + [float(lines[first + k].split()[0]) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as exc:
        raise TableError(f"E529 the start state of {where} is garbled: {exc}") from exc
    if not all(np.isfinite(values)):
        raise TableError(f"E529 the start state of {where} holds a value that is not finite")
    return dict(zip(names, values))


def start_nodeset(ps: ProbeSetup, point: Point) -> str:
    """.nodeset of every net of the cell at the probes' start, but those the storage lines set."""
    job = start_deck(ps, point)
    state = read_raw_start(run.run_single(job)["file:start.raw"], f"deck '{job.deck}' at {point.corner}")
    _, storage = _probe_nodes(ps, point)
    fixed = {m.lower() for m in re.findall(r"v\(([^)]+)\)", storage)}
    nets = [(n, v) for n, v in sorted(state.items()) if n.lower().startswith("xdut.") and n.lower() not in fixed]
    if not nets:
        raise TableError(f"E529 the start state of deck '{job.deck}' at {point.corner} names no net of the cell")
    lines = [" ".join(f"v({n})={v:.9g}" for n, v in nets[k:k + 6]) for k in range(0, len(nets), 6)]
    return ".nodeset " + "\n+ ".join(lines)


def probe_deck(ps: ProbeSetup, point: Point, header: kit.Header, margin_ps: float,
               relaxed_ps: float, relaxed_transition_ps: float, start: str | None = None) -> run.Job:
    """Constraint probe: the data edge `margin_ps` on the relaxed side of the clock (50% points).
    `start` is the .nodeset of its starting state (default: from its start deck)."""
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
    # stop time from the relaxed run: twice the relaxed clock-to-Q past the last input edge's end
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
        tstep_ps=f"{probe_step(t_end):g}", probe_options=PROBE_OPTIONS,
        t_end_ps=f"{t_end:.6g}", t_run_ps=f"{t_end + TSTEP_PS:.6g}", out_edge=out_key,
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
    )
    return run.Job("constraint_probe", deck_template("constraint_probe").substitute(values), ("q_final",),
                   ("clk_to_q",))


def read_probe(result: dict, ps: ProbeSetup, point: Point, relaxed_ps: float,
               job: run.Job) -> search.Probe:
    """Captured when q_final sits past the output's 50% point toward its new value; then clock-to-Q."""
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
    """Clock-to-Q and output transition (ps) with the data settled long before the edge."""
    arc = next(a for a in ps.spec.arcs if a.pin == ps.pin and a.related_pin == ps.spec.clocked.clock)
    job = clock_arc_deck(ps.spec, arc, point, header, ps.captured_data, ps.clock_slew_ps, ps.load_ff)
    res = run.run_single(job)
    held_ps, held_tr = res["cell_delay"] * 1e12, res["transition"] * 1e12

    # Keep the held data for a hold check: its probes hold the old data from the start too
    if not ps.is_setup:
        return held_ps, held_tr

    # Probe 1 ns ahead for a setup check
    job = probe_deck(ps, point, header, RELAXED_MARGIN_PS, held_ps, held_tr)
    res = run.run_single(job)
    if not read_probe(res, ps, point, held_ps, job).captured:
        raise TableError(f"E528 {ps.spec.name} {ps.timing_type} at {point.corner}: the relaxed probe "
                         f"{RELAXED_MARGIN_PS:g} ps ahead did not capture, deck '{job.deck}'")
    return res["clk_to_q"] * 1e12, held_tr


def search_entry(ps: ProbeSetup, point: Point, header: kit.Header, seeds: list) -> search.SearchResult:
    """One constraint entry: the margin at which clock-to-Q is pushed out by 10%."""
    relaxed_ps, relaxed_tr = relaxed_clock_to_q(ps, point, header)

    def probe(margin: float) -> search.Probe:
        job = probe_deck(ps, point, header, margin, relaxed_ps, relaxed_tr)
        return read_probe(run.run_single(job), ps, point, relaxed_ps, job)

    try:
        return search.find_margin(probe, seeds)
    except search.SearchError as exc:
        raise search.SearchError(
            f"{exc}: {ps.spec.name} {ps.timing_type} {'rise' if ps.data_rising else 'fall'}_constraint "
            f"at data slew {ps.data_slew_ps:g} ps, clock slew {ps.clock_slew_ps:g} ps, {point.corner}, "
            "deck 'constraint_probe'") from exc


def constraint_tables(spec: kit.CellSpec, con: kit.Constraint, timing_type: str, point: Point,
                      header: kit.Header, d_slews, clk_slews, load_ff: float, seed_fn=None,
                      memo: dict | None = None) -> dict:
    """rise_constraint / fall_constraint (ps) of one check over (data slew, clock slew).

    Each row (data edge, data slew) is a chain over the clock slews, each entry seeded from the one
    before it and from seed_fn(kind, data slew, clock slew) (the same entry at the nearest built point).
    An entry already in `memo` ((kind, data slew, clock slew) -> ps, searched at this same point) is
    taken from it, not searched again; new results are added to it.
    """
    pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
    memo = {} if memo is None else memo

    def chain(data_rising: bool, i: int) -> list:
        kind = "rise_constraint" if data_rising else "fall_constraint"
        out, previous = [], None
        for j, clk_slew in enumerate(clk_slews):
            key = (kind, float(d_slews[i]), float(clk_slew))
            if key in memo:
                previous = memo[key]
                out.append((j, previous, None))
                continue
            seeds = list(seed_fn(kind, d_slews[i], clk_slew)) if seed_fn else []
            if previous is not None:
                seeds.append(previous)
            ps = ProbeSetup(spec, pin, timing_type, data_rising, d_slews[i], clk_slew, load_ff)
            result = search_entry(ps, point, header, seeds[-2:])
            previous = result.margin_ps
            out.append((j, result.margin_ps, result.runs + 1))  # its probes and its relaxed run
        return out

    tables = {k: np.zeros((len(d_slews), len(clk_slews))) for k in ("rise_constraint", "fall_constraint")}
    runs = []
    chains = [(r, i) for r in (True, False) for i in range(len(d_slews))]
    with ThreadPoolExecutor(max_workers=max(1, len(chains))) as pool:
        for (rising, i), results in zip(chains, pool.map(lambda c: chain(*c), chains)):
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
    h = hashlib.sha256()

    # Render the probe and clock-to-Q decks of one reference entry
    if con is not None:
        sup = aging.supplies(aging.parse_corner(REFERENCE_CORNER).vwin_mv)
        point = Point(REFERENCE_CORNER, sup, Path("NETLIST"), kit.kit_path("models"),
                      kit.nominal_temperature(spec.group))
        x = kit.shipped_cell(cell).constraint_index[(con.pin, con.related_pin, con.timing_types[0])]
        pin = next(a.pin for a in spec.arcs if a.related_pin == con.related_pin)
        ps = ProbeSetup(spec, pin, con.timing_types[0], True, float(x[0][0]), float(x[1][0]),
                        constraint_load(cell))
        arc = next(a for a in spec.arcs if a.pin == pin and a.related_pin == spec.clocked.clock)
        for job in (probe_deck(ps, point, header, 10.0, 50.0, 20.0, start="START"), start_deck(ps, point),
                    clock_arc_deck(spec, arc, point, header, ps.captured_data, ps.clock_slew_ps,
                                   ps.load_ff)):
            h.update(job.text.replace(str(ROOT), "$ROOT").encode())

    # Add the netlist writer, models and tools
    h.update(netlist.aged_subckts(cell, REFERENCE_SHIFT_MV).encode())
    for path in (kit.kit_path("models"), kit.kit_path("osdi")):
        h.update(run.file_hash(Path(path)).encode())
    h.update(run.ngspice_version().encode())
    h.update(run.spiceinit_text().replace(str(ROOT), "$ROOT").encode())
    h.update(f"{search.PUSH_OUT} {search.RESOLUTION_PS} {search.MAX_RUNS} {RELAXED_MARGIN_PS}".encode())
    return h.hexdigest()[:16]


def fingerprint(cell: str, point: Point) -> str:
    """The constraint fingerprint of a cell with the aged netlist of one grid point."""
    h = hashlib.sha256(constraint_fingerprint(cell).encode())
    h.update(run.file_hash(Path(point.netlist)).encode())
    return h.hexdigest()[:16]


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


def refine_bound(value: np.ndarray, pct: float = REFINE_PCT, ps: float = REFINE_PS) -> np.ndarray:
    return np.maximum(pct / 100.0 * np.abs(value), ps)


def predicted_errors(x: np.ndarray, table: np.ndarray, axis: int) -> np.ndarray:
    """Predicted linear-interpolation error per interval along an axis: |f''| h^2 / 8.

    f'' at each interior node from its three-point difference; an interval takes the larger of its two
    ends (an end interval, its one interior neighbour). Shape: intervals x other axis.
    """
    f = np.moveaxis(np.asarray(table, dtype=float), axis, 0)
    h = np.diff(x)
    if len(x) < 3:
        return np.zeros((len(h),) + f.shape[1:])
    slope = np.diff(f, axis=0) / h[:, None]
    f2 = np.abs(2 * np.diff(slope, axis=0) / (h[:-1] + h[1:])[:, None])  # at nodes 1..n-2
    left = np.vstack([f2[:1], f2])  # node i of interval i (the first interval borrows node 1)
    right = np.vstack([f2, f2[-1:]])  # node i+1 of interval i (the last borrows node n-2)
    return np.maximum(left, right) * (h ** 2)[:, None] / 8.0


def candidate_midpoints(x: np.ndarray, tables: list[np.ndarray], axis: int,
                        pct: float = REFINE_PCT, ps: float = REFINE_PS) -> list[int]:
    """Intervals whose predicted error exceeds the refinement bound in any table."""
    out = set()
    for table in tables:
        err = predicted_errors(x, table, axis)
        f = np.moveaxis(np.asarray(table, dtype=float), axis, 0)
        mid = (f[:-1] + f[1:]) / 2
        out.update(np.nonzero((err > refine_bound(mid, pct, ps)).any(axis=1))[0].tolist())
    return sorted(out)


def midpoint_misses(lin: np.ndarray, sim: np.ndarray, pct: float = REFINE_PCT,
                    ps: float = REFINE_PS) -> np.ndarray:
    """|simulated - linear| at a midpoint line, in ps, less the bound (positive: it misses)."""
    return np.abs(sim - lin) - refine_bound(sim, pct, ps)


@dataclass
class ArcIndex:
    index_1: list
    index_2: list
    corners: list
    misses: list = field(default_factory=list)


def refine_index(x1: list, x2: list, simulate, points: list, pct: float, ps: float) -> tuple:
    """Shipped index plus confirmed midpoints, at most MAX_HALVINGS per interval, union over points.

    simulate(point, index_1, index_2) -> {table kind: array}. Returns (index_1, index_2, misses).
    """
    x1, x2 = list(x1), list(x2)
    depth = [{(a, b): 0 for a, b in zip(x[:-1], x[1:])} for x in (x1, x2)]
    misses: list = []
    for _round in range(MAX_HALVINGS + 1):
        per_point = [simulate(p, x1, x2) for p in points]
        tables = [t for tabs in per_point for t in tabs.values()]
        base1, base2 = list(x1), list(x2)  # the index these tables were simulated on
        added = False
        for axis, xs in ((0, x1), (1, x2)):
            grid = np.array(base1 if axis == 0 else base2)
            for k in candidate_midpoints(grid, tables, axis, pct, ps):
                a, b = float(grid[k]), float(grid[k + 1])
                mid = (a + b) / 2
                worst = _confirm_midpoint(simulate, points, per_point, base1, base2, axis, k, mid, pct, ps)
                if worst <= 0:
                    continue
                if depth[axis][(a, b)] >= MAX_HALVINGS:
                    misses.append({"axis": axis + 1, "interval": [a, b], "excess_ps": round(worst, 3)})
                    continue
                depth[axis][(a, mid)] = depth[axis][(mid, b)] = depth[axis][(a, b)] + 1
                added = True
                xs.append(mid)
            xs.sort()
        if not added:
            break
    return x1, x2, misses


def _confirm_midpoint(simulate, points, per_point, x1, x2, axis, k, mid, pct, ps) -> float:
    """Simulate the midpoint line of interval k; the worst excess over the bound (ps) over points."""
    worst = -np.inf
    grid = np.array(x1 if axis == 0 else x2)
    for p, tabs in zip(points, per_point):
        line = simulate(p, [mid] if axis == 0 else x1, x2 if axis == 0 else [mid])
        for kind, table in tabs.items():
            lin = _lerp(np.moveaxis(np.asarray(table), axis, 0), grid, k, mid)
            sim = np.moveaxis(np.asarray(line[kind]), axis, 0)[0]
            worst = max(worst, float(midpoint_misses(lin, sim, pct, ps).max()))
    return worst


def _lerp(f: np.ndarray, x: np.ndarray, k: int, xm: float) -> np.ndarray:
    w = (xm - x[k]) / (x[k + 1] - x[k])
    return f[k] + w * (f[k + 1] - f[k])


def refine_arc(cell: str, arc: kit.Arc, points: list[Point], header: kit.Header) -> ArcIndex:
    """The refined index of one arc's delay and slew tables (bound max(2.5%, 1 ps))."""
    shipped = kit.shipped_cell(cell).index[(arc.related_pin, arc.pin)]

    def simulate(p, a, b):
        return arc_tables(cell, arc, p, header, a, b)

    x1, x2, misses = refine_index(shipped[0], shipped[1], simulate, points, REFINE_PCT, REFINE_PS)
    return ArcIndex(x1, x2, [p.corner for p in points], misses)


# ---------------------------------------------------------------- pin capacitance and leakage


def _pin_side(spec: kit.CellSpec, pin: str) -> dict:
    """Side levels while a pin moves: those of its first arc, so the output switches (Miller); a
    clocked cell's data pin moves with the clock at rest (master open) and its clock with data low."""
    if spec.clocked is not None:
        rest = 0 if spec.clocked.clock_edge == "rise" else 1
        return {p: (rest if p == spec.clocked.clock else 0) for p in spec.inputs if p != pin}
    for arc in spec.arcs:
        if arc.related_pin == pin:
            return arc.side
    raise TableError(f"E505 input {pin} of {spec.name} has no arc in config/cells.toml")


def op_aid(spec: kit.CellSpec) -> dict:
    """A latch's floating node keeps ngspice's operating point from converging (DFFHQNx1 at
    dv50_vw600): rshunt 1e11 (10 pA at 1 V a node) lets it converge; a combinational cell needs none."""
    if spec.clocked is None:
        return {"op_options": "", "op_note": "no convergence aid: a combinational cell"}
    return {"op_options": "rshunt=1e11",
            "op_note": "rshunt 1e11 lets the operating point of a latch converge (10 pA at 1 V a node)"}


def pin_cap_deck(spec: kit.CellSpec, pin: str, point: Point, header: kit.Header,
                 slew_ps: float, load_ff: float) -> run.Job:
    sup = point.supplies
    side_text, nodes = _side_sources(_pin_side(spec, pin), sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", pin: "in"})
    loads = []
    for out in spec.outputs:
        nodes[out] = f"out_{out.lower()}"
        loads.append(f"cload_{out.lower()} out_{out.lower()} 0 {load_ff:g}f")
    rise = pwl_edge(header, slew_ps, True, sup, T_START_PS)
    settle = 4 * rise[-1][0] + 200.0  # the charge has arrived long before this
    fall = pwl_edge(header, slew_ps, False, sup, settle)
    end = 2 * settle
    pwl = [(0.0, sup.vss)] + rise + fall + [(end, sup.vss)]
    values = dict(
        cell=spec.name, pin=pin, slew_ps=f"{slew_ps:g}", corner=point.corner, temp_c=f"{point.temp_c:g}", models=point.models,
        netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}", side_sources=side_text,
        pwl=_pwl_text(pwl), ports=_ports(spec.name, nodes), loads="\n".join(loads),
        tstep_ps=f"{TSTEP_PS:g}", tmax_ps=f"{end:.6g}", **op_aid(spec),
        t_rise_from=f"{T_START_PS - 1:g}", t_rise_to=f"{settle - 1:.6g}",
        t_fall_from=f"{settle - 1:.6g}", t_fall_to=f"{end - 1:.6g}",
    )
    return run.Job("pin_cap", deck_template("pin_cap").substitute(values), ("q_rise", "q_fall"))


def pin_caps(spec: kit.CellSpec, point: Point, header: kit.Header, slew_ps: float,
             load_ff: float) -> dict:
    """rise/fall capacitance (fF) of every input: charge over swing."""
    jobs = [pin_cap_deck(spec, pin, point, header, slew_ps, load_ff) for pin in spec.inputs]
    out = {}
    for pin, res in zip(spec.inputs, run.run_jobs(jobs)):
        swing = point.supplies.window
        # the source's current is negative while it charges the pin (ngspice: into its + node)
        rise, fall = -res["q_rise"] / swing * 1e15, res["q_fall"] / swing * 1e15
        if rise <= 0 or fall <= 0:
            raise TableError(f"E506 pin {pin} of {spec.name} at {point.corner}: capacitance "
                             f"{rise:.4g}/{fall:.4g} fF is not positive")
        out[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                    "capacitance": max(rise, fall)}
    return out


def states(spec: kit.CellSpec) -> list[dict]:
    """Leakage states: every input vector, and for a clocked cell every stored output value too."""
    names = list(spec.inputs) + ([spec.outputs[0]] if spec.clocked is not None else [])
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when_text(state: dict) -> str:
    return " * ".join(p if v else f"!{p}" for p, v in state.items())


# Leakage is averaged 4.8-5.0 ns after the start: DFFHQNx1 at dv50_vw500 reads 39.18 pW at 1 ns and
# 39.26 pW at 5 ns and 20 ns for one state, where a 1.0-1.2 ns window read 27-33 pW in the first build.
LEAK_STEP_PS, LEAK_T_SETTLE_PS, LEAK_T_END_PS = 10.0, 4800.0, 5000.0


def leakage_start(spec: kit.CellSpec, state: dict) -> tuple[dict, str] | None:
    """Input levels of a state and its .ic/.nodeset lines, or None where no settled state exists.

    A clocked cell is taken with its clock at rest only: there the slave holds the stored value from
    .ic and the master takes the value its data gives (.nodeset).
    With the clock active, an input-stage node of DFFHQNx1 floats between two off devices: it settles
    by leakage over tens of ns (5.9 nW at 1 ns, 253 pW at 50 ns for one state at dv0_vw700) and the
    operating point does not converge at dv50_vw500 (E304), so those states are not built.
    """
    if spec.clocked is None:
        return dict(state), ""
    c = spec.clocked
    q = state[spec.outputs[0]]
    rest = 0 if c.clock_edge == "rise" else 1
    if state[c.clock] != rest:
        return None
    return state_inputs(spec, state), storage_lines(c, q, captured_output(c, state[c.data]), None)


def state_inputs(spec: kit.CellSpec, state: dict) -> dict:
    return {p: state[p] for p in spec.inputs}


def leakage_deck(spec: kit.CellSpec, state: dict, point: Point) -> run.Job:
    sup = point.supplies
    reach = leakage_start(spec, state)
    if reach is None:
        raise TableError(f"E519 state {when_text(state)} of {spec.name} has no leakage deck")
    inputs, storage = reach
    lines, nodes = [], {"VDD": "vdd", "VSS": "vss"}
    for pin in spec.inputs:
        node = f"in_{pin.lower()}"
        lines.append(f"v{node} {node} 0 {sup.vdd if inputs[pin] else sup.vss:.6g}")
        nodes[pin] = node
    for out in spec.outputs:
        nodes[out] = f"out_{out.lower()}"
    sources = ["vdd", "vss"] + [f"vin_{p.lower()}" for p in spec.inputs]
    power = " + ".join(f"v({s[1:] if s.startswith('vin_') else s})*i({s})" for s in sources)
    reaching = " + ".join(f"({sup.vdd:.6g} - v({s[1:] if s.startswith('vin_') else s}))*i({s})"
                          for s in sources[1:])
    storage = storage.replace("{vdd}", f"{sup.vdd:.6g}").replace("{vss}", f"{sup.vss:.6g}")
    values = dict(cell=spec.name, state=when_text(state), corner=point.corner, temp_c=f"{point.temp_c:g}",
                  models=point.models, netlist=point.netlist, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
                  side_sources="\n".join(lines), ports=_ports(spec.name, nodes), power_sum=f"-({power})",
                  power_reaching=reaching, storage=storage, out_node=f"out_{spec.outputs[0].lower()}",
                  tstep_ps=f"{LEAK_STEP_PS:g}", t_settle_ps=f"{LEAK_T_SETTLE_PS:g}",
                  t_end_ps=f"{LEAK_T_END_PS:g}", t_run_ps=f"{LEAK_T_END_PS + LEAK_STEP_PS:g}")
    return run.Job("leakage", deck_template("leakage").substitute(values),
                   ("leakage_power", "v_out", "leakage_power_reaching"))


NO_OPERATING_POINT = "Transient op failed"
# The two accountings of a state's leakage must agree within the specification's leakage factor.
LEAKAGE_AGREEMENT = 1.35


def leakage_determined(power: float, reaching: float, limit: float = LEAKAGE_AGREEMENT) -> bool:
    """Whether the power drawn from all sources and the power of the currents that reach the other
    sources agree within the factor: else ngspice's unaccounted current decides the figure."""
    if power <= 0 or reaching <= 0:
        return False
    return max(power, reaching) / min(power, reaching) <= limit


def leakage(spec: kit.CellSpec, point: Point) -> tuple[list[dict], list[dict]]:
    """Leakage power (pW) per state that has a settled state (leakage_start), from every source;
    and the states left out, with their two accountings, where those disagree past the factor."""
    all_states = [s for s in states(spec) if leakage_start(spec, s) is not None]
    out, left_out = [], []
    results = []
    for state in all_states:
        try:
            results.append(run.run_single(leakage_deck(spec, state, point)))
        except run.RunError as exc:
            if NO_OPERATING_POINT not in str(exc):
                raise
            # a state whose operating point ngspice cannot find has no figure: left out and listed
            left_out.append({"when": when_text(state), "value": None, "reaching": None,
                             "reason": f"ngspice found no operating point ({exc})"})
            results.append(None)
    for state, res in zip(all_states, results):
        if res is None:
            continue
        if spec.clocked is not None:  # the stored value must have held
            q = state[spec.outputs[0]]
            held = res["v_out"] > point.supplies.level(50.0) if q else res["v_out"] < point.supplies.level(50.0)
            if not held:
                raise TableError(f"E518 {spec.name} at {point.corner}: state {when_text(state)} did not "
                                 f"hold ({spec.outputs[0]} = {res['v_out']:.4g} V), deck 'leakage'")
        value, reaching = res["leakage_power"] * 1e12, res["leakage_power_reaching"] * 1e12
        if not leakage_determined(value, reaching):
            left_out.append({"when": when_text(state), "value": value, "reaching": reaching})
            continue
        out.append({"when": when_text(state), "value": value})
    return out, left_out


# ---------------------------------------------------------------- a cell at a grid point


def index_path(cell: str) -> Path:
    return INDEX_DIR / f"{cell}.json"


REFINE_CONSTRAINT_PS = 1.0  # half the specification's 2 ps, absolute: constraints cross zero (R6)


def constraint_key(con: kit.Constraint, timing_type: str) -> str:
    return f"{con.pin}<-{con.related_pin}:{timing_type}"


def constraint_load(cell: str) -> float:
    """The output load during constraint probes: the smallest load of the clock-to-Q index."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    return float(min(shipped.index[(a.related_pin, a.pin)][1][0] for a in spec.arcs))


def _interp_seed(table: dict | None, kind: str, d_slew: float, clk_slew: float) -> list:
    """The same entry at another grid point, interpolated on that point's index."""
    if not table:
        return []
    x1, x2 = np.array(table["index_1"]), np.array(table["index_2"])
    t = np.array(table["tables"][kind])
    i = int(np.clip(np.searchsorted(x1, d_slew) - 1, 0, len(x1) - 2))
    j = int(np.clip(np.searchsorted(x2, clk_slew) - 1, 0, len(x2) - 2))
    u = (d_slew - x1[i]) / (x1[i + 1] - x1[i])
    v = (clk_slew - x2[j]) / (x2[j + 1] - x2[j])
    return [float((1 - u) * (1 - v) * t[i, j] + u * (1 - v) * t[i + 1, j]
                  + (1 - u) * v * t[i, j + 1] + u * v * t[i + 1, j + 1])]


def nearest_built(cell: str, corner: str, known: dict) -> dict | None:
    """Tables of the grid point nearest to `corner` among those known (lattice steps as distance)."""
    here = aging.parse_corner(corner)
    best, best_d = None, None
    for other, tables in known.items():
        if other == corner or tables is None:
            continue
        o = aging.parse_corner(other)
        d = abs(o.dvth_mv - here.dvth_mv) / 12.5 + abs(o.vwin_mv - here.vwin_mv) / 50.0
        if best_d is None or d < best_d:
            best, best_d = tables, d
    return best


def _constraint_simulator(spec, con, timing_type, header, load_ff, known: dict):
    """simulate(point, d_slews, clk_slews) for refine_index, seeding from the nearest known point;
    entries searched before at the same point (a grown index, a midpoint line) are not searched again."""
    memos: dict = {}

    def simulate(point, d_slews, clk_slews):
        # a midpoint line or a re-run on a grown index seeds from this point's own table first
        near = known.get(point.corner) or nearest_built(spec.name, point.corner, known)
        tables = constraint_tables(spec, con, timing_type, point, header, d_slews, clk_slews, load_ff,
                                   lambda kind, d, c: _interp_seed(near, kind, d, c),
                                   memos.setdefault(point.corner, {}))
        if len(d_slews) > 1 and len(clk_slews) > 1:  # a whole table, not a midpoint line
            known[point.corner] = {"index_1": list(d_slews), "index_2": list(clk_slews),
                                   "tables": {k: v.tolist() for k, v in tables.items()},
                                   "fingerprint": fingerprint(spec.name, point)}
        return tables
    return simulate


def refine_cell(cell: str, corners: list[str]) -> dict:
    """Refine every arc's and constraint's index over the given fit points; store the index in
    build/index/CELL.json and the constraint tables searched on it in build/index/CELL.CORNER.json."""
    fit = {p.name for p in aging.fit_points()}
    outside = [c for c in corners if c not in fit]
    if outside:
        raise TableError(f"E508 index refinement takes fit points only; {outside} are not")
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    points = [point_for(cell, c) for c in corners]
    result = {}
    for arc in spec.arcs:
        idx = refine_arc(cell, arc, points, header)
        result[f"{arc.related_pin}->{arc.pin}"] = idx.__dict__
    shipped = kit.shipped_cell(cell)
    searched: dict = {c: {} for c in corners}
    jobs = [(con, t) for con in spec.constraints for t in con.timing_types]

    def refine_one(job):
        con, timing_type = job
        x = shipped.constraint_index.get((con.pin, con.related_pin, timing_type))
        if x is None:
            raise TableError(f"E516 shipped {cell} has no {timing_type} table of {con.pin}")
        # seeds come from this refinement's own searches only, so a build does not hang on earlier ones
        known: dict = {c: None for c in corners}
        sim = _constraint_simulator(spec, con, timing_type, header, constraint_load(cell), known)
        x1, x2, misses = refine_index(x[0], x[1], sim, points, 0.0, REFINE_CONSTRAINT_PS)
        return con, timing_type, x1, x2, misses, known

    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        for con, timing_type, x1, x2, misses, known in pool.map(refine_one, jobs):
            key = constraint_key(con, timing_type)
            result[key] = ArcIndex(x1, x2, list(corners), misses).__dict__
            for c in corners:
                searched[c][key] = known[c]
    path = index_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_json(path, result)
    for c in corners:
        if searched[c]:
            _write_json(INDEX_DIR / f"{cell}.{c}.json", searched[c])
    return result


def _stored_constraint(cell: str, corner: str, key: str) -> dict | None:
    path = INDEX_DIR / f"{cell}.{corner}.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text()).get(key)
    except json.JSONDecodeError as exc:
        raise TableError(f"E517 {path} is garbled: {exc}") from exc


def read_index(cell: str) -> dict:
    path = index_path(cell)
    if not path.exists():
        raise TableError(f"E509 {path} is missing: refine the index of {cell} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise TableError(f"E510 {path} is garbled: {exc}") from exc


def _indexed(index: dict, key: str, cell: str) -> tuple[list, list, list]:
    if key not in index:
        raise TableError(f"E511 index of {cell} has no {key}")
    return index[key]["index_1"], index[key]["index_2"], index[key]["misses"]


def constraints_at(spec: kit.CellSpec, point: Point, header: kit.Header, index: dict) -> list:
    """Constraint tables at a grid point: those searched during refinement on the same index, else
    new searches seeded from the nearest grid point built."""
    out = []
    for con in spec.constraints:
        for timing_type in con.timing_types:
            key = constraint_key(con, timing_type)
            x1, x2, misses = _indexed(index, key, spec.name)
            stored = _stored_constraint(spec.name, point.corner, key)
            if stored and stored["index_1"] == x1 and stored["index_2"] == x2 \
                    and stored.get("fingerprint") == fingerprint(spec.name, point):
                tables = stored["tables"]
            else:
                # seeds: this point's own tables searched during refinement, else the nearest point built
                known = {c.name: _built_constraint(spec.name, c.name, key) for c in aging.grid_points()}
                near = stored or nearest_built(spec.name, point.corner, known)
                found = constraint_tables(spec, con, timing_type, point, header, x1, x2,
                                          constraint_load(spec.name),
                                          lambda kind, d, c: _interp_seed(near, kind, d, c),
                                          memo_from(stored, spec.name, point))
                tables = {k: v.tolist() for k, v in found.items()}
            out.append({"pin": con.pin, "related_pin": con.related_pin, "timing_type": timing_type,
                        "index_1": x1, "index_2": x2, "misses": misses, "tables": tables,
                        "constraint_fingerprint": constraint_fingerprint(spec.name)})
    return out


def _built_constraint(cell: str, corner: str, key: str) -> dict | None:
    path = CELLS_DIR / corner / f"{cell}.json"
    if not path.exists():
        return None
    for c in json.loads(path.read_text()).get("constraints", []):
        if constraint_key(kit.Constraint(c["pin"], c["related_pin"], ()), c["timing_type"]) == key:
            return c
    return None


def characterise_cell(cell: str, corner: str) -> Path:
    """All tables, pin capacitances and leakage of a cell at a grid point: build/cells/CORNER/CELL.json."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    index = read_index(cell)
    point = point_for(cell, corner)
    arcs = []
    for arc in spec.arcs:
        x1, x2, misses = _indexed(index, f"{arc.related_pin}->{arc.pin}", cell)
        tables = arc_tables(cell, arc, point, header, x1, x2)
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "timing_type": arc.timing_type, "index_1": x1, "index_2": x2, "misses": misses,
                     "tables": {k: v.tolist() for k, v in tables.items()}})
    shipped = kit.shipped_cell(cell)
    first = index[f"{spec.arcs[0].related_pin}->{spec.arcs[0].pin}"]
    cap_slew = float(np.median(first["index_1"]))
    leak, leak_left_out = leakage(spec, point)
    result = {
        "leakage": leak, "leakage_left_out": leak_left_out,
        "cell": cell, "corner": corner, "vdd": point.supplies.vdd, "vss": point.supplies.vss,
        "area": shipped.area, "cell_class": spec.cell_class, "function": spec.function,
        "inputs": list(spec.inputs), "outputs": list(spec.outputs),
        "pin_cap_slew_ps": cap_slew, "pins": pin_caps(spec, point, header, cap_slew,
                                                      first["index_2"][0]),
        "arcs": arcs,
        "constraints": constraints_at(spec, point, header, index),
    }
    if spec.clocked is not None:
        c = spec.clocked
        result["ff"] = {"state": list(c.state), "clocked_on": c.clock if c.clock_edge == "rise" else f"!{c.clock}",
                        "next_state": c.next_state, "clock": c.clock}
    path = CELLS_DIR / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_json(path, result)
    return path


def _write_json(path: Path, data) -> None:
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
