"""Second simulation of DFFHQNx1 setup and hold at an aged, drooped grid point."""
import functools
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, constraints, kit, netlist, run

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "dv50_vw500"
DATA_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
PUSH_OUT = 0.10  # a probe passes at a clock-to-Q of at most 1.10 times the relaxed one
AGREE_PS = 1.0
SWEEP_STEP_PS = 0.25
SWEEP_HALF_PS = 2.0
START_PS = 10.0  # quiet time before the first input edge
RELAXED_MARGIN_PS = 1000.0
FINAL_PS = 500.0  # the output's final value is read this long after the last input edge
# Steps of a sweep that locates a crossing anywhere within the search's answer +/- 64 ps
LOCATE_HALF_PS = 64.0
LOCATE_STEPS_PS = (8.0, 1.0, SWEEP_STEP_PS)


@dataclass(frozen=True)
class Entry:
    """One constraint entry: the check and the data edge."""

    timing_type: str
    data_rising: bool

    @property
    def name(self) -> str:
        return f"{self.timing_type} {'rise' if self.data_rising else 'fall'}_constraint"

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def kept(self) -> int:
        """Setup: the new data must be captured; hold: the old data must be kept."""
        new = 1 if self.data_rising else 0
        return new if self.is_setup else 1 - new

    def data_after_clock(self, margin_ps: float) -> float:
        """Setup: the data's threshold before the clock's; hold: after it."""
        return -margin_ps if self.is_setup else margin_ps


ENTRIES = [Entry("setup_rising", True), Entry("setup_rising", False),
           Entry("hold_rising", True), Entry("hold_rising", False)]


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


def make_flop(cell: str, runs_dir: Path) -> Flop:
    spec = kit.cell_spec(cell)
    point = characterise.point_for(cell, CORNER)
    rails = aging.supplies(aging.grid_point(CORNER).vwin_mv)
    assert point.rails == rails and (rails.vdd, rails.vss) == (0.6, 0.1), point.rails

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


def capture_deck(flop: Flop, entry: Entry, margin_ps: float, data_level: float | None = None) -> run.Job:
    """One capture edge with the data's threshold `margin_ps` on the relaxed side of the clock's;
    `data_level` moves the data edge's threshold (the planted error)."""
    pct, supplies, clocked = flop.header.pct, flop.rails, flop.spec.clocked
    out_value = 1 - entry.kept if clocked.output_inverts else entry.kept
    out_key, data_key = ("rise" if out_value else "fall"), ("rise" if entry.data_rising else "fall")
    clock_key = clocked.clock_edge

    # Place the clock and data edges, the clock's the cell's active one
    clock_level = flop.level(pct[f"input_threshold_pct_{clock_key}"])
    out_level = flop.level(pct[f"output_threshold_pct_{out_key}"])
    data_level = flop.level(pct[f"input_threshold_pct_{data_key}"]) if data_level is None else data_level
    clock_times, clock_volts = edge(flop, CLOCK_SLEW_PS, clock_key == "rise")
    data_times, data_volts = edge(flop, DATA_SLEW_PS, entry.data_rising)
    clock_to_threshold = crossing(clock_times, clock_volts, clock_level)
    data_to_threshold = crossing(data_times, data_volts, data_level)
    data_after_clock = entry.data_after_clock(margin_ps)
    clock_at = START_PS + max(clock_to_threshold, data_to_threshold - data_after_clock)
    clock_times = clock_times + clock_at - clock_to_threshold
    data_times = data_times + clock_at + data_after_clock - data_to_threshold
    final_at = max(clock_times[-1], data_times[-1]) + FINAL_PS

    # Start the slave at the other output value and the master at the data before its edge
    start_data = 0 if entry.data_rising else 1
    start_output = 1 - start_data if clocked.output_inverts else start_data
    ports = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data",
             flop.spec.outputs[0]: "out"}
    assert set(flop.ports) == set(ports), flop.ports
    text = f"""* second simulation {flop.spec.name} {entry.name}, margin {margin_ps:g} ps, corner {CORNER}
.include "{flop.point.models}"
.include "{flop.point.netlist}"
.temp {flop.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(clock_times, clock_volts)})
vdata data 0 pwl({pwl(data_times, data_volts)})
xdut {' '.join(ports[p] for p in flop.ports)} {flop.spec.name}
cload out 0 {flop.load_ff:g}f
.ic {storage_levels(clocked.storage, 1 - out_value, supplies)}
.nodeset {storage_levels(clocked.master, start_output, supplies)}
.tran {time_step(final_at):g}p {final_at + 5.0:.4f}p
.control
run
meas tran q_final find v(out) at={final_at:.4f}p
meas tran clk_to_q trig v(clk) val={clock_level:.6g} {clock_key}=1 targ v(out) val={out_level:.6g} {out_key}=1
.endc
.end
"""
    return run.Job("second_simulation", text, ("q_final",), ("clk_to_q",))


