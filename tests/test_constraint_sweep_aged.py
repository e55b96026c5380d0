"""Second simulation of DFFHQNx1 setup and hold at an aged, drooped grid point."""
import dataclasses
import functools
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, constraints, kit, netlist, run
from scant_margin.errors import RunError, TableError
from scant_margin.search import SearchError

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "dv50_vw500"
# The rails (Vdd, Vss) of the grid points whose decks the sweeps write: aged and drooped, Vss above ground
RAILS_V = {"dv50_vw500": (0.6, 0.1), "dv37p5_vw550": (0.625, 0.075)}
DATA_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
PUSH_OUT = 0.10  # a probe passes at a clock-to-Q of at most 1.10 times the relaxed one
AGREE_PS = 1.0
SWEEP_STEP_PS = 0.25
SWEEP_HALF_PS = 2.0
START_PS = 10.0  # quiet time before the first input edge
FINAL_PS = 500.0  # the output's final value is read this long after the last input edge
# Steps of a sweep that locates a crossing anywhere within a centre +/- 64 ps
LOCATE_HALF_PS = 64.0
LOCATE_STEPS_PS = (8.0, 1.0, SWEEP_STEP_PS)

# A flop in clocked use: a first clock edge stores the old level; for a hold check the constrained pin
# moves to its pre-edge level while the clock is active, and for a setup check it keeps the stored level
# until its one edge; the clock then rests at its inactive level for CLOCK_REST_PS before the measured
# edge begins. Each edge begins CYCLE_GAP_PS after the one before it ends. The test writes these figures
# itself, so a change of the product's cycle shows as a disagreement.
CLOCK_REST_PS = 700.0
CYCLE_GAP_PS = 100.0  # between the end of one edge of the cycle and the start of the next
RELAXED_SETUP_PS = 300.0  # a setup's relaxed run places the data edge this far ahead of the clock


@dataclass(frozen=True)
class Entry:
    """One constraint entry: the check, the constrained pin's edge, the two slews, and a scan flop's
    other inputs at the levels of the check's when state."""

    timing_type: str
    data_rising: bool
    data_slew_ps: float
    clock_slew_ps: float
    pin: str = "D"
    when: str = ""
    side: tuple = ()

    @property
    def name(self) -> str:
        check = f"{self.pin} {self.timing_type} when {self.when}" if self.when else self.timing_type
        return f"{check} {'rise' if self.data_rising else 'fall'}_constraint"

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def pre(self) -> int:
        """The pin's level before the probe's own edge."""
        return 0 if self.data_rising else 1

    @property
    def first(self) -> int:
        """The pin's level at the cycle's first clock edge: setup the pre-edge level, hold the other."""
        return self.pre if self.is_setup else 1 - self.pre

    def stored(self, level: int) -> int:
        """What the flop stores with the pin at `level`: that level, or on the scan flop SI where SE is
        high, else D."""
        if not self.side:
            return level
        levels = {**dict(self.side), self.pin: level}
        return levels["SI"] if levels["SE"] else levels["D"]

    @property
    def kept(self) -> int:
        """What the measured edge must store: setup what the new level selects, hold what the old did."""
        return self.stored(1 - self.pre if self.is_setup else self.pre)

    def data_after_clock(self, margin_ps: float) -> float:
        """Setup: the data's threshold before the clock's; hold: after it."""
        return -margin_ps if self.is_setup else margin_ps


ENTRIES = [Entry(t, r, DATA_SLEW_PS, CLOCK_SLEW_PS) for t in ("setup_rising", "hold_rising") for r in (True, False)]


@pytest.fixture(scope="module")
def own_build(tmp_path_factory):
    """Netlists, runs, cache and failed runs of the module's own, so build/ is never written."""
    tmp = tmp_path_factory.mktemp("constraint_sweep_aged")
    single = run.run_single
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(netlist, "write_cell_netlist",
                   functools.partial(netlist.write_cell_netlist, out_dir=tmp / "netlists"))
        mp.setattr(run, "CACHE", tmp / "cache")
        mp.setattr(run, "FAILED", tmp / "failed")
        # Point run_single at the module's runs: it binds build/runs as its default, and run_jobs passes
        # its own runs_dir on
        mp.setattr(run, "run_single", lambda job, runs_dir=tmp / "runs": single(job, runs_dir))
        yield tmp


