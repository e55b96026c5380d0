"""Joint and additive guardbands: the formula, the critical path delay and the report."""
import math
from pathlib import Path

import pandas as pd
import pytest

from scant_margin import aging, guardband, liberty
from scant_margin.guardband import GuardbandError, NotTimed

SAMPLES = Path(__file__).resolve().parent.parent / "liberty" / "samples"
INV = "INVx1_ASAP7_75t_R"
PAPER_FILE = "joint-bti-aging-and-ir-drop-guardbands"


def four(aged_window: float, aged_nominal: float = 120.0, fresh_window: float = 150.0,
         fresh_nominal: float = 100.0) -> dict:
    """D at the four corners of the row at dv50_vw500, in ps."""
    return {"dv50_vw500": aged_window, "dv50_vw700": aged_nominal, "dv0_vw500": fresh_window,
            "dv0_vw700": fresh_nominal}


def bilinear(shift: float, window: float) -> float:
    """A D whose ageing and droop parts interact: 100 + 0.4 dvth + 0.1 droop + 0.002 dvth droop (ps)."""
    droop = 700.0 - window
    return 100.0 + 0.4 * shift + 0.1 * droop + 0.002 * shift * droop


def full_grid() -> dict:
    return {p.name: bilinear(p.dvth_mv, p.vwin_mv) for p in aging.grid_points()}


def only_row(rows, shift, window):
    found = [r for r in rows if (r.dvth_mv, r.vwin_mv) == (shift, window)]
    assert len(found) == 1
    return found[0]


# ---------------------------------------------------------------- the formula


@pytest.mark.parametrize("aged_window, joint, additive, underestimate", [
    (180.0, 80.0, 70.0, 10.0 / 80.0),
    (160.0, 60.0, 70.0, -10.0 / 60.0),
], ids=["joint-above-additive", "joint-below-additive"])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_the_formula_by_hand(aged_window, joint, additive, underestimate, order):
    # Check by hand: joint = D(50,500) - 100; additive = (120 - 100) + (150 - 100) = 70
    delays = four(aged_window)
    if order == "reversed":
        delays = dict(reversed(list(delays.items())))
    rows = guardband.guardbands(delays, shifts=[50], windows=[700, 500])
    row = only_row(rows, 50.0, 500.0)
    print(f"\n{order}: joint {row.joint_ps} additive {row.additive_ps} difference {row.difference_ps} "
          f"underestimate {row.underestimate:+.4f}")
    assert row.joint_ps == joint
    assert row.additive_ps == additive
    assert row.difference_ps == joint - additive
    assert row.underestimate == pytest.approx(underestimate, rel=1e-12)
    assert row.not_timed == {}

    # Take the nominal window: the joint guardband is the ageing part alone
    nominal = only_row(rows, 50.0, 700.0)
    print(f"at 700 mV: joint {nominal.joint_ps} additive {nominal.additive_ps}")
    assert (nominal.joint_ps, nominal.additive_ps, nominal.difference_ps, nominal.underestimate) == (20.0, 20.0, 0.0, 0.0)


def test_the_whole_lattice_gives_the_interaction_as_the_difference():
    rows = guardband.guardbands(full_grid())
    print(f"\n{len(rows)} rows")
    for row in rows:
        print(f"{row.corner} {row.lifetime:>10}: joint {row.joint_ps:7.3f} additive {row.additive_ps:7.3f} "
              f"underestimate {100 * row.underestimate:+6.2f}%")
    assert [(r.dvth_mv, r.vwin_mv) for r in rows] == [(s, w) for s in (12.5, 25, 37.5, 50)
                                                      for w in (700, 650, 600, 550, 500)]
    for row in rows:
        assert row.difference_ps == pytest.approx(0.002 * row.dvth_mv * (700.0 - row.vwin_mv), abs=1e-9)


def test_a_zero_joint_guardband_has_no_underestimate():
    rows = guardband.guardbands(four(100.0), shifts=[50], windows=[500])
    print(f"\njoint {rows[0].joint_ps} underestimate {rows[0].underestimate}")
    assert rows[0].joint_ps == 0.0 and rows[0].underestimate is None


def test_a_missing_corner_fails_naming_it():
    delays = full_grid()
    del delays["dv0_vw550"], delays["dv37p5_vw700"]
    with pytest.raises(GuardbandError) as caught:
        guardband.guardbands(delays, source="aged-library STA")
    print(f"\n{caught.value}")
    assert str(caught.value).startswith("E983 aged-library STA")
    assert "dv37p5_vw700, dv0_vw550" not in str(caught.value)
    assert "dv0_vw550, dv37p5_vw700" in str(caught.value)


