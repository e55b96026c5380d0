"""Second simulation of SDFHx1's SE setup and SI hold at an aged, drooped grid point."""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from scant_margin import characterise, constraints, run
from scant_margin.errors import RunError
from test_constraint_sweep_aged import (CORNER, START_PS, Flop, crossing, edge, make_flop, margins_between,
                                        own_build, pwl, storage_levels, swept_crossing, time_step)

SCAN = "SDFHx1_ASAP7_75t_R"
DATA_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
PUSH_OUT = 0.10  # a probe passes at a clock-to-Q of at most 1.10 times the relaxed one
AGREE_PS = 1.0
SWEEP_STEP_PS = 0.25
SWEEP_HALF_PS = 2.0
RELAXED_MARGIN_PS = 1000.0
FINAL_PS = 500.0  # the output's final value is read this long after the last input edge

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@dataclass(frozen=True)
class Entry:
    """One entry: the check, its pin and edge, and the other inputs' levels of its when state."""

    timing_type: str
    pin: str
    rising: bool
    when: str
    side: tuple

    @property
    def name(self) -> str:
        return f"{self.pin} {self.timing_type} when {self.when} {'rise' if self.rising else 'fall'}_constraint"

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    def stored(self, level: int) -> int:
        """What the flop stores with the pin at `level`: SI where SE is high, else D."""
        levels = {**dict(self.side), self.pin: level}
        return levels["SI"] if levels["SE"] else levels["D"]

    @property
    def kept(self) -> int:
        """Setup: what the new level selects; hold: what the old one did."""
        new = 1 if self.rising else 0
        return self.stored(new if self.is_setup else 1 - new)

    @property
    def before(self) -> int:
        return self.stored(0 if self.rising else 1)

    def pin_after_clock(self, margin_ps: float) -> float:
        return -margin_ps if self.is_setup else margin_ps


ENTRIES = [Entry("setup_rising", "SE", r, "(D * !SI)", (("D", 1), ("SI", 0))) for r in (True, False)] + \
          [Entry("hold_rising", "SI", r, "(D * SE)", (("D", 1), ("SE", 1))) for r in (True, False)]
MISSES = {ENTRIES[3]: "listed miss: the product's relaxed clock-to-Q deck of this entry stops ngspice at every rung "
                      "of its aid ladder but rshunt 1e11, where it reads 170.38 ps against 174.47 ps in the test's "
                      "own deck without rshunt; searched -105.735 ps, swept -108.50 ps (-2.77 ps)"}


def case_of(entry: Entry):
    """An entry as a test case, marked with its listed miss where it has one."""
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[entry])] if entry in MISSES else []
    return pytest.param(entry, id=f"{entry.pin}-{entry.timing_type}-{'rise' if entry.rising else 'fall'}", marks=marks)


CASES = [case_of(e) for e in ENTRIES]


@pytest.fixture(scope="module")
def scan(own_build) -> Flop:
    return make_flop(SCAN, own_build / "runs")


def capture_deck(scan: Flop, entry: Entry, margin_ps: float) -> run.Job:
    """One capture edge with the pin's threshold `margin_ps` on the relaxed side of the clock's, the
    other inputs held at the entry's levels."""
    pct, supplies, clocked = scan.header.pct, scan.rails, scan.spec.clocked
    out_value = 1 - entry.kept  # QN
    out_key, pin_key = ("rise" if out_value else "fall"), ("rise" if entry.rising else "fall")

    # Place the clock's rise and the pin's edge by their own thresholds between the rails
    clock_level = scan.level(pct["input_threshold_pct_rise"])
    out_level = scan.level(pct[f"output_threshold_pct_{out_key}"])
    pin_level = scan.level(pct[f"input_threshold_pct_{pin_key}"])
    clock_times, clock_volts = edge(scan, CLOCK_SLEW_PS, True)
    pin_times, pin_volts = edge(scan, DATA_SLEW_PS, entry.rising)
    clock_to_threshold = crossing(clock_times, clock_volts, clock_level)
    pin_to_threshold = crossing(pin_times, pin_volts, pin_level)
    after = entry.pin_after_clock(margin_ps)
    clock_at = START_PS + max(clock_to_threshold, pin_to_threshold - after)
    clock_times = clock_times + clock_at - clock_to_threshold
    pin_times = pin_times + clock_at + after - pin_to_threshold
    final_at = max(clock_times[-1], pin_times[-1]) + FINAL_PS

    # Hold the other inputs; start the slave at the other output and the master at the old selection
    held = "\n".join(f"v{p.lower()} {p.lower()} 0 {supplies.vdd if v else supplies.vss:.6g}" for p, v in entry.side)
    nodes = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", entry.pin: entry.pin.lower(), "QN": "out",
             **{p: p.lower() for p, _ in entry.side}}
    assert set(scan.ports) == set(nodes), scan.ports
    text = f"""* second simulation {SCAN} {entry.name}, margin {margin_ps:g} ps, corner {CORNER}
.include "{scan.point.models}"
.include "{scan.point.netlist}"
.temp {scan.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(clock_times, clock_volts)})
v{entry.pin.lower()} {entry.pin.lower()} 0 pwl({pwl(pin_times, pin_volts)})
{held}
xdut {' '.join(nodes[p] for p in scan.ports)} {SCAN}
cload out 0 {scan.load_ff:g}f
.ic {storage_levels(clocked.storage, 1 - out_value, supplies)}
.nodeset {storage_levels(clocked.master, 1 - entry.before, supplies)}
.tran {time_step(final_at):g}p {final_at + 5.0:.4f}p
.control
run
meas tran q_final find v(out) at={final_at:.4f}p
meas tran clk_to_q trig v(clk) val={clock_level:.6g} rise=1 targ v(out) val={out_level:.6g} {out_key}=1
.endc
.end
"""
    return run.Job("second_simulation", text, ("q_final",), ("clk_to_q",))