@dataclass(frozen=True)
class Flop:
    """The cell at the grid point: its ports, storage nets, supplies and the shipped header. The
    product's decks of the cell have node 0 at Vss; the test's own keep it at ground, between the grid
    point's own rails."""

    spec: kit.CellSpec
    point: characterise.Point
    header: kit.Header
    ports: tuple
    load_ff: float
    runs_dir: Path

    @property
    def rails(self) -> aging.Supplies:
        """The grid point's own Vdd and Vss, node 0 at ground."""
        return self.point.rails

    def level(self, pct: float) -> float:
        """A trip point between the grid point's rails."""
        return self.rails.vss + pct / 100.0 * (self.rails.vdd - self.rails.vss)

    def output(self, data: int) -> int:
        """The output's level after storing a data level."""
        return 1 - data if self.spec.clocked.output_inverts else data


def make_flop(cell: str, runs_dir: Path, corner: str = CORNER) -> Flop:
    spec = kit.cell_spec(cell)
    point = characterise.point_for(cell, corner)
    rails = aging.supplies(aging.grid_point(corner).vwin_mv)
    assert point.rails == rails and (rails.vdd, rails.vss) == RAILS_V[corner], point.rails

    # Check that the product's decks are referred to Vss
    assert point.supplies == aging.Supplies(round(rails.window, 9), 0.0) and point.ground_v == rails.vss, point
    return Flop(spec, point, kit.read_header(spec.group), tuple(kit.cell_ports(cell)),
                constraints.constraint_load(cell), runs_dir)


@pytest.fixture(scope="module")
def flop(own_build):
    return make_flop(CELL, own_build / "runs")


# ---------------------------------------------------------------- the test's own decks


def edge(flop: Flop, slew_ps: float, rising: bool) -> tuple:
    """Times (ps, from the edge's start) and volts of one input edge by the driver waveform between
    Vss and Vdd."""
    supplies = flop.rails
    share = flop.header.driver.voltages if rising else 1.0 - flop.header.driver.voltages
    return flop.header.driver.times_at(slew_ps), supplies.vss + share * (supplies.vdd - supplies.vss)


def crossing(times, volts, level: float) -> float:
    """Time (ps) at which a monotone edge crosses a level."""
    times, volts = np.asarray(times), np.asarray(volts)
    if volts[0] > volts[-1]:
        times, volts = times[::-1], volts[::-1]
    assert volts[0] < level < volts[-1], (level, volts[0], volts[-1])
    return float(np.interp(level, volts, times))


def pwl(times, volts) -> str:
    return " ".join(f"{t:.4f}p {v:.6g}" for t, v in zip([0.0, *times], [volts[0], *volts]))


def storage_levels(nets: dict, output: int, supplies) -> str:
    """Node levels of storage nets given as Q or !Q of the output's level."""
    parts = []
    for net, expr in sorted(nets.items()):
        assert expr in ("Q", "!Q"), (net, expr)
        high = output if expr == "Q" else 1 - output
        parts.append(f"v(xdut.{net.lower()})={supplies.vdd if high else supplies.vss:.6g}")
    return " ".join(parts)


def time_step(run_ps: float) -> float:
    """The product probe's step rule: 1/200 of the run, between 1 and 5 ps."""
    return float(min(5.0, max(1.0, round(run_ps / 200.0, 1))))


def placed(flop: Flop, slew_ps: float, rising: bool, start_ps: float) -> tuple:
    """One input edge starting at `start_ps`."""
    times, volts = edge(flop, slew_ps, rising)
    return times + start_ps, volts


def joined(edges: list) -> tuple:
    """Times and volts of a source's edges in turn; each must begin after the one before ends."""
    times, volts = np.concatenate([t for t, _ in edges]), np.concatenate([v for _, v in edges])
    assert np.all(np.diff(times) > 0), f"edges overlap: {[(t[0], t[-1]) for t, _ in edges]}"
    return times, volts


