"""Derate SDC judge."""
import csv
import json
from pathlib import Path

import flop_case as case
import numpy as np
import pytest

from scant_margin import aging, characterise, derate, derate_judge as dj, kit, liberty, search
from scant_margin.errors import RunError, ScantError

INV = "INVx1_ASAP7_75t_R"
FLOP = case.FLOP
FIT_POINT = "dv50_vw500"
HELD_OUT = "dv12p5_vw600"  # its neighbouring fit points are dv0_vw600 and dv50_vw600
FRESH = "dv0_vw600"  # the fresh library of its window
FIT_FRESH, FIT_AGED = aging.neighbour_fit_points(HELD_OUT)
# OpenSTA keys a cell delay derate by the arc's input edge: an inverter's cell_fall follows a rising input
INV_TABLE_OF_KEY = {"rise": "cell_fall", "fall": "cell_rise"}
X1, X2 = [5.0, 20.0, 80.0, 320.0], [0.72, 2.88, 11.52]
AGREEMENT = 0.005  # a direct run against the aged library's own entry at a fit point
SIX_PCT_BELOW = 0.94


# ---------------------------------------------------------------- bounds and the verdict


def _row(error_ps: float, direct_ps: float = 100.0, kind: str = "cell_delay", i: int = 0,
         early_late: str = "late", cell_class: str = "inverter") -> dict:
    bound = dj.delay_bound(direct_ps) if kind == "cell_delay" else dj.CHECK_PS
    return {"corner": HELD_OUT, "cell": INV, "class": cell_class, "kind": kind, "early_late": early_late,
            "edge": "rise", "factor": 1.1, "timing_type": "combinational", "table": "cell_fall",
            "related_pin": "A", "pin": "Y", "when": "", "i": i, "j": 0, "slew_ps": 20.0, "index_2": 2.88,
            "index_2_unit": "fF", "fresh_ps": direct_ps / 1.1, "aged_ps": direct_ps,
            "derated_ps": direct_ps + error_ps, "direct_ps": direct_ps, "error_ps": error_ps,
            "error_pct": 100.0 * error_ps / direct_ps if kind == "cell_delay" else None,
            "bound_ps": bound, "source": "ngspice", "aids": "", "passes": abs(error_ps) <= bound}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_row_just_past_5pct_above_2ps_fails_and_just_inside_passes(sign):
    print(dj.judge([_row(0.2), _row(sign * 4.99, 100.0, i=1)]))
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge([_row(0.2), _row(sign * 5.01, 100.0, i=1)])
    print(info.value)
    assert "[1][0]" in str(info.value).splitlines()[0]


def test_a_row_past_2ps_within_5pct_passes():
    print(dj.judge([_row(2.9, 60.0)]))  # 4.8% of 60 ps


@pytest.mark.parametrize("direct_ps, bound_ps", [(20.0, 2.0), (40.0, 2.0), (41.0, 2.05), (100.0, 5.0)])
def test_the_larger_bound_is_taken(direct_ps, bound_ps):
    assert dj.delay_bound(direct_ps) == pytest.approx(bound_ps)
    print(dj.judge([_row(bound_ps - 0.001, direct_ps)]))
    with pytest.raises(dj.DerateJudgeError, match="E950"):
        dj.judge([_row(bound_ps + 0.001, direct_ps)])


@pytest.mark.parametrize("error_ps", [2.001, -2.001])
def test_a_check_row_just_past_2ps_fails_whatever_its_size(error_ps):
    print(dj.judge([_row(1.999, 300.0, kind="cell_check")]))
    with pytest.raises(dj.DerateJudgeError, match="E950"):
        dj.judge([_row(error_ps, 300.0, kind="cell_check")])


@pytest.mark.parametrize("errors, worst", [([4.0, -6.0], 1), ([-6.0, 4.0], 0)])
def test_the_verdict_names_the_worst_row_in_both_orders(errors, worst):
    rows = [_row(e, 100.0, i=k) for k, e in enumerate(errors)]
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge(rows)
    print(info.value)
    assert f"cell_fall[{worst}][0]" in str(info.value).splitlines()[0]


@pytest.mark.parametrize("errors, worst", [([1.0, -3.0], 1), ([-3.0, 1.0], 0)])
def test_the_text_names_the_worst_row_of_each_line(errors, worst):
    rows = [_row(e, 100.0, i=k) for k, e in enumerate(errors)] + [_row(0.5, 100.0, early_late="early")]
    text = dj.judge(rows)
    print(text)
    late, early = text.splitlines()
    assert "-late" in late and f"cell_fall[{worst}][0]" in late and "-3.000 ps" in late
    assert "-early" in early and "+0.500 ps" in early


def test_a_judge_of_no_rows_fails():
    with pytest.raises(dj.DerateJudgeError, match="E951"):
        dj.judge([])


@pytest.mark.parametrize("key, value", [("error_ps", "nan"), ("bound_ps", None), ("error_ps", "garbled"),
                                        ("bound_ps", 0.0)])
