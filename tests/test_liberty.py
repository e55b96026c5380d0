"""Liberty writer and reader."""
import json
import math
import shutil
import subprocess

import flop_case as case
import numpy as np
import pytest
from liberty.parser import parse_liberty

from scant_margin import kit, liberty
from scant_margin.errors import LibertyError

CORNER = "dv50_vw500"
CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def _delay(x1, x2, base):
    """A table that rises with slew and load, as a built one does (ps)."""
    return (base + 0.3 * np.asarray(x1)[:, None] + 3.0 * np.asarray(x2)[None, :]).tolist()


def _result(cell: str, corner: str = CORNER) -> dict:
    """A cell result as build/cells holds it, with the shipped index of each arc."""
    spec, shipped = kit.cell_spec(cell), kit.shipped_cell(cell)
    arcs = []
    for arc in spec.arcs:
        x1, x2 = (list(map(float, v)) for v in shipped.index[(arc.related_pin, arc.pin)])
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "index_1": x1, "index_2": x2, "misses": [],
                     "tables": {"cell_rise": _delay(x1, x2, 10.0), "rise_transition": _delay(x1, x2, 8.0),
                                "cell_fall": _delay(x1, x2, 9.0), "fall_transition": _delay(x1, x2, 7.0)}})
    return {"cell": cell, "corner": corner, "vdd": 0.6, "vss": 0.1, "area": shipped.area,
            "cell_class": spec.cell_class, "function": spec.function, "inputs": list(spec.inputs),
            "outputs": list(spec.outputs), "pin_cap_slew_ps": 40.0,
            "pins": {p: {"rise_capacitance": 0.5, "fall_capacitance": 0.52, "capacitance": 0.52}
                     for p in spec.inputs},
            "leakage": [{"when": "!A", "value": 30.0}, {"when": "A", "value": 40.0}], "arcs": arcs}


@pytest.fixture
def cells_dir(tmp_path, monkeypatch):
    """Results in a folder of the test's own; the module paths point there so build/ is never written."""
    cells = tmp_path / "cells"
    monkeypatch.setattr(liberty, "CELLS_DIR", cells)
    monkeypatch.setattr(liberty, "LIB_DIR", tmp_path / "lib")
    for cell in CELLS:
        _store(cells, _result(cell))
    return cells


def _store(cells, result):
    path = cells / result["corner"] / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


def _write(cells_dir):
    return liberty.write_library(CORNER, CELLS, cells_dir=cells_dir, out_dir=cells_dir.parent / "lib")


def test_supplies_of_the_grid_point_are_written(cells_dir):
    text = _write(cells_dir).read_text()
    assert "voltage_map (VDD, 0.6);" in text and "voltage_map (VSS, 0.1);" in text
    assert "nom_voltage : 0.6;" in text and "    voltage : 0.6;" in text


def test_header_values_are_the_shipped_ones(cells_dir):
    lib = parse_liberty(_write(cells_dir).read_text())
    for key, value in kit.read_header("INVBUF").pct.items():
        assert float(lib[key]) == value
    driver = kit.read_header("INVBUF").driver
    [wave] = lib.get_groups("normalized_driver_waveform")
    written = np.array([[float(v) for v in str(row).strip('"').split(",")] for row in wave["values"]])
    assert written == pytest.approx(driver.times, rel=1e-5)


def test_table_value_reads_back(cells_dir):
    lib = parse_liberty(_write(cells_dir).read_text())
    pin_y = lib.get_group("cell", "NAND2xp5_ASAP7_75t_R").get_group("pin", "Y")
    timing = [t for t in pin_y.get_groups("timing") if str(t["related_pin"]).strip('"') == "B"][0]
    values = timing.get_group("cell_fall").get_array("values")
    x1, x2 = kit.shipped_cell("NAND2xp5_ASAP7_75t_R").index[("B", "Y")]
    assert values[2][3] == pytest.approx(9.0 + 0.3 * x1[2] + 3.0 * x2[3], rel=1e-5)