def test_a_corner_not_timed_gives_rows_not_timed_with_its_reason():
    reason = "the library lacks NAND2xp5_ASAP7_75t_R: its row scant-margin:cell:NAND2xp5_ASAP7_75t_R/dv50_vw700 stands"
    delays = {**four(180.0), "dv50_vw700": NotTimed(reason)}
    rows = guardband.guardbands(delays, shifts=[50], windows=[700, 500])
    for row in rows:
        print(f"\n{row.corner}: joint {row.joint_ps} additive {row.additive_ps} not timed {row.not_timed}")
        assert row.not_timed == {"dv50_vw700": reason}
        assert (row.additive_ps, row.difference_ps, row.underestimate) == (None, None, None)

    # Keep the joint guardband where its own corners were timed
    assert only_row(rows, 50.0, 500.0).joint_ps == 80.0
    assert only_row(rows, 50.0, 700.0).joint_ps is None


@pytest.mark.parametrize("reason", ["", "  ", "two\nlines", None])
def test_a_corner_not_timed_needs_a_reason(reason):
    with pytest.raises(GuardbandError, match="E985"):
        NotTimed(reason)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "120", True, None])
def test_a_garbled_delay_fails(value):
    with pytest.raises(GuardbandError, match="E984") as caught:
        guardband.guardbands({**four(180.0), "dv50_vw700": value}, shifts=[50], windows=[500])
    print(f"\n{caught.value}")


def test_a_delay_just_above_zero_is_taken():
    rows = guardband.guardbands(four(180.0, aged_nominal=1e-9), shifts=[50], windows=[500])
    print(f"\nadditive {rows[0].additive_ps}")
    assert rows[0].additive_ps == pytest.approx(1e-9 - 100.0 + 50.0)


@pytest.mark.parametrize("corner", ["dv10_vw700", "dv50_vw450", "inv_fast"])
def test_a_corner_off_the_grid_fails(corner):
    with pytest.raises(GuardbandError, match="E984"):
        guardband.guardbands({**four(180.0), corner: 100.0}, shifts=[50], windows=[500])


@pytest.mark.parametrize("shifts, windows", [([0], [500]), ([40], [500]), ([50], [450]), ([50, 50], [500]), ([], [500])])
def test_a_reduced_lattice_off_the_grid_fails(shifts, windows):
    with pytest.raises(GuardbandError, match="E986"):
        guardband.guardbands(four(180.0), shifts=shifts, windows=windows)


@pytest.mark.parametrize("shift, text", [(12.5, "1.1 days"), (25, "69 days"), (37.5, "2.2 years"), (50, "12 years")])
def test_the_lifetime_of_each_shift(shift, text):
    years = aging.lifetime_years(shift)
    print(f"\n{shift} mV: {years:.4f} years, {years * aging.DAYS_PER_YEAR:.2f} days -> {guardband.lifetime_of(shift)}")
    assert guardband.lifetime_of(shift) == text


def test_a_shift_of_zero_has_no_lifetime():
    with pytest.raises(ValueError, match="E109"):
        guardband.lifetime_of(0)


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_the_summary_takes_the_greatest_underestimate(order):
    delays = full_grid()
    rows = guardband.guardbands(delays, shifts=[25, 50], windows=[700, 500])
    if order == "reversed":
        rows = rows[::-1]
    figures = guardband.summary(rows, 700.0)
    drooped = [r.underestimate for r in rows if r.vwin_mv < 700]
    print(f"\n{order}: {figures}")
    assert figures["count"] == 2
    assert figures["largest"] == max(drooped) and figures["at"] == "dv50_vw500"
    assert figures["average"] == pytest.approx(sum(drooped) / 2)


# ---------------------------------------------------------------- the critical path delay


def path(endpoint, arrival, setup, slack) -> dict:
    return {"endpoint": endpoint, "data_arrival_ps": arrival, "setup_ps": setup, "slack_ps": slack}


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_the_least_slack_endpoint_is_taken_with_its_setup(order):
    # Take the least slack, not the latest arrival: a later capture clock gives the longer path more slack
    paths = [path("capture_long/D", 120.0, 10.0, 8.0), path("capture_short/D", 100.0, 15.0, 2.0),
             path("capture_mid/D", 110.0, 12.0, 5.0)]
    if order == "reversed":
        paths = paths[::-1]
    endpoint, delay = guardband.critical_path(paths)
    print(f"\n{order}: {endpoint} D {delay} ps")
    assert (endpoint, delay) == ("capture_short/D", 115.0)
    assert guardband.critical_delay(pd.DataFrame(paths)) == 115.0


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_equal_slacks_take_the_greater_delay(order):
    paths = [path("b/D", 100.0, 10.0, 2.0), path("a/D", 101.0, 10.0, 2.0), path("c/D", 99.0, 10.0, 3.0)]
    if order == "reversed":
        paths = paths[::-1]
    endpoint, delay = guardband.critical_path(paths)
    print(f"\n{order}: {endpoint} D {delay} ps")
    assert (endpoint, delay) == ("a/D", 111.0)


