"""Minimum pulse width of DFFHQNx1 at an aged, drooped grid point against probes and a plain sweep."""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
import pytest

from scant_margin import pulse_width as pw, run
from scant_margin.search import PUSH_OUT
from test_constraint_sweep_aged import (CORNER, FINAL_PS, START_PS, crossing, edge, flop, margins_between,  # noqa: F401
                                        own_build, pwl, storage_levels, swept_crossing, time_step)

CLOCK_SLEW_PS = 5.0
DATA = 1  # when "D": D high throughout
STEP_PS = 0.2  # a probe this much narrower than the search's answer fails, this much wider passes
AGREE_PS = 1.0
SWEEP_STEP_PS = 0.25
SWEEP_HALF_PS = 2.0
WIDE_PS = 1000.0


@dataclass(frozen=True)
class Entry:
    """One pulse-width entry: the pulse's level and D's level throughout."""

    high: bool
    data: int = DATA

    @property
    def name(self) -> str:
        return f"{'high' if self.high else 'low'} pulse when {'D' if self.data else '!D'}"


ENTRIES = [Entry(True), Entry(False)]


def setup_of(flop, entry: Entry) -> pw.PulseSetup:
    return pw.PulseSetup(flop.spec, flop.spec.outputs[0], entry.high, entry.data, CLOCK_SLEW_PS, flop.load_ff)