def test_opensta_reads_the_library_with_no_warning(cells_dir, tmp_path):
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {_write(cells_dir)}\n"
                      "puts [get_full_name [get_lib_cells */NAND2xp5_ASAP7_75t_R]]\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert f"scant_margin_{CORNER}/NAND2xp5_ASAP7_75t_R" in output


def _spoil_table(cells_dir, spoil):
    result = _result(CELLS[0])
    spoil(result["arcs"][0]["tables"])
    _store(cells_dir, result)


def test_table_of_wrong_shape_fails(cells_dir):
    _spoil_table(cells_dir, lambda t: t["cell_rise"].pop())
    with pytest.raises(LibertyError, match="E601"):
        _write(cells_dir)


def test_table_with_nan_fails(cells_dir):
    _spoil_table(cells_dir, lambda t: t["fall_transition"][3].__setitem__(4, math.nan))
    with pytest.raises(LibertyError, match="E602"):
        _write(cells_dir)


def test_garbled_result_file_fails(cells_dir):
    (cells_dir / CORNER / f"{CELLS[1]}.json").write_text('{"cell": "NAND2xp5_ASAP7_75t_R", "arcs": [')
    with pytest.raises(LibertyError, match="E606"):
        _write(cells_dir)


def test_result_for_another_corner_fails(cells_dir):
    result = _result(CELLS[1], corner="dv0_vw700")
    (cells_dir / CORNER / f"{CELLS[1]}.json").write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="E609"):
        _write(cells_dir)


def test_no_partial_library_is_left_after_a_failure(cells_dir):
    _spoil_table(cells_dir, lambda t: t["cell_rise"].pop())
    with pytest.raises(LibertyError):
        _write(cells_dir)
    assert not list((cells_dir.parent / "lib").rglob("*.lib*"))


def test_arc_that_misses_its_refinement_bound_is_left_out(cells_dir):
    # Mark a table still missing its refinement bound at the cap: it is left out and listed
    result = _result("INVx1_ASAP7_75t_R")
    result["arcs"][0]["misses"] = [{"axis": 1, "interval": [160.0, 320.0], "excess_ps": 0.4}]
    _store(cells_dir, result)
    inv = _write(cells_dir).read_text().split("cell (INVx1_ASAP7_75t_R)")[1].split("cell (")[0]
    assert "timing ()" not in inv and "pin (Y)" in inv


# ---------------------------------------------------------------- reader of constraint tables


@pytest.fixture
def flop_library(cells_dir):
    """The flop written beside the inverter; every entry of its constraint tables differs."""
    case.store(cells_dir, case.flop_result(CORNER, predicted=True))
    return liberty.write_library(CORNER, [CELLS[0], case.FLOP], cells_dir=cells_dir,
                                 out_dir=cells_dir.parent / "lib")


def test_reader_returns_what_the_writer_wrote(cells_dir, flop_library):
    written = case.flop_result(CORNER, predicted=True)["constraints"]
    read = liberty.read_constraints(flop_library, case.FLOP)
    print(f"{len(read)} constraint groups read from {flop_library.name}")
    assert [(g["pin"], g["related_pin"], g["timing_type"]) for g in read] == \
        [(w["pin"], w["related_pin"], w["timing_type"]) for w in written]
    for g, w in zip(read, written):
        assert g["index_1"] == w["index_1"] and g["index_2"] == w["index_2"]
        assert list(g["tables"]) == ["rise_constraint", "fall_constraint"]
        for kind, values in w["tables"].items():
            assert len(set(np.ravel(values))) == np.size(values)
            assert np.array(g["tables"][kind]) == pytest.approx(np.array(values), rel=1e-6)
    assert liberty.read_constraints(flop_library, CELLS[0]) == []


def test_reader_of_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="E611"):
        liberty.read_constraints(tmp_path / "none.lib", case.FLOP)


def test_reader_of_a_garbled_file_fails(flop_library):
    flop_library.write_text(flop_library.read_text()[:-400])
    with pytest.raises(LibertyError, match="E612"):
        liberty.read_constraints(flop_library, case.FLOP)


def test_reader_of_an_absent_cell_fails(flop_library):
    with pytest.raises(LibertyError, match=f"E613 .* no cell {CELLS[1]}"):
        liberty.read_constraints(flop_library, CELLS[1])


