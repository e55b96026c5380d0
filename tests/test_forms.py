"""Fit forms and their leave-one-out error."""
import numpy as np
import pytest

from scant_margin import aging, forms

FIT = [aging.parse_corner(p.name) for p in aging.fit_points()]
DVTH = np.array([p.dvth_mv / 1000 for p in FIT])
VWIN = np.array([p.vwin_mv / 1000 for p in FIT])
OFF_GRID = [(0.0125, 0.650), (0.0375, 0.550), (0.0125, 0.550), (0.0375, 0.650)]  # both intervals of each axis
LAW = (50.0, 0.2, 1.4, 10.0)


def _inverse_bilinear(d, w):
    """Linear in the shift and in 1 / (vwin - 0.25 V), with a cross term: every corner differs."""
    u = 1.0 / (w - forms.WINDOW_VT)
    return 3.0 + 40.0 * d + 2.0 * u + 37.0 * d * u


def _inverse_quadratic(d, w):
    u = 1.0 / (w - forms.WINDOW_VT)
    return 1.0 + 20.0 * d - 300.0 * d * d + 0.5 * u * u + 4.0 * d * u


@pytest.mark.parametrize("dvth, vwin", OFF_GRID)
@pytest.mark.parametrize("kind", ["pchip", "quadratic"])
def test_lattice_in_the_inverse_window_is_exact_on_a_bilinear_law(kind, dvth, vwin):
    t = _inverse_bilinear(DVTH, VWIN)
    assert len({float(v) for v in t}) == 9
    value = forms.lattice_value(DVTH, VWIN, t, dvth, vwin, kind, "inverse")
    print(f"{kind} at ({dvth}, {vwin}): {value:.6f}")
    assert value == pytest.approx(_inverse_bilinear(dvth, vwin), rel=1e-9)


@pytest.mark.parametrize("dvth, vwin", OFF_GRID)
def test_quadratic_lattice_is_exact_on_a_quadratic_law(dvth, vwin):
    t = _inverse_quadratic(DVTH, VWIN)
    value = forms.lattice_value(DVTH, VWIN, t, dvth, vwin, "quadratic", "inverse")
    assert value == pytest.approx(_inverse_quadratic(dvth, vwin), rel=1e-9)


def test_lattice_in_volts_is_not_exact_on_the_inverse_law():
    # The coordinate matters: the same points taken in volts miss the law off the grid.
    t = _inverse_bilinear(DVTH, VWIN)
    dvth, vwin = OFF_GRID[1]
    miss = forms.lattice_value(DVTH, VWIN, t, dvth, vwin, "pchip", "vwin") - _inverse_bilinear(dvth, vwin)
    print(f"pchip in volts misses by {miss:+.4f}")
    assert abs(miss) > 1e-3


def test_leave_one_out_of_the_law_on_its_own_values_is_near_zero():
    t = forms.alpha_power(LAW, DVTH, VWIN)
    errors = forms.leave_one_out([forms.FORMS["alpha"]], DVTH, VWIN, t)["alpha"]
    print(f"alpha leave-one-out worst {np.max(np.abs(errors)):.2e} ps")
    assert np.max(np.abs(errors)) < 1e-3


def test_leave_one_out_of_a_lattice_form_predicts_from_the_rest_of_its_row():
    # With a point left out, its shift keeps two windows: a straight line through them in 1/(vwin - vt).
    t = _inverse_bilinear(DVTH, VWIN)
    errors = forms.leave_one_out([forms.FORMS["pchip-inverse"]], DVTH, VWIN, t)["pchip-inverse"]
    assert np.max(np.abs(errors)) < 1e-9
    bent = t.copy()
    k = int(np.flatnonzero((DVTH == 0.025) & (VWIN == 0.6))[0])
    bent[k] += 1.0
    errors = forms.leave_one_out([forms.FORMS["pchip-inverse"]], DVTH, VWIN, bent)["pchip-inverse"]
    assert errors[k] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("bend, form", [(0.5, "alpha"), (0.7, "pchip")])
def test_composite_takes_the_law_within_its_acceptance_and_the_lattice_past_it(bend, form):
    # Bend one point: least squares spreads the bend, leaving the law inside or past 0.5 ps there
    t = forms.alpha_power(LAW, DVTH, VWIN)
    k = int(np.flatnonzero((DVTH == 0.025) & (VWIN == 0.6))[0])
    t[k] += bend
    params = forms.fit_alpha(DVTH, VWIN, t)
    worst = float(np.max(np.abs(forms.alpha_power(params, DVTH, VWIN) - t)))
    composite = forms.FORMS["alpha+pchip"]
    at = composite.predict(DVTH, VWIN, t, 0.025, 0.6)
    print(f"bend {bend}: the law's worst own error {worst:.3f} ps")
    assert (worst <= 0.5) == (form == "alpha")
    expected = forms.alpha_power(params, 0.025, 0.6) if form == "alpha" else t[k]
    assert at == pytest.approx(expected, abs=1e-9)


def test_an_unknown_window_coordinate_fails():
    with pytest.raises(ValueError, match="E580"):
        forms.window_axis(VWIN, "log")


def test_an_axis_of_one_point_fails():
    with pytest.raises(ValueError, match="E581"):
        forms.lattice_value(DVTH[:1], VWIN[:1], [1.0], 0.0, 0.7, "pchip", "vwin")


def test_an_unknown_lattice_kind_fails():
    with pytest.raises(ValueError, match="E582"):
        forms.lattice_value(DVTH, VWIN, _inverse_bilinear(DVTH, VWIN), 0.0, 0.65, "spline", "vwin")


