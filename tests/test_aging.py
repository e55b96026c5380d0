"""Ageing shift, supply window and corner names."""
import pytest

from scant_margin import aging
from scant_margin.errors import ConfigError


# 33 mV * (t / 1 year)^(1/6): one day gives 33 * 365.25^(-1/6) = 12.34 mV, which the architecture prints as 12.4
@pytest.mark.parametrize("years, dvth_mv", [(1 / 365.25, 12.34), (1 / 12, 21.81), (10.0, 48.44)])
def test_shift_follows_power_law_at_day_month_decade(years, dvth_mv):
    assert aging.shift_mv(years) == pytest.approx(dvth_mv, abs=0.05)


def test_shift_is_33_mv_at_one_year():
    assert aging.shift_mv(1.0) == pytest.approx(33.0, abs=1e-9)


@pytest.mark.parametrize("dvth_mv, years", [(33.0, 1.0), (48.44, 10.0), (12.34, 1 / 365.25)])
def test_lifetime_is_inverse_of_shift(dvth_mv, years):
    # The shifts are rounded to 0.01 mV: at a 1/6 power that is under 0.5% in time.
    assert aging.lifetime_years(dvth_mv) == pytest.approx(years, rel=0.005)
    assert aging.shift_mv(aging.lifetime_years(dvth_mv)) == pytest.approx(dvth_mv, rel=1e-12)


@pytest.mark.parametrize("years", [0.0, -1.0])
def test_non_positive_lifetime_fails(years):
    with pytest.raises(ValueError):
        aging.shift_mv(years)


@pytest.mark.parametrize("vwin_mv, vdd, vss", [(500, 0.60, 0.10), (650, 0.675, 0.025), (700, 0.70, 0.0)])
def test_droop_splits_half_to_vdd_half_to_vss(vwin_mv, vdd, vss):
    sup = aging.supplies(vwin_mv)
    assert sup.vdd == pytest.approx(vdd, abs=1e-9)
    assert sup.vss == pytest.approx(vss, abs=1e-9)
    assert sup.window == pytest.approx(vwin_mv / 1000.0, abs=1e-9)


def test_trip_point_is_taken_from_vss_not_from_ground():
    sup = aging.supplies(aging.grid_point("dv50_vw500").vwin_mv)
    assert sup.level(50) == pytest.approx(0.35, abs=1e-9)  # 0.30 would be 50% of Vdd alone
    assert sup.level(10) == pytest.approx(0.15, abs=1e-9)
    assert sup.level(90) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("vwin_mv", [700.001, 750, 0, -100])
def test_window_above_700_mv_or_not_positive_fails(vwin_mv):
    with pytest.raises(ValueError):
        aging.supplies(vwin_mv)


def test_corner_name_with_decimal_point_both_ways():
    assert aging.corner_name(37.5, 550) == "dv37p5_vw550"
    assert aging.parse_corner("dv37p5_vw550") == aging.GridPoint(37.5, 550.0)
    assert aging.grid_point("dv37p5_vw550").name == "dv37p5_vw550"


@pytest.mark.parametrize("name", ["dv37.5_vw550", "dv50vw500", "dv50_vw", "DV50_VW500", "dv50_vw500x", ""])
def test_garbled_corner_name_fails(name):
    with pytest.raises(ConfigError):
        aging.parse_corner(name)


def test_off_grid_corner_fails():
    with pytest.raises(ConfigError, match="E107"):
        aging.grid_point("dv10_vw700")


def test_nine_fit_points_and_sixteen_held_out_disjoint():
    fit, held = aging.fit_points(), aging.held_out_points()
    assert len(set(fit)) == 9 and len(set(held)) == 16
    assert not set(fit) & set(held)
    assert set(fit) | set(held) == set(aging.grid_points())
    assert {p.dvth_mv for p in fit} == {0, 25, 50} and {p.vwin_mv for p in fit} == {700, 600, 500}


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="E101"):
        aging.load_grid(tmp_path / "grid.toml")


def test_garbled_grid_file_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text('shift_form = "delvtrand"\ndvth_mv = [0, 12.5\n')
    with pytest.raises(ConfigError, match="E102"):
        aging.load_grid(path)


def test_grid_file_without_lifetime_fails(tmp_path):
    text = aging.GRID_TOML.read_text()
    path = tmp_path / "grid.toml"
    path.write_text(text.split("[lifetime]")[0])
    with pytest.raises(ConfigError, match="E103"):
        aging.load_grid(path)