def test_a_garbled_row_fails(key, value):
    row = _row(0.5)
    row[key] = value
    with pytest.raises(dj.DerateJudgeError, match="E958"):
        dj.judge([row])


# ---------------------------------------------------------------- the CI list of a table

FIT_FRESH_TABLE = np.arange(25, dtype=float).reshape(5, 5) + 10.0
CORNERS_AND_CENTRE = [(0, 0), (0, 4), (4, 0), (4, 4), (2, 2)]


def _fit_aged(highest: tuple, lowest: tuple) -> np.ndarray:
    change = np.full((5, 5), 1.0)
    change[highest], change[lowest] = 4.0, -2.0
    return FIT_FRESH_TABLE + change


def _spread(least: tuple, greatest: tuple) -> np.ndarray:
    spread = np.full((5, 5), 1.10)
    spread[least], spread[greatest] = 1.05, 1.17
    return spread


def test_the_ci_list_holds_corners_centre_change_and_ratio():
    picks = dj.listed_entries(FIT_FRESH_TABLE, _fit_aged((1, 3), (3, 1)), _spread((1, 1), (3, 3)))
    print(picks)
    assert picks == CORNERS_AND_CENTRE + [(1, 3), (3, 1), (1, 1), (3, 3)]


def test_the_ci_list_swaps_least_and_greatest_ratio_with_the_values():
    picks = dj.listed_entries(FIT_FRESH_TABLE, _fit_aged((1, 3), (3, 1)), _spread((3, 3), (1, 1)))
    print(picks)
    assert picks == CORNERS_AND_CENTRE + [(1, 3), (3, 1), (3, 3), (1, 1)]


def test_the_ci_list_swaps_highest_and_lowest_change_with_the_values():
    picks = dj.listed_entries(FIT_FRESH_TABLE, _fit_aged((3, 1), (1, 3)), _spread((1, 1), (3, 3)))
    assert picks == CORNERS_AND_CENTRE + [(3, 1), (1, 3), (1, 1), (3, 3)]


def test_an_entry_at_a_corner_is_listed_once():
    picks = dj.listed_entries(FIT_FRESH_TABLE, _fit_aged((0, 4), (3, 1)), _spread((0, 0), (2, 2)))
    print(picks)
    assert picks == CORNERS_AND_CENTRE + [(3, 1)]


def test_the_least_ratio_is_the_aged_over_fresh_of_the_written_tables():
    fresh = np.array([[10.0, 20.0], [30.0, 40.0]])
    aged = np.array([[11.0, 23.0], [33.0, 42.0]])
    ratio = dj.ratio(fresh, aged)
    assert np.unravel_index(np.argmin(ratio), ratio.shape) == (1, 1)  # 1.05
    assert np.unravel_index(np.argmax(ratio), ratio.shape) == (0, 1)  # 1.15
    ratio = dj.ratio(aged, fresh)
    assert np.unravel_index(np.argmin(ratio), ratio.shape) == (0, 1)


def test_a_delay_that_is_not_positive_is_refused():
    with pytest.raises(dj.DerateJudgeError, match="E956"):
        dj.ratio([[10.0, 0.0]], [[11.0, 1.0]])


def test_the_range_keeps_entries_within_its_ends():
    assert dj.in_range(X1, (5.0, 80.0)) == [0, 1, 2]
    assert dj.in_range(X1, (20.00001, 320.0)) == [1, 2, 3]  # six significant digits
    assert dj.in_range(X1, (21.0, 79.0)) == []
    assert dj.in_range(X1, None) == [0, 1, 2, 3]


@pytest.mark.parametrize("span", [(4.9, 80.0), (5.0, 321.0)])
def test_a_range_just_past_the_index_fails(span):
    with pytest.raises(dj.DerateJudgeError, match="E955"):
        dj.in_range(X1, span)


# ---------------------------------------------------------------- inverter libraries made in the test


def _grid(value) -> np.ndarray:
    i, j = np.meshgrid(np.arange(len(X1)), np.arange(len(X2)), indexing="ij")
    return value(i, j, np.asarray(X1)[:, None], np.asarray(X2)[None, :])


FRESH_RISE = _grid(lambda i, j, s, c: 40.0 + 0.3 * s + 3.0 * c)
FRESH_FALL = _grid(lambda i, j, s, c: 0.9 * (40.0 + 0.3 * s + 3.0 * c) + 5.0)
# Aged over fresh: each table with its own unique least and greatest ratio, inside 2%
RATIO = {"cell_rise": _grid(lambda i, j, s, c: 1.10 + 0.004 * i - 0.003 * j),
         "cell_fall": _grid(lambda i, j, s, c: 1.20 + 0.0005 * i - 0.0003 * j + 0.01 * ((i == 2) & (j == 2))
                            - 0.01 * ((i == 1) & (j == 0)))}
