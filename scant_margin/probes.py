"""Shared parts of the clocked probes: edges, options, the entry's setup, seeds and tools."""
from __future__ import annotations

import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import aging, kit, netlist, run
from .characterise import NO_START, ROOT, TSTEP_PS, Point, aid_ladder, first_aid, rungs, step_aid
from .errors import RunError, TableError


def threshold_time(header: kit.Header, slew_ps: float, pct: float, rising: bool) -> float:
    """Time (ps) from the start of a driver-waveform edge to its pct point."""
    share = pct / 100.0 if rising else 1.0 - pct / 100.0
    return float(np.interp(share, header.driver.voltages, header.driver.times_at(slew_ps)))


# A probe decides capture and a push-out against 10%: reltol 3e-3 moves a DFFHQNx1 clock-to-Q at
# dv50_vw500 by 0.03 ps (0.016%) and takes 0.35 s where 1e-3 takes 0.57 s. abstol 1e-10 (ngspice's is
# 1e-12 A) ends the Newton iterations that a third of SDFHx1's probes spend on pA currents: 24 probes at
# dv0_vw700 (every check and data edge) took 11,549 iterations and 3.8 s against 20,270 and 6.6 s, and
# their clock-to-Q moved by 0.0017 ps at most. DFFHQNx1 needs no such iterations: its 196 entries at
# dv50_vw500 moved by 0.151 ps at most (median 0.007 ps), as a search's end does within its 0.1 ps.
PROBE_OPTIONS = "reltol=3e-3 abstol=1e-10"


def probe_options(extra: str = "") -> str:
    """The probes' options with `extra` first: of two values of one option ngspice takes the first."""
    return f"{extra} {PROBE_OPTIONS}".strip()


# A flop probe or pulse that ngspice stops runs again without its start state's .nodeset, then also at
# abstol 1e-9, then with Gear integration instead, then up the aid ladder. At dv0_vw700 (20 ps slews)
# SDFHx1's D hold probe with SE and SI low stopped 0.33 ps into the run on a timestep too small at node
# n_m2_g, at either reltol and with rshunt or without, and ran from ngspice's own operating point; its
# relaxed SE setup probe, falling with D high, stopped at node n_m0_g without the .nodeset too and ran
# at abstol 1e-9 (not with Gear); at dv0_vw600 an SE setup probe falling with D high (10 ps SE slew) ran
# with Gear (not at abstol 1e-9), and a pulse-width probe stopped 0.014 ps into the run at node n_m2_g
# with its .nodeset
PROBE_RETRIES = ("", "abstol=1e-9", "method=gear")
# The last retry runs at the step aid's largest step (1 ps): at dv0_vw700 an SE setup probe of SDFHx1
# falling with D high (20 ps SE slew, 160 ps clock slew) stopped on a timestep too small at node n_m0_g
# at every rung above and ran at a largest step of 2 ps and of 1 ps


def run_retries(make_job, stopped: Exception, step_ps: float | None) -> tuple[run.Job, dict]:
    """Run the deck that `make_job(options, aid, step)` renders, without its start state, at each of
    the probes' retry options in turn, then up the aid ladder at their own options, then at the step
    aid and its step (`step_ps`: the deck's own step elsewhere); a deck that fails every way raises its
    last stop. `stopped` is the stop that sent it here."""
    last = step_aid()
    rungs = [(probe_options(extra), first_aid(), step_ps) for extra in PROBE_RETRIES] \
        + [(PROBE_OPTIONS, aid, step_ps) for aid in aid_ladder()[1:]] + [(PROBE_OPTIONS, last, last.step_ps or step_ps)]

    # Skip a rung whose options and step an earlier one already ran: the ladder's abstol rung is a retry's
    tried = set()
    for options, aid, step in rungs:
        same = (f"{aid.values()['aid']} {options}", step)
        if same in tried:
            continue
        tried.add(same)
        try:
            job = make_job(options, aid, step)
            return job, run.run_single(job)
        except RunError as exc:
            stopped = exc
    raise stopped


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
    data_pin: str = ""  # the constrained pin, where the cell has more than one (a clock gate's enables)
    side: tuple = ()  # ((pin, level), ...) of a flop's other inputs in the check's when state
    when: str = ""

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def held_level(self) -> int:
        """The constrained pin's level that the flop must store from: setup the new, hold the old."""
        new = 1 if self.data_rising else 0
        return new if self.is_setup else 1 - new

    @property
    def captured_data(self) -> int:
        """The level the flop must store: the held level, or what it selects among the inputs."""
        if not self.side:
            return self.held_level
        return kit.selected(self.spec.clocked, {**dict(self.side), self.data_pin: self.held_level})

    @property
    def start_data(self) -> int:
        """The level the flop would store before the constrained pin moves."""
        old = 0 if self.data_rising else 1
        if not self.side:
            return old
        return kit.selected(self.spec.clocked, {**dict(self.side), self.data_pin: old})


def check_side(spec: kit.CellSpec, pin: str, when: str) -> tuple:
    """A flop's other inputs in a check's when state, as ProbeSetup.side; none without a when. A clock
    gate's probe holds its other enable itself."""
    if not when or spec.clocked is None:
        return ()
    others = tuple(p for p in spec.inputs if p not in (pin, spec.clocked.clock))
    states = kit.when_states(when, others)
    if len(states) != 1:
        raise TableError(f"E518 {spec.name} {pin} when '{when}' leaves {len(states)} states of {others}, not one")
    return tuple(sorted(states[0].items()))



# A latch's or clock gate's relaxed run places its data or enable edge this far from the clock edge
RELAXED_MARGIN_PS = 1000.0


REFERENCE_CORNER = "dv0_vw700"
REFERENCE_SHIFT_MV = 12.5  # the netlist writer's output at one shift stands for its form and sign


def add_tools(digest, cell: str) -> None:
    """Add the aged netlist writer, the models, the tools and the aid ladder to a fingerprint's digest."""
    digest.update(netlist.aged_subckts(cell, REFERENCE_SHIFT_MV).encode())

    # Add every rung, and where node 0 lies: the decks of the reference point show neither
    digest.update(f"node 0 at Vss; {[(a.name, a.values()['aid'], a.step_ps) for a in rungs()]}".encode())
    for path in (kit.kit_path("models"), kit.kit_path("osdi")):
        digest.update(run.file_hash(Path(path)).encode())
    digest.update(run.ngspice_version().encode())
    digest.update(run.spiceinit_text().replace(str(ROOT), "$ROOT").encode())



def constraint_load(cell: str) -> float:
    """The output load during constraint probes: the smallest load of the clock-to-Q index."""
    spec = kit.cell_spec(cell)
    shipped = kit.shipped_cell(cell)
    return float(min(shipped.index[(a.related_pin, a.pin)][1][0] for a in spec.arcs))


# Called with a line of progress as rows of a constraint table finish (the CLI prints it)
on_progress = None
PROGRESS_LOCK = threading.Lock()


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



def reference_point(cell: str) -> Point:
    """The grid point at which a fingerprint renders its decks, its netlist path a placeholder."""
    spec = kit.cell_spec(cell)
    sup = aging.supplies(aging.parse_corner(REFERENCE_CORNER).vwin_mv)
    return Point(REFERENCE_CORNER, sup, Path("NETLIST"), kit.kit_path("models"), kit.nominal_temperature(spec.group))
