"""Constraints at held-out points against direct searches."""
import csv
import json

import flop_case as case
import numpy as np
import pytest

from scant_margin import aging, characterise, check_constraints as cc, constraints, flop, liberty
from scant_margin.check_constraints import ConstraintCheckError
from scant_margin.errors import LibertyError, RunError

FLOP = "DFFHQNx1_ASAP7_75t_R"
CORNERS_AND_CENTRE = [(0, 0), (0, 4), (4, 0), (4, 4), (2, 2)]
FRESH = np.arange(25, dtype=float).reshape(5, 5) - 12.0  # setup-like values crossing zero, all distinct


def _aged(change_at: dict) -> np.ndarray:
    change = np.full((5, 5), 1.0)
    for (i, j), value in change_at.items():
        change[i, j] = value
    return FRESH + change


# ---------------------------------------------------------------- entries to search


def test_unique_highest_and_lowest_change_give_seven_entries():
    aged = _aged({(1, 3): 4.0, (3, 1): -2.0})
    assert cc.chosen_entries(FRESH, aged) == CORNERS_AND_CENTRE + [(1, 3), (3, 1)]


def test_highest_change_at_a_corner_is_listed_once():
    aged = _aged({(0, 4): 4.0, (3, 1): -2.0})
    assert cc.chosen_entries(FRESH, aged) == CORNERS_AND_CENTRE + [(3, 1)]


def test_swapping_fresh_and_aged_swaps_highest_and_lowest():
    aged = _aged({(1, 3): 4.0, (3, 1): -2.0})
    assert cc.chosen_entries(aged, FRESH) == CORNERS_AND_CENTRE + [(3, 1), (1, 3)]


def test_fit_tables_of_different_shape_fail():
    with pytest.raises(ConstraintCheckError, match="E550"):
        cc.chosen_entries(FRESH, FRESH[:4])


# ---------------------------------------------------------------- worst error and the 2 ps gate


def _row(error_ps: float, i: int = 0) -> dict:
    return {"cell": FLOP, "corner": "dv37p5_vw550", "timing_type": "setup_rising", "table": "rise_constraint",
            "i": i, "j": 0, "error_ps": error_ps, "bound_ps": case.BOUND_PS}


@pytest.mark.parametrize("errors, picked", [([1.2, -1.5], -1.5), ([-1.5, 1.2], -1.5),
                                            ([-1.2, 1.5], 1.5), ([1.5, -1.2], 1.5)])
def test_worst_is_the_largest_absolute_error(errors, picked):
    assert cc.worst([_row(e, i) for i, e in enumerate(errors)])["error_ps"] == picked


@pytest.mark.parametrize("error_ps", [case.BOUND_PS, -case.BOUND_PS])
def test_judge_passes_at_the_bound(error_ps):
    assert "worst" in cc.judge([_row(0.3), _row(error_ps, 1)])


@pytest.mark.parametrize("error_ps", [case.BOUND_PS + 0.001, -case.BOUND_PS - 0.001])
def test_judge_fails_just_past_the_bound(error_ps):
    with pytest.raises(ConstraintCheckError, match="E556"):
        cc.judge([_row(0.3), _row(error_ps, 1)])


def test_judge_of_no_entries_fails():
    with pytest.raises(ConstraintCheckError, match="E551"):
        cc.judge([])


def test_rows_are_written_as_csv(tmp_path):
    path = tmp_path / "out" / "rows.csv"
    cc.write_rows([_row(0.25), _row(-1.5, 1)], path)
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    assert [float(r["error_ps"]) for r in rows] == [0.25, -1.5]
    assert not path.with_suffix(".csv.tmp").exists()


# ---------------------------------------------------------------- neighbouring fit points


@pytest.mark.parametrize("corner, fresh, aged", [
    ("dv12p5_vw650", "dv0_vw600", "dv50_vw600"),  # 650 lies midway between 700 and 600: the lower window
    ("dv37p5_vw550", "dv0_vw500", "dv50_vw500"),  # 550 lies midway between 600 and 500: the lower window
    ("dv0_vw650", "dv0_vw600", "dv50_vw600"),
    ("dv12p5_vw700", "dv0_vw700", "dv50_vw700"),  # a fit window: itself
])
def test_neighbour_fit_points(corner, fresh, aged):
    assert aging.neighbour_fit_points(corner) == (fresh, aged)
    fit_names = {p.name for p in aging.fit_points()}
    assert {fresh, aged} <= fit_names


# ---------------------------------------------------------------- refusals before any search