LEAST, GREATEST = (1, 0), (2, 2)  # of cell_fall's ratio; cell_rise's lie at corners
HIGHEST, LOWEST = (1, 1), (2, 0)  # aged-minus-fresh change at the neighbouring fit points
AGED = {"cell_rise": FRESH_RISE * RATIO["cell_rise"], "cell_fall": FRESH_FALL * RATIO["cell_fall"]}


def _inverter(corner: str, rise: np.ndarray, fall: np.ndarray, x1=X1, x2=X2) -> dict:
    result = case.inverter_result(corner)
    arc = result["arcs"][0]
    arc.update(index_1=list(x1), index_2=list(x2), timing_type="combinational",
               tables={"cell_rise": np.asarray(rise).tolist(), "rise_transition": np.asarray(rise).tolist(),
                       "cell_fall": np.asarray(fall).tolist(), "fall_transition": np.asarray(fall).tolist()})
    return result


def _write(tmp_path, results: list[dict]) -> None:
    """Cell results in tmp_path/cells and their libraries in tmp_path/lib, one a corner."""
    corners = {}
    for result in results:
        case.store(tmp_path / "cells", result)
        corners.setdefault(result["corner"], []).append(result["cell"])
    for corner, cells in corners.items():
        liberty.write_library(corner, cells, tmp_path / "cells", tmp_path / "lib")


def _inverter_world(tmp_path, aged_corner: str = HELD_OUT) -> None:
    """The fresh and aged libraries of the held-out point (or of a fit point), and the fit points' results."""
    fit_aged = {"cell_rise": FRESH_RISE + 1.0, "cell_fall": FRESH_FALL + 1.0}
    for table in fit_aged.values():
        table[HIGHEST] += 3.0
        table[LOWEST] -= 3.0
    results = [_inverter(FRESH, FRESH_RISE, FRESH_FALL),
               _inverter(aged_corner, AGED["cell_rise"], AGED["cell_fall"])]
    if aged_corner != FIT_AGED:
        results.append(_inverter(FIT_AGED, fit_aged["cell_rise"], fit_aged["cell_fall"]))
    _write(tmp_path, results)


def _inverter_lines(cell_class: str, scale_late_rise: float = 1.0) -> tuple:
    """Late and early lines of both keys, each the greatest and least ratio of its table."""
    lines = []
    for edge, table in INV_TABLE_OF_KEY.items():
        late, early = float(RATIO[table].max()), float(RATIO[table].min())
        lines.append(derate.DerateLine("cell_delay", "late", edge, late * (scale_late_rise if edge == "rise" else 1.0),
                                       cell_class, (INV,)))
        lines.append(derate.DerateLine("cell_delay", "early", edge, early, cell_class, (INV,)))
    return tuple(lines)


def _sdc(corner: str, lines: tuple, slews=(X1[0], X1[-1]), loads=(X2[0], X2[-1])):
    return derate.Sdc(corner, derate.fresh_corner(corner), slews, loads, lines)


def _fake_direct(calls: list, aged: dict = AGED):
    """The direct run without ngspice: the aged table's entry."""
    def direct_delay(cell, group, kind, i, j, point, header):
        calls.append((cell, kind, i, j))
        return float(aged[kind][i, j])
    return direct_delay


INV_CLASS = derate.cell_class(kit.cell_spec(INV))
FLOP_CLASS = derate.cell_class(kit.cell_spec(FLOP))


@pytest.mark.parametrize("entries", ["ci", "all"])
def test_the_sdc_as_written_passes_and_a_late_line_6pct_below_fails(tmp_path, monkeypatch, entries):
    _inverter_world(tmp_path)
    calls: list = []
    monkeypatch.setattr(dj, "direct_delay", _fake_direct(calls))
    runs: dict = {}
    rows = dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells",
                            entries, runs)
    print(dj.judge(rows))
    print(f"{entries}: {len(rows)} rows, {len(calls)} direct runs; runs {runs}")
    assert {r["source"] for r in rows} == {"ngspice"}
    assert len(calls) == len(set(calls)), "an entry was run twice"
    assert {(r["edge"], r["table"]) for r in rows} == {("rise", "cell_fall"), ("fall", "cell_rise")}
    assert runs[INV_CLASS]["rows"] == len(rows) and runs[INV_CLASS]["direct_entries"] == len(calls)
    assert [list(r) for r in rows[:1]] == [list(dj.ROW_FIELDS)]

    moved = _inverter_lines(INV_CLASS, SIX_PCT_BELOW)
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge(dj.judge_derates(_sdc(HELD_OUT, moved), HELD_OUT, tmp_path / "lib", tmp_path / "cells", entries))
    print(info.value)
    assert "-late -rise" in str(info.value).splitlines()[0]


