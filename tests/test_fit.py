"""The fit of table entries over the grid."""
import json

import numpy as np
import pytest

from scant_margin import aging, fit, forms
from scant_margin.fit import FitError

CELL = "INVx1_ASAP7_75t_R"
FIT_CORNERS = [p.name for p in aging.fit_points()]
HELD_OUT = ["dv12p5_vw650", "dv37p5_vw550"]
LAW = (50.0, 0.2, 1.4, 10.0)  # k (ps V^(a-1)), vt (V), a, t0 (ps): 102-184 ps over the fit set
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _volts(corner: str) -> tuple[float, float]:
    point = aging.parse_corner(corner)
    return point.dvth_mv / 1000, point.vwin_mv / 1000


def _fit_set_values(law, corners=FIT_CORNERS):
    dvth_v, vwin_v = (np.array(x) for x in zip(*(_volts(c) for c in corners)))
    return dvth_v, vwin_v, forms.alpha_power(law, dvth_v, vwin_v)


# ---------------------------------------------------------------- one entry


@pytest.mark.parametrize("corner", HELD_OUT)
def test_fit_of_an_alpha_power_law_recovers_held_out_value(corner):
    model = fit.fit_entry(*_fit_set_values(LAW), constraint=False)
    assert model.form == "alpha"
    assert forms.alpha_power(model.params, *_volts(corner)) == pytest.approx(
        forms.alpha_power(LAW, *_volts(corner)), rel=1e-3)


def test_kinked_entry_falls_back_to_pchip():
    dvth_v, vwin_v, t = _fit_set_values(LAW)
    t[FIT_CORNERS.index("dv25_vw600")] *= 1.03  # 3% on the centre: about 3.9 ps on 128 ps
    model = fit.fit_entry(dvth_v, vwin_v, t, constraint=False)
    assert model.form == "pchip"
    assert model.worst_ps > 0.01 * np.min(t)


def test_non_finite_fit_value_fails():
    dvth_v, vwin_v, t = _fit_set_values(LAW)
    t[0] = np.nan
    with pytest.raises(FitError, match="E540"):
        fit.fit_entry(dvth_v, vwin_v, t, constraint=False)


# ---------------------------------------------------------------- acceptance: max(1%, 0.5 ps) and 0.5 ps


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_delay_just_past_1_percent_is_refused(sign):
    # Take 100 ps, where 1% (1 ps) lies above the 0.5 ps floor
    t = np.array([100.0, 100.0])
    assert fit.accepted(t, t + sign * np.array([0.0, 1.0]), constraint=False)
    assert not fit.accepted(t, t + sign * np.array([0.0, 1.001]), constraint=False)
    assert not fit.accepted(t, t + sign * np.array([1.001, 0.0]), constraint=False)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_delay_just_past_half_ps_floor_is_refused(sign):
    # Take 20 ps, where 1% is 0.2 ps: the 0.5 ps floor is the bound
    t = np.array([20.0])
    assert fit.accepted(t, t + sign * 0.5, constraint=False)
    assert not fit.accepted(t, t + sign * 0.501, constraint=False)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_constraint_just_past_half_ps_is_refused_near_zero(sign):
    # Take 0.1 ps, where a 1% test would ask for 0.001 ps: constraints are judged in absolute ps
    t = np.array([0.1, -0.1])
    assert fit.accepted(t, t + sign * np.array([0.49, 0.5]), constraint=True)
    assert not fit.accepted(t, t + sign * np.array([0.0, 0.501]), constraint=True)


def test_constraint_gets_no_relative_allowance_on_large_values():
    # Take 100 ps, where the delay bound would be 1 ps: a constraint stays at 0.5 ps
    t = np.array([100.0])
    assert fit.accepted(t, t + 0.8, constraint=False)
    assert not fit.accepted(t, t + 0.8, constraint=True)


# ---------------------------------------------------------------- interpolation over the fit lattice

D_AXIS = [0.0, 25.0, 50.0]
W_AXIS = [700.0, 600.0, 500.0]  # descending, as config/grid.toml lists it
OFF_GRID = [(12.5, 650.0), (37.5, 550.0), (12.5, 550.0), (37.5, 650.0)]  # first and last interval of each


