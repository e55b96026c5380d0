"""Load monotony and grid-axis sense of built tables."""
import json

import numpy as np
import pytest

from scant_margin import aging, check_tables
from scant_margin.check_tables import dominates, large_reversals, load_violations, sense_violations, table_reversed
from scant_margin.errors import TableError

CELL = "INVx1_ASAP7_75t_R"
RISING = np.array([[6.0, 8.0, 12.0], [9.0, 11.0, 15.0]])  # ps over load


def test_table_rising_with_load_passes():
    assert load_violations(RISING) == []


def test_table_flat_in_load_passes():
    assert load_violations(np.array([[6.0, 6.0, 6.0]])) == []


def test_entry_falling_with_load_by_0p001_ps_fails():
    table = RISING.copy()
    table[1, 2] = table[1, 1] - 0.001
    assert load_violations(table) == [(1, 1)]


def test_aged_above_fresh_passes():
    assert sense_violations(RISING + 0.001, RISING) == []


def test_aged_below_fresh_by_0p001_ps_fails():
    aged = RISING.copy()
    aged[0, 1] -= 0.001
    assert sense_violations(aged, RISING) == [(0, 1)]


def test_sense_holds_one_way_and_fails_the_other_on_unequal_tables():
    slow, fast = RISING * 1.4, RISING
    assert sense_violations(slow, fast) == []
    assert len(sense_violations(fast, slow)) == RISING.size


def test_tables_of_unequal_shape_fail():
    with pytest.raises(TableError, match="E520"):
        sense_violations(RISING, RISING[:, :2])


def test_dominates_in_both_orders_and_on_equal_points():
    aged_narrow, fresh_wide = aging.GridPoint(50, 500), aging.GridPoint(0, 700)
    assert dominates(aged_narrow, fresh_wide)
    assert not dominates(fresh_wide, aged_narrow)
    assert not dominates(fresh_wide, fresh_wide)


def test_points_that_trade_shift_for_window_do_not_dominate():
    aged_wide, fresh_narrow = aging.GridPoint(50, 700), aging.GridPoint(0, 500)
    assert not dominates(aged_wide, fresh_narrow) and not dominates(fresh_narrow, aged_wide)


def _result(corner: str, cell_fall) -> dict:
    """A cell result as build/cells holds it, cut to what check_tables reads."""
    return {"cell": CELL, "corner": corner,
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                      "index_1": [5.0, 10.0], "index_2": [0.72, 1.44, 2.88],
                      "tables": {"cell_fall": np.asarray(cell_fall).tolist(),
                                 "fall_transition": np.asarray(cell_fall).tolist()}}]}


def test_cell_whose_aged_narrow_point_is_slower_passes():
    results = {"dv0_vw700": _result("dv0_vw700", RISING), "dv50_vw500": _result("dv50_vw500", RISING * 1.4)}
    assert check_tables.check_cell_results(results) == []


def test_cell_whose_aged_narrow_point_is_faster_fails():
    results = {"dv0_vw700": _result("dv0_vw700", RISING * 1.4), "dv50_vw500": _result("dv50_vw500", RISING)}
    faults = check_tables.check_cell_results(results)
    assert faults and any(f.startswith("E525") and "dv50_vw500 lies below dv0_vw700" in f for f in faults)


def test_single_entry_reversed_just_past_the_bound_fails_and_just_under_is_a_note():
    # Set the entry just past and just under max(2.5%, 1 ps) of the faster point's entry
    fast = RISING * 1.0
    bound = max(0.025 * fast[1, 0], 1.0)
    for excess, fails in ((0.001, True), (-0.001, False)):
        aged = RISING * 1.4
        aged[1, 0] = fast[1, 0] - bound - excess
        notes = []
        faults = check_tables.check_cell_results(
            {"dv0_vw700": _result("dv0_vw700", fast), "dv50_vw500": _result("dv50_vw500", aged)}, notes)
        assert bool(faults) is fails
        assert fails or (notes and all(n.startswith("W703") and "[1][0]" in n for n in notes))


def test_cell_whose_index_differs_between_points_fails():
    aged = _result("dv50_vw500", RISING * 1.4)
    aged["arcs"][0]["index_2"] = [0.72, 1.44, 2.89]
    faults = check_tables.check_cell_results({"dv0_vw700": _result("dv0_vw700", RISING), "dv50_vw500": aged})
    assert len(faults) == 1 and faults[0].startswith("E524")


def _write(cells_dir, corner, data):
    path = cells_dir / corner / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


def test_check_cells_passes_on_sound_results(tmp_path):
    _write(tmp_path, "dv0_vw700", _result("dv0_vw700", RISING))
    _write(tmp_path, "dv50_vw500", _result("dv50_vw500", RISING * 1.4))
    assert "hold" in check_tables.check_cells([CELL], ["dv0_vw700", "dv50_vw500"], cells_dir=tmp_path)


def test_check_cells_fails_on_a_reversed_table(tmp_path):
    _write(tmp_path, "dv0_vw700", _result("dv0_vw700", RISING * 1.4))
    _write(tmp_path, "dv50_vw500", _result("dv50_vw500", RISING))
    with pytest.raises(TableError, match="E526"):
        check_tables.check_cells([CELL], ["dv0_vw700", "dv50_vw500"], cells_dir=tmp_path)


def test_missing_result_file_fails(tmp_path):
    _write(tmp_path, "dv0_vw700", _result("dv0_vw700", RISING))
    with pytest.raises(TableError, match="E521"):
        check_tables.check_cells([CELL], ["dv0_vw700", "dv50_vw500"], cells_dir=tmp_path)


def test_garbled_result_file_fails(tmp_path):
    _write(tmp_path, "dv0_vw700", _result("dv0_vw700", RISING))
    _write(tmp_path, "dv50_vw500", json.dumps(_result("dv50_vw500", RISING))[:-20])
    with pytest.raises(TableError, match="E522"):
        check_tables.check_cells([CELL], ["dv0_vw700", "dv50_vw500"], cells_dir=tmp_path)


def test_table_reversed_by_its_median_in_both_orders():
    assert table_reversed(RISING, RISING * 1.4)
    assert not table_reversed(RISING * 1.4, RISING)


def test_large_reversals_in_both_orders():
    assert large_reversals(RISING * 1.4, RISING) == []
    assert len(large_reversals(RISING, RISING * 1.4)) > 0