def test_check_point_refuses_a_fit_point(tmp_path):
    with pytest.raises(ConstraintCheckError, match="E554"):
        cc.check_point(FLOP, "dv25_vw600", tmp_path / "none.lib", tmp_path)


def _write(cells_dir, corner, text: str) -> None:
    path = cells_dir / corner / f"{FLOP}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_check_point_refuses_a_result_not_written_from_the_fit(tmp_path):
    _write(tmp_path, "dv37p5_vw550", json.dumps({"cell": FLOP, "corner": "dv37p5_vw550", "constraints": []}))
    with pytest.raises(ConstraintCheckError, match="E555"):
        cc.check_point(FLOP, "dv37p5_vw550", tmp_path / "none.lib", tmp_path)


def test_check_point_fails_on_a_missing_result(tmp_path):
    with pytest.raises(ConstraintCheckError, match="E552"):
        cc.check_point(FLOP, "dv37p5_vw550", tmp_path / "none.lib", tmp_path)


def test_check_point_fails_on_a_garbled_result(tmp_path):
    _write(tmp_path, "dv37p5_vw550", '{"cell": "' + FLOP + '", "predicted": tr')
    with pytest.raises(ConstraintCheckError, match="E553"):
        cc.check_point(FLOP, "dv37p5_vw550", tmp_path / "none.lib", tmp_path)


# ---------------------------------------------------------------- one fingerprint for a fit and its judge


def _fit_point_results(cells_dir, fingerprint_at: dict) -> None:
    """A constraint table at every fit point, stored under the current fingerprint unless given."""
    current = constraints.constraint_fingerprint(FLOP)
    for point in aging.fit_points():
        con = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
               "constraint_fingerprint": fingerprint_at.get(point.name, current)}
        if con["constraint_fingerprint"] is None:
            del con["constraint_fingerprint"]
        _write(cells_dir, point.name, json.dumps({"cell": FLOP, "corner": point.name, "constraints": [con]}))


def test_fit_points_of_the_current_fingerprint_are_taken(tmp_path):
    _fit_point_results(tmp_path, {})
    assert cc.check_fingerprints(FLOP, tmp_path) == constraints.constraint_fingerprint(FLOP)


@pytest.mark.parametrize("stored", ["0123456789abcdef", None])
def test_a_fit_point_table_of_another_fingerprint_is_refused(tmp_path, stored):
    _fit_point_results(tmp_path, {"dv50_vw600": stored})
    with pytest.raises(ConstraintCheckError, match="E557 setup_rising .* at fit point dv50_vw600"):
        cc.check_fingerprints(FLOP, tmp_path)


def test_check_point_refuses_another_fingerprint_before_any_search(tmp_path, monkeypatch):
    _fit_point_results(tmp_path, {"dv0_vw500": "fedcba9876543210"})
    _write(tmp_path, "dv37p5_vw550", json.dumps({"cell": FLOP, "corner": "dv37p5_vw550", "predicted": True,
                                                  "constraints": []}))
    monkeypatch.setattr(constraints, "search_entry", lambda *a, **k: pytest.fail("a search ran"))
    with pytest.raises(ConstraintCheckError, match="E557"):
        cc.check_point(FLOP, "dv37p5_vw550", tmp_path / "none.lib", tmp_path)


def test_the_fingerprint_is_the_same_at_every_call_and_grid_point():
    assert constraints.constraint_fingerprint(FLOP) == constraints.constraint_fingerprint(FLOP)


def _template_with(old: str, new: str):
    from string import Template
    plain = characterise.deck_template

    def changed(name):
        text = plain(name).template
        assert name != "constraint_probe" or old in text
        return Template(text.replace(old, new))
    return changed


@pytest.mark.parametrize("change", ["aid", "probe_options", "shift_sign", "push_out"])
def test_the_fingerprint_moves_with_decks_options_netlist_and_search(monkeypatch, change):
    from scant_margin import netlist, search
    before = constraints.constraint_fingerprint(FLOP)
    if change == "aid":  # rshunt, the option that the release build of commit 730bb10 mixed
        # Patch both modules: the clock-to-Q deck is made in characterise, the probe decks in flop
        changed = _template_with("${aid}", "rshunt=1e12")
        monkeypatch.setattr(characterise, "deck_template", changed)
        monkeypatch.setattr(flop, "deck_template", changed)
    elif change == "probe_options":
        monkeypatch.setattr(flop, "PROBE_OPTIONS", "reltol=1e-3")
    elif change == "shift_sign":
        monkeypatch.setattr(netlist, "delvtrand", lambda dvth_mv: dvth_mv / 1000.0)
    else:
        monkeypatch.setattr(search, "PUSH_OUT", 0.2)
    assert constraints.constraint_fingerprint(FLOP) != before


