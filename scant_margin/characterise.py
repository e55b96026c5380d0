"""Arc tables, pin capacitance and leakage."""
from __future__ import annotations

import contextlib
import contextvars
import itertools
import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

import numpy as np

from . import aging, kit, netlist, run
from .errors import RunError, TableError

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
# Largest step of a clock-to-Q run: against 1 ps, DFFHQNx1's delays moved by 0.03 ps at most and its
# transitions by 0.13 ps (19.19 to 19.32 ps at a 5 ps clock slew, dv0_vw700) on six entries at dv0_vw700
# and dv50_vw500, and a run took 30 to 55% less time
CLOCK_ARC_STEP_PS = 2.0
RUN_SLACK_PS = 5000.0  # limit of a run past its input edge; 'stop when' ends it far sooner


def deck_template(name: str) -> Template:
    path = DECKS / f"{name}.sp"
    try:
        return Template(path.read_text())
    except OSError as exc:
        raise TableError(f"E501 deck template {path} is missing") from exc


@dataclass(frozen=True)
class Point:
    """Everything a deck needs about a grid point for one cell. `supplies` are the levels its decks
    write; `ground_v` is the grid point's voltage at the decks' node 0 (its Vss where node 0 lies there)."""

    corner: str
    supplies: aging.Supplies
    netlist: Path
    models: Path
    temp_c: float = 25.0
    ground_v: float = 0.0

    @property
    def rails(self) -> aging.Supplies:
        """The grid point's own Vdd and Vss."""
        return aging.Supplies(round(self.supplies.vdd + self.ground_v, 9), round(self.supplies.vss + self.ground_v, 9))


def stores_state(spec: kit.CellSpec) -> bool:
    return spec.clocked is not None or spec.clock_gate is not None


def point_for(cell: str, corner: str) -> Point:
    """A cell's grid point. A cell that stores a state has its decks' node 0 at Vss: their convergence
    aid ties every node to node 0, and below the lower rail it pulls a floating net outside the rails
    (DFFHQNx1's pmos-stack nets sat at 0.023 V under a Vss of 0.1 V at dv50_vw500). Every bulk ties to
    VSS or VDD, so the circuit is the same, with inputs, trip points and loads referred to Vss."""
    path = netlist.write_cell_netlist(cell, corner)
    spec = kit.cell_spec(cell)
    point = Point(corner, aging.supplies(aging.grid_point(corner).vwin_mv), path, kit.kit_path("models"),
                  kit.nominal_temperature(spec.group))
    return referred_to_vss(point) if stores_state(spec) else point


def referred_to_vss(point: Point) -> Point:
    """The same grid point with its decks' node 0 at Vss."""
    rails = point.rails
    return replace(point, supplies=aging.Supplies(round(rails.window, 9), 0.0), ground_v=rails.vss)


# ---------------------------------------------------------------- driver waveform and decks


def pwl_edge(header: kit.Header, slew_ps: float, rising: bool, sup: aging.Supplies, t0: float):
    """(time ps, volt) of one input edge by the driver waveform between Vss and Vdd."""
    times = header.driver.times_at(slew_ps)
    share = header.driver.voltages if rising else 1.0 - header.driver.voltages
    return [(t0 + t, sup.vss + s * sup.window) for t, s in zip(times, share)]


def pwl_text(points) -> str:
    return " ".join(f"{t:.6g}p {v:.6g}" for t, v in points)


def port_nodes(cell: str, nodes: dict) -> str:
    """Nodes in the .subckt's port order; every port must be given a node."""
    ports = kit.cell_ports(cell)
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise TableError(f"E502 cell {cell}: no node for ports {missing}")
    return " ".join(nodes[p] for p in ports)


def side_sources(side: dict, sup: aging.Supplies) -> tuple[str, dict]:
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
    spec = kit.cell_spec(cell)
    side_text, nodes = side_sources(arc.side, sup)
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
        side_sources=side_text, pwl=pwl_text(pwl), ports=port_nodes(cell, nodes),
        cell_options=f" {spec.options}" if spec.options else "",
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