def clock_to_q(scan: Flop, entry: Entry, result: dict) -> float | None:
    """Clock-to-Q (ps) of a run whose QN ended past its trip point toward the kept level, else None."""
    out_value = 1 - entry.kept
    mid = scan.level(scan.header.pct[f"output_threshold_pct_{'rise' if out_value else 'fall'}"])
    if not (result["q_final"] > mid if out_value else result["q_final"] < mid):
        return None
    return result["clk_to_q"] * 1e12


def run_deck(scan: Flop, job: run.Job) -> dict:
    """Run one deck, and where ngspice stops it again at abstol 1e-9, then with Gear, as the product's probe does."""
    try:
        return run.run_single(job, scan.runs_dir)
    except RunError as exc:
        stopped = exc
    for extra in ("abstol=1e-9", "method=gear"):
        try:
            return run.run_single(dataclasses.replace(job, text=job.text.replace("reltol=3e-3", f"reltol=3e-3 {extra}")),
                                  scan.runs_dir)
        except RunError as exc:
            stopped = exc
    raise stopped


def sweep(scan: Flop, entry: Entry, margins, relaxed_ps: float) -> list:
    """(margin, passes, clock-to-Q) of a plain sweep, every deck run in parallel."""
    jobs = [capture_deck(scan, entry, m) for m in margins]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: run_deck(scan, job), jobs))
    table = []
    for m, result in zip(margins, results):
        value = clock_to_q(scan, entry, result)
        table.append((m, value is not None and value <= (1 + PUSH_OUT) * relaxed_ps, value))
    return table


def probe_setup(scan: Flop, entry: Entry) -> constraints.ProbeSetup:
    return constraints.ProbeSetup(scan.spec, "QN", entry.timing_type, entry.rising, DATA_SLEW_PS, CLOCK_SLEW_PS,
                                  scan.load_ff, entry.pin, entry.side, entry.when)


@pytest.fixture(scope="module")
def searched(scan):
    def one(entry):
        return constraints.search_entry(probe_setup(scan, entry), scan.point, scan.header, [])

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(ENTRIES)) as pool:
        found = dict(zip(ENTRIES, pool.map(one, ENTRIES)))
    for entry, result in found.items():
        print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


@pytest.fixture(scope="module")
def relaxed(scan):
    """The test's own relaxed clock-to-Q (ps) of each entry, from its own deck 1 ns on the relaxed side."""
    jobs = [capture_deck(scan, entry, RELAXED_MARGIN_PS) for entry in ENTRIES]
    values = {}
    for entry, job in zip(ENTRIES, jobs):
        result = run_deck(scan, job)
        values[entry] = clock_to_q(scan, entry, result)
        assert values[entry] is not None, f"relaxed run did not store the selected input:\n{job.text}"
        print(f"\nrelaxed clock-to-Q of {entry.name}: {values[entry]:.2f} ps")
    return values


@pytest.mark.parametrize("entry", CASES)
def test_search_agrees_with_a_plain_sweep(scan, searched, relaxed, entry):
    answer = searched[entry].margin_ps
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    margins = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    table = sweep(scan, entry, margins, relaxed[entry])
    swept = swept_crossing(table)
    assert swept is not None, f"{entry.name}: no crossing within {margins[0]:g} to {margins[-1]:g} ps: {table}"
    print(f"\n{entry.name}: {len(margins)} runs, swept {swept:.2f} ps, searched {answer:.3f} ps, "
          f"difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) <= AGREE_PS, table


def test_clock_to_q_at_the_searched_setup_does_not_hang_on_rshunt(scan, searched):
    # Run the product's probe of the SE rise entry at the searched margin at the first rung of its aid
    # ladder, at the same aid a hundred times weaker and with none
    entry = ENTRIES[0]
    setup = probe_setup(scan, entry)
    relaxed_ps, relaxed_transition_ps = constraints.relaxed_clock_to_q(setup, scan.point, scan.header)
    job = constraints.probe_deck(setup, scan.point, scan.header, searched[entry].margin_ps, relaxed_ps,
                                 relaxed_transition_ps)
    first = characterise.AID_LADDER[0]
    aided = f".options klu {first.values()['aid']} "
    assert aided in job.text, job.text
    found = {}
    for aid in (first, first.weaker(100.0), None):
        shunt = aid.values()["aid"] + " " if aid else ""
        changed = dataclasses.replace(job, text=job.text.replace(aided, f".options klu {shunt}"))
        result = run_deck(scan, changed)
        probe = constraints.read_probe(result, setup, scan.point, relaxed_ps, changed)
        found[aid.name if aid else "none"] = result["clk_to_q"] * 1e12 if probe.captured else None
    print(f"\n{entry.name} at {searched[entry].margin_ps:.3f} ps: relaxed clock-to-Q {relaxed_ps:.2f} ps; "
          "clock-to-Q " + ", ".join(f"{k} {'no capture' if v is None else f'{v:.2f} ps'}" for k, v in found.items()))
    assert None not in found.values(), found
    assert abs(found[first.name] - found["none"]) <= AGREE_PS