def _written_sdc(tmp_path, scale_late_rise: float = 1.0) -> Path:
    """The SDC of the held-out point as the derate step writes it from the two libraries, its late
    -rise line scaled."""
    lib = tmp_path / "lib"
    found = derate.factors(liberty.lib_path(HELD_OUT, lib), liberty.lib_path(FRESH, lib), HELD_OUT, [INV])
    lines = tuple(derate.DerateLine(l.kind, l.early_late, l.edge, round(l.factor * scale_late_rise, derate.DIGITS),
                                    l.cell_class, l.cells) if (l.early_late, l.edge) == ("late", "rise") else l
                  for l in found.lines)
    path = derate.sdc_path(HELD_OUT, lib)
    derate.write_sdc(derate.Sdc(HELD_OUT, FRESH, None, None, lines), path, liberty.library_name(FRESH),
                     liberty.lib_path(FRESH, lib))
    print(path.read_text())
    return path


def test_the_written_sdc_passes_and_its_late_line_6pct_below_fails(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    print(dj.judge(dj.judge_sdc(_written_sdc(tmp_path), HELD_OUT, tmp_path / "lib", tmp_path / "cells")))
    moved = _written_sdc(tmp_path, SIX_PCT_BELOW)
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge(dj.judge_sdc(moved, HELD_OUT, tmp_path / "lib", tmp_path / "cells"))
    print(info.value)
    assert "-late -rise" in str(info.value).splitlines()[0]


def test_the_ci_list_holds_the_least_and_greatest_ratio_and_the_change(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    rows = dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    corners_and_centre = [(0, 0), (0, 2), (3, 0), (3, 2), (2, 1)]
    for edge, table in INV_TABLE_OF_KEY.items():
        picked = [(r["i"], r["j"]) for r in rows if (r["early_late"], r["edge"]) == ("late", edge)]
        print(f"-late -{edge} ({table}): {picked}")
        expected = corners_and_centre + [HIGHEST, LOWEST] + ([LEAST, GREATEST] if table == "cell_fall" else [])
        assert picked == expected


def test_the_range_narrows_the_entries(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    rows = dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS), slews=(20.0, 80.0), loads=(0.72, 2.88)),
                            HELD_OUT, tmp_path / "lib", tmp_path / "cells", "all")
    assert {(r["slew_ps"], r["index_2"]) for r in rows} == {(s, c) for s in (20.0, 80.0) for c in (0.72, 2.88)}


def test_at_a_fit_point_the_aged_library_is_the_direct_value(tmp_path, monkeypatch):
    _inverter_world(tmp_path, FIT_AGED)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([], aged={}))
    rows = dj.judge_derates(_sdc(FIT_AGED, _inverter_lines(INV_CLASS)), FIT_AGED, tmp_path / "lib", tmp_path / "cells")
    print(dj.judge(rows))
    assert {r["source"] for r in rows} == {"table"}
    with pytest.raises(dj.DerateJudgeError, match="E950"):
        dj.judge(dj.judge_derates(_sdc(FIT_AGED, _inverter_lines(INV_CLASS, SIX_PCT_BELOW)), FIT_AGED,
                                  tmp_path / "lib", tmp_path / "cells"))


def test_a_failed_direct_run_is_an_error(tmp_path, monkeypatch):
    _inverter_world(tmp_path)

    def stopped(*args):
        raise RunError("E301 ngspice stopped: timestep too small")

    monkeypatch.setattr(dj, "direct_delay", stopped)
    with pytest.raises(dj.DerateJudgeError, match="E959"):
        dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells")


# ---------------------------------------------------------------- missing and garbled inputs