# ---------------------------------------------------------------- clock-to-Q


@dataclass(frozen=True)
class Aid:
    """A convergence aid: rshunt from every node to node 0, the options that go with it (placed first,
    since ngspice takes the first of two values) and a largest step of its own (None: the deck's)."""

    name: str
    rshunt: str
    options: str = ""
    step_ps: float | None = None

    def values(self) -> dict:
        """The deck template's ${aid} (its part of the .options line) and ${aid_name}."""
        return {"aid": f"rshunt={self.rshunt} {self.options}".strip(), "aid_name": self.name}

    def weaker(self, factor: float = 100.0) -> "Aid":
        """The same aid `factor` times weaker."""
        return replace(self, name=f"{self.name}, {factor:g} times weaker", rshunt=f"{float(self.rshunt) * factor:g}")


# The ladder of a clocked cell's decks, weakest first, taken in turn where ngspice stops a deck. With
# node 0 at Vss, DFFHQNx1's searched setup at dv50_vw500 (320 ps data fall, 5 ps clock) is 148.05 ps at
# rshunt 1e11, 143.66 ps at 1e12, 135.38 ps at 1e13, 135.06 ps at 1e15 and 135.04 ps without rshunt;
# with node 0 at ground rshunt 1e11 gave 151.27 ps and 1e13 stopped its clock-to-Q run. SDFHx1's
# operating point with D high, SE low and SI high finds no solution there below rshunt 1e11, where its
# D setup (320 ps fall, 5 ps clock) is 204.98 ps against 186.12 ps at 1e13
AID_LADDER = (Aid("rshunt 1e14", "1e14"), Aid("rshunt 1e14 with abstol 1e-9", "1e14", "abstol=1e-9"),
              Aid("rshunt 1e13", "1e13"), Aid("rshunt 1e12", "1e12"), Aid("rshunt 1e11", "1e11"))
# The aid of a flop probe's last retry: the first rung at a 1 ps largest step
STEP_AID = Aid("rshunt 1e14 at a 1 ps largest step", "1e14", step_ps=1.0)
_FORCED_AID: contextvars.ContextVar = contextvars.ContextVar("forced_aid", default=None)


def aid_ladder() -> tuple:
    """The rungs a deck tries in turn: AID_LADDER, or the one aid that forced_aid sets."""
    forced = _FORCED_AID.get()
    return (forced,) if forced is not None else AID_LADDER


def first_aid() -> Aid:
    return aid_ladder()[0]


def step_aid() -> Aid:
    forced = _FORCED_AID.get()
    return forced if forced is not None else STEP_AID


def rungs() -> tuple:
    """Every aid that a deck may run at: the ladder's and the last retry's."""
    return AID_LADDER + (STEP_AID,)


@contextlib.contextmanager
def forced_aid(aid: Aid):
    """Run every deck rendered in this context (and in run.carried threads) at `aid` alone."""
    token = _FORCED_AID.set(aid)
    try:
        yield aid
    finally:
        _FORCED_AID.reset(token)


NO_START = "* the start state's .nodeset left out: with it ngspice stopped this run"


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

    # Give a latch, which has no master, the .ic line alone
    if not clocked.master:
        return f".ic {levels(clocked.storage, q_slave)}"
    return f".ic {levels(clocked.storage, q_slave)}\n.nodeset {levels(clocked.master, q_master)}"


def captured_output(clocked: kit.Clocked, data: int) -> int:
    """Output level after capturing a data level."""
    return 1 - data if clocked.output_inverts else data


