"""The latches' constraint tables through the search plumbing, fit, Liberty and judge."""
import json

import flop_case as case
import numpy as np
import pytest

from scant_margin import (aging, characterise, check_constraints as cc, constraints, fit, kit, liberty,
                          report)
from scant_margin.check_constraints import ConstraintCheckError

LATCHES = ("DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R")
CHECKS = {"DHLx1_ASAP7_75t_R": ("setup_falling", "hold_falling"),
          "DLLx1_ASAP7_75t_R": ("setup_rising", "hold_rising")}
CHOSEN = {(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), case.HIGHEST, case.LOWEST}  # on the shipped 7 x 7 index


def change(dvth_mv: float, shape: tuple) -> np.ndarray:
    """flop_case's aged-minus-fresh change on the 7 x 7 index; on a smaller one, the same everywhere."""
    return case.change(dvth_mv, shape) if shape == (7, 7) else dvth_mv / 50.0 * np.ones(shape)


def latch_result(cell: str, corner: str, predicted: bool, with_arcs: bool = True, size: int = 7) -> dict:
    """A latch's result as build/cells holds it: its arcs (unless left out) and its checks at the
    closing edge on the shipped index (its first `size` points), the checks' values from
    flop_case.truth (all entries differ)."""
    spec, shipped = kit.cell_spec(cell), kit.shipped_cell(cell)
    arcs = []
    for arc in spec.arcs if with_arcs else ():
        x1, x2 = (list(map(float, v)) for v in shipped.index[(arc.related_pin, arc.pin)])
        delay = (10.0 + 0.3 * np.asarray(x1)[:, None] + 3.0 * np.asarray(x2)[None, :]).tolist()
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "timing_type": arc.timing_type, "index_1": x1, "index_2": x2, "misses": [],
                     "tables": {"cell_rise": delay, "rise_transition": delay, "cell_fall": delay,
                                "fall_transition": delay}})
    dvth = aging.grid_point(corner).dvth_mv
    groups = []
    for timing_type in spec.constraints[0].timing_types:
        c1, c2 = (list(map(float, v[:size])) for v in shipped.constraint_index[("D", "CLK", timing_type)])
        tables = {}
        for kind in ("rise_constraint", "fall_constraint"):
            table = np.array(case.truth_table(timing_type, kind, c1, c2))
            tables[kind] = (table if predicted else table + change(dvth, table.shape)).tolist()
        groups.append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "index_1": c1, "index_2": c2,
                       "misses": [], "tables": tables, "aids": {kind: case.entry_aids(c1, c2) for kind in tables},
                       "constraint_fingerprint": constraints.constraint_fingerprint(cell)})
    sup = aging.supplies(aging.grid_point(corner).vwin_mv)
    result = {"cell": cell, "corner": corner, "vdd": sup.vdd, "vss": sup.vss, "area": shipped.area,
              "cell_class": spec.cell_class, "function": spec.function, "inputs": list(spec.inputs),
              "outputs": list(spec.outputs), "pin_cap_slew_ps": 40.0,
              "pins": {p: {"rise_capacitance": 0.5, "fall_capacitance": 0.52, "capacitance": 0.52}
                       for p in spec.inputs},
              "leakage": [{"when": "!CLK&!D", "value": 30.0}, {"when": "CLK&D", "value": 40.0}],
              "arcs": arcs, "constraints": groups}
    if predicted:
        result["predicted"] = True
    return result


def test_the_latches_checks_are_report_classes():
    for cell in LATCHES:
        assert [report.CONSTRAINT_CLASS[t] for t in CHECKS[cell]] == ["setup", "hold"]
        assert kit.cell_spec(cell).constraints[0].timing_types == CHECKS[cell]