def _bilinear(d, w):
    return (1.0 + 0.02 * d) * (0.5 + 0.01 * w)


@pytest.mark.parametrize("dvth, vwin", OFF_GRID)
def test_lattice_interpolation_is_exact_on_a_bilinear_table(dvth, vwin):
    # PCHIP of straight-line data is the line, so a function linear in each axis is reproduced.
    grid = np.array([[_bilinear(d, w) for w in W_AXIS] for d in D_AXIS])
    assert len({grid[0, 0], grid[0, -1], grid[-1, 0], grid[-1, -1]}) == 4
    assert fit.lattice_interpolate(D_AXIS, W_AXIS, grid, dvth, vwin) == pytest.approx(
        _bilinear(dvth, vwin), rel=1e-12)


# Rising with dvth, falling with vwin, steep at deep droop: scipy's CubicSpline dips below 10 ps at vw650.
MONOTONE = np.array([[10.0, 11.0, 30.0],
                     [12.0, 14.0, 45.0],
                     [13.0, 20.0, 90.0]])


@pytest.mark.parametrize("dvth, vwin", OFF_GRID)
def test_lattice_interpolation_stays_within_its_cell_on_a_monotone_table(dvth, vwin):
    i = int(np.searchsorted(D_AXIS, dvth))
    j = int(np.searchsorted(-np.array(W_AXIS), -vwin))
    cell = MONOTONE[i - 1:i + 1, j - 1:j + 1]
    value = fit.lattice_interpolate(D_AXIS, W_AXIS, MONOTONE, dvth, vwin)
    assert cell.min() < value < cell.max()


def test_lattice_interpolation_keeps_a_flat_interval_flat():
    # Along vwin the data go 10, 10, 40: PCHIP sets zero slope on the flat side, so no dip below 10.
    grid = np.array([[10.0, 10.0, 40.0], [11.0, 11.0, 44.0], [12.0, 12.0, 48.0]])
    assert fit.lattice_interpolate(D_AXIS, W_AXIS, grid, 37.5, 650.0) == pytest.approx(11.5, rel=1e-12)


# ---------------------------------------------------------------- a cell over the fit lattice


def _entry_law(kind: str, i: int, j: int):
    """A distinct alpha-power law per table entry: slower with input slew and load."""
    scale = 1.0 + 0.3 * i + 0.6 * j + 0.05 * KINDS.index(kind)
    k, vt, a, t0 = LAW
    return (k * scale, vt, a, t0 * scale)


def _law_value(kind, i, j, corner):
    return float(forms.alpha_power(_entry_law(kind, i, j), *_volts(corner)))


def _pin_cap(corner):
    point = aging.parse_corner(corner)
    return 0.615 + 0.0004 * point.dvth_mv - 0.0001 * (700 - point.vwin_mv)


def _leakage(corner):
    point = aging.parse_corner(corner)
    return 35.3 * np.exp(-0.02 * point.dvth_mv - 0.004 * (700 - point.vwin_mv))


def _inv_result(corner: str) -> dict:
    """An INVx1 result in the layout characterise.py writes, tables from the entry laws."""
    sup = aging.supplies(aging.parse_corner(corner).vwin_mv)
    cap = _pin_cap(corner)
    return {
        "cell": CELL, "corner": corner, "vdd": sup.vdd, "vss": sup.vss, "area": 0.04374,
        "cell_class": "inverter", "function": {"Y": "!A"}, "inputs": ["A"], "outputs": ["Y"],
        "pin_cap_slew_ps": 40.0,
        "pins": {"A": {"rise_capacitance": cap, "fall_capacitance": cap + 0.001, "capacitance": cap + 0.001}},
        "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                  "timing_type": "combinational", "index_1": [5.0, 40.0], "index_2": [0.72, 5.76],
                  "misses": [],
                  "tables": {kind: [[_law_value(kind, i, j, corner) for j in range(2)] for i in range(2)]
                             for kind in KINDS}}],
        "constraints": [],
        "leakage": [{"when": "!A", "value": _leakage(corner)}, {"when": "A", "value": 2 * _leakage(corner)}],
        "leakage_left_out": [],
    }


def _write(cells_dir, corner, data) -> None:
    path = cells_dir / corner / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