def start_state_deck(spec: kit.CellSpec, point: Point, data: int, storage: str, options: str,
                     load_ff: float, pin: str, deck: str, data_pin: str | None = None,
                     side: dict | None = None, aid: Aid | None = None) -> run.Job:
    """The operating point of a clocked cell's deck: the clock at rest, the data pin (the cell's data by
    default) at `data` and any other input at its `side` level, the storage lines of the deck, its options,
    at `aid` (default: the ladder's first)."""
    clocked, sup = spec.clocked, point.supplies
    data_pin = data_pin or clocked.data
    side_text, nodes = side_sources(side or {}, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", data_pin: "data", pin: "out"})
    values = dict(
        side_sources=f"\n{side_text}" if side_text else "",
        cell=spec.name, clock=clocked.clock, data_pin=data_pin, load_ff=f"{load_ff:g}",
        corner=point.corner, temp_c=f"{point.temp_c:g}", models=point.models, netlist=point.netlist,
        options=options, vdd=f"{sup.vdd:.6g}", vss=f"{sup.vss:.6g}",
        clock_level=f"{sup.vss if clocked.clock_edge == 'rise' else sup.vdd:.6g}",
        data_level=f"{sup.vdd if data else sup.vss:.6g}", ports=port_nodes(spec.name, nodes), storage=storage,
    )
    return run.Job(deck, deck_template("start_state").substitute(values, **(aid or first_aid()).values()), (),
                   files=("start.raw",))


def read_raw_points(text: str, where: str, what: str = "the start state", code: str = "E529") -> list[tuple[float, dict]]:
    """(time ps, node voltages) of each point of an ngspice ASCII raw file; `what` and `code` name the
    deck's kind in the error."""
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        n_points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        at = lines.index("Variables:")
        names = [re.sub(r"^v\((.*)\)$", r"\1", lines[at + 1 + k].split()[1]) for k in range(count)]
        if names[0] != "time":
            raise ValueError(f"the first variable is {names[0]}, not time")

        # Read the tokens after Values: each point is its number, then one value per variable
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        if n_points < 1 or len(tokens) != n_points * (count + 1):
            raise ValueError(f"{len(tokens)} values where {n_points} points of {count} variables need "
                             f"{n_points * (count + 1)}")
        rows = [[float(v) for v in tokens[k * (count + 1) + 1:(k + 1) * (count + 1)]] for k in range(n_points)]
    except (StopIteration, ValueError, IndexError) as exc:
        raise TableError(f"{code} {what} of {where} is garbled: {exc}") from exc
    if not all(np.isfinite(v) for row in rows for v in row):
        raise TableError(f"{code} {what} of {where} holds a value that is not finite")
    return [(row[0] * 1e12, dict(zip(names[1:], row[1:]))) for row in rows]


def read_raw_start(text: str, where: str) -> dict:
    """Node voltages at the first point of an ngspice ASCII raw file."""
    t_ps, state = read_raw_points(text, where)[0]
    return {"time": t_ps * 1e-12, **state}


def nodeset_of(job: run.Job, storage: str, corner: str) -> str:
    """.nodeset of every net of the cell in a start state, but those the storage lines set."""
    state = read_raw_start(run.run_single(job)["file:start.raw"], f"deck '{job.deck}' at {corner}")
    fixed = {m.lower() for m in re.findall(r"v\(([^)]+)\)", storage)}
    nets = [(n, v) for n, v in sorted(state.items()) if n.lower().startswith("xdut.") and n.lower() not in fixed]
    if not nets:
        raise TableError(f"E529 the start state of deck '{job.deck}' at {corner} names no net of the cell")
    lines = [" ".join(f"v({n})={v:.9g}" for n, v in nets[k:k + 6]) for k in range(0, len(nets), 6)]
    return ".nodeset " + "\n+ ".join(lines)


def start_state_nodeset(make_start, storage: str, corner: str) -> str:
    """.nodeset of the start state that `make_start(aid)` renders, at the first rung of the aid ladder
    at which ngspice finds it, else NO_START."""
    for aid in aid_ladder():
        try:
            return nodeset_of(make_start(aid), storage, corner)
        except RunError:
            continue
    return NO_START


def run_clock_arc(make_job) -> dict:
    """Run the deck that `make_job(aid)` renders at each rung of the aid ladder in turn until ngspice
    finishes it; a deck that fails at every rung raises."""
    ladder = aid_ladder()
    for aid in ladder[:-1]:
        try:
            return run.run_single(make_job(aid))
        except RunError:
            continue
    return run.run_single(make_job(ladder[-1]))


def clock_arc_deck(spec: kit.CellSpec, arc: kit.Arc, point: Point, header: kit.Header, data: int,
                   slew_ps: float, load_ff: float, start: str | None = None, levels: dict | None = None,
                   aid: Aid | None = None) -> run.Job:
    """Clock-to-Q with the data held at `data`, the arc's side inputs at theirs, long before the active
    clock edge (`levels`: every input but the clock, instead); `start` is the .nodeset of its starting
    state (default: from its start deck); `aid` its convergence aid (default: the ladder's first)."""
    aid = aid or first_aid()
    clocked, sup, pct = spec.clocked, point.supplies, header.pct
    if clocked is None:
        raise TableError(f"E514 cell {spec.name} has no [clocked] description")
    levels = {**arc.side, clocked.data: data} if levels is None else dict(levels)
    data = levels[clocked.data]
    q_new = captured_output(clocked, kit.selected(clocked, levels))
    clk_rising = clocked.clock_edge == "rise"
    side_text, nodes = side_sources(levels, sup)
    nodes.update({"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", arc.pin: "out"})
    storage = storage_lines(clocked, 1 - q_new, q_new, sup)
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
        side_sources=side_text, pwl=pwl_text([(0.0, edge[0][1])] + edge), ports=port_nodes(spec.name, nodes),
        storage=storage,
        start=start if start is not None else start_state_nodeset(
            lambda rung: start_state_deck(spec, point, data, storage, "", load_ff, arc.pin, "clk_to_q_start",
                                           side={p: v for p, v in levels.items() if p != clocked.data},
                                           aid=rung), storage, point.corner),
        tstep_ps=f"{aid.step_ps or CLOCK_ARC_STEP_PS:g}", tmax_ps=f"{edge[-1][0] + RUN_SLACK_PS:.6g}",
        stop_cmp=">" if q_new else "<", v_stop=f"{sup.level(past):.6g}",
        in_edge=in_key, out_edge=out_key,
        v_in=f"{sup.level(pct[f'input_threshold_pct_{in_key}']):.6g}",
        v_out=f"{sup.level(pct[f'output_threshold_pct_{out_key}']):.6g}",
        v_slew_from=f"{sup.level(slew_from):.6g}", v_slew_to=f"{sup.level(slew_to):.6g}",
    )
    return run.Job("clk_to_q", deck_template("clk_to_q").substitute(values, **aid.values()), ("cell_delay", "transition"))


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
    # Run each deck that ngspice stops again up the aid ladder
    try:
        results = run.run_jobs(jobs)
    except RunError:
        with ThreadPoolExecutor(max_workers=run.workers()) as pool:
            results = list(pool.map(run.carried(lambda key: run_clock_arc(lambda aid: clock_arc_deck(
                spec, arc, point, header, key[0], slews[key[1]], loads[key[2]], aid=aid))), keys))
    for (data, i, j), res in zip(keys, results):
        rising = captured_output(spec.clocked, data) == 1
        d_kind, s_kind = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
        for kind in (d_kind, s_kind):
            tables.setdefault(kind, np.zeros((len(slews), len(loads))))
        tables[d_kind][i, j] = res["cell_delay"] * 1e12
        tables[s_kind][i, j] = res["transition"] * 1e12 / derate
    return tables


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