def test_the_fingerprint_moves_with_the_cycle_at_the_widest_data_slew(monkeypatch):
    # Move the clock's fall 50 ps earlier where the data slew is the index's widest only: the reference
    # entry's cycle (5 ps data, 5 ps clock) stays as it was
    before = constraints.constraint_fingerprint(FLOP)
    plain = flop.cycle_waveforms

    def earlier_fall(ps, header, sup):
        cycle = plain(ps, header, sup)
        if ps.data_slew_ps < 320.0:
            return cycle
        first_edge = len(header.driver.times_at(ps.clock_slew_ps)) + 1
        clock = cycle.clock[:first_edge] + [(t - 50.0, v) for t, v in cycle.clock[first_edge:]]
        return flop.Cycle(clock, cycle.data, cycle.t_measured, cycle.t_rest, cycle.t_last)

    monkeypatch.setattr(flop, "cycle_waveforms", earlier_fall)
    assert constraints.constraint_fingerprint(FLOP) != before


# ---------------------------------------------------------------- values judged from the written Liberty file


CHOSEN = {(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), case.HIGHEST, case.LOWEST}  # on the shipped 7 x 7 index


@pytest.fixture
def judged(tmp_path, monkeypatch):
    """Fit-point results, the held-out prediction and a fake direct search: no ngspice run."""
    cells = tmp_path / "cells"
    case.store_fit_points(cells)
    case.store(cells, case.flop_result(case.HELD_OUT, predicted=True))
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(characterise, "point_for", lambda cell, corner: f"point {corner}")
    case.use_aid_study(monkeypatch, tmp_path, [FLOP])
    return cells, calls


def _library(cells, edit=None):
    """The held-out library as the writer makes it, from the prediction after `edit`."""
    if edit is not None:
        result = case.flop_result(case.HELD_OUT, predicted=True)
        edit(result)
        case.store(cells, result)
    return liberty.write_library(case.HELD_OUT, [FLOP], cells, cells.parent / "lib")


def test_the_library_as_written_passes(judged):
    cells, calls = judged
    library = _library(cells)
    rows = cc.check_point(FLOP, case.HELD_OUT, library, cells)
    print(cc.judge(rows))
    assert len(rows) == len(calls) == 4 * len(CHOSEN)
    assert {(r["i"], r["j"]) for r in rows} == CHOSEN
    assert all(r["library"] == str(library) for r in rows)
    assert max(abs(r["error_ps"]) for r in rows) < 1e-3


def test_a_library_with_rise_and_fall_constraint_swapped_fails(judged, tmp_path):
    cells, _ = judged
    written = _library(cells)
    text = written.read_text()
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("rise_constraint", "KIND_SWAPPED").replace("fall_constraint", "rise_constraint")
                       .replace("KIND_SWAPPED", "fall_constraint"))
    assert swapped.read_text() != text
    print(cc.judge(cc.check_point(FLOP, case.HELD_OUT, written, cells)))
    with pytest.raises(ConstraintCheckError, match="E556"):
        cc.judge(cc.check_point(FLOP, case.HELD_OUT, swapped, cells))


@pytest.mark.parametrize("move_ps", [case.BOUND_PS + 0.1, -case.BOUND_PS - 0.1, case.BOUND_PS - 0.1,
                                     -case.BOUND_PS + 0.1])
def test_one_judged_entry_moved(judged, move_ps):
    cells, _ = judged

    def move(result):  # hold_rising fall_constraint at its entry of lowest aged-minus-fresh change
        result["constraints"][1]["tables"]["fall_constraint"][5][1] += move_ps
    rows = cc.check_point(FLOP, case.HELD_OUT, _library(cells, move), cells)
    worst = cc.worst(rows)
    print(f"moved {move_ps:+} ps: worst {worst['error_ps']:+.4f} ps")
    assert (worst["timing_type"], worst["table"], worst["i"], worst["j"]) == ("hold_rising", "fall_constraint", 5, 1)
    assert worst["error_ps"] == pytest.approx(move_ps, abs=1e-3)
    assert {r["bound_ps"] for r in rows} == {case.BOUND_PS}
    if abs(move_ps) > case.BOUND_PS:
        with pytest.raises(ConstraintCheckError, match="E556"):
            cc.judge(rows)
    else:
        cc.judge(rows)


