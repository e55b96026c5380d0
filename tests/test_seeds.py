"""Seeds of constraint searches from another grid point, and the shipped constraint index."""
import json

import pytest

from scant_margin import constraints, kit
from scant_margin.characterise import Point

FLOP = "DFFHQNx1_ASAP7_75t_R"
CLOCK_SLEWS = [5.0, 10.0, 20.0]
THERE = {"index_1": [5.0, 40.0], "index_2": CLOCK_SLEWS,
         "tables": {"rise_constraint": [[10.0, 12.0, 15.0], [20.0, 23.0, 27.0]],
                    "fall_constraint": [[-5.0, -4.0, -2.0], [1.0, 3.0, 6.0]]}}
HERE = Point("dv50_vw500", None, None, None)
THERE_POINT = Point("dv50_vw600", None, None, None)


@pytest.fixture
def ratio_1p5(monkeypatch):
    """Relaxed clock-to-Q 150 ps here and 100 ps there."""
    relaxed = {"dv50_vw500": 150.0, "dv50_vw600": 100.0}
    monkeypatch.setattr(constraints, "relaxed_clock_to_q", lambda ps, point, header: (relaxed[point.corner], 20.0))


def _setup(data_slew: float = 40.0):
    spec = kit.cell_spec(FLOP)
    return constraints.ProbeSetup(spec, "QN", "setup_rising", True, data_slew, CLOCK_SLEWS[1], 0.72)


def test_first_entry_of_a_row_takes_the_scaled_entry_there(ratio_1p5):
    seeder = constraints.Seeder(THERE, THERE_POINT, "header")
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 0, None) == [pytest.approx(20.0 * 1.5)]


def test_later_entries_move_the_previous_one_by_the_scaled_step_there(ratio_1p5):
    # There the row goes 20 -> 23 ps; here the previous entry is 31 ps: 31 + 3 * 1.5.
    seeder = constraints.Seeder(THERE, THERE_POINT, "header")
    seeds = seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 1, 31.0)
    assert seeds == [pytest.approx(35.5), 31.0]
    # Take the other table's own step: 1 -> 3 ps
    assert seeder.seeds(_setup(), HERE, "fall_constraint", CLOCK_SLEWS, 1, 2.0)[0] == pytest.approx(5.0)


def test_the_entry_there_is_interpolated_off_its_index(ratio_1p5):
    # Data slew 22.5 ps lies halfway between 5 and 40 ps: (15 + 27) / 2 at the last clock slew.
    seeder = constraints.Seeder(THERE, THERE_POINT, "header")
    assert seeder.value("rise_constraint", 22.5, 20.0) == pytest.approx(21.0)
    assert seeder.value("rise_constraint", 22.5, 15.0) == pytest.approx(((12.0 + 23.0) / 2 + 21.0) / 2)


def test_no_table_there_seeds_from_the_entries_before_in_the_row():
    seeder = constraints.Seeder(None, None)
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 1, 31.0) == [31.0]
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 0, None) == []
    # the line through the two entries before, rising and falling alike
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 2, 31.0, 27.0) == [35.0, 31.0]
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 2, 27.0, 31.0) == [23.0, 27.0]


def test_the_same_point_is_not_scaled(monkeypatch):
    monkeypatch.setattr(constraints, "relaxed_clock_to_q", lambda *a: pytest.fail("a relaxed run was asked"))
    seeder = constraints.Seeder(THERE, HERE, "header")
    assert seeder.seeds(_setup(), HERE, "rise_constraint", CLOCK_SLEWS, 0, None) == [20.0]


def test_the_shipped_constraint_index_is_taken_unrefined():
    index = constraints.shipped_constraint_index(FLOP, ["dv0_vw700", "dv50_vw500"])
    shipped = kit.shipped_cell(FLOP).constraint_index
    for timing_type in ("setup_rising", "hold_rising"):
        entry = index[f"D<-CLK:{timing_type}"]
        assert entry["index_1"] == list(shipped[("D", "CLK", timing_type)][0])
        assert entry["index_2"] == list(shipped[("D", "CLK", timing_type)][1])
        assert entry["misses"] == []
        print(f"{timing_type}: {len(entry['index_1'])} x {len(entry['index_2'])}")