def pin_side(spec: kit.CellSpec, pin: str) -> dict:
    """Side levels while a pin moves: those of its first arc, so the output switches (Miller); a
    clocked cell's data pin moves with the clock at rest (a flop's master open, a latch closed) and its
    clock with data low. A clock gate's clock moves with the gate enabled (GCLK follows), an enable with
    the latch open and the other enable low (IQ follows)."""
    if spec.clock_gate is not None:
        gate = spec.clock_gate
        if pin == gate.clock:
            return {gate.enable: 1, gate.test: 0}
        return {p: 0 for p in spec.inputs if p != pin}
    if spec.clocked is not None:
        rest = 0 if spec.clocked.clock_edge == "rise" else 1
        return {p: (rest if p == spec.clocked.clock else 0) for p in spec.inputs if p != pin}
    for arc in spec.arcs:
        if arc.related_pin == pin:
            return arc.side
    raise TableError(f"E505 input {pin} of {spec.name} has no arc in config/cells.toml")


def op_aid(spec: kit.CellSpec, aid: Aid | None = None) -> dict:
    """A latch's floating node keeps ngspice's operating point from converging (DFFHQNx1 at
    dv50_vw600): a cell that stores a state takes `aid` (default: the ladder's first); a combinational
    cell needs none but the options of its own (config/cells.toml)."""
    if not stores_state(spec) and not spec.options:
        return {"op_options": "", "op_note": "no convergence aid: a combinational cell"}
    if not stores_state(spec):
        return {"op_options": spec.options, "op_note": "the cell's own options (config/cells.toml)"}
    aid = aid or first_aid()
    note = f"convergence aid: {aid.name}\n* it lets the operating point of a latch converge"
    if aid != AID_LADDER[0]:
        note = f"convergence aid: {aid.name}\n* ngspice stopped this deck at {AID_LADDER[0].name}"
    if not spec.options:
        return {"op_options": aid.values()["aid"], "op_note": note}
    return {"op_options": f"{aid.values()['aid']} {spec.options}",
            "op_note": f"{note}; then the cell's own options (config/cells.toml)"}


