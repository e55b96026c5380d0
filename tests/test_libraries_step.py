"""The libraries and check-constraints steps on judged libraries."""
import csv
import json

import flop_case as case
import pytest

from scant_margin import characterise, check_constraints as cc, cli, constraints, liberty, netlist
from scant_margin.errors import LibertyError, RunError

FLOP, INV = case.FLOP, "INVx1_ASAP7_75t_R"
OTHER = "dv12p5_vw550"  # a second held-out point with the same neighbouring fit points


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Results in a folder of the test's own, a fake direct search, and no netlist written: no ngspice run."""
    cells = tmp_path / "cells"
    monkeypatch.setattr(liberty, "CELLS_DIR", cells)
    monkeypatch.setattr(liberty, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(cc, "CELLS_DIR", cells)
    monkeypatch.setattr(cc, "OUT_DIR", tmp_path / "check_constraints")
    monkeypatch.setattr(netlist, "write_cell_netlist", lambda cell, corner: tmp_path / f"{corner}_{cell}.sp")
    monkeypatch.setattr(characterise, "point_for", lambda cell, corner: f"point {corner}")
    calls = []
    monkeypatch.setattr(constraints, "search_entry", case.fake_search(calls))
    case.store_fit_points(cells)
    case.use_aid_study(monkeypatch, tmp_path, [FLOP])
    for corner in (case.HELD_OUT, OTHER):
        case.store(cells, case.flop_result(corner, predicted=True))
        case.store(cells, case.inverter_result(corner))
    return tmp_path, calls


def _move(cells, corner: str, move_ps: float) -> None:
    """Move the prediction at hold_rising fall_constraint[5][1], an entry the judge searches."""
    result = case.flop_result(corner, predicted=True)
    result["constraints"][1]["tables"]["fall_constraint"][5][1] += move_ps
    case.store(cells, result)


def _libraries(corners: str) -> int:
    print(f"libraries at {corners}")
    return cli.main(["libraries", "--cells", f"{INV},{FLOP}", "--corners", corners])


def _cells_in(path) -> list:
    return liberty.cell_names(liberty.read_library(path), path)


def _record(tmp_path, corner: str):
    rows_path, left_path = cc.record_paths(corner, tmp_path / "check_constraints")
    with open(rows_path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    return rows, json.loads(left_path.read_text())["left_out"]


def test_a_cell_past_its_bound_is_left_out_and_recorded(build, capsys):
    tmp_path, _ = build
    _move(tmp_path / "cells", case.HELD_OUT, 2.5)
    assert _libraries(case.HELD_OUT) == 0
    out = capsys.readouterr().out
    print(out)
    assert (f"W707 {FLOP} left out of the {case.HELD_OUT} library: worst +2.500 ps at hold_rising "
            "fall_constraint[5][1] (data slew 160 ps, clock slew 10 ps") in out
    library = liberty.lib_path(case.HELD_OUT, tmp_path / "lib")
    assert _cells_in(library) == [INV]
    with pytest.raises(LibertyError, match="E613"):
        liberty.read_constraints(library, FLOP)
    assert not list((tmp_path / "lib").rglob("*.tmp"))
    rows, left_out = _record(tmp_path, case.HELD_OUT)
    assert len(rows) == 28 and {r["in_library"] for r in rows} == {"False"}
    assert [(e["cell"], e["corner"]) for e in left_out] == [(FLOP, case.HELD_OUT)]
    assert left_out[0]["error_ps"] == pytest.approx(2.5, abs=1e-3)


def test_a_library_whose_every_cell_is_left_out_is_not_written(build, capsys):
    tmp_path, _ = build
    _move(tmp_path / "cells", case.HELD_OUT, -2.5)
    library = liberty.lib_path(case.HELD_OUT, tmp_path / "lib")
    library.parent.mkdir(parents=True)
    library.write_text("/* the library of an earlier build */\n")
    print(f"libraries at {case.HELD_OUT}, the flop alone")
    assert cli.main(["libraries", "--cells", FLOP, "--corners", case.HELD_OUT]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"W707 {FLOP} left out of the {case.HELD_OUT} library: worst -2.500 ps" in out
    assert f"W708 every cell at {case.HELD_OUT} was left out" in out
    assert not list((tmp_path / "lib").rglob("*.lib*"))
    assert _record(tmp_path, case.HELD_OUT)[1][0]["error_ps"] == pytest.approx(-2.5, abs=1e-3)


@pytest.mark.parametrize("move_ps", [case.BOUND_PS - 0.1, -case.BOUND_PS + 0.1])
def test_a_cell_within_its_bound_is_written(build, capsys, move_ps):
    tmp_path, calls = build
    _move(tmp_path / "cells", case.HELD_OUT, move_ps)
    assert _libraries(case.HELD_OUT) == 0
    assert "W707" not in capsys.readouterr().out
    assert _cells_in(liberty.lib_path(case.HELD_OUT, tmp_path / "lib")) == [INV, FLOP]
    rows, left_out = _record(tmp_path, case.HELD_OUT)
    assert len(rows) == len(calls) == 28 and {r["in_library"] for r in rows} == {"True"}
    assert left_out == []


def test_no_library_is_renamed_while_a_search_raises(build, monkeypatch, capsys):
    tmp_path, _ = build
    library = liberty.lib_path(case.HELD_OUT, tmp_path / "lib")
    library.parent.mkdir(parents=True)
    library.write_text("/* the library of an earlier build */\n")
    failure = RunError("E304 ngspice failed (exit 1): deck 'constraint_probe' in run folder build/runs/w0")
    monkeypatch.setattr(constraints, "search_entry",
                        case.fake_search([], failure, ("setup_rising", True, 5.0, 320.0)))
    assert _libraries(case.HELD_OUT) == 1
    err = capsys.readouterr().err
    print(err)
    assert "E304" in err
    assert library.read_text() == "/* the library of an earlier build */\n"
    assert sorted(p.name for p in (tmp_path / "lib").rglob("*")) == [case.HELD_OUT, library.name]
    assert not (tmp_path / "check_constraints").exists()


def test_fit_points_are_not_judged(build):
    tmp_path, calls = build
    case.store(tmp_path / "cells", case.inverter_result("dv0_vw500"))
    assert _libraries("dv0_vw500") == 0
    assert calls == []
    assert _cells_in(liberty.lib_path("dv0_vw500", tmp_path / "lib")) == [INV, FLOP]
    assert not (tmp_path / "check_constraints").exists()


def _check(corners: str) -> int:
    print(f"check-constraints at {corners}")
    return cli.main(["check-constraints", "--cells", f"{INV},{FLOP}", "--corners", corners])


def test_the_gate_judges_written_cells_and_notes_those_left_out(build, capsys):
    tmp_path, calls = build
    _move(tmp_path / "cells", case.HELD_OUT, 2.5)
    assert _libraries(f"{case.HELD_OUT},{OTHER}") == 0
    capsys.readouterr()
    searched = len(calls)
    assert _check(f"{case.HELD_OUT},{OTHER}") == 0
    out = capsys.readouterr().out
    print(out)
    assert f"W707 {FLOP} left out of the {case.HELD_OUT} library: worst +2.500 ps" in out
    assert "check-constraints: 28 entries; worst" in out
    with open(tmp_path / "check_constraints" / "results.csv", newline="") as fh:
        rows = list(csv.DictReader(fh))
    written = [r for r in rows if r["library"] != "left out"]
    assert {r["corner"] for r in written} == {OTHER} and len(written) == len(calls) - searched == 28
    # Check the rows of the cell left out, recorded beside them with the libraries step's error
    left_out = [r for r in rows if r["library"] == "left out"]
    assert {r["corner"] for r in left_out} == {case.HELD_OUT} and len(left_out) == 28
    assert max(abs(float(r["error_ps"])) for r in left_out) == pytest.approx(2.5)


def test_the_gate_fails_a_written_library_with_rise_and_fall_constraint_swapped(build, capsys):
    tmp_path, _ = build
    assert _libraries(case.HELD_OUT) == 0
    library = liberty.lib_path(case.HELD_OUT, tmp_path / "lib")
    assert _check(case.HELD_OUT) == 0
    text = library.read_text()
    library.write_text(text.replace("rise_constraint", "KIND_SWAPPED").replace("fall_constraint", "rise_constraint")
                       .replace("KIND_SWAPPED", "fall_constraint"))
    capsys.readouterr()
    assert _check(case.HELD_OUT) == 1
    err = capsys.readouterr().err
    print(err)
    assert "E556" in err


def test_the_gate_notes_a_cell_with_no_result(build, capsys):
    tmp_path, _ = build
    assert _libraries(case.HELD_OUT) == 0
    (tmp_path / "cells" / OTHER / f"{FLOP}.json").unlink()
    capsys.readouterr()
    assert _check(f"{case.HELD_OUT},{OTHER}") == 0
    assert f"W704 {FLOP} has no result at {OTHER}" in capsys.readouterr().out


def test_the_gate_fails_a_cell_absent_with_no_record(build, capsys):
    tmp_path, _ = build
    assert _libraries(case.HELD_OUT) == 0
    capsys.readouterr()
    assert _check(f"{case.HELD_OUT},{OTHER}") == 1  # no libraries step ran at OTHER
    err = capsys.readouterr().err
    print(err)
    assert f"E571 {FLOP} has a result at {OTHER}" in err


def test_the_liberty_step_refuses_a_predicted_cell_with_constraints(build, capsys):
    tmp_path, calls = build
    print(f"liberty at {case.HELD_OUT}")
    assert cli.main(["liberty", "--cells", f"{INV},{FLOP}", "--corners", case.HELD_OUT]) == 1
    assert "E620" in capsys.readouterr().err
    assert not liberty.lib_path(case.HELD_OUT, tmp_path / "lib").exists()
    assert calls == []