# ---------------------------------------------------------------- ranking by leave-one-out error


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ranking_puts_the_smaller_worst_error_first_in_either_order(order):
    errors = {"a": [0.1, -3.0, 0.2], "b": [2.5, 2.5, 2.5]}
    ranked = forms.ranked({name: errors[name] for name in order})
    assert [r[0] for r in ranked] == ["b", "a"]
    assert ranked[1][1] == pytest.approx(3.0)  # the worst is taken in magnitude


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_ranking_breaks_a_tie_of_worst_by_the_99th_percentile_then_the_median(order):
    errors = {"a": [-4.0] + [1.0] * 199, "b": [-4.0, -4.0, -4.0] + [0.1] * 197}
    assert [r[0] for r in forms.ranked({n: errors[n] for n in order})] == ["a", "b"]
    errors = {"a": [-4.0] + [1.0] * 99, "b": [-4.0] + [0.5] * 99}
    assert [r[0] for r in forms.ranked({n: errors[n] for n in order})] == ["b", "a"]


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_ranking_refuses_a_form_without_a_finite_error(values):
    with pytest.raises(ValueError, match="E583"):
        forms.ranked({"a": [0.1], "b": values})


def test_figures_equal_to_a_hundredth_rank_as_a_tie_broken_by_the_next():
    # Set worst and 99th percentile apart by 1e-9 only: the median decides
    errors = {"a": [26.627000001] + [1.0] * 99, "b": [26.627] + [2.0] * 99}
    assert [r[0] for r in forms.ranked(errors)] == ["a", "b"]


# ---------------------------------------------------------------- laws, their derivatives and the cascade


@pytest.mark.parametrize("law, jacobian, params", [
    (forms.alpha_power, forms.alpha_power_jac, (50.0, 0.2, 1.4, 10.0)),
    (forms.alpha_linear, forms.alpha_linear_jac, (50.0, 0.2, 1.4, 10.0, -30.0, 80.0)),
])
def test_each_law_derivative_agrees_with_a_difference_quotient(law, jacobian, params):
    p = np.array(params)
    numeric = np.empty((len(DVTH), len(p)))
    for n in range(len(p)):
        step = 1e-6 * max(1.0, abs(p[n]))
        up, down = p.copy(), p.copy()
        up[n] += step
        down[n] -= step
        numeric[:, n] = (law(up, DVTH, VWIN) - law(down, DVTH, VWIN)) / (2 * step)
    assert np.allclose(jacobian(p, DVTH, VWIN), numeric, rtol=1e-5, atol=1e-6)


def test_the_linear_law_recovers_its_own_values_off_the_lattice():
    truth = (50.0, 0.2, 1.4, 10.0, -30.0, 80.0)
    params = forms.fit_alpha_linear(DVTH, VWIN, forms.alpha_linear(truth, DVTH, VWIN))
    for dvth, vwin in OFF_GRID:
        assert forms.alpha_linear(params, dvth, vwin) == pytest.approx(forms.alpha_linear(truth, dvth, vwin),
                                                                     abs=0.01)


def test_an_unknown_law_fails():
    with pytest.raises(ValueError, match="E584"):
        forms.law_value("spline", (1.0,), DVTH, VWIN)


def test_a_cascade_takes_the_first_law_within_its_acceptance():
    t = forms.alpha_power(LAW, DVTH, VWIN)
    name, _ = forms.FORMS["alpha|alpha-linear"].choose(DVTH, VWIN, t)
    assert name == "alpha"


def test_a_cascade_without_a_lattice_takes_its_last_law_where_none_is_accepted():
    # Bend the centre by 3 ps: no law of four or six parameters comes within 0.5 ps of all nine
    t = forms.alpha_power(LAW, DVTH, VWIN)
    t[int(np.flatnonzero((DVTH == 0.025) & (VWIN == 0.6))[0])] += 3.0
    name, params = forms.FORMS["alpha|alpha-linear"].choose(DVTH, VWIN, t)
    assert name == "alpha-linear" and len(params) == 6
    name, _ = forms.FORMS["alpha|alpha-linear+pchip-inverse"].choose(DVTH, VWIN, t)
    assert name == "lattice"


def _equivalent(d, w):
    """A knee along vwin - 1.75 dvth: flat above 600 mV, a line of 0.4 ps/mV below."""
    x = w - 1.75 * d
    return 20.0 + 400.0 * 0.02 * np.logaddexp(0.0, (0.6 - x) / 0.02)


def test_the_equivalent_window_finds_the_multiplier_of_a_one_variable_surface():
    params = forms.fit_equivalent_window(DVTH, VWIN, _equivalent(DVTH, VWIN))
    print(f"multiplier {params[0]}")
    assert params[0] == pytest.approx(1.75)
    assert np.allclose(forms.equivalent_window(params, DVTH, VWIN), _equivalent(DVTH, VWIN), atol=1e-12)


def test_the_equivalent_window_skips_a_multiplier_that_brings_two_points_together():
    # At m = 2, dv0_vw600 and dv50_vw700 meet at 600 mV: never taken
    t = forms.alpha_power(LAW, DVTH, VWIN)
    x = VWIN - 2.0 * DVTH
    assert np.min(np.diff(np.sort(x))) < forms.MIN_SPACING_V
    assert forms.fit_equivalent_window(DVTH, VWIN, t)[0] != 2.0


def test_points_between_two_others_are_the_centre_and_the_edge_midpoints():
    inside = forms.between_others(DVTH, VWIN)
    names = {(round(d * 1000, 1), round(w * 1000)) for d, w, n in zip(DVTH, VWIN, inside) if n}
    assert names == {(25.0, 600), (0.0, 600), (50.0, 600), (25.0, 700), (25.0, 500)}
    # Leave one out: its own row and column lose that point
    keep = np.arange(len(DVTH)) != 4
    assert forms.between_others(DVTH[keep], VWIN[keep]).sum() == 4