def pin_cap_deck(spec: kit.CellSpec, pin: str, point: Point, header: kit.Header,
                 slew_ps: float, load_ff: float, side: dict | None = None, aid: Aid | None = None) -> run.Job:
    """Charge into a pin over its rise and fall; `side` overrides the other pins' levels."""
    sup = point.supplies
    side_text, nodes = side_sources(pin_side(spec, pin) if side is None else side, sup)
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
        pwl=pwl_text(pwl), ports=port_nodes(spec.name, nodes), loads="\n".join(loads),
        tstep_ps=f"{TSTEP_PS:g}", tmax_ps=f"{end:.6g}", **op_aid(spec, aid),
        t_rise_from=f"{T_START_PS - 1:g}", t_rise_to=f"{settle - 1:.6g}",
        t_fall_from=f"{settle - 1:.6g}", t_fall_to=f"{end - 1:.6g}",
    )
    return run.Job("pin_cap", deck_template("pin_cap").substitute(values), ("q_rise", "q_fall"))


def transparent_side(spec: kit.CellSpec) -> dict:
    """A latch's clock at its open level, for the data pin's capacitance while the latch passes it."""
    return {spec.clocked.clock: 1 if spec.clocked.clock_edge == "rise" else 0}


def pin_caps(spec: kit.CellSpec, point: Point, header: kit.Header, slew_ps: float,
             load_ff: float) -> dict:
    """rise/fall capacitance (fF) of every input: charge over swing. A latch's data pin takes the
    larger of the closed and the transparent latch: transparent, D also drives the loop (0.553 fF
    against 0.440 fF closed, DHLx1 at dv0_vw700)."""
    jobs: list = [(pin, None) for pin in spec.inputs]
    if spec.is_latch:
        jobs.append((spec.clocked.data, transparent_side(spec)))

    # Take a scan flop's other inputs in the state where each reaches the master too, and keep the larger
    if spec.clocked is not None and not spec.is_latch:
        jobs += selecting_sides(spec)

    # Take a clock gate's enable with the latch closed too, and keep the larger
    if spec.clock_gate is not None:
        gate = spec.clock_gate
        for pin in gate.enables():
            jobs.append((pin, {gate.clock: 1, **{p: 0 for p in gate.enables() if p != pin}}))

    def deck(job, aid: Aid | None = None) -> run.Job:
        return pin_cap_deck(spec, job[0], point, header, slew_ps, load_ff, job[1], aid)

    # Run each deck of a clocked cell that ngspice stops again up the aid ladder: at dv0_vw500
    # SDFHx1's CLK deck with D, SE and SI low stopped on a timestep too small at rshunt 1e11 and ran at 1e12
    try:
        results = run.run_jobs([deck(job) for job in jobs])
    except RunError:
        if spec.clocked is None and spec.clock_gate is None:
            raise
        with ThreadPoolExecutor(max_workers=run.workers()) as pool:
            results = list(pool.map(run.carried(lambda job: run_clock_arc(lambda aid: deck(job, aid))), jobs))
    out = {}
    for (pin, _), res in zip(jobs, results):
        swing = point.supplies.window
        # Negate the rising charge: ngspice counts a source's current into its + node, so it is negative
        # while the source charges the pin
        rise, fall = -res["q_rise"] / swing * 1e15, res["q_fall"] / swing * 1e15
        if rise <= 0 or fall <= 0:
            raise TableError(f"E506 pin {pin} of {spec.name} at {point.corner}: capacitance "
                             f"{rise:.4g}/{fall:.4g} fF is not positive")
        if pin in out:
            rise, fall = max(rise, out[pin]["rise_capacitance"]), max(fall, out[pin]["fall_capacitance"])
        out[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                    "capacitance": max(rise, fall)}
    return out