@pytest.fixture
def cells_dir(tmp_path):
    cells = tmp_path / "cells"
    for corner in FIT_CORNERS:
        _write(cells, corner, _inv_result(corner))
    return cells


def test_fit_cell_takes_the_alpha_form_on_every_entry(cells_dir):
    fitted = fit.fit_cell(CELL, FIT_CORNERS, cells_dir)
    taken = {e["form"] for m in fitted["models"].values() for row in m["entries"] for e in row}
    assert taken == {"alpha"}
    assert set(fitted["models"]) == {f"arc:A->Y/{kind}" for kind in KINDS}


def test_predicted_delay_at_dv25_vw600_is_the_alpha_power_formula(cells_dir):
    fitted = fit.fit_cell(CELL, FIT_CORNERS, cells_dir)
    entry = fitted["models"]["arc:A->Y/cell_rise"]["entries"][1][0]
    assert entry["form"] == "alpha"
    k, vt, a, t0 = entry["params"]
    dvth, vwin = 0.025, 0.600
    expected = k * vwin / (vwin - vt - dvth) ** a + t0
    assert forms.alpha_power(entry["params"], dvth, vwin) == pytest.approx(expected, rel=1e-12)
    predicted = fit.predict_cell(fitted, "dv25_vw600", cells_dir)
    assert predicted["arcs"][0]["tables"]["cell_rise"][1][0] == pytest.approx(expected, rel=1e-12)
    # Check the fitted formula against the characterised value at this fit point
    assert expected == pytest.approx(_law_value("cell_rise", 1, 0, "dv25_vw600"), rel=1e-6)


@pytest.mark.parametrize("corner, vdd, vss", [("dv12p5_vw650", 0.675, 0.025), ("dv37p5_vw550", 0.625, 0.075)])
def test_write_fit_writes_predicted_results_at_held_out_points(cells_dir, tmp_path, corner, vdd, vss):
    summary = fit.write_fit(CELL, FIT_CORNERS, HELD_OUT, cells_dir, tmp_path / "fit")
    assert summary == {"alpha": 16, "pchip": 0}
    assert (tmp_path / "fit" / f"{CELL}.json").exists()
    out = json.loads((cells_dir / corner / f"{CELL}.json").read_text())
    assert out["predicted"] is True
    assert out["corner"] == corner
    assert out["vdd"] == pytest.approx(vdd, abs=1e-9)
    assert out["vss"] == pytest.approx(vss, abs=1e-9)
    tables = out["arcs"][0]["tables"]
    for kind in KINDS:
        for i in range(2):
            for j in range(2):
                assert tables[kind][i][j] == pytest.approx(_law_value(kind, i, j, corner), rel=1e-3)
    # Pin capacitance is linear in each axis, so the piecewise-cubic interpolation is exact on it.
    assert out["pins"]["A"]["rise_capacitance"] == pytest.approx(_pin_cap(corner), rel=1e-9)
    # Leakage is exponential in each axis, so interpolation in its logarithm is exact on it.
    assert {s["when"]: s["value"] for s in out["leakage"]} == pytest.approx(
        {"!A": _leakage(corner), "A": 2 * _leakage(corner)}, rel=1e-9)


def test_held_out_point_as_fit_input_is_refused(cells_dir):
    _write(cells_dir, "dv12p5_vw650", _inv_result("dv12p5_vw650"))
    corners = [c for c in FIT_CORNERS if c != "dv25_vw600"] + ["dv12p5_vw650"]
    with pytest.raises(FitError, match="E541"):
        fit.fit_cell(CELL, corners, cells_dir)


def test_fit_set_short_of_a_lattice_is_refused(cells_dir):
    with pytest.raises(FitError, match="E542"):
        fit.fit_cell(CELL, [c for c in FIT_CORNERS if c != "dv50_vw500"], cells_dir)


def test_fit_set_with_a_repeated_point_is_refused(cells_dir):
    corners = [c for c in FIT_CORNERS if c != "dv50_vw500"] + ["dv0_vw700"]
    with pytest.raises(FitError, match="E542"):
        fit.fit_cell(CELL, corners, cells_dir)