def test_a_search_that_raises_fails_the_check(judged, monkeypatch):
    cells, _ = judged
    library = _library(cells)
    failure = RunError("E304 ngspice failed (exit 1): deck 'constraint_probe' in run folder build/runs/w0")
    monkeypatch.setattr(constraints, "search_entry",
                        case.fake_search([], failure, ("hold_rising", False, 320.0, 5.0)))
    with pytest.raises(RunError, match="E304"):
        cc.check_point(FLOP, case.HELD_OUT, library, cells)


def test_a_library_lacking_a_constraint_table_fails(judged):
    cells, _ = judged

    def drop(result):  # the writer leaves out a table marked as missing its refinement bound
        result["constraints"][1]["misses"] = [{"axis": 1, "interval": [160.0, 320.0], "excess_ps": 0.4}]
    library = _library(cells, drop)
    assert "hold_rising" not in library.read_text()
    with pytest.raises(ConstraintCheckError, match="E558 .* lacks rise_constraint of hold_rising"):
        cc.check_point(FLOP, case.HELD_OUT, library, cells)


def test_a_library_lacking_the_cell_fails(judged, tmp_path):
    cells, _ = judged
    other = tmp_path / "other.lib"
    other.write_text(_library(cells).read_text().replace(f"cell ({FLOP})", "cell (DFFHQNx2_ASAP7_75t_R)"))
    with pytest.raises(LibertyError, match="E613"):
        cc.check_point(FLOP, case.HELD_OUT, other, cells)


def test_a_library_on_another_index_fails(judged):
    cells, _ = judged

    def move_index(result):
        result["constraints"][0]["index_2"][6] = 300.0
    with pytest.raises(ConstraintCheckError, match="E559 .* setup_rising"):
        cc.check_point(FLOP, case.HELD_OUT, _library(cells, move_index), cells)


def test_a_table_missing_its_refinement_bound_at_the_fit_points_is_not_judged(judged):
    cells, calls = judged
    marked = [cells / p.name / f"{FLOP}.json" for p in aging.fit_points()] + \
        [cells / case.HELD_OUT / f"{FLOP}.json"]
    for path in marked:
        result = json.loads(path.read_text())
        result["constraints"][1]["misses"] = [{"axis": 1, "interval": [160.0, 320.0], "excess_ps": 0.4}]
        path.write_text(json.dumps(result))
    rows = cc.check_point(FLOP, case.HELD_OUT, _library(cells), cells)
    assert {r["timing_type"] for r in rows} == {"setup_rising"} and len(rows) == 2 * len(CHOSEN)


NEGATIVE_EDGE = "DFFLQNx2_ASAP7_75t_R"


@pytest.mark.parametrize("move_ps", [0.0, 2.1, -2.1])
def test_the_negative_edge_flop_is_judged_on_its_falling_checks(tmp_path, monkeypatch, move_ps):
    cells = tmp_path / "cells"
    for point in aging.fit_points():
        case.store(cells, case.flop_result(point.name, predicted=False, cell=NEGATIVE_EDGE))
    result = case.flop_result(case.HELD_OUT, predicted=True, cell=NEGATIVE_EDGE)

    # Move hold_falling fall_constraint at its entry of lowest aged-minus-fresh change
    result["constraints"][1]["tables"]["fall_constraint"][5][1] += move_ps
    case.store(cells, result)
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(characterise, "point_for", lambda cell, corner: f"point {corner}")
    case.use_aid_study(monkeypatch, tmp_path, [NEGATIVE_EDGE])
    library = liberty.write_library(case.HELD_OUT, [NEGATIVE_EDGE], cells, cells.parent / "lib")
    rows = cc.check_point(NEGATIVE_EDGE, case.HELD_OUT, library, cells)
    worst = cc.worst(rows)
    print(f"moved {move_ps:+} ps: worst {worst['error_ps']:+.4f} ps at {worst['timing_type']}")
    assert sorted({c[0] for c in calls}) == ["hold_falling", "setup_falling"]
    assert len(rows) == len(calls) == 4 * len(CHOSEN)
    if move_ps:
        assert (worst["timing_type"], worst["table"], worst["i"], worst["j"]) == \
            ("hold_falling", "fall_constraint", 5, 1)
        assert worst["error_ps"] == pytest.approx(move_ps, abs=1e-3)
        with pytest.raises(ConstraintCheckError, match="E556"):
            cc.judge(rows)
    else:
        assert abs(worst["error_ps"]) < 1e-3
        cc.judge(rows)