def search_all(flop, entries: list) -> dict:
    """The product's search of each entry, all at once."""
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(entries)) as pool:
        found = dict(zip(entries, pool.map(lambda e: pw.search_entry(setup_of(flop, e), flop.point, flop.header, []),
                                           entries)))
    for entry, result in found.items():
        print(f"\nsearched {flop.spec.name} {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


@pytest.fixture(scope="module")
def searched(flop):
    return search_all(flop, ENTRIES)


# ---------------------------------------------------------------- the product's probe either side


def probes_either_side(flop, entry: Entry, answer: float) -> tuple:
    """The product's probes STEP_PS narrower and wider than `answer`, and the wide clock-to-Q (ps)."""
    setup = setup_of(flop, entry)
    start = pw.start_nodeset(setup, flop.point)
    wide = pw.wide_clock_to_q(setup, flop.point, flop.header, start)
    outcome = []
    for width in (answer - STEP_PS, answer + STEP_PS):
        job = pw.pulse_deck(setup, flop.point, flop.header, width, wide, start)
        outcome.append(pw.read_probe(run.run_single(job), setup, flop.point, flop.header, wide, job))
    narrow, wider = outcome
    print(f"\n{flop.spec.name} {entry.name}: searched {answer:.3f} ps, wide clock-to-Q {wide:.2f} ps; "
          f"at -{STEP_PS:g} ps {narrow}, at +{STEP_PS:g} ps {wider}")
    return narrow, wider, wide


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_narrower_pulse_fails_and_wider_passes(flop, searched, entry):
    narrow, wider, _ = probes_either_side(flop, entry, searched[entry].margin_ps)
    assert not narrow.passes(PUSH_OUT)
    assert wider.passes(PUSH_OUT)


# ---------------------------------------------------------------- the test's own pulse and a plain sweep


def own_deck(flop, high: bool, width: float, data: int = DATA, wide: float | None = None) -> run.Job:
    """A clock pulse of `width` between its edges' trip points at Vss + pct * (Vdd - Vss), D at `data`,
    the slave started at the old output and the master at the value it holds before the pulse;
    clock-to-Q is measured from the cell's capture edge, whichever of the pulse's edges it is. With the
    wide pulse's clock-to-Q `wide`, the output is read where the definition judges it: past the capture
    by twice `wide` and past the last edge by one, and one more. A latch has no master: its clock-to-Q is
    measured from its opening edge."""
    pct, supplies, clocked = flop.header.pct, flop.rails, flop.spec.clocked
    first_key, second_key = ("rise", "fall") if high else ("fall", "rise")
    first_times, first_volts = edge(flop, CLOCK_SLEW_PS, high)
    second_times, second_volts = edge(flop, CLOCK_SLEW_PS, not high)
    to_first = crossing(first_times, first_volts, flop.level(pct[f"input_threshold_pct_{first_key}"]))
    to_second = crossing(second_times, second_volts, flop.level(pct[f"input_threshold_pct_{second_key}"]))
    first_times = first_times + START_PS
    second_times = second_times + START_PS + to_first + width - to_second
    assert second_times[0] > first_times[-1], "the two edges overlap at this width"
    final_at = second_times[-1] + FINAL_PS
    if wide is not None:
        capture_at = START_PS + to_first + (0.0 if first_key == flop.spec.clocked.clock_edge else width)
        final_at = max(capture_at + 2 * wide, second_times[-1] + wide) + wide

    # Start the slave at the old output; the master holds the new value only where the clock starts at
    # its rest level (low for a rising-edge flop, high for a falling-edge one), open to D
    new_output = 1 - data if clocked.output_inverts else data
    starts_at_rest = high == (clocked.clock_edge == "rise")
    master = new_output if starts_at_rest else 1 - new_output
    out_key = "rise" if new_output else "fall"
    capture_key = clocked.clock_edge
    clock_level = flop.level(pct[f"input_threshold_pct_{capture_key}"])
    out_level = flop.level(pct[f"output_threshold_pct_{out_key}"])
    when = "D" if data else "!D"
    ports = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", flop.spec.outputs[0]: "out"}
    level = "high" if high else "low"
    text = f"""* second simulation {flop.spec.name} {level} pulse of {width:g} ps, when {when}, corner {CORNER}
.include "{flop.point.models}"
.include "{flop.point.netlist}"
.temp {flop.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(np.concatenate([first_times, second_times]), np.concatenate([first_volts, second_volts]))})
vdata data 0 {supplies.vdd if data else supplies.vss:.6g}
xdut {' '.join(ports[p] for p in flop.ports)} {flop.spec.name}
cload out 0 {flop.load_ff:g}f
.ic {storage_levels(clocked.storage, 1 - new_output, supplies)}
{f".nodeset {storage_levels(clocked.master, master, supplies)}" if clocked.master else "* a latch: no master"}
.tran {time_step(final_at):g}p {final_at + 5.0:.4f}p
.control
run
meas tran q_final find v(out) at={final_at:.4f}p
meas tran clk_to_q trig v(clk) val={clock_level:.6g} {capture_key}=1 targ v(out) val={out_level:.6g} {out_key}=1
.endc
.end
"""
    return run.Job("second_simulation", text, ("q_final",), ("clk_to_q",))


def own_clock_to_q(flop, result: dict, job: run.Job, data: int = DATA) -> float | None:
    """Clock-to-Q (ps) of a run that ended settled at the new value (within 10% of the window from its
    rail), else None: an output left hovering near mid-rail is no capture."""
    new_output = 1 - data if flop.spec.clocked.output_inverts else data
    band = flop.level(90.0) if new_output else flop.level(10.0)
    held = result["q_final"] > band if new_output else result["q_final"] < band
    if not held:
        return None
    assert "clk_to_q" in result, f"captured but no clk_to_q:\n{job.text}"
    return result["clk_to_q"] * 1e12


def own_sweep(flop, high: bool, widths, data: int = DATA) -> tuple[float, list]:
    """The wide pulse's clock-to-Q and (width, passes, clock-to-Q) of a plain sweep."""
    wide_job = own_deck(flop, high, WIDE_PS, data)
    wide = own_clock_to_q(flop, run.run_jobs([wide_job], runs_dir=flop.runs_dir)[0], wide_job, data)
    assert wide is not None, f"the wide pulse did not capture:\n{wide_job.text}"
    jobs = [own_deck(flop, high, w, data, wide) for w in widths]
    results = run.run_jobs(jobs, runs_dir=flop.runs_dir)
    table = []
    for w, job, result in zip(widths, jobs, results):
        value = own_clock_to_q(flop, result, job, data)
        table.append((w, value is not None and value <= (1 + PUSH_OUT) * wide, value))
    return wide, table


def sweep_around(flop, entry: Entry, answer: float) -> tuple:
    """The test's own sweep over `answer` +/- SWEEP_HALF_PS: its crossing (None where the window holds
    none) and its table."""
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    widths = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    wide, table = own_sweep(flop, entry.high, widths, entry.data)
    swept = swept_crossing(table)
    print(f"\n{flop.spec.name} {entry.name}: wide clock-to-Q {wide:.2f} ps; {len(widths)} runs, swept "
          f"{'none' if swept is None else f'{swept:.2f} ps'}, searched {answer:.3f} ps"
          + ("" if swept is None else f", difference {swept - answer:+.3f} ps"))
    return swept, table


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(flop, searched, entry):
    answer = searched[entry].margin_ps
    swept, table = sweep_around(flop, entry, answer)
    assert swept is not None, f"no crossing in the window: {table}"
    assert abs(swept - answer) <= AGREE_PS, table


def other_level_crossing(flop, entry: Entry, answer: float) -> float | None:
    """The crossing of the other pulse level's own sweep around `answer` (None where the window holds none)."""
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    widths = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    _, table = own_sweep(flop, not entry.high, widths, entry.data)
    swept = swept_crossing(table)
    print(f"\n{flop.spec.name} {'low' if entry.high else 'high'} pulse swept around the {entry.name}'s "
          f"{answer:.3f} ps: crossing {swept}")
    return swept


def test_swapped_pulse_level_is_caught(flop, searched):
    # Sweep the low pulse around the high pulse's answer: the comparison must not agree
    answer = searched[ENTRIES[0]].margin_ps
    swept = other_level_crossing(flop, ENTRIES[0], answer)
    assert swept is None or abs(swept - answer) > AGREE_PS