def test_a_line_for_a_class_with_no_cell_in_the_library_fails(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    lines = _inverter_lines(INV_CLASS) + (derate.DerateLine("cell_delay", "late", "rise", 1.2, FLOP_CLASS, (FLOP,)),)
    with pytest.raises(dj.DerateJudgeError, match="E953") as info:
        dj.judge_derates(_sdc(HELD_OUT, lines), HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    print(info.value)


def test_a_line_naming_other_cells_than_the_library_holds_fails(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    lines = (derate.DerateLine("cell_delay", "late", "rise", 1.2, INV_CLASS, (INV, "INVx2_ASAP7_75t_R")),)
    with pytest.raises(dj.DerateJudgeError, match="E953"):
        dj.judge_derates(_sdc(HELD_OUT, lines), HELD_OUT, tmp_path / "lib", tmp_path / "cells")


def test_a_line_with_no_entry_in_its_range_fails(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    with pytest.raises(dj.DerateJudgeError, match="E953"):
        dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS), slews=(21.0, 79.0)), HELD_OUT,
                         tmp_path / "lib", tmp_path / "cells")


@pytest.mark.parametrize("missing", [FRESH, HELD_OUT])
def test_a_missing_library_fails(tmp_path, missing):
    _inverter_world(tmp_path)
    liberty.lib_path(missing, tmp_path / "lib").unlink()
    with pytest.raises(dj.DerateJudgeError, match="E952") as info:
        dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    print(info.value)


def test_a_garbled_library_fails(tmp_path):
    _inverter_world(tmp_path)
    garbled = Path(__file__).parent / "cases" / "liberty_garbled.lib"
    liberty.lib_path(FRESH, tmp_path / "lib").write_text(garbled.read_text())
    with pytest.raises(ScantError, match="E612") as info:
        dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    print(info.value)


def test_missing_fit_point_results_fail_the_ci_list(tmp_path, monkeypatch):
    _inverter_world(tmp_path)
    monkeypatch.setattr(dj, "direct_delay", _fake_direct([]))
    (tmp_path / "cells" / FIT_AGED / f"{INV}.json").unlink()
    with pytest.raises(dj.DerateJudgeError, match="E953"):
        dj.judge_derates(_sdc(HELD_OUT, _inverter_lines(INV_CLASS)), HELD_OUT, tmp_path / "lib", tmp_path / "cells")


@pytest.mark.parametrize("sdc, entries", [
    (lambda: derate.Sdc("dv25_vw600", "dv0_vw600", (5.0, 320.0), (0.72, 11.52), ()), "ci"),  # another corner
    (lambda: derate.Sdc(HELD_OUT, "dv0_vw700", (5.0, 320.0), (0.72, 11.52), ()), "ci"),  # another fresh library
    (lambda: derate.Sdc(HELD_OUT, FRESH, (320.0, 5.0), (0.72, 11.52), ()), "ci"),  # a range upside down
    (lambda: derate.Sdc(HELD_OUT, FRESH, (5.0, 320.0), (0.72, 11.52), ()), "some"),
    (lambda: derate.Sdc(HELD_OUT, FRESH, (5.0, 320.0), (0.72, 11.52),
                        (derate.DerateLine("cell_delay", "late", "rise", float("nan"), INV_CLASS, (INV,)),)), "ci"),
    (lambda: derate.Sdc(HELD_OUT, FRESH, (5.0, 320.0), (0.72, 11.52),
                        (derate.DerateLine("cell_delay", "later", "rise", 1.1, INV_CLASS, (INV,)),)), "ci"),
])
def test_an_sdc_that_does_not_fit_its_corner_fails(tmp_path, sdc, entries):
    _inverter_world(tmp_path)
    with pytest.raises(dj.DerateJudgeError, match="E955") as info:
        dj.judge_derates(sdc(), HELD_OUT, tmp_path / "lib", tmp_path / "cells", entries)
    print(info.value)


def test_a_missing_sdc_fails(tmp_path):
    with pytest.raises(dj.DerateJudgeError, match="E952"):
        dj.judge_sdc(tmp_path / "none.sdc", HELD_OUT, tmp_path / "lib", tmp_path / "cells")


def test_a_garbled_sdc_fails(tmp_path):
    _inverter_world(tmp_path)
    path = tmp_path / "garbled.sdc"
    path.write_text("set_timing_derate -cell_delay -late -rise banana [get_lib_cells\n")
    with pytest.raises(ScantError) as info:
        dj.judge_sdc(path, HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    print(info.value)


# ---------------------------------------------------------------- check lines of a flop

FLOP_HELD_OUT = case.HELD_OUT  # dv37p5_vw550: fit points dv0_vw500 and dv50_vw500, fresh library dv0_vw550
FLOP_FRESH = derate.fresh_corner(FLOP_HELD_OUT)


def _flop_world(tmp_path, fresh_offset, predicted_error) -> None:
    """Fresh and aged flop libraries around the fake search's truth: fresh = truth + fresh_offset(kind, i, j),
    aged = fresh - predicted_error(kind, i, j), so that a factor of 1 errs by the offset and is predicted
    to err by the predicted error."""
    results = []
    for corner in (FLOP_FRESH, FLOP_HELD_OUT):
        result = case.flop_result(corner, predicted=True)
        result.pop("predicted")
        for group in result["constraints"]:
            for kind in group["tables"]:
                truth = np.array(case.truth_table(group["timing_type"], kind, group["index_1"], group["index_2"]))
                fresh = truth + _grid7(lambda i, j: fresh_offset(group["timing_type"], kind, i, j), truth.shape)
                aged = fresh - _grid7(lambda i, j: predicted_error(group["timing_type"], kind, i, j), truth.shape)
                group["tables"][kind] = (fresh if corner == FLOP_FRESH else aged).tolist()
        results.append(result)
    for point in (p for p in aging.neighbour_fit_points(FLOP_HELD_OUT)):
        results.append(case.flop_result(point, predicted=False))
    _write(tmp_path, results)


def _grid7(value, shape) -> np.ndarray:
    return np.array([[value(i, j) for j in range(shape[1])] for i in range(shape[0])], dtype=float)


def _check_sdc(early_late: str, edge: str, factor: float = 1.0):
    line = derate.DerateLine("cell_check", early_late, edge, factor, FLOP_CLASS, (FLOP,))
    return derate.Sdc(FLOP_HELD_OUT, FLOP_FRESH, (5.0, 320.0), (0.72, 46.08), (line,))


def _predicted(timing_type, kind, i, j) -> float:
    """Distinct predicted errors, greatest at the last entries."""
    return 0.001 * (7 * i + j)


def test_a_check_line_is_judged_on_its_own_tables_and_passes(tmp_path, monkeypatch):
    _flop_world(tmp_path, lambda *entry: 0.0, _predicted)
    calls: list = []
    monkeypatch.setattr(dj.constraints, "search_entry", case.fake_search(calls))
    for early_late, edge, timing_type, kind in (("late", "rise", "setup_rising", "rise_constraint"),
                                                ("early", "fall", "hold_rising", "fall_constraint")):
        calls.clear()
        rows = dj.judge_derates(_check_sdc(early_late, edge), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells",
                                check_dir=tmp_path / "check")
        print(dj.judge(rows))
        assert {(r["timing_type"], r["table"]) for r in rows} == {(timing_type, kind)}
        assert {r["source"] for r in rows} == {"ngspice"} and len(calls) == len(rows)
        assert all(r["error_pct"] is None and r["bound_ps"] == dj.CHECK_PS for r in rows)
        assert [(r["i"], r["j"]) for r in rows][0] == (6, 6)  # the greatest predicted error first


def test_a_check_line_stops_at_its_first_miss_in_order_of_predicted_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SCANT_WORKERS", "1")
    third = (6, 4)  # third of the predicted order (6,6), (6,5), (6,4)
    _flop_world(tmp_path, lambda t, k, i, j: 2.5 if (i, j) == third else 0.0, _predicted)
    calls: list = []
    monkeypatch.setattr(dj.constraints, "search_entry", case.fake_search(calls))
    rows = dj.judge_derates(_check_sdc("late", "rise"), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells", "all",
                            check_dir=tmp_path / "check")
    print([(r["i"], r["j"], round(r["error_ps"], 3)) for r in rows])
    assert [(r["i"], r["j"]) for r in rows] == [(6, 6), (6, 5), third]
    assert len(calls) == 3
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge(rows)
    print(info.value)


def test_a_check_search_of_check_constraints_is_reused(tmp_path, monkeypatch):
    _flop_world(tmp_path, lambda *entry: 0.0, _predicted)
    calls: list = []
    monkeypatch.setattr(dj.constraints, "search_entry", case.fake_search(calls))
    group = liberty.read_constraints(liberty.lib_path(FLOP_FRESH, tmp_path / "lib"), FLOP)[0]
    x1, x2 = group["index_1"], group["index_2"]
    truth = case.truth("setup_rising", True, x1[6], x2[6])
    rows_path, _ = dj.check_constraints.record_paths(FLOP_HELD_OUT, tmp_path / "check")
    rows_path.parent.mkdir(parents=True)
    with open(rows_path, "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=["cell", "corner", "timing_type", "table", "i", "j", "data_slew_ps",
                                                "clock_slew_ps", "table_ps", "direct_ps", "error_ps", "when", "aids"])
        writer.writeheader()
        writer.writerow({"cell": FLOP, "corner": FLOP_HELD_OUT, "timing_type": "setup_rising",
                         "table": "rise_constraint", "i": 6, "j": 6, "data_slew_ps": x1[6], "clock_slew_ps": x2[6],
                         "table_ps": truth, "direct_ps": truth + 0.25, "error_ps": -0.25, "when": "", "aids": "rshunt 1e14"})
        # Another index at the same position is not the same entry
        writer.writerow({"cell": FLOP, "corner": FLOP_HELD_OUT, "timing_type": "setup_rising",
                         "table": "rise_constraint", "i": 6, "j": 5, "data_slew_ps": x1[6] + 1.0,
                         "clock_slew_ps": x2[5], "table_ps": 0.0, "direct_ps": 99.0, "error_ps": 0.0, "when": "",
                         "aids": ""})
    rows = dj.judge_derates(_check_sdc("late", "rise"), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells", "all",
                            check_dir=tmp_path / "check")
    reused = [r for r in rows if r["source"] == "check-constraints"]
    print(reused)
    assert [(r["i"], r["j"], r["direct_ps"]) for r in reused] == [(6, 6, pytest.approx(truth + 0.25))]
    assert ("setup_rising", True, x1[6], x2[6]) not in calls
    assert ("setup_rising", True, x1[6], x2[5]) in calls


def test_a_garbled_check_constraints_record_fails(tmp_path, monkeypatch):
    _flop_world(tmp_path, lambda *entry: 0.0, _predicted)
    monkeypatch.setattr(dj.constraints, "search_entry", case.fake_search([]))
    rows_path, _ = dj.check_constraints.record_paths(FLOP_HELD_OUT, tmp_path / "check")
    rows_path.parent.mkdir(parents=True)
    rows_path.write_text("cell,corner,timing_type\nDFF,x\n")
    with pytest.raises(dj.DerateJudgeError, match="E957"):
        dj.judge_derates(_check_sdc("late", "rise"), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells",
                         check_dir=tmp_path / "check")


def test_a_failed_search_is_an_error(tmp_path, monkeypatch):
    _flop_world(tmp_path, lambda *entry: 0.0, _predicted)
    monkeypatch.setattr(dj.constraints, "search_entry", case.fake_search([], fail=search.SearchError("E402 unfinished")))
    with pytest.raises(dj.DerateJudgeError, match="E959"):
        dj.judge_derates(_check_sdc("late", "rise"), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells",
                         check_dir=tmp_path / "check")


def test_a_clock_to_q_line_takes_both_output_edges_of_the_active_clock_edge(tmp_path, monkeypatch):
    _flop_world(tmp_path, lambda *entry: 0.0, _predicted)
    calls: list = []

    def direct_delay(cell, group, kind, i, j, point, header):
        calls.append((kind, i, j))
        return float(group["tables"][kind][i][j]) * 1.2

    monkeypatch.setattr(dj, "direct_delay", direct_delay)
    line = derate.DerateLine("cell_delay", "late", "rise", 1.2, FLOP_CLASS, (FLOP,))
    rows = dj.judge_derates(derate.Sdc(FLOP_HELD_OUT, FLOP_FRESH, (5.0, 320.0), (0.72, 46.08), (line,)),
                            FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells")
    print(dj.judge(rows))
    assert {r["table"] for r in rows} == {"cell_rise", "cell_fall"}
    fall = derate.DerateLine("cell_delay", "late", "fall", 1.2, FLOP_CLASS, (FLOP,))
    with pytest.raises(dj.DerateJudgeError, match="E953"):
        dj.judge_derates(derate.Sdc(FLOP_HELD_OUT, FLOP_FRESH, (5.0, 320.0), (0.72, 46.08), (fall,)),
                         FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells")


# ---------------------------------------------------------------- ngspice


# Loads a factor 2 apart where the two output edges part: DFFHQNx1's clock-to-Q edges at dv50_vw500 lie
# 0.23 to 0.82% apart at 1.44 and 2.88 fF, 4.8 to 11.9% at 11.52 and 23.04 fF
LOADS_APART = {INV: [1.44, 2.88], FLOP: [11.52, 23.04]}


@pytest.mark.parametrize("cell", [INV, FLOP])
def test_a_direct_run_agrees_with_the_aged_table_at_a_fit_point(tmp_path, cell):
    """The aged cell's tables at a fit point, built by the product's own table function on a small
    index, against the judge's direct run of each entry: within 0.5%. The index holds two loads a
    factor 2 apart, and somewhere in each table the other edge differs by more than 0.5%, so a judge
    deck with a swapped edge or a doubled load fails."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    point = characterise.point_for(cell, FIT_POINT)
    arc = spec.arcs[0]
    slews, loads = [10.0, 80.0], LOADS_APART[cell]
    print(f"\n{cell} at {FIT_POINT}: tables on {slews} ps x {loads} fF")
    tables = characterise.arc_tables(cell, arc, point, header, slews, loads)
    group = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
             "timing_type": arc.timing_type, "index_1": slews, "index_2": loads,
             "tables": {k: v.tolist() for k, v in tables.items()}}
    path = tmp_path / "cells" / FIT_POINT / f"{cell}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": cell, "corner": FIT_POINT, "arcs": [group]}))
    group = json.loads(path.read_text())["arcs"][0]
    for kind in dj.DELAY_TABLES:
        apart = {"edge": 0.0, "load": 0.0}
        for i in range(len(slews)):
            for j in range(len(loads)):
                table = group["tables"][kind][i][j]
                direct = dj.direct_delay(cell, group, kind, i, j, point, header)
                other = group["tables"]["cell_fall" if kind == "cell_rise" else "cell_rise"][i][j]
                doubled = group["tables"][kind][i][1 - j]
                print(f"{cell} {kind}[{i}][{j}]: table {table:.3f} ps, direct {direct:.3f} ps "
                      f"({100 * (direct - table) / table:+.3f}%); other edge {other:.3f} ps, other load {doubled:.3f} ps")
                assert abs(direct - table) <= AGREEMENT * table
                apart["edge"] = max(apart["edge"], abs(other - table) / table)
                apart["load"] = max(apart["load"], abs(doubled - table) / table)
        print(f"{cell} {kind}: the other edge lies up to {100 * apart['edge']:.2f}% away, the other load "
              f"{100 * apart['load']:.2f}%")
        assert apart["edge"] > AGREEMENT and apart["load"] > AGREEMENT


def test_a_real_inverter_sdc_passes_as_written_and_fails_6pct_below(tmp_path):
    """INVx1 at a held-out point on a small index of slow slews and large loads, its libraries written
    from the product's own tables: the late and early factors of the written tables pass the judge's
    direct runs, and a late line 6% below fails."""
    cell = INV
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    slews, loads = [160.0, 320.0], [11.52, 23.04]
    tables = {}
    for corner in (FRESH, HELD_OUT, FIT_AGED):
        print(f"\n{cell} at {corner}: tables on {slews} ps x {loads} fF")
        tables[corner] = characterise.arc_tables(cell, spec.arcs[0], characterise.point_for(cell, corner), header,
                                                 slews, loads)
    _write(tmp_path, [_inverter(corner, t["cell_rise"], t["cell_fall"], slews, loads) for corner, t in tables.items()])
    lines = []
    for edge, table in INV_TABLE_OF_KEY.items():
        ratio = tables[HELD_OUT][table] / tables[FRESH][table]
        print(f"-{edge} ({table}): aged over fresh {np.round(ratio, 4).tolist()}")
        lines.append(derate.DerateLine("cell_delay", "late", edge, float(ratio.max()), INV_CLASS, (INV,)))
        lines.append(derate.DerateLine("cell_delay", "early", edge, float(ratio.min()), INV_CLASS, (INV,)))
    runs: dict = {}
    sdc = derate.Sdc(HELD_OUT, FRESH, (slews[0], slews[-1]), (loads[0], loads[-1]), tuple(lines))
    rows = dj.judge_derates(sdc, HELD_OUT, tmp_path / "lib", tmp_path / "cells", "ci", runs)
    print(dj.judge(rows))
    print(f"runs {runs}")
    moved = tuple(derate.DerateLine(l.kind, l.early_late, l.edge, l.factor * SIX_PCT_BELOW, l.cell_class, l.cells)
                  if (l.early_late, l.edge) == ("late", "rise") else l for l in lines)
    with pytest.raises(dj.DerateJudgeError, match="E950") as info:
        dj.judge(dj.judge_derates(derate.Sdc(HELD_OUT, FRESH, sdc.slews, sdc.loads, moved), HELD_OUT,
                                  tmp_path / "lib", tmp_path / "cells"))
    print(info.value)
    assert "-late -rise" in str(info.value).splitlines()[0]


def test_a_direct_run_of_the_clock_gate_agrees_with_its_groups_at_a_fit_point():
    """ICGx1's gated-clock groups at a fit point, each kind the slowest state of its when, built by the
    product's own group tables, against the judge's direct run of each entry: within 0.5%."""
    cell = "ICGx1_ASAP7_75t_R"
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    point = characterise.point_for(cell, FIT_POINT)
    slews, loads = [10.0], [1.44, 2.88]
    print(f"\n{cell} at {FIT_POINT}: groups on {slews} ps x {loads} fF")
    by_state = dj.clock_gate.state_tables(spec, point, header, slews, loads)
    for arc_group, tables in dj.clock_gate.group_tables(spec, by_state):
        group = {"related_pin": "CLK", "pin": "GCLK", "timing_sense": "positive_unate",
                 "timing_type": arc_group.timing_type, "when": arc_group.when, "index_1": slews, "index_2": loads}
        for kind in (k for k in dj.DELAY_TABLES if k in tables):
            for j in range(len(loads)):
                table = float(tables[kind][0][j])
                direct = dj.direct_delay(cell, group, kind, 0, j, point, header)
                print(f"{cell} {arc_group.timing_type} when '{arc_group.when}' {kind}[0][{j}]: table {table:.3f} ps, "
                      f"direct {direct:.3f} ps ({100 * (direct - table) / table:+.3f}%)")
                assert abs(direct - table) <= AGREEMENT * table


def test_a_check_written_without_when_is_the_largest_of_its_when_states(tmp_path, monkeypatch):
    """A check that the library writes per when state and without when (their largest, entry by entry)
    is judged against the largest of the states' direct values, and only the states are searched."""
    offset = {"(!SE * SI)": 1.5, "(!SE * !SI)": 0.0}
    results = []
    for corner in (FLOP_FRESH, FLOP_HELD_OUT):
        result = case.flop_result(corner, predicted=True)
        result.pop("predicted")
        groups = []
        for group in result["constraints"]:
            for when, moved in offset.items():
                state = json.loads(json.dumps(group))
                state.update(when=when, sdf_cond=when.replace("!", "~").replace("*", "&"))
                state["tables"] = {k: (np.asarray(v) + moved * (1 if k == "rise_constraint" else -1)).tolist()
                                   for k, v in group["tables"].items()}
                groups.append(state)
        result["constraints"] = groups
        results.append(result)
    _write(tmp_path, results)
    calls: list = []

    def direct_check(cell, group, kind, i, j, point, header, seed_ps):
        calls.append((group["when"], kind, i, j))
        truth = case.truth(group["timing_type"], kind == "rise_constraint", group["index_1"][i], group["index_2"][j])
        return truth + offset[group["when"]] * (1 if kind == "rise_constraint" else -1), "rshunt 1e14"

    monkeypatch.setattr(dj, "direct_check", direct_check)
    for edge in ("rise", "fall"):
        calls.clear()
        rows = dj.judge_derates(_check_sdc("late", edge), FLOP_HELD_OUT, tmp_path / "lib", tmp_path / "cells", "all",
                                check_dir=tmp_path / "check")
        print(dj.judge(rows))
        by_when = {}
        for r in rows:
            by_when.setdefault(r["when"], {})[(r["i"], r["j"])] = r["direct_ps"]
        assert set(by_when) == {"", *offset}
        for entry, value in by_when[""].items():
            assert value == max(by_when[w][entry] for w in offset)
        assert "" not in {c[0] for c in calls} and len(calls) == len(set(calls)) == 2 * 49
