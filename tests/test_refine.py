"""Index refinement."""
import numpy as np
import pytest

from scant_margin.characterise import candidate_midpoints, midpoint_misses, predicted_errors

X = np.array([5.0, 10.0, 20.0, 40.0, 45.0])  # non-uniform, as the shipped slew and load indexes are


def test_predicted_error_of_x_squared_is_h_squared_over_4():
    # f = x^2 has f'' = 2 everywhere and the three-point difference is exact for it: 2 h^2 / 8
    table = np.column_stack([X ** 2, X ** 2 + 7.0])
    expected = np.diff(X) ** 2 / 4
    assert predicted_errors(X, table, axis=0) == pytest.approx(np.column_stack([expected, expected]))


def test_predicted_error_along_the_load_axis():
    table = np.vstack([X ** 2, 3 * X ** 2])
    assert predicted_errors(X, table, axis=1) == pytest.approx(
        np.column_stack([np.diff(X) ** 2 / 4, 3 * np.diff(X) ** 2 / 4]))


def test_predicted_error_of_a_straight_line_is_zero():
    assert predicted_errors(X, np.column_stack([3 * X + 1]), axis=0) == pytest.approx(0.0)


def _three_points(base: float, second_difference: float) -> np.ndarray:
    """f = [base, base, base + d2] on x = 0, 1, 2: both intervals predict d2 / 8."""
    return np.array([[base], [base], [base + second_difference]])


X3 = np.array([0.0, 1.0, 2.0])


def test_interval_just_past_1_ps_is_picked():
    # Take values near 30 ps, where 2.5% would be 0.75 ps: the 1 ps floor is the bound
    assert candidate_midpoints(X3, [_three_points(30.0, 8 * 1.001)], axis=0) == [0, 1]


def test_interval_just_under_1_ps_is_not_picked():
    assert candidate_midpoints(X3, [_three_points(30.0, 8 * 0.999)], axis=0) == []


def test_interval_just_past_2p5_percent_is_picked_and_larger_neighbour_is_not():
    # Take 1000 ps: interval 0 has midpoint 1000 (bound 25 ps), interval 1 midpoint 1100 (bound 27.5 ps)
    assert candidate_midpoints(X3, [_three_points(1000.0, 8 * 25 * 1.001)], axis=0) == [0]


def test_interval_just_under_2p5_percent_is_not_picked():
    assert candidate_midpoints(X3, [_three_points(1000.0, 8 * 25 * 0.999)], axis=0) == []


def test_any_table_past_the_bound_picks_the_interval():
    under, past = _three_points(30.0, 8 * 0.999), _three_points(1000.0, 8 * 25 * 1.001)
    assert candidate_midpoints(X3, [under, past], axis=0) == [0]
    assert candidate_midpoints(X3, [past, under], axis=0) == [0]


@pytest.mark.parametrize("sim", [11.001, 8.999])
def test_midpoint_past_1_ps_either_side_of_the_line_misses(sim):
    assert midpoint_misses(np.array([10.0]), np.array([sim]))[0] == pytest.approx(0.001)


@pytest.mark.parametrize("sim", [10.999, 9.001])
def test_midpoint_under_1_ps_either_side_of_the_line_does_not_miss(sim):
    assert midpoint_misses(np.array([10.0]), np.array([sim]))[0] == pytest.approx(-0.001)


def test_midpoint_bound_is_2p5_percent_of_the_simulated_value():
    # Take a simulated 200 ps, whose bound is 5 ps: 5.1 ps off misses by 0.1, 4.9 ps off clears by 0.1
    assert midpoint_misses(np.array([194.9, 204.9]), np.array([200.0, 200.0])) == pytest.approx([0.1, -0.1])
