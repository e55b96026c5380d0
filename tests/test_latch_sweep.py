"""Second simulation of the latches' setup and hold at an aged, drooped grid point."""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from scant_margin import constraints, latch as latch_probes, run
from test_constraint_sweep_aged import (CORNER, START_PS, Flop, crossing, edge, make_flop, margins_between,
                                        own_build, pwl, storage_levels, swept_crossing)

LATCHES = ("DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R")
DATA_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
PUSH_OUT = 0.10  # D-to-Q at most 1.10 times the relaxed one, and settled by 1.10 times the relaxed time
SETTLED = 0.10  # within 10% of the window from the new rail
DISTURBANCE = 0.10  # a hold keeps Q within 10% of the window from its stored rail
AGREE_PS = 1.0
STEP_PS = 0.2  # the product's probe this much tighter than its answer fails, this much looser passes
SWEEP_STEP_PS = 0.1
SWEEP_HALF_PS = 0.6
RELAXED_MARGIN_PS = 1000.0
# The test's own deck: the latch open 300 ps from the operating point (the product's 500 ps), its run
# 1 ns past the last input edge (the product's about 0.92 ns here), a largest time step of 2.5 ps (5 ps)
OPEN_PS = 300.0
FINAL_PS = 1000.0
MAX_STEP_PS = 2.5

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@dataclass(frozen=True)
class Entry:
    """One latch entry: the cell, the check at its closing edge and the data edge."""

    cell: str
    timing_type: str
    data_rising: bool

    @property
    def name(self) -> str:
        return f"{self.cell} {self.timing_type} {'rise' if self.data_rising else 'fall'}_constraint"

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    def data_after_closing(self, margin_ps: float) -> float:
        """Setup: the data's threshold before the closing edge's; hold: after it."""
        return -margin_ps if self.is_setup else margin_ps


CHECKS = {"DHLx1_ASAP7_75t_R": ("setup_falling", "hold_falling"),
          "DLLx1_ASAP7_75t_R": ("setup_rising", "hold_rising")}
ENTRIES = [Entry(cell, timing_type, rising) for cell in LATCHES for timing_type in CHECKS[cell]
           for rising in (True, False)]
# Seed each search near its answer in an earlier run of this test: seeds steer a search, no more
SEEDS_PS = dict(zip(ENTRIES, (158.0, 192.0, -136.0, -167.0, 192.0, 182.0, -167.0, -149.0)))


@pytest.fixture(scope="module")
def latches(own_build):
    return {cell: make_flop(cell, own_build / "runs") for cell in LATCHES}


# ---------------------------------------------------------------- the test's own decks