@pytest.mark.parametrize("cell", LATCHES)
def test_constraints_at_searches_both_checks_on_the_shipped_index(tmp_path, monkeypatch, cell):
    # A fake search that returns flop_case.truth: the plumbing of rows, chains and groups, no ngspice
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(constraints, "INDEX_DIR", tmp_path / "index")
    monkeypatch.setattr(constraints, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(constraints, "fingerprint", lambda cell, point: "fingerprint")
    spec = kit.cell_spec(cell)
    point = characterise.Point("dv0_vw700", aging.supplies(700.0), None, None)
    index = constraints.shipped_constraint_index(cell, ["dv0_vw700"])
    groups = constraints.constraints_at(spec, point, "header", index)
    assert [g["timing_type"] for g in groups] == list(CHECKS[cell])
    assert len(calls) == 2 * 2 * 49 and {c[0] for c in calls} == set(CHECKS[cell])
    for g in groups:
        for kind, table in g["tables"].items():
            truth = case.truth_table(g["timing_type"], kind, g["index_1"], g["index_2"])
            assert np.asarray(table) == pytest.approx(np.asarray(truth))


@pytest.mark.parametrize("cell", LATCHES)
def test_refine_constraints_searches_the_latch_checks_at_each_fit_point(tmp_path, monkeypatch, cell):
    # flop_case.truth is bilinear in the two slews: the shipped index needs no midpoint
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(constraints, "INDEX_DIR", tmp_path / "index")
    monkeypatch.setattr(constraints, "fingerprint", lambda cell, point: "fingerprint")
    corners = ["dv0_vw700", "dv50_vw500"]
    points = [characterise.Point(c, aging.supplies(aging.grid_point(c).vwin_mv), None, None) for c in corners]

    # Seed the second point from the first by a relaxed D-to-Q of 100 ps there and 300 ps here
    monkeypatch.setattr(constraints, "point_for", lambda cell, corner: points[corners.index(corner)])
    relaxed = {"dv0_vw700": 100.0, "dv50_vw500": 300.0}
    monkeypatch.setattr(constraints, "relaxed_clock_to_q", lambda ps, point, header: (relaxed[point.corner], 110.0))
    result = constraints.refine_constraints(cell, corners, points, "header")
    assert sorted(result) == sorted(f"D<-CLK:{t}" for t in CHECKS[cell])
    shipped = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert all(r["index_1"] == shipped and r["index_2"] == shipped and not r["misses"] for r in result.values())
    assert len(calls) == len(corners) * 2 * 2 * 49
    for corner in corners:
        stored = json.loads((tmp_path / "index" / f"{cell}.{corner}.json").read_text())
        assert sorted(stored) == sorted(result)


@pytest.mark.parametrize("cell", ["DLLx1_ASAP7_75t_R"])
def test_the_fit_predicts_the_latch_checks(tmp_path, cell):
    # Leave the arcs out and take 3 x 3 checks: the fit of each entry takes most of the time
    cells = tmp_path / "cells"
    for point in aging.fit_points():
        case.store(cells, latch_result(cell, point.name, predicted=False, with_arcs=False, size=3))
    summary = fit.write_fit(cell, [p.name for p in aging.fit_points()], [case.HELD_OUT], cells, tmp_path / "fit")
    predicted = json.loads((cells / case.HELD_OUT / f"{cell}.json").read_text())
    print(f"{cell}: {summary}")
    for group in predicted["constraints"]:
        for kind, table in group["tables"].items():
            # The change is linear in the shift: 37.5 mV gives three quarters of the 50 mV change
            truth = np.array(case.truth_table(group["timing_type"], kind, group["index_1"], group["index_2"]))
            expected = truth + change(aging.grid_point(case.HELD_OUT).dvth_mv, truth.shape)
            assert np.asarray(table) == pytest.approx(expected, abs=fit.CONSTRAINT_PS)


@pytest.fixture
def judged(tmp_path, monkeypatch):
    """Fit-point results of both latches, the held-out predictions and a fake direct search."""
    cells = tmp_path / "cells"
    for cell in LATCHES:
        for point in aging.fit_points():
            case.store(cells, latch_result(cell, point.name, predicted=False))
        case.store(cells, latch_result(cell, case.HELD_OUT, predicted=True))
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(characterise, "point_for", lambda cell, corner: f"point {corner}")
    case.use_aid_study(monkeypatch, tmp_path, LATCHES)
    return cells, calls


@pytest.mark.parametrize("cell", LATCHES)
def test_the_written_latch_library_is_judged_on_its_closing_edge_checks(judged, cell):
    cells, calls = judged
    library = liberty.write_library(case.HELD_OUT, [cell], cells, cells.parent / "lib")
    text = library.read_text()
    for timing_type in CHECKS[cell]:
        assert f"timing_type : {timing_type};" in text
    rows = cc.check_point(cell, case.HELD_OUT, library, cells)
    print(cc.judge(rows))
    assert sorted({c[0] for c in calls}) == sorted(CHECKS[cell])
    assert len(rows) == len(calls) == 4 * len(CHOSEN)
    assert {(r["i"], r["j"]) for r in rows} == CHOSEN
    assert max(abs(r["error_ps"]) for r in rows) < 1e-3


@pytest.mark.parametrize("cell", LATCHES)
def test_a_latch_library_with_rise_and_fall_constraint_swapped_fails(judged, tmp_path, cell):
    cells, _ = judged
    written = liberty.write_library(case.HELD_OUT, [cell], cells, cells.parent / "lib")
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(written.read_text().replace("rise_constraint", "KIND_SWAPPED")
                       .replace("fall_constraint", "rise_constraint").replace("KIND_SWAPPED", "fall_constraint"))
    with pytest.raises(ConstraintCheckError, match="E556"):
        cc.judge(cc.check_point(cell, case.HELD_OUT, swapped, cells))


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("move_ps", [case.BOUND_PS + 0.1, -case.BOUND_PS - 0.1, case.BOUND_PS - 0.1])
def test_one_latch_entry_moved(judged, cell, move_ps):
    cells, _ = judged

    # Move the hold check's fall_constraint at its entry of lowest aged-minus-fresh change
    result = latch_result(cell, case.HELD_OUT, predicted=True)
    result["constraints"][1]["tables"]["fall_constraint"][5][1] += move_ps
    case.store(cells, result)
    library = liberty.write_library(case.HELD_OUT, [cell], cells, cells.parent / "lib")
    worst = cc.worst(cc.check_point(cell, case.HELD_OUT, library, cells))
    print(f"{cell} moved {move_ps:+} ps: worst {worst['error_ps']:+.4f} ps at {worst['timing_type']}")
    assert (worst["timing_type"], worst["table"], worst["i"], worst["j"]) == \
        (CHECKS[cell][1], "fall_constraint", 5, 1)
    assert worst["error_ps"] == pytest.approx(move_ps, abs=1e-3) and worst["bound_ps"] == case.BOUND_PS
    if abs(move_ps) > case.BOUND_PS:
        with pytest.raises(ConstraintCheckError, match="E556"):
            cc.judge([worst])
    else:
        cc.judge([worst])