def test_missing_fit_point_result_fails(cells_dir):
    (cells_dir / "dv50_vw500" / f"{CELL}.json").unlink()
    with pytest.raises(FitError, match="E543"):
        fit.fit_cell(CELL, FIT_CORNERS, cells_dir)


def test_garbled_fit_point_result_fails(cells_dir):
    text = json.dumps(_inv_result("dv25_vw600"))
    _write(cells_dir, "dv25_vw600", text[: len(text) // 2])  # cut short, as an interrupted write leaves it
    with pytest.raises(FitError, match="E544"):
        fit.fit_cell(CELL, FIT_CORNERS, cells_dir)


def test_predicted_result_as_fit_input_fails(cells_dir):
    _write(cells_dir, "dv25_vw600", {**_inv_result("dv25_vw600"), "predicted": True})
    with pytest.raises(FitError, match="E545"):
        fit.fit_cell(CELL, FIT_CORNERS, cells_dir)


def test_table_of_another_shape_at_one_fit_point_fails(cells_dir):
    result = _inv_result("dv50_vw700")
    arc = result["arcs"][0]
    arc["index_2"] = [0.72, 2.88, 5.76]
    arc["tables"]["cell_rise"] = [row + [row[-1] + 1.0] for row in arc["tables"]["cell_rise"]]
    _write(cells_dir, "dv50_vw700", result)
    with pytest.raises(FitError, match="E546"):
        fit.fit_cell(CELL, FIT_CORNERS, cells_dir)


def test_table_of_another_index_at_one_fit_point_fails(cells_dir):
    # Every grid point's table must have the same index, so that the entries line up.
    result = _inv_result("dv50_vw700")
    result["arcs"][0]["index_1"] = [5.0, 80.0]
    _write(cells_dir, "dv50_vw700", result)
    with pytest.raises(FitError, match="E546"):
        fit.fit_cell(CELL, FIT_CORNERS, cells_dir)


def test_write_fit_refuses_a_fit_point_as_held_out(cells_dir, tmp_path):
    with pytest.raises(FitError, match="E548"):
        fit.write_fit(CELL, FIT_CORNERS, ["dv25_vw600"], cells_dir, tmp_path / "fit")


# ---------------------------------------------------------------- one constraint fingerprint over the fit set


def _with_constraint(corner: str, fingerprint) -> dict:
    result = _inv_result(corner)
    con = {"pin": "A", "related_pin": "A", "timing_type": "setup_rising", "index_1": [5.0, 40.0],
           "index_2": [5.0, 40.0], "misses": [],
           "tables": {"rise_constraint": [[1.0, 2.0], [3.0, 4.5]], "fall_constraint": [[-1.0, 2.5], [3.5, 5.0]]}}
    if fingerprint is not None:
        con["constraint_fingerprint"] = fingerprint
    result["constraints"] = [con]
    return result


def test_fit_records_the_one_constraint_fingerprint_of_its_fit_points(tmp_path):
    for corner in FIT_CORNERS:
        _write(tmp_path, corner, _with_constraint(corner, "aaaa000011112222"))
    assert fit.fit_cell(CELL, FIT_CORNERS, tmp_path)["constraint_fingerprint"] == "aaaa000011112222"


@pytest.mark.parametrize("odd", ["bbbb000011112222", None])
def test_fit_refuses_fit_points_searched_under_different_fingerprints(tmp_path, odd):
    for corner in FIT_CORNERS:
        _write(tmp_path, corner, _with_constraint(corner, odd if corner == "dv25_vw500" else "aaaa000011112222"))
    with pytest.raises(FitError, match="E549"):
        fit.fit_cell(CELL, FIT_CORNERS, tmp_path)


# ---------------------------------------------------------------- the constraint form

CONSTRAINT_LAW = (-20.0, 0.20, 1.5, 60.0)  # crosses zero: +20.4 ps at dv0_vw700, -20.0 ps at dv50_vw500
OFF_LATTICE = ["dv12p5_vw650", "dv37p5_vw550", "dv12p5_vw550", "dv37p5_vw650"]  # both intervals of each axis


def _constraint_law(corner: str, i: int, j: int, kind: str) -> float:
    """A distinct law per entry and kind, so that no two corners of a table are alike."""
    k, vt, a, t0 = CONSTRAINT_LAW
    scale = 1.0 + 0.25 * i + 0.5 * j + (0.1 if kind == "fall_constraint" else 0.0)
    return float(forms.alpha_power((k * scale, vt + 0.01 * j, a, t0 + 3.0 * i - 2.0 * j), *_volts(corner)))


def _write_constraint_cells(cells_dir, value) -> None:
    for c in FIT_CORNERS:
        result = _with_constraint(c, "aaaa000011112222")
        result["constraints"][0]["tables"] = {
            kind: [[value(c, i, j, kind) for j in range(2)] for i in range(2)]
            for kind in ("rise_constraint", "fall_constraint")}
        _write(cells_dir, c, result)


@pytest.mark.parametrize("corner", OFF_LATTICE)
def test_constraint_table_off_the_lattice_is_the_law_computed_here(tmp_path, corner):
    _write_constraint_cells(tmp_path, _constraint_law)
    table = fit.predict_cell(fit.fit_cell(CELL, FIT_CORNERS, tmp_path), corner, tmp_path)["constraints"][0]["tables"]
    corners_of = [table["rise_constraint"][i][j] for i in (0, 1) for j in (0, 1)]
    assert len({round(v, 6) for v in corners_of}) == 4
    for kind in ("rise_constraint", "fall_constraint"):
        for i in range(2):
            for j in range(2):
                expected = _constraint_law(corner, i, j, kind)
                print(f"{corner} {kind}[{i}][{j}]: {table[kind][i][j]:.4f} ps against {expected:.4f} ps")
                assert table[kind][i][j] == pytest.approx(expected, abs=0.01)


def _inverse_law(corner: str, i: int, j: int) -> float:
    """Linear in the shift and in 1 / (vwin - 0.25 V) with a strong cross term, crossing zero: the
    alpha-power law misses it by more than 0.5 ps, so the entry falls back."""
    point = aging.parse_corner(corner)
    d, u = point.dvth_mv / 1000, 1.0 / (point.vwin_mv / 1000 - 0.25)
    return -60.0 + 10.0 * i + 3.0 * j + 900.0 * d + 25.0 * u - 500.0 * d * u


@pytest.mark.parametrize("corner", ["dv12p5_vw650", "dv37p5_vw550", "dv12p5_vw550", "dv37p5_vw650"])
def test_constraint_fallback_is_piecewise_cubic_in_the_inverse_window(tmp_path, corner):
    for c in FIT_CORNERS:
        result = _with_constraint(c, "aaaa000011112222")
        result["constraints"][0]["tables"] = {
            kind: [[_inverse_law(c, i, j) + (0.5 if kind == "fall_constraint" else 0.0) for j in range(2)]
                   for i in range(2)] for kind in ("rise_constraint", "fall_constraint")}
        _write(tmp_path, c, result)
    fitted = fit.fit_cell(CELL, FIT_CORNERS, tmp_path)
    model = fitted["models"]["con:A<-A:setup_rising/rise_constraint"]
    assert model["fallback"] == ["pchip", "inverse"]
    assert fitted["models"]["arc:A->Y/cell_rise"]["fallback"] == ["pchip", "vwin"]
    assert {e["form"] for row in model["entries"] for e in row} == {"pchip"}
    predicted = fit.predict_cell(fitted, corner, tmp_path)["constraints"][0]["tables"]
    for i in range(2):
        for j in range(2):
            print(f"{corner} rise_constraint[{i}][{j}]: {predicted['rise_constraint'][i][j]:.4f} ps")
            assert predicted["rise_constraint"][i][j] == pytest.approx(_inverse_law(corner, i, j), abs=1e-9)
            assert predicted["fall_constraint"][i][j] == pytest.approx(_inverse_law(corner, i, j) + 0.5, abs=1e-9)


TRIP = (-40.0, 60.0)  # ps/V along the window and the shift, about the lattice's centre


def _with_trip(dvth, vwin):
    return forms.alpha_linear(CONSTRAINT_LAW + TRIP, dvth, vwin)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending scant-margin:tests:constraint-form-linear-trip): "
                   "the constraint form, unchanged, carries no term linear in the window and the shift")