def latch_deck(latch: Flop, entry: Entry, margin_ps: float, relaxed: tuple | None = None,
               data_level: float | None = None) -> run.Job:
    """The latch open from the operating point, then one closing edge; the data's threshold
    `margin_ps` on the relaxed side of the closing edge's. `relaxed` (D-to-Q, D-to-settled, ps) places
    a setup's settling time; `data_level` moves the data edge's threshold (the planted error)."""
    pct, supplies, clocked = latch.header.pct, latch.rails, latch.spec.clocked
    assert not clocked.output_inverts, latch.spec.name
    closing = {"rise": "fall", "fall": "rise"}[clocked.clock_edge]
    new = 1 if entry.data_rising else 0
    out_key = data_key = "rise" if entry.data_rising else "fall"

    # Place the closing clock edge and the data edge by their own thresholds
    clock_level = latch.level(pct[f"input_threshold_pct_{closing}"])
    data_threshold = latch.level(pct[f"input_threshold_pct_{data_key}"])
    placed_level = data_threshold if data_level is None else data_level
    clock_times, clock_volts = edge(latch, CLOCK_SLEW_PS, closing == "rise")
    data_times, data_volts = edge(latch, DATA_SLEW_PS, entry.data_rising)
    clock_to_threshold = crossing(clock_times, clock_volts, clock_level)
    data_to_threshold = crossing(data_times, data_volts, placed_level)
    after = entry.data_after_closing(margin_ps)
    close_at = max(OPEN_PS, START_PS + clock_to_threshold, START_PS + data_to_threshold - after)
    data_at = close_at + after
    clock_times = clock_times + close_at - clock_to_threshold
    data_times = data_times + data_at - data_to_threshold
    final_at = max(clock_times[-1], data_times[-1]) + FINAL_PS

    # Measure the setup's passing of the new value, or the hold's excursion while closed
    if entry.is_setup:
        out_level = latch.level(pct[f"output_threshold_pct_{out_key}"])
        settled_level = latch.level(100.0 * (1 - SETTLED) if new else 100.0 * SETTLED)
        measures = [f"meas tran q_final find v(out) at={final_at:.4f}p",
                    f"meas tran d_to_q trig v(data) val={data_threshold:.6g} {data_key}=1 "
                    f"targ v(out) val={out_level:.6g} {out_key}=1",
                    f"meas tran d_to_settled trig v(data) val={data_threshold:.6g} {data_key}=1 "
                    f"targ v(out) val={settled_level:.6g} {out_key}=1"]
        if relaxed is not None:
            measures.append(f"meas tran q_settled find v(out) at={data_at + (1 + PUSH_OUT) * relaxed[1]:.4f}p")
        required, optional = ("q_final",) + (("q_settled",) if relaxed else ()), ("d_to_q", "d_to_settled")
    else:
        measures = [f"meas tran q_max max v(out) from={close_at:.4f}p to={final_at:.4f}p",
                    f"meas tran q_min min v(out) from={close_at:.4f}p to={final_at:.4f}p"]
        required, optional = ("q_max", "q_min"), ()
    ports = {"VDD": "vdd", "VSS": "vss", clocked.clock: "clk", clocked.data: "data", latch.spec.outputs[0]: "out"}
    assert set(latch.ports) == set(ports), latch.ports
    control = "\n".join(measures)
    text = f"""* second simulation {entry.name}, margin {margin_ps:g} ps, corner {CORNER}
.include "{latch.point.models}"
.include "{latch.point.netlist}"
.temp {latch.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vclk clk 0 pwl({pwl(clock_times, clock_volts)})
vdata data 0 pwl({pwl(data_times, data_volts)})
xdut {' '.join(ports[p] for p in latch.ports)} {latch.spec.name}
cload out 0 {latch.load_ff:g}f
.ic {storage_levels(clocked.storage, 1 - new, supplies)}
.tran {MAX_STEP_PS:g}p {final_at + 5.0:.4f}p
.control
run
{control}
.endc
.end
"""
    return run.Job("second_simulation", text, required, optional)


def passes(latch: Flop, entry: Entry, result: dict, relaxed: tuple) -> tuple[bool, float | None]:
    """Whether a run passes, with its D-to-Q (setup) or disturbance (hold, share of the window)."""
    supplies = latch.rails
    window = supplies.vdd - supplies.vss
    if not entry.is_setup:
        moved = result["q_max"] - supplies.vss if entry.data_rising else supplies.vdd - result["q_min"]
        return moved <= DISTURBANCE * window, moved / window
    rail = supplies.vdd if entry.data_rising else supplies.vss
    if abs(result["q_final"] - rail) > SETTLED * window or abs(result["q_settled"] - rail) > SETTLED * window:
        return False, None
    d_to_q = result["d_to_q"] * 1e12
    return d_to_q <= (1 + PUSH_OUT) * relaxed[0], d_to_q


@pytest.fixture(scope="module")
def relaxed(latches) -> dict:
    """The test's own relaxed D-to-Q and D-to-settled (ps) of each entry: its setup deck with the data
    edge 1 ns before the closing edge."""
    values = {}
    for entry in ENTRIES:
        setup = Entry(entry.cell, CHECKS[entry.cell][0], entry.data_rising)
        job = latch_deck(latches[entry.cell], setup, RELAXED_MARGIN_PS)
        result = run.run_single(job, latches[entry.cell].runs_dir)
        assert "d_to_settled" in result, f"relaxed run did not settle:\n{job.text}"
        values[entry] = (result["d_to_q"] * 1e12, result["d_to_settled"] * 1e12)
        print(f"\nrelaxed {entry.name}: D-to-Q {values[entry][0]:.2f} ps, D-to-settled {values[entry][1]:.2f} ps")
    return values