def test_equal_slacks_and_delays_take_the_first_endpoint_by_name():
    paths = [path("b/D", 100.0, 10.0, 2.0), path("a/D", 100.0, 10.0, 2.0)]
    assert guardband.critical_path(paths) == ("a/D", 110.0)
    assert guardband.critical_path(paths[::-1]) == ("a/D", 110.0)


@pytest.mark.parametrize("column", guardband.PATH_COLUMNS)
def test_a_missing_column_fails(column):
    paths = pd.DataFrame([path("a/D", 100.0, 10.0, 2.0)]).drop(columns=[column])
    with pytest.raises(GuardbandError, match="E981") as caught:
        guardband.critical_delay(paths)
    print(f"\n{caught.value}")
    assert column in str(caught.value)


@pytest.mark.parametrize("column, value", [
    ("data_arrival_ps", "12.x"), ("setup_ps", ""), ("slack_ps", math.nan), ("data_arrival_ps", math.inf),
    ("setup_ps", None), ("slack_ps", True), ("endpoint", ""), ("endpoint", 7)])
def test_a_garbled_value_fails(column, value):
    paths = [path("a/D", 100.0, 10.0, 2.0), {**path("b/D", 90.0, 10.0, 5.0), column: value}]
    with pytest.raises(GuardbandError, match="E982") as caught:
        guardband.critical_delay(paths)
    print(f"\n{caught.value}")
    assert "path 2" in str(caught.value)


def test_no_path_fails():
    with pytest.raises(GuardbandError, match="E980"):
        guardband.critical_delay([])
    with pytest.raises(GuardbandError, match="E980"):
        guardband.critical_delay(pd.DataFrame(columns=guardband.PATH_COLUMNS))


def test_timed_paths_are_read_from_csv(tmp_path):
    written = tmp_path / "setup.csv"
    written.write_text("# generated by the STA step\nendpoint,data_arrival_ps,setup_ps,slack_ps,stages\n"
                       "r2/D,100.5,10.25,3.0,4\nr3/D,90.0,10.0,1.5,2\n")
    delay = guardband.critical_delay(guardband.read_paths(written), str(written))
    print(f"\nD {delay} ps")
    assert delay == 100.0

    # Refuse a garbled figure, an empty file and a missing one
    written.write_text("endpoint,data_arrival_ps,setup_ps,slack_ps\nr2/D,100.5,ten,3.0\n")
    with pytest.raises(GuardbandError, match="E982"):
        guardband.critical_delay(guardband.read_paths(written), str(written))
    written.write_text("# generated by the STA step\n")
    with pytest.raises(GuardbandError, match="E980"):
        guardband.read_paths(written)
    with pytest.raises(GuardbandError, match="E988"):
        guardband.read_paths(tmp_path / "absent.csv")


# ---------------------------------------------------------------- one INVx1 from the written tables


def inv_fall(corner: str, slew_ps: float = 20.0, load_ff: float = 2.88) -> float:
    """INVx1's cell_fall from A to Y at one index entry of a committed sample library."""
    path = SAMPLES / f"scant_margin_{corner}.lib"
    groups = [g for g in liberty.read_delays(path, INV) if (g["pin"], g["related_pin"]) == ("Y", "A")]
    assert len(groups) == 1
    group = groups[0]
    i, j = group["index_1"].index(slew_ps), group["index_2"].index(load_ff)
    return group["tables"]["cell_fall"][i][j]