def test_the_constraint_form_recovers_a_linear_trip_term_within_a_tenth_of_a_ps():
    dvth_v, vwin_v = (np.array(x) for x in zip(*(_volts(c) for c in FIT_CORNERS)))
    t = _with_trip(dvth_v, vwin_v)
    errors = {c: forms.FORMS[fit.FIT_FORM[True]].predict(dvth_v, vwin_v, t, *_volts(c)) - _with_trip(*_volts(c))
              for c in [p.name for p in aging.held_out_points()]}
    before = max(abs(forms.FORMS["alpha+pchip-inverse"].predict(dvth_v, vwin_v, t, *_volts(c)) - _with_trip(*_volts(c)))
                 for c in errors)
    print(f"constraint form worst {max(map(abs, errors.values())):.3f} ps; alpha+pchip-inverse {before:.3f} ps")
    assert before > 0.1
    assert max(map(abs, errors.values())) <= 0.1


# ---------------------------------------------------------------- leave-one-out over the fit points


def test_compare_forms_takes_the_tables_asked_and_marks_the_points_between_others(tmp_path):
    _write_constraint_cells(tmp_path, _constraint_law)
    names = ["alpha+pchip-inverse", "alpha"]
    rows = fit.compare_forms(CELL, FIT_CORNERS, names, tmp_path, tables="constraints")
    assert {r["constraint"] for r in rows} == {True}
    assert len(rows) == 2 * 4 * len(names) * len(FIT_CORNERS)  # two kinds of a 2 x 2 table
    inside = {r["left_out"] for r in rows if r["inside"]}
    assert inside == {"dv0_vw600", "dv25_vw700", "dv25_vw600", "dv25_vw500", "dv50_vw600"}
    delays = fit.compare_forms(CELL, FIT_CORNERS, names, tmp_path, tables="delays")
    assert {r["constraint"] for r in delays} == {False}