def cycle_waves(flop: Flop, entry: Entry, margin_ps: float | None, data_level: float | None = None) -> tuple:
    """Clock and pin waveforms (times ps, volts) of an entry's clock cycle from the operating point, with
    the probe's data edge `margin_ps` on the relaxed side of the measured clock edge (None: no probe
    edge), and the measured edge's 50% point (ps). `data_level` moves the probe edge's threshold (the
    planted error)."""
    pct, active = flop.header.pct, flop.spec.clocked.clock_edge
    clock_rises = active == "rise"
    clock_length = float(edge(flop, entry.clock_slew_ps, True)[0][-1])
    data_length = float(edge(flop, entry.data_slew_ps, True)[0][-1])
    to_clock_threshold = crossing(*edge(flop, entry.clock_slew_ps, clock_rises),
                                  flop.level(pct[f"input_threshold_pct_{active}"]))

    # Store the old level on a first clock edge
    clock = [placed(flop, entry.clock_slew_ps, clock_rises, START_PS)]
    data = []
    previous_end = START_PS + clock_length

    # Move a hold's pin to its pre-edge level while the clock is active; a setup's keeps the stored level
    if not entry.is_setup:
        data.append(placed(flop, entry.data_slew_ps, bool(entry.pre), previous_end + CYCLE_GAP_PS))
        previous_end += CYCLE_GAP_PS + data_length

    # Rest the clock at its inactive level for CLOCK_REST_PS before the measured edge
    clock.append(placed(flop, entry.clock_slew_ps, not clock_rises, previous_end + CYCLE_GAP_PS))
    measured = previous_end + CYCLE_GAP_PS + clock_length + CLOCK_REST_PS + to_clock_threshold
    clock.append(placed(flop, entry.clock_slew_ps, clock_rises, measured - to_clock_threshold))

    # Place the probe's data edge by its threshold
    if margin_ps is not None:
        key = "rise" if entry.data_rising else "fall"
        level = flop.level(pct[f"input_threshold_pct_{key}"]) if data_level is None else data_level
        to_data_threshold = crossing(*edge(flop, entry.data_slew_ps, entry.data_rising), level)
        start = measured + entry.data_after_clock(margin_ps) - to_data_threshold
        data.append(placed(flop, entry.data_slew_ps, entry.data_rising, start))
    return joined(clock), joined(data), measured


def capture_deck(flop: Flop, entry: Entry, margin_ps: float | None, data_level: float | None = None) -> run.Job:
    """The entry's whole clock cycle in one transient from the operating point, the probe's data edge's
    threshold `margin_ps` on the relaxed side of the measured clock edge's (None: no probe edge);
    `data_level` moves the probe edge's threshold (the planted error)."""
    pct, supplies, clocked = flop.header.pct, flop.rails, flop.spec.clocked
    old, new = flop.output(entry.stored(entry.first)), flop.output(entry.kept)
    assert old != new, f"{entry.name}: the measured edge leaves the output at {old}"
    out_key, clock_key = ("rise" if new else "fall"), clocked.clock_edge
    (clock_times, clock_volts), (data_times, data_volts), measured = cycle_waves(flop, entry, margin_ps, data_level)
    final_at = max(clock_times[-1], data_times[-1]) + FINAL_PS
    clock_level = flop.level(pct[f"input_threshold_pct_{clock_key}"])
    out_level = flop.level(pct[f"output_threshold_pct_{out_key}"])
    measured_start = measured - crossing(*edge(flop, entry.clock_slew_ps, clock_key == "rise"), clock_level)

    # Time the measured edge, the second active one, to the output's first crossing after it begins
    trig = f"trig v(clk) val={clock_level:.6g} {clock_key}=2"
    targ = f"targ v(out) val={out_level:.6g} td={measured_start:.4f}p {out_key}=1"

    # Hold a scan flop's other inputs at their when-state levels
    held = "".join(f"v{p.lower()} {p.lower()} 0 {supplies.vdd if v else supplies.vss:.6g}\n" for p, v in entry.side)
    nodes = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", entry.pin: "data", flop.spec.outputs[0]: "out",
             **{p: p.lower() for p, _ in entry.side}}
    assert set(flop.ports) == set(nodes), flop.ports

    # Start the slave at the old output and the master at the level of the first edge
    slews = f"data slew {entry.data_slew_ps:g} ps, clock slew {entry.clock_slew_ps:g} ps"
    margin = "none" if margin_ps is None else f"{margin_ps:g} ps"
    text = f"""* second simulation {flop.spec.name} {entry.name}, {slews}, margin {margin}, corner {flop.point.corner}
* A first {clocked.clock} edge stores the old level; the measured edge, the second active one, has its 50%
* point at {measured:.4f} ps.
.include "{flop.point.models}"
.include "{flop.point.netlist}"
.temp {flop.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(clock_times, clock_volts)})
vdata data 0 pwl({pwl(data_times, data_volts)})
{held}xdut {' '.join(nodes[p] for p in flop.ports)} {flop.spec.name}
cload out 0 {flop.load_ff:g}f
.ic {storage_levels(clocked.storage, old, supplies)}
.nodeset {storage_levels(clocked.master, old, supplies)}
.tran {time_step(final_at):g}p {final_at + 5.0:.4f}p
.control
run
meas tran q_final find v(out) at={final_at:.4f}p
meas tran clk_to_q {trig} {targ}
.endc
.end
"""
    return run.Job("second_simulation", text, ("q_final",), ("clk_to_q",))