def test_the_slope_there_is_taken_at_the_nearest_entry_over_the_ratio(ratio_1p5):
    table = dict(THERE, slopes={"rise_constraint": [[-0.3, -0.45, -0.6], [-0.2, None, -0.9]]})
    seeder = constraints.Seeder(table, THERE_POINT, "header")
    assert seeder.slope(_setup(38.0), HERE, "rise_constraint") is None  # stored as none at [1][1]
    assert seeder.slope(_setup(6.0), HERE, "rise_constraint") == pytest.approx(-0.45 / 1.5)
    assert constraints.Seeder(THERE, THERE_POINT, "header").slope(_setup(), HERE, "rise_constraint") is None


def test_without_another_point_a_rows_first_entry_is_seeded_from_the_row_above(monkeypatch):
    # a fake search whose answer is 10 * data slew index + clock slew index, and which records its seeds
    spec = kit.cell_spec(FLOP)
    seen = {}

    def fake(ps, point, header, seeds, slope=None):
        i, j = [5.0, 40.0, 320.0].index(ps.data_slew_ps), CLOCK_SLEWS.index(ps.clock_slew_ps)
        seen[(ps.data_rising, i, j)] = (list(seeds), slope)
        margin = 10.0 * i + j + (0.5 if ps.data_rising else 0.0)
        return constraints.search.SearchResult(margin, (margin - 0.1, margin), 3, 12, slope=-0.2 - 0.01 * i)

    monkeypatch.setattr(constraints, "search_entry", fake)
    tables = constraints.constraint_tables(spec, spec.constraints[0], "setup_rising", HERE, None,
                                           [5.0, 40.0, 320.0], CLOCK_SLEWS, 0.72)
    assert tables["rise_constraint"][2][1] == pytest.approx(21.5)
    assert seen[(True, 0, 0)] == ([], None)
    assert seen[(True, 1, 0)] == ([0.5], pytest.approx(-0.2))  # the first entry of the row above
    # the third row's first entry: the line through the first entries of the two rows above
    assert seen[(True, 2, 0)] == ([20.5, 10.5], pytest.approx(-0.21))
    assert seen[(False, 2, 0)] == ([20.0, 10.0], pytest.approx(-0.21))
    assert seen[(True, 2, 1)][0] == [20.5]  # later entries take the entries before in their own row
    assert seen[(True, 2, 2)][0] == [22.5, 21.5]


OTHER_HERE = {"index_1": [5.0, 40.0], "index_2": CLOCK_SLEWS, "when": "(!SE * !SI)",
              "tables": {"rise_constraint": [[30.0, 33.0, 37.0], [41.0, 46.0, 52.0]]}}
OTHER_THERE = {"index_1": [5.0, 40.0], "index_2": CLOCK_SLEWS,
               "tables": {"rise_constraint": [[11.0, 14.0, 18.0], [24.0, 28.0, 33.0]]}}


def test_a_second_when_state_is_seeded_from_the_first_moved_by_their_difference_there(ratio_1p5):
    # Here the other state is 46 ps at [1][1]; there this state is 23 and the other 28: 46 + (23 - 28) * 1.5
    seeder = constraints.StateSeeder(OTHER_HERE, HERE, "header", constraints.Seeder(THERE, THERE_POINT, "header"),
                                     OTHER_THERE)
    assert seeder.seeds(_setup(40.0), HERE, "rise_constraint", CLOCK_SLEWS, 1, 99.0) == [pytest.approx(38.5)]
    # Off the index: data slew 22.5 ps, halfway, at the last clock slew: (37 + 52) / 2 + ((15 + 27) / 2 - (18 + 33) / 2) * 1.5
    assert seeder.seeds(_setup(22.5), HERE, "rise_constraint", CLOCK_SLEWS, 2, None) == [pytest.approx(37.75)]


def test_a_second_when_state_with_no_point_there_is_seeded_from_the_first():
    seeder = constraints.StateSeeder(OTHER_HERE, HERE, "header", None, None)
    assert seeder.seeds(_setup(5.0), HERE, "rise_constraint", CLOCK_SLEWS, 0, None) == [30.0]
    assert seeder.seeds(_setup(5.0), HERE, "rise_constraint", CLOCK_SLEWS, 2, 36.0, 32.0) == [37.0]


@pytest.mark.parametrize("pin, same", [("D", True), ("SI", True), ("SE", False)])
def test_a_check_stores_the_same_level_in_both_states_but_for_the_select_pin(pin, same):
    spec = kit.cell_spec("SDFHx1_ASAP7_75t_R")
    con = next(c for c in spec.constraints if c.pin == pin)
    for timing_type in con.timing_types:
        assert constraints.same_capture(spec, con, timing_type, *con.whens) is same
        assert constraints.same_capture(spec, con, timing_type, *reversed(con.whens)) is same