def test_compare_forms_gives_the_same_rows_in_worker_processes(tmp_path):
    _write_constraint_cells(tmp_path, _constraint_law)
    one = fit.compare_forms(CELL, FIT_CORNERS, ["alpha+pchip-inverse"], tmp_path, tables="constraints")
    two = fit.compare_forms(CELL, FIT_CORNERS, ["alpha+pchip-inverse"], tmp_path, tables="constraints", workers=2)
    assert one == two


def test_compare_forms_refuses_a_held_out_point(tmp_path):
    _write_constraint_cells(tmp_path, _constraint_law)
    corners = [c for c in FIT_CORNERS if c != "dv25_vw600"] + ["dv12p5_vw650"]
    with pytest.raises(FitError, match="E541"):
        fit.compare_forms(CELL, corners, ["alpha"], tmp_path)


def test_an_unknown_table_set_fails_the_step():
    from scant_margin import cli
    from scant_margin.errors import ScantError
    with pytest.raises(ScantError, match="E134"):
        cli.check_table_set("arcs")


def test_a_form_without_a_lattice_takes_its_last_law_where_none_is_accepted(monkeypatch):
    monkeypatch.setitem(fit.FIT_FORM, True, "alpha|alpha-linear")
    dvth_v, vwin_v, t = _fit_set_values(CONSTRAINT_LAW)
    t[FIT_CORNERS.index("dv25_vw600")] += 3.0
    model = fit.fit_entry(dvth_v, vwin_v, t, constraint=True)
    assert model.form == "alpha-linear" and model.worst_ps > fit.CONSTRAINT_PS


def test_a_form_without_a_lattice_whose_laws_all_fail_is_an_error(monkeypatch):
    monkeypatch.setitem(fit.FIT_FORM, True, "alpha")
    monkeypatch.setitem(forms.LAWS, "alpha", forms.Law("alpha", forms.alpha_power, lambda d, w, t: None))
    with pytest.raises(FitError, match="E585"):
        fit.fit_entry(*_fit_set_values(CONSTRAINT_LAW), constraint=True)


def test_a_fallback_entry_in_a_model_without_a_lattice_is_an_error():
    model = {"entries": [[{"form": "pchip", "params": None, "worst_ps": 9.0}]], "fallback": None}
    with pytest.raises(FitError, match="E586"):
        fit._value_at(model, 0, 0, {}, FIT_CORNERS, D_AXIS, W_AXIS, 12.5, 650.0)
