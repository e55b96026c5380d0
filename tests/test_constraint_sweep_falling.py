"""Second simulation of DFFLQNx2 setup and hold on the falling clock edge."""
import pytest

from scant_margin import characterise, kit, run
from test_constraint_sweep_aged import (AGREE_PS, CLOCK_SLEW_PS, CORNER, DATA_SLEW_PS, SWEEP_HALF_PS, SWEEP_STEP_PS,
                                        Entry, locate, make_flop, margin_of, margins_between, own_build,
                                        relaxed_all, search_all, sweep, swept_crossing)

CELL = "DFFLQNx2_ASAP7_75t_R"
ENTRIES = [Entry(t, r, DATA_SLEW_PS, CLOCK_SLEW_PS) for t in ("setup_falling", "hold_falling") for r in (True, False)]
CLOCK_TO_Q_CORNER = "dv0_vw700"
CLOCK_TO_Q_CASES = ((5.0, 1.44), (320.0, 92.16))  # (clock slew ps, load fF): the shipped index's ends

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@pytest.fixture(scope="module")
def flop(own_build):
    return make_flop(CELL, own_build / "runs")


@pytest.fixture(scope="module")
def searched(flop):
    return search_all(flop, ENTRIES)


@pytest.fixture(scope="module")
def relaxed(flop):
    return relaxed_all(flop, ENTRIES)


@pytest.mark.parametrize("data", [0, 1])
def test_clock_to_q_captures_both_values_on_the_falling_edge(own_build, data):
    # Start the slave at the other value from the storage nets; the output must cross after the edge
    spec = kit.cell_spec(CELL)
    header = kit.read_header(spec.group)
    point = characterise.point_for(CELL, CLOCK_TO_Q_CORNER)
    for slew, load in CLOCK_TO_Q_CASES:
        job = characterise.clock_arc_deck(spec, spec.arcs[0], point, header, data, slew, load)
        assert "fall=1 targ v(out)" in job.text
        result = run.run_single(job)
        delay, transition = result["cell_delay"] * 1e12, result["transition"] * 1e12
        print(f"\n{CELL} {CLOCK_TO_Q_CORNER} D = {data}, clock slew {slew:g} ps, load {load:g} fF: "
              f"clock-to-QN {delay:.2f} ps, transition {transition:.2f} ps")
        assert 0 < delay < 1000 and 0 < transition < 1000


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

    print(f"\n{CELL} {CORNER} {entry.name}: {len(margins)} runs, swept {swept:.2f} ps, searched "
          f"{answer:.3f} ps, difference {swept - answer:+.3f} ps")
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