def selecting_sides(spec: kit.CellSpec) -> list[tuple[str, dict]]:
    """(pin, side levels) of each flop input that its all-low side state keeps from the master, in the
    first state where the pin moves what the flop stores: a scan flop's SI with SE high, its SE with D
    and SI apart. A flop with D alone has none."""
    c = spec.clocked
    rest = 0 if c.clock_edge == "rise" else 1
    out = []
    for pin in (p for p in spec.inputs if p != c.clock):
        side = pin_side(spec, pin)
        levels = {p: v for p, v in side.items() if p != c.clock}
        if kit.selected(c, {**levels, pin: 0}) != kit.selected(c, {**levels, pin: 1}):
            continue
        for state in kit.when_states("", tuple(levels)):
            if kit.selected(c, {**state, pin: 0}) != kit.selected(c, {**state, pin: 1}):
                out.append((pin, {c.clock: rest, **state}))
                break
    return out


def states(spec: kit.CellSpec) -> list[dict]:
    """Leakage states: every input vector, and for a clocked cell every stored output value too."""
    stored = stores_state(spec)
    names = list(spec.inputs) + ([spec.outputs[0]] if stored else [])
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when_text(state: dict) -> str:
    return " * ".join(p if v else f"!{p}" for p, v in state.items())


# Leakage is averaged 4.8-5.0 ns after the start: DFFHQNx1 at dv50_vw500 reads 39.18 pW at 1 ns and
# 39.26 pW at 5 ns and 20 ns for one state, where a 1.0-1.2 ns window read 27-33 pW in the first build.
LEAK_STEP_PS, LEAK_T_SETTLE_PS, LEAK_T_END_PS = 10.0, 4800.0, 5000.0


def leakage_start(spec: kit.CellSpec, state: dict) -> tuple[dict, str] | None:
    """Input levels of a state and its .ic/.nodeset lines, or None where no settled state exists.

    A flop is taken with its clock at rest only: there the slave holds the stored value from .ic and
    the master takes the value its data gives (.nodeset).
    With the clock active, an input-stage node of DFFHQNx1 floats between two off devices: it settles
    by leakage over tens of ns (5.9 nW at 1 ns, 253 pW at 50 ns for one state at dv0_vw700) and the
    operating point does not converge at dv50_vw500 (E304), so those states are not built.
    A latch closed (its clock at rest) holds any output from .ic; a transparent one shows its data, so
    only the state whose output follows D exists, and it needs no .ic.
    """
    if spec.clock_gate is not None:
        return gate_leakage_start(spec, state)
    if spec.clocked is None:
        return dict(state), ""
    c = spec.clocked
    q = state[spec.outputs[0]]
    rest = 0 if c.clock_edge == "rise" else 1
    if state[c.clock] != rest:
        if spec.is_latch and q == captured_output(c, state[c.data]):
            return state_inputs(spec, state), ""
        return None
    held = kit.selected(c, {p: v for p, v in state.items() if p in spec.inputs and p != c.clock})
    return state_inputs(spec, state), storage_lines(c, q, captured_output(c, held), None)