def sweep(latch: Flop, entry: Entry, margins, relaxed: tuple, data_level: float | None = None) -> list:
    """(margin, passes, D-to-Q or disturbance) of a plain sweep, every deck run in parallel."""
    jobs = [latch_deck(latch, entry, m, relaxed, data_level) for m in margins]
    results = run.run_jobs(jobs, runs_dir=latch.runs_dir)
    return [(m, *passes(latch, entry, result, relaxed)) for m, result in zip(margins, results)]


# ---------------------------------------------------------------- the product's search


def probe_setup(latch: Flop, entry: Entry) -> constraints.ProbeSetup:
    return constraints.ProbeSetup(latch.spec, latch.spec.outputs[0], entry.timing_type, entry.data_rising,
                                  DATA_SLEW_PS, CLOCK_SLEW_PS, latch.load_ff)


@pytest.fixture(scope="module")
def searched(latches) -> dict:
    """search_entry's answer for each entry; the searches run at once."""
    def one(entry):
        latch = latches[entry.cell]
        return constraints.search_entry(probe_setup(latch, entry), latch.point, latch.header, [SEEDS_PS[entry]])

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(ENTRIES)) as pool:
        found = dict(zip(ENTRIES, pool.map(one, ENTRIES)))
    for entry, result in found.items():
        print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


# ---------------------------------------------------------------- the comparison


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(latches, searched, relaxed, entry):
    answer = searched[entry].margin_ps
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    margins = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    table = sweep(latches[entry.cell], entry, margins, relaxed[entry])
    swept = swept_crossing(table)

    # Widen the sweep to the agreement bound before failing
    if swept is None:
        margins = margins_between(centre - AGREE_PS, centre + AGREE_PS, SWEEP_STEP_PS)
        table = sweep(latches[entry.cell], entry, margins, relaxed[entry])
        swept = swept_crossing(table)
    assert swept is not None, f"{entry.name}: no crossing within {AGREE_PS} ps of {answer:.3f} ps: {table}"
    print(f"\n{entry.name} at {CORNER}: {len(margins)} runs, swept {swept:.2f} ps, searched {answer:.3f} ps, "
          f"difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) <= AGREE_PS, table


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_data_threshold_at_pct_of_vdd_is_caught(latches, searched, relaxed, entry):
    # Plant the error: the data edge's threshold at pct * Vdd instead of between the rails
    latch = latches[entry.cell]
    pct = latch.header.pct[f"input_threshold_pct_{'rise' if entry.data_rising else 'fall'}"]
    wrong = pct / 100.0 * latch.rails.vdd
    answer = searched[entry].margin_ps
    ends = [round(answer - AGREE_PS, 6), round(answer + AGREE_PS, 6)]
    right = sweep(latch, entry, ends, relaxed[entry])
    planted = sweep(latch, entry, ends, relaxed[entry], wrong)
    print(f"\n{entry.name} with the data threshold at {wrong:.3g} V: at {ends[0]:.2f} and {ends[1]:.2f} ps "
          f"{'pass' if planted[0][1] else 'fail'}/{'pass' if planted[1][1] else 'fail'} "
          f"(right threshold: {'pass' if right[0][1] else 'fail'}/{'pass' if right[1][1] else 'fail'})")

    # Require the right deck to cross within the window and the planted one to cross outside it
    assert not right[0][1] and right[1][1], right
    assert planted[0][1] == planted[1][1], planted


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_product_probe_either_side_of_the_answer(latches, searched, entry):
    latch = latches[entry.cell]
    ps = probe_setup(latch, entry)
    relaxed_ps, relaxed_settled = constraints.relaxed_clock_to_q(ps, latch.point, latch.header)
    answer = searched[entry].margin_ps
    jobs = [constraints.probe_deck(ps, latch.point, latch.header, answer + d, relaxed_ps, relaxed_settled)
            for d in (-STEP_PS, STEP_PS)]
    tighter, looser = (constraints.read_probe(r, ps, latch.point, relaxed_ps, j)
                       for r, j in zip(run.run_jobs(jobs, runs_dir=latch.runs_dir), jobs))
    target = latch_probes.HOLD_DISTURBANCE if not entry.is_setup else PUSH_OUT
    print(f"\n{entry.name}: {STEP_PS} ps tighter {tighter}, {STEP_PS} ps looser {looser}")
    assert not tighter.passes(target)
    assert looser.passes(target)
