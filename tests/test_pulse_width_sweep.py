"""Minimum pulse width of DFFHQNx1 at an aged, drooped grid point against probes and a plain sweep."""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
import pytest

from scant_margin import pulse_width as pw, run
from scant_margin.search import PUSH_OUT
from test_constraint_sweep_aged import (CELL, CORNER, FINAL_PS, START_PS, crossing, edge, flop, margins_between,  # noqa: F401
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
    high: bool

    @property
    def name(self) -> str:
        return f"{'high' if self.high else 'low'} pulse when D"


ENTRIES = [Entry(True), Entry(False)]


def setup_of(flop, entry: Entry) -> pw.PulseSetup:
    return pw.PulseSetup(flop.spec, flop.spec.outputs[0], entry.high, DATA, CLOCK_SLEW_PS, flop.load_ff)


@pytest.fixture(scope="module")
def searched(flop):
    """The product's search of each entry, both at once."""
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(ENTRIES)) as pool:
        found = dict(zip(ENTRIES, pool.map(lambda e: pw.search_entry(setup_of(flop, e), flop.point, flop.header, []),
                                           ENTRIES)))
    for entry, result in found.items():
        print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


# ---------------------------------------------------------------- the product's probe either side


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_narrower_pulse_fails_and_wider_passes(flop, searched, entry):
    setup = setup_of(flop, entry)
    start = pw.start_nodeset(setup, flop.point)
    wide = pw.wide_clock_to_q(setup, flop.point, flop.header, start)
    answer = searched[entry].margin_ps
    outcome = {}
    for width in (answer - STEP_PS, answer + STEP_PS):
        job = pw.pulse_deck(setup, flop.point, flop.header, width, wide, start)
        outcome[width] = pw.read_probe(run.run_single(job), setup, flop.point, flop.header, wide, job)
    print(f"\n{entry.name}: searched {answer:.3f} ps, wide clock-to-Q {wide:.2f} ps; {outcome}")
    narrow, wider = outcome[answer - STEP_PS], outcome[answer + STEP_PS]
    assert not narrow.passes(PUSH_OUT)
    assert wider.passes(PUSH_OUT)


# ---------------------------------------------------------------- the test's own pulse and a plain sweep


def own_deck(flop, high: bool, width: float) -> run.Job:
    """A clock pulse of `width` between its edges' trip points at Vss + pct * (Vdd - Vss), D high, the
    slave started at the old output and the master at the value it holds before the pulse."""
    pct, supplies, clocked = flop.header.pct, flop.point.supplies, flop.spec.clocked
    first_key, second_key = ("rise", "fall") if high else ("fall", "rise")
    first_times, first_volts = edge(flop, CLOCK_SLEW_PS, high)
    second_times, second_volts = edge(flop, CLOCK_SLEW_PS, not high)
    to_first = crossing(first_times, first_volts, flop.level(pct[f"input_threshold_pct_{first_key}"]))
    to_second = crossing(second_times, second_volts, flop.level(pct[f"input_threshold_pct_{second_key}"]))
    first_times = first_times + START_PS
    second_times = second_times + START_PS + to_first + width - to_second
    assert second_times[0] > first_times[-1], "the two edges overlap at this width"
    final_at = second_times[-1] + FINAL_PS

    # Start the slave at the old output; the master holds the new value only where the clock starts low
    new_output = 1 - DATA if clocked.output_inverts else DATA
    master = new_output if high else 1 - new_output
    out_key = "rise" if new_output else "fall"
    ports = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", flop.spec.outputs[0]: "out"}
    text = f"""* second simulation {CELL} {'high' if high else 'low'} pulse of {width:g} ps, when D, corner {CORNER}
.include "{flop.point.models}"
.include "{flop.point.netlist}"
.temp {flop.point.temp_c:g}
* the product probe's solver options, so that only the pulse's placement and thresholds are compared
.options klu rshunt=1e11 reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(np.concatenate([first_times, second_times]), np.concatenate([first_volts, second_volts]))})
vdata data 0 {supplies.vdd:.6g}
xdut {' '.join(ports[p] for p in flop.ports)} {CELL}
cload out 0 {flop.load_ff:g}f
.ic {storage_levels(clocked.storage, 1 - new_output, supplies)}
.nodeset {storage_levels(clocked.master, master, supplies)}
.tran {time_step(final_at):g}p {final_at + 5.0:.4f}p
.control
run
meas tran q_final find v(out) at={final_at:.4f}p
meas tran clk_to_q trig v(clk) val={flop.level(pct['input_threshold_pct_rise']):.6g} rise=1 targ v(out) val={flop.level(pct[f'output_threshold_pct_{out_key}']):.6g} {out_key}=1
.endc
.end
"""
    return run.Job("second_simulation", text, ("q_final",), ("clk_to_q",))


def own_clock_to_q(flop, result: dict, job: run.Job) -> float | None:
    """Clock-to-Q (ps) of a run that ended holding the new value, else None."""
    mid = flop.level(flop.header.pct["output_threshold_pct_fall"])
    if not result["q_final"] < mid:  # QN falls on capturing D high
        return None
    assert "clk_to_q" in result, f"captured but no clk_to_q:\n{job.text}"
    return result["clk_to_q"] * 1e12


def own_sweep(flop, high: bool, widths) -> tuple[float, list]:
    """The wide pulse's clock-to-Q and (width, passes, clock-to-Q) of a plain sweep."""
    jobs = [own_deck(flop, high, w) for w in [WIDE_PS, *widths]]
    results = run.run_jobs(jobs, runs_dir=flop.runs_dir)
    wide = own_clock_to_q(flop, results[0], jobs[0])
    assert wide is not None, f"the wide pulse did not capture:\n{jobs[0].text}"
    table = []
    for w, job, result in zip(widths, jobs[1:], results[1:]):
        value = own_clock_to_q(flop, result, job)
        table.append((w, value is not None and value <= (1 + PUSH_OUT) * wide, value))
    return wide, table


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(flop, searched, entry):
    answer = searched[entry].margin_ps
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    widths = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    wide, table = own_sweep(flop, entry.high, widths)
    swept = swept_crossing(table)
    print(f"\n{entry.name}: wide clock-to-Q {wide:.2f} ps; {len(widths)} runs, swept "
          f"{'none' if swept is None else f'{swept:.2f} ps'}, searched {answer:.3f} ps")
    assert swept is not None, f"no crossing in the window: {table}"
    assert abs(swept - answer) <= AGREE_PS, table


def test_swapped_pulse_level_is_caught(flop, searched):
    # Sweep the low pulse around the high pulse's answer: the comparison must not agree
    answer = searched[ENTRIES[0]].margin_ps
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    widths = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    _, table = own_sweep(flop, False, widths)
    swept = swept_crossing(table)
    print(f"\nlow pulse swept around the high pulse's {answer:.3f} ps: crossing {swept}")
    assert swept is None or abs(swept - answer) > AGREE_PS