def clock_to_q(flop: Flop, entry: Entry, result: dict, job: run.Job) -> float | None:
    """Clock-to-Q (ps) of a run that ended holding the entry's kept data, else None."""
    new = flop.output(entry.kept)
    mid = flop.level(flop.header.pct[f"output_threshold_pct_{'rise' if new else 'fall'}"])
    held = result["q_final"] > mid if new else result["q_final"] < mid
    if not held:
        return None
    assert "clk_to_q" in result, f"captured but no clk_to_q:\n{job.text}"
    return result["clk_to_q"] * 1e12


def run_deck(flop: Flop, job: run.Job) -> dict:
    """Run one deck, and where ngspice stops it again at abstol 1e-9, then with Gear, as the product's
    probe does."""
    try:
        return run.run_single(job, flop.runs_dir)
    except RunError as exc:
        stopped = exc
    for extra in ("abstol=1e-9", "method=gear"):
        try:
            changed = dataclasses.replace(job, text=job.text.replace("reltol=3e-3", f"reltol=3e-3 {extra}"))
            return run.run_single(changed, flop.runs_dir)
        except RunError as exc:
            stopped = exc
    raise stopped


def run_decks(flop: Flop, jobs: list) -> list:
    """Results of every deck in job order; the run module's worker folders bound how many run at once."""
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        return list(pool.map(lambda job: run_deck(flop, job), jobs))


def sweep(flop: Flop, entry: Entry, margins, relaxed_ps: float, data_level: float | None = None) -> list:
    """(margin, passes, clock-to-Q) of a plain sweep, every deck run in parallel."""
    jobs = [capture_deck(flop, entry, m, data_level) for m in margins]
    table = []
    for m, job, result in zip(margins, jobs, run_decks(flop, jobs)):
        value = clock_to_q(flop, entry, result, job)
        table.append((m, value is not None and value <= (1 + PUSH_OUT) * relaxed_ps, value))
    return table


def swept_crossing(table: list) -> float | None:
    """Smallest margin from which every probe passes, if the window fails at its tight end and
    passes at its relaxed end; else None."""
    passes = [p for _, p, _ in table]
    if passes[0] or not passes[-1]:
        return None
    return table[next(i for i in range(len(passes)) if all(passes[i:]))][0]


def margins_between(low: float, high: float, step: float) -> list:
    return [round(low + k * step, 6) for k in range(round((high - low) / step) + 1)]


def locate(flop: Flop, entry: Entry, centre: float, relaxed_ps: float,
           data_level: float | None = None) -> tuple[float, int]:
    """Crossing (ps) and runs of a plain sweep over centre +/- 64 ps, each step's crossing swept
    again at the next finer step."""
    step = LOCATE_STEPS_PS[0]
    low = round(centre / step) * step - LOCATE_HALF_PS
    high = low + 2 * LOCATE_HALF_PS
    swept, margins = None, set()
    for finer in LOCATE_STEPS_PS:
        table = sweep(flop, entry, margins_between(low, high, finer), relaxed_ps, data_level)
        margins.update(m for m, _, _ in table)
        swept = swept_crossing(table)
        assert swept is not None, (entry.name, table)
        low, high = swept - finer, swept
    return swept, len(margins)