def test_the_guardband_of_one_inverter_from_its_tables():
    # Take the four corners of the dv50_vw500 row from the committed samples: joint and additive both
    # come from INVx1's cell_fall at 20 ps and 2.88 fF
    shift, window = 50.0, 500.0
    corners = ["dv0_vw700", "dv50_vw700", "dv0_vw500", "dv50_vw500"]
    delays = {c: inv_fall(c) for c in corners}
    rows = guardband.guardbands(delays, shifts=[shift], windows=[window])
    row = only_row(rows, shift, window)

    # Recompute the row from the tables
    joint = delays["dv50_vw500"] - delays["dv0_vw700"]
    additive = (delays["dv50_vw700"] - delays["dv0_vw700"]) + (delays["dv0_vw500"] - delays["dv0_vw700"])
    print(f"\nINVx1 cell_fall at 20 ps, 2.88 fF: {delays}; joint {joint:.4f} ps, additive {additive:.4f} ps, "
          f"underestimate {(joint - additive) / joint:+.2%}; guardbands() {row.joint_ps:.4f}, {row.additive_ps:.4f}, "
          f"{row.underestimate:+.2%}")
    assert row.joint_ps == pytest.approx(joint, abs=1e-12)
    assert row.additive_ps == pytest.approx(additive, abs=1e-12)
    assert row.difference_ps == pytest.approx(joint - additive, abs=1e-12)
    assert row.underestimate == pytest.approx((joint - additive) / joint, abs=1e-12)
    assert row.lifetime == guardband.lifetime_of(shift)


def test_a_corner_no_sample_holds_is_not_timed():
    # Take dv37p5_vw550 with its fresh and aged partners missing: no additive figure is made up
    corner, aged_nominal, fresh_window = "dv37p5_vw550", "dv37p5_vw700", "dv0_vw550"
    reason = "no committed sample library holds this corner"
    delays = {"dv0_vw700": inv_fall("dv0_vw700"), corner: inv_fall(corner),
              aged_nominal: NotTimed(reason), fresh_window: NotTimed(reason)}
    row = only_row(guardband.guardbands(delays, shifts=[37.5], windows=[550.0]), 37.5, 550.0)
    print(f"\njoint {row.joint_ps:.4f} ps; not timed {row.not_timed}")
    assert row.joint_ps == delays[corner] - delays["dv0_vw700"]
    assert (row.additive_ps, row.difference_ps, row.underestimate) == (None, None, None)
    assert row.not_timed == {aged_nominal: reason, fresh_window: reason}


# ---------------------------------------------------------------- the report


def test_the_report_and_its_plot(tmp_path):
    sources = {"aged-library STA": full_grid(),
               "derated STA": NotTimed("the SDC's check line positive-edge flop/cell_check/early/fall is out at "
                                       "dv25_vw600 with a measured error of 8.98 ps")}
    inputs = {"aged-library STA": "build/sta/aged/*/setup.csv", "derated STA": "build/derates/*.json"}
    written = guardband.write_guardband_report(sources, "test run 1", tmp_path / "reports", tmp_path / "bulk",
                                               design="design_ci", inputs=inputs)
    text = (tmp_path / "reports" / "guardband.md").read_text()
    print("\n" + "\n".join(text.splitlines()[:30]))
    assert [p.name for p in written] == ["guardband.md", "guardband.png"]
    assert (tmp_path / "bulk" / "guardband.png").stat().st_size > 0
    assert text.startswith("Generated by scant_margin/guardband.py from aged-library STA: build/sta/aged/*/setup.csv")
    assert "Run: test run 1." in text
    assert "| 15% | 25% | abstract and section II |" in text
    assert "*Joint impact of BTI aging and IR-drop on timing guardbands*" in text
    assert PAPER_FILE not in text
    assert "No D was formed from derated STA, because the SDC's check line" in text

    # Print our own average and largest underestimate
    figures = guardband.summary(guardband.guardbands(full_grid()), 700.0)
    line = (f"| aged-library STA | 16 | {100 * figures['average']:+.1f}% | "
            f"{100 * figures['largest']:+.1f}% at dv50_vw500 |")
    print(line)
    assert line in text


def test_the_report_writes_nothing_on_a_missing_corner(tmp_path):
    delays = full_grid()
    del delays["dv25_vw600"]
    with pytest.raises(GuardbandError, match="E983 aged-library STA: no D is given at dv25_vw600"):
        guardband.write_guardband_report({"aged-library STA": delays}, "test run 1", tmp_path, tmp_path,
                                         design="design_ci", inputs={"aged-library STA": "setup.csv"})
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("inputs, run", [({}, "test run 1"), ({"aged-library STA": " "}, "test run 1"),
                                         ({"aged-library STA": "setup.csv"}, "two\nlines")])
def test_the_report_names_its_run_and_inputs(tmp_path, inputs, run):
    with pytest.raises(guardband.ScantError, match="E987|E569"):
        guardband.write_guardband_report({"aged-library STA": full_grid()}, run, tmp_path, tmp_path,
                                         design="design_ci", inputs=inputs)