def clock_to_q(flop: Flop, entry: Entry, result: dict, job: run.Job) -> float | None:
    """Clock-to-Q (ps) of a run that ended holding the entry's kept data, else None."""
    out_value = 1 - entry.kept if flop.spec.clocked.output_inverts else entry.kept
    mid = flop.level(flop.header.pct[f"output_threshold_pct_{'rise' if out_value else 'fall'}"])
    held = result["q_final"] > mid if out_value else result["q_final"] < mid
    if not held:
        return None
    assert "clk_to_q" in result, f"captured but no clk_to_q:\n{job.text}"
    return result["clk_to_q"] * 1e12


def sweep(flop: Flop, entry: Entry, margins, relaxed_ps: float, data_level: float | None = None) -> list:
    """(margin, passes, clock-to-Q) of a plain sweep, every deck run in parallel."""
    jobs = [capture_deck(flop, entry, m, data_level) for m in margins]
    results = run.run_jobs(jobs, runs_dir=flop.runs_dir)
    table = []
    for m, job, result in zip(margins, jobs, results):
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


# ---------------------------------------------------------------- the product's search


def search_all(flop: Flop, entries: list) -> dict:
    """search_entry's answer for each entry; the searches run at once."""
    def one(entry):
        probe_setup = constraints.ProbeSetup(flop.spec, flop.spec.outputs[0], entry.timing_type,
                                             entry.data_rising, DATA_SLEW_PS, CLOCK_SLEW_PS, flop.load_ff)
        return constraints.search_entry(probe_setup, flop.point, flop.header, [])

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(entries)) as pool:
        found = dict(zip(entries, pool.map(one, entries)))
    for entry, result in found.items():
        print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


@pytest.fixture(scope="module")
def searched(flop):
    return search_all(flop, ENTRIES)


def relaxed_all(flop: Flop, entries: list) -> dict:
    """The test's own relaxed clock-to-Q (ps) of each entry.

    Take it from the entry's own deck 1 ns on the relaxed side, so that it has the probes' data
    history: a setup run's data edge comes 1 ns before the clock, a hold run's old data is held from
    the start. DFFHQNx1's floating stack nets remember a rising data edge for nanoseconds."""
    jobs = [capture_deck(flop, entry, RELAXED_MARGIN_PS) for entry in entries]
    values = {}
    for entry, job, result in zip(entries, jobs, run.run_jobs(jobs, runs_dir=flop.runs_dir)):
        values[entry] = clock_to_q(flop, entry, result, job)
        assert values[entry] is not None, f"relaxed run did not capture:\n{job.text}"
        print(f"\nrelaxed clock-to-Q of {entry.name}: {values[entry]:.2f} ps")
    return values


@pytest.fixture(scope="module")
def relaxed(flop):
    return relaxed_all(flop, ENTRIES)


# ---------------------------------------------------------------- the comparison


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(flop, searched, relaxed, entry):
    answer = searched[entry].margin_ps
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
    answer = searched[entry].margin_ps
    swept, runs = locate(flop, entry, answer, relaxed[entry], wrong)
    print(f"\n{entry.name} with the data threshold at {wrong:.3g} V: {runs} runs, swept {swept:.2f} ps, "
          f"searched {answer:.3f} ps, difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) > AGREE_PS
