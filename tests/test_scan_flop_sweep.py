"""Second simulation of SDFHx1's SE setup and SI hold at an aged, drooped grid point."""
import dataclasses

import pytest

from scant_margin import characterise, constraints
from test_constraint_sweep_aged import (Entry, Flop, make_flop, margin_of, margins_between, own_build, probe_setup,
                                        relaxed_all, run_deck, search_all, sweep, swept_crossing)

SCAN = "SDFHx1_ASAP7_75t_R"
DATA_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
AGREE_PS = 1.0
SWEEP_STEP_PS = 0.25
SWEEP_HALF_PS = 2.0

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own

ENTRIES = [Entry("setup_rising", r, DATA_SLEW_PS, CLOCK_SLEW_PS, "SE", "(D * !SI)", (("D", 1), ("SI", 0)))
           for r in (True, False)] + \
          [Entry("hold_rising", r, DATA_SLEW_PS, CLOCK_SLEW_PS, "SI", "(D * SE)", (("D", 1), ("SE", 1)))
           for r in (True, False)]
# The listed misses: (what the search raises, the reason); none at present
MISSES: dict = {}


def case_of(entry: Entry):
    """An entry as a test case, marked with its listed miss where it has one."""
    marks = []
    if entry in MISSES:
        raises, reason = MISSES[entry]
        marks = [pytest.mark.xfail(strict=True, raises=raises, reason=reason)]
    return pytest.param(entry, id=f"{entry.pin}-{entry.timing_type}-{'rise' if entry.data_rising else 'fall'}",
                        marks=marks)


CASES = [case_of(e) for e in ENTRIES]


@pytest.fixture(scope="module")
def scan(own_build) -> Flop:
    flop = make_flop(SCAN, own_build / "runs")
    assert flop.spec.outputs == ("QN",), flop.spec.outputs
    return flop


@pytest.fixture(scope="module")
def searched(scan):
    return search_all(scan, ENTRIES)


@pytest.fixture(scope="module")
def relaxed(scan):
    return relaxed_all(scan, ENTRIES)


@pytest.mark.parametrize("entry", CASES)
def test_search_agrees_with_a_plain_sweep(scan, searched, relaxed, entry):
    answer = margin_of(searched, entry)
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
    margin = margin_of(searched, entry)
    setup = probe_setup(scan, entry)
    relaxed_ps, relaxed_transition_ps = constraints.relaxed_clock_to_q(setup, scan.point, scan.header)
    job = constraints.probe_deck(setup, scan.point, scan.header, margin, relaxed_ps,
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
    print(f"\n{entry.name} at {margin:.3f} ps: relaxed clock-to-Q {relaxed_ps:.2f} ps; "
          "clock-to-Q " + ", ".join(f"{k} {'no capture' if v is None else f'{v:.2f} ps'}" for k, v in found.items()))
    assert None not in found.values(), found
    assert abs(found[first.name] - found["none"]) <= AGREE_PS