def relaxed_all(flop: Flop, entries: list) -> dict:
    """The test's own relaxed clock-to-Q (ps) of each entry: its clock cycle at the driver's shortest data
    slew, a setup's data edge RELAXED_SETUP_PS ahead of the clock, a hold's data at its pre-edge level
    throughout."""
    shortest = float(flop.header.driver.slews[0])
    jobs = [capture_deck(flop, dataclasses.replace(entry, data_slew_ps=shortest),
                         RELAXED_SETUP_PS if entry.is_setup else None) for entry in entries]
    values = {}
    for entry, job, result in zip(entries, jobs, run_decks(flop, jobs)):
        values[entry] = clock_to_q(flop, entry, result, job)
        assert values[entry] is not None, f"relaxed run did not capture:\n{job.text}"
        print(f"\nrelaxed clock-to-Q of {entry.name}: {values[entry]:.2f} ps")
    return values


@pytest.fixture(scope="module")
def relaxed(flop):
    return relaxed_all(flop, ENTRIES)


# ---------------------------------------------------------------- the product's search


def probe_setup(flop: Flop, entry: Entry) -> constraints.ProbeSetup:
    return constraints.ProbeSetup(flop.spec, flop.spec.outputs[0], entry.timing_type, entry.data_rising,
                                  entry.data_slew_ps, entry.clock_slew_ps, flop.load_ff, entry.pin, entry.side,
                                  entry.when)


def search_all(flop: Flop, entries: list) -> dict:
    """search_entry's answer for each entry, or the error its search raised; the searches run at once."""
    def one(entry):
        try:
            return constraints.search_entry(probe_setup(flop, entry), flop.point, flop.header, [])
        except (TableError, SearchError, RunError) as exc:
            return exc

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(entries)) as pool:
        found = dict(zip(entries, pool.map(one, entries)))
    for entry, result in found.items():
        if isinstance(result, Exception):
            print(f"\nsearch of {entry.name} raised: {result}")
        else:
            print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


def margin_of(searched: dict, entry: Entry) -> float:
    """The searched margin (ps) of an entry; the error of a search that raised is raised here."""
    found = searched[entry]
    if isinstance(found, Exception):
        raise found
    return found.margin_ps


@pytest.fixture(scope="module")
def searched(flop):
    return search_all(flop, ENTRIES)


# ---------------------------------------------------------------- the comparison


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(flop, searched, relaxed, entry):
    answer = margin_of(searched, entry)
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    margins = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    table = sweep(flop, entry, margins, relaxed[entry])
    swept = swept_crossing(table)

    # Locate a crossing outside the window for the message
    if swept is None:
        where, runs = locate(flop, entry, answer, relaxed[entry])
        print(f"\n{entry.name}: no crossing in {len(margins)} runs; {runs} more runs swept {where:.2f} ps, "
              f"searched {answer:.3f} ps, difference {where - answer:+.3f} ps")
        pytest.fail(f"{entry.name}: the window {margins[0]:g} to {margins[-1]:g} ps holds no crossing; "
                    f"swept {where:.2f} ps against the search's {answer:.3f} ps: {table}")

    print(f"\n{entry.name}: {len(margins)} runs, swept {swept:.2f} ps, searched {answer:.3f} ps, "
          f"difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) <= AGREE_PS, table


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_data_threshold_at_pct_of_vdd_is_caught(flop, searched, relaxed, entry):
    # Plant the error: the data edge's threshold at pct * Vdd instead of between the rails
    pct = flop.header.pct[f"input_threshold_pct_{'rise' if entry.data_rising else 'fall'}"]
    wrong = pct / 100.0 * flop.rails.vdd
    answer = margin_of(searched, entry)
    swept, runs = locate(flop, entry, answer, relaxed[entry], wrong)
    print(f"\n{entry.name} with the data threshold at {wrong:.3g} V: {runs} runs, swept {swept:.2f} ps, "
          f"searched {answer:.3f} ps, difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) > AGREE_PS