@pytest.mark.parametrize("built", [False, True])
def test_the_scan_flops_when_states_are_searched_in_turn(monkeypatch, tmp_path, built):
    # a fake table search that records its seeder and returns tables that name the check and state;
    # with a point built, the second states of D and SI are seeded from the first, SE's not
    scan = "SDFHx1_ASAP7_75t_R"
    spec = kit.cell_spec(scan)
    seen = []
    monkeypatch.setattr(constraints, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(constraints, "INDEX_DIR", tmp_path / "index")
    monkeypatch.setattr(constraints, "constraint_fingerprint", lambda cell: "fp")
    monkeypatch.setattr(constraints, "fingerprint", lambda cell, point: "here")
    if built:
        there = [{"pin": con.pin, "related_pin": con.related_pin, "timing_type": t, "when": w, **THERE}
                 for con, t, w in constraints.checks(spec)]
        (tmp_path / "cells" / "dv50_vw600").mkdir(parents=True)
        (tmp_path / "cells" / "dv50_vw600" / f"{scan}.json").write_text(json.dumps({"constraints": there}))

    def fake(spec, con, timing_type, point, header, x1, x2, load, seeder, memo, slopes, when, aids=None):
        seen.append((con.pin, timing_type, when, seeder))
        value = float(len(seen))
        return {k: constraints.np.full((len(x1), len(x2)), value) for k in ("rise_constraint", "fall_constraint")}
    monkeypatch.setattr(constraints, "constraint_tables", fake)
    index = constraints.shipped_constraint_index(scan, ["dv0_vw700"])
    found = constraints.constraints_at(spec, HERE, None, index)
    assert [(f["pin"], f["timing_type"], f["when"]) for f in found] == \
        [(con.pin, t, w) for con, t, w in constraints.checks(spec)]
    for pin, timing_type, when, seeder in seen:
        first = when == next(c.whens[0] for c in spec.constraints if c.pin == pin)
        print(f"{pin} {timing_type} {when}: {type(seeder).__name__}")
        assert (seeder.table is not None) is built or type(seeder) is constraints.StateSeeder
        if first or not built or pin == "SE":
            assert type(seeder) is constraints.Seeder
        else:
            other = next(f for f in found if (f["pin"], f["timing_type"]) == (pin, timing_type) and f["when"] != when)
            assert type(seeder) is constraints.StateSeeder and seeder.table is other
            assert seeder.table["tables"]["rise_constraint"][0][0] < seen.index((pin, timing_type, when, seeder)) + 1


@pytest.mark.parametrize("same", [True, False])
def test_a_points_own_table_of_a_build_before_is_taken_back_only_under_the_same_fingerprint(monkeypatch, tmp_path,
                                                                                               same):
    spec = kit.cell_spec(FLOP)
    monkeypatch.setattr(constraints, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(constraints, "INDEX_DIR", tmp_path / "index")
    monkeypatch.setattr(constraints, "constraint_fingerprint", lambda cell: "fp")
    monkeypatch.setattr(constraints, "fingerprint", lambda cell, point: "here")
    index = constraints.shipped_constraint_index(FLOP, ["dv50_vw500"])
    before = []
    for con, t, w in constraints.checks(spec):
        x1, x2 = index[constraints.constraint_key(con, t, w)]["index_1"], index[constraints.constraint_key(con, t, w)]["index_2"]
        before.append({"pin": con.pin, "related_pin": con.related_pin, "timing_type": t, "index_1": x1, "index_2": x2,
                       "tables": {k: [[float(i * 10 + j) for j in range(len(x2))] for i in range(len(x1))]
                                  for k in ("rise_constraint", "fall_constraint")},
                       "slopes": {}, "fingerprint": "here" if same else "elsewhere"})
    (tmp_path / "cells" / "dv50_vw500").mkdir(parents=True)
    (tmp_path / "cells" / "dv50_vw500" / f"{FLOP}.json").write_text(json.dumps({"constraints": before}))
    searched = []

    def fake(spec, con, timing_type, point, header, x1, x2, load, seeder, memo, slopes, when, aids=None):
        searched.append(timing_type)
        return {k: constraints.np.full((len(x1), len(x2)), -1.0) for k in ("rise_constraint", "fall_constraint")}
    monkeypatch.setattr(constraints, "constraint_tables", fake)
    found = constraints.constraints_at(spec, HERE, None, index)
    print(f"\nsearched {searched}")
    assert (searched == []) is same
    assert all((f["tables"]["rise_constraint"][1][2] == 12.0) is same and f["fingerprint"] == "here" for f in found)
