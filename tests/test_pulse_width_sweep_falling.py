"""Minimum pulse width of DFFLQNx2 on the falling clock edge against probes and a plain sweep."""
import dataclasses

import pytest

from scant_margin import pulse_width as pw
from scant_margin.errors import RunError, ScantError
from scant_margin.search import PUSH_OUT
from test_constraint_sweep_aged import AGREE_PS, make_flop, own_build
from test_pulse_width_sweep import Entry, other_level_crossing, probes_either_side, search_all, setup_of, sweep_around

CELL = "DFFLQNx2_ASAP7_75t_R"
ENTRIES = [Entry(True, 1), Entry(False, 1), Entry(True, 0), Entry(False, 0)]

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@pytest.fixture(scope="module")
def flop(own_build):
    return make_flop(CELL, own_build / "runs")


@pytest.fixture(scope="module")
def searched(flop):
    return search_all(flop, ENTRIES)


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_pulse_captures_at_the_falling_edge(flop, entry):
    # Read the capture edge off the product's pulse: the closing edge of a high pulse, the first of a low one
    setup = setup_of(flop, entry)
    shape = pw.pulse(setup, flop.header, flop.point.supplies, 100.0)
    capture = shape.second_trip_ps if entry.high else shape.first_trip_ps
    print(f"\n{CELL} {entry.name}: trip points {shape.first_trip_ps:.2f} and {shape.second_trip_ps:.2f} ps, "
          f"capture at {shape.capture_trip_ps:.2f} ps")
    assert shape.capture_trip_ps == capture


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_narrower_pulse_fails_and_wider_passes(flop, searched, entry):
    narrow, wider, _ = probes_either_side(flop, entry, searched[entry].margin_ps)
    assert not narrow.passes(PUSH_OUT)
    assert wider.passes(PUSH_OUT)


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(flop, searched, entry):
    answer = searched[entry].margin_ps
    swept, table = sweep_around(flop, entry, answer)
    assert swept is not None, f"no crossing in the window: {table}"
    assert abs(swept - answer) <= AGREE_PS, table


@pytest.mark.parametrize("entry", ENTRIES[:2], ids=lambda e: e.name.replace(" ", "-"))
def test_swapped_pulse_level_is_caught(flop, searched, entry):
    # Sweep the other pulse level around this one's answer: the comparison must not agree
    answer = searched[entry].margin_ps
    swept = other_level_crossing(flop, entry, answer)
    assert swept is None or abs(swept - answer) > AGREE_PS


def as_rising_edge(flop):
    """The flop described as capturing on the rising clock edge: the planted error of the tests below."""
    clocked = dataclasses.replace(flop.spec.clocked, clock_edge="rise")
    return dataclasses.replace(flop, spec=dataclasses.replace(flop.spec, clocked=clocked))


@pytest.mark.parametrize("entry", ENTRIES[:2], ids=lambda e: e.name.replace(" ", "-"))
def test_cell_taken_as_rising_edge_is_caught(flop, searched, entry):
    # Plant the error: the search given DFFLQNx2 described as a rising-edge flop; a search that stops
    # with an error has been caught too
    swept, table = sweep_around(flop, entry, searched[entry].margin_ps)
    assert swept is not None, f"no crossing in the window: {table}"
    try:
        wrong = search_all(as_rising_edge(flop), [entry])[entry].margin_ps
    except (RunError, ScantError) as exc:
        print(f"\n{CELL} {entry.name} searched as a rising-edge flop: the search stopped: {str(exc)[:160]}")
        return
    print(f"\n{CELL} {entry.name} searched as a rising-edge flop: {wrong:.3f} ps, swept {swept:.2f} ps, "
          f"difference {swept - wrong:+.3f} ps")
    assert abs(swept - wrong) > AGREE_PS


def test_wide_clock_to_q_before_the_capture_edge_is_refused(flop):
    setup = setup_of(as_rising_edge(flop), Entry(False, 1))
    with pytest.raises(ScantError) as caught:
        wide = pw.wide_clock_to_q(setup, flop.point, flop.header)
        print(f"\n{CELL} low pulse when D as a rising-edge flop: wide clock-to-Q {wide:.2f} ps, no error")
    print(f"\nrefused: {caught.value}")
