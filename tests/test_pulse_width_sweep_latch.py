"""Minimum pulse width of the latches' transparent pulse at an aged, drooped grid point against probes and
a plain sweep."""
import dataclasses

import pytest

from scant_margin import kit
from scant_margin.errors import RunError, ScantError
from scant_margin.search import PUSH_OUT
from test_constraint_sweep_aged import AGREE_PS, make_flop, own_build
from test_pulse_width_sweep import Entry, probes_either_side, search_all, sweep_around

HIGH, LOW = "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"
ENTRIES = {HIGH: [Entry(True, 1), Entry(True, 0)], LOW: [Entry(False, 1)]}
CASES = [(cell, entry) for cell, entries in ENTRIES.items() for entry in entries]

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@pytest.fixture(scope="module")
def latches(own_build):
    return {cell: make_flop(cell, own_build / "runs") for cell in ENTRIES}


@pytest.fixture(scope="module")
def searched(latches):
    return {cell: search_all(latches[cell], entries) for cell, entries in ENTRIES.items()}


def ids(case) -> str:
    return f"{case[0][:5]}-{case[1].name.replace(' ', '-')}"


@pytest.mark.parametrize("case", CASES, ids=ids)
def test_transparent_pulse_is_the_one_shipped(case):
    cell, entry = case
    assert kit.cell_spec(cell).is_latch
    assert entry.high == (kit.cell_spec(cell).clocked.clock_edge == "rise")


@pytest.mark.parametrize("case", CASES, ids=ids)
def test_narrower_pulse_fails_and_wider_passes(latches, searched, case):
    cell, entry = case
    narrow, wider, _ = probes_either_side(latches[cell], entry, searched[cell][entry].margin_ps)
    assert not narrow.passes(PUSH_OUT)
    assert wider.passes(PUSH_OUT)


@pytest.mark.parametrize("case", CASES, ids=ids)
def test_search_agrees_with_a_plain_sweep(latches, searched, case):
    cell, entry = case
    answer = searched[cell][entry].margin_ps
    swept, table = sweep_around(latches[cell], entry, answer)
    assert swept is not None, f"no crossing in the window: {table}"
    assert abs(swept - answer) <= AGREE_PS, table


def opening_on_the_other_edge(latch):
    """DHLx1 described as opening on the falling edge: the planted error of the test below."""
    clocked = dataclasses.replace(latch.spec.clocked, clock_edge="fall")
    return dataclasses.replace(latch, spec=dataclasses.replace(latch.spec, clocked=clocked))


def test_latch_taken_as_opening_on_the_other_edge_is_caught(latches, searched):
    # Plant the error: the search given DHLx1 as opening on the falling edge; a search that stops with an
    # error has been caught too
    latch, entry = latches[HIGH], ENTRIES[HIGH][0]
    swept, table = sweep_around(latch, entry, searched[HIGH][entry].margin_ps)
    assert swept is not None, f"no crossing in the window: {table}"
    try:
        wrong = search_all(opening_on_the_other_edge(latch), [entry])[entry].margin_ps
    except (RunError, ScantError) as exc:
        print(f"\n{HIGH} {entry.name} searched as opening on the falling edge: the search stopped: {str(exc)[:160]}")
        return
    print(f"\n{HIGH} {entry.name} searched as opening on the falling edge: {wrong:.3f} ps, swept {swept:.2f} ps")
    assert abs(swept - wrong) > AGREE_PS