def gate_leakage_start(spec: kit.CellSpec, state: dict) -> tuple[dict, str] | None:
    """A clock gate with CLK low has its latch open and GCLK low; with CLK high the latch holds IQ,
    which GCLK shows, from .ic."""
    gate = spec.clock_gate
    out = state[gate.output]
    if not state[gate.clock]:
        return (state_inputs(spec, state), "") if out == 0 else None
    levels = {"IQ": out, "!IQ": 1 - out}
    parts = [f"v(xdut.{net.lower()})={{{'vdd' if levels[expr] else 'vss'}}}"
             for net, expr in sorted(gate.storage.items())]
    return state_inputs(spec, state), ".ic " + " ".join(parts)


def state_inputs(spec: kit.CellSpec, state: dict) -> dict:
    return {p: state[p] for p in spec.inputs}


def leakage_deck(spec: kit.CellSpec, state: dict, point: Point) -> run.Job:
    """A state's leakage between the grid point's own rails, node 0 at ground: the deck ties no node to
    node 0 but by gmin 1e-15, and its sources' power is summed from their own voltages."""
    sup = point.rails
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
                  side_sources="\n".join(lines), ports=port_nodes(spec.name, nodes), power_sum=f"-({power})",
                  power_reaching=reaching, storage=storage, out_node=f"out_{spec.outputs[0].lower()}",
                  tstep_ps=f"{LEAK_STEP_PS:g}", t_settle_ps=f"{LEAK_T_SETTLE_PS:g}",
                  t_end_ps=f"{LEAK_T_END_PS:g}", t_run_ps=f"{LEAK_T_END_PS + LEAK_STEP_PS:g}")
    return run.Job("leakage", deck_template("leakage").substitute(values),
                   ("leakage_power", "v_out", "leakage_power_reaching"))


NO_OPERATING_POINT = "Transient op failed"
# ngspice found the operating point but its transient stopped: NAND2x1 at dv0_vw700 (node n_m0_g), under
# KLU or Gear, with rshunt 1e11 or gmin 1e-12 alike, at 1 ps steps too
TRANSIENT_STOPPED = "Timestep too small; time ="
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

    # Run the states in parallel; a state that ngspice cannot settle has no figure
    def one(state):
        try:
            return run.run_single(leakage_deck(spec, state, point)), None
        except run.RunError as exc:
            if NO_OPERATING_POINT not in str(exc) and TRANSIENT_STOPPED not in str(exc):
                raise
            return None, exc

    with ThreadPoolExecutor(max_workers=max(1, len(all_states))) as pool:
        outcomes = list(pool.map(run.carried(one), all_states))
    results = []
    for state, (res, exc) in zip(all_states, outcomes):
        if exc is not None and NO_OPERATING_POINT in str(exc):
            left_out.append({"when": when_text(state), "value": None, "reaching": None, "warning": "W706",
                             "reason": f"ngspice found no operating point ({exc})"})
        elif exc is not None:
            left_out.append({"when": when_text(state), "value": None, "reaching": None, "warning": "W709",
                             "reason": f"ngspice's transient stopped before the state settled ({exc})"})
        results.append(res)
    for state, res in zip(all_states, results):
        if res is None:
            continue
        if spec.clocked is not None or spec.clock_gate is not None:  # the stored value must have held
            q = state[spec.outputs[0]]
            held = res["v_out"] > point.rails.level(50.0) if q else res["v_out"] < point.rails.level(50.0)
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


def read_index(cell: str) -> dict:
    path = index_path(cell)
    if not path.exists():
        raise TableError(f"E509 {path} is missing: refine the index of {cell} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise TableError(f"E510 {path} is garbled: {exc}") from exc


def indexed(index: dict, key: str, cell: str) -> tuple[list, list, list]:
    if key not in index:
        raise TableError(f"E511 index of {cell} has no {key}")
    return index[key]["index_1"], index[key]["index_2"], index[key]["misses"]


def write_json(path: Path, data) -> None:
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