def _edit_constraint(library, old: str, new: str) -> None:
    """Replace the first `old` in the flop's pin D, whose first table is setup_rising rise_constraint."""
    text = library.read_text()
    at = text.index("pin (D)")
    assert old in text[at:]
    library.write_text(text[:at] + text[at:].replace(old, new, 1))


@pytest.mark.parametrize("old, new, number", [
    ('"20.2275, 20.105, ', '"20.2275, ', "E614"),  # a row one entry short
    ('"20.2275, 20.105', '"20.2275, x20.105', "E615"),
    ('index_2 ("5, 10, 20, 40, 80, 160, 320");', "", "E616"),
    ("timing_type : setup_rising;", "", "E617"),
])
def test_reader_of_a_spoilt_constraint_table_fails(flop_library, old, new, number):
    _edit_constraint(flop_library, old, new)
    with pytest.raises(LibertyError, match=number):
        liberty.read_constraints(flop_library, case.FLOP)


def test_reader_of_rise_and_fall_on_different_indexes_fails(flop_library):
    text = flop_library.read_text()
    at = text.index("fall_constraint (")
    flop_library.write_text(text[:at] + text[at:].replace('index_1 ("5, 10,', 'index_1 ("6, 10,', 1))
    with pytest.raises(LibertyError, match="E618"):
        liberty.read_constraints(flop_library, case.FLOP)


def test_reader_of_a_table_stated_twice_fails(flop_library):
    _edit_constraint(flop_library, "timing_type : hold_rising;", "timing_type : setup_rising;")
    with pytest.raises(LibertyError, match="E619 .* setup_rising .* twice"):
        liberty.read_constraints(flop_library, case.FLOP)


NEGATIVE_EDGE = "DFFLQNx2_ASAP7_75t_R"


@pytest.fixture
def negative_edge_library(cells_dir):
    """The negative-edge flop written beside the inverter."""
    case.store(cells_dir, case.flop_result(CORNER, predicted=True, cell=NEGATIVE_EDGE))
    return liberty.write_library(CORNER, [CELLS[0], NEGATIVE_EDGE], cells_dir=cells_dir,
                                 out_dir=cells_dir.parent / "lib")


def test_negative_edge_flop_is_written_on_the_falling_clock(negative_edge_library):
    lib = parse_liberty(negative_edge_library.read_text())
    cell = lib.get_group("cell", NEGATIVE_EDGE)
    ff = cell.get_groups("ff")[0]
    print(f"ff ({', '.join(str(a) for a in ff.args)}) clocked_on {ff['clocked_on']}")
    assert str(ff["clocked_on"]).strip('"') == "!CLK"
    [arc] = cell.get_group("pin", "QN").get_groups("timing")
    assert str(arc["timing_type"]) == "falling_edge"
    types = [str(t["timing_type"]) for t in cell.get_group("pin", "D").get_groups("timing")]
    assert types == ["setup_falling", "hold_falling"]


def test_reader_returns_the_falling_edge_checks(negative_edge_library):
    written = case.flop_result(CORNER, predicted=True, cell=NEGATIVE_EDGE)["constraints"]
    read = liberty.read_constraints(negative_edge_library, NEGATIVE_EDGE)
    print(f"{len(read)} constraint groups read: {[g['timing_type'] for g in read]}")
    assert [g["timing_type"] for g in read] == ["setup_falling", "hold_falling"]
    for g, w in zip(read, written):
        assert (g["pin"], g["related_pin"], g["index_1"], g["index_2"]) == \
            (w["pin"], w["related_pin"], w["index_1"], w["index_2"])
        for kind, values in w["tables"].items():
            assert np.array(g["tables"][kind]) == pytest.approx(np.array(values), rel=1e-6)


def test_opensta_reads_the_negative_edge_flop_with_no_warning(negative_edge_library, tmp_path):
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {negative_edge_library}\n"
                      f"puts [get_full_name [get_lib_cells */{NEGATIVE_EDGE}]]\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert f"scant_margin_{CORNER}/{NEGATIVE_EDGE}" in output
