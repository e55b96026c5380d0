"""Derate factors and the SDC."""
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from scant_margin import derate, kit, liberty
from scant_margin.errors import ScantError

SAMPLES = Path(__file__).resolve().parent.parent / "liberty" / "samples"
CORNER = "dv50_vw500"
FRESH = "dv0_vw500"
AGED_SAMPLE = SAMPLES / f"scant_margin_{CORNER}.lib"
INV, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
NAND, DFF = "NAND2xp5_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"
SAMPLE_CELLS = [INV, NAND, DFF]

CELL_RE = re.compile(r"^  cell \((\S+)\) \{")
TYPE_RE = re.compile(r"^\s*timing_type : (\w+);")
TABLE_RE = re.compile(r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint) \(")
ROW_RE = re.compile(r'^(\s*)"([^"]*)"(.*)$')


@dataclass(frozen=True)
class Where:
    """One entry of a library being derived."""

    cell: str
    timing_type: str
    table: str
    i: int
    j: int


def unchanged(where: Where, value: float) -> float:
    return value


def with_copy(text: str, cell: str, copy: str, sense: str | None = None) -> str:
    """The library text with a second cell: `cell`'s group under the name `copy`, its timing_sense
    replaced where `sense` is given."""
    lines = text.splitlines()
    start = lines.index(f"  cell ({cell}) {{")
    end = lines.index("  }", start)
    block = [f"  cell ({copy}) {{"] + lines[start + 1:end + 1]
    if sense is not None:
        block = [re.sub(r"timing_sense : \w+;", f"timing_sense : {sense};", b) for b in block]
    last = len(lines) - 1 - lines[::-1].index("}")
    return "\n".join(lines[:last] + block + lines[last:]) + "\n"


def derive(path: Path, corner: str, change=unchanged, source: Path = AGED_SAMPLE, copy=None) -> Path:
    """A library of `corner` made from a committed sample: every table entry passed through
    change(where, value), and `copy` (cell, name, sense) adding a second cell of a class."""
    text = source.read_text()
    if copy is not None:
        text = with_copy(text, *copy)
    source_corner = source.stem.removeprefix("scant_margin_")
    out, cell, timing_type, table, row = [], None, None, None, None
    for line in text.splitlines():
        if (match := CELL_RE.match(line)) is not None:
            cell = match[1]
        elif (match := TYPE_RE.match(line)) is not None:
            timing_type = match[1]
        elif (match := TABLE_RE.match(line)) is not None:
            table, row = match[1], None
        elif line.strip().startswith("values (") and cell is not None:
            row = 0
        elif line.strip() == ");":
            row = None
        elif row is not None and (match := ROW_RE.match(line)) is not None:
            values = [change(Where(cell, timing_type, table, row, j), float(v)) for j, v in
                      enumerate(match[2].split(","))]
            line = f'{match[1]}"{", ".join(repr(float(v)) for v in values)}"{match[3]}'
            row += 1
        out.append(line)
    path.write_text("\n".join(out).replace(source_corner, corner) + "\n")
    return path


def scaled(ratios: dict, default: float = 1.0):
    """A change that divides each delay table by its ratio: {(cell, table): r} or {(cell, table, i, j): r}."""
    def change(where: Where, value: float) -> float:
        if where.table not in ("cell_rise", "cell_fall"):
            return value
        r = ratios.get((where.cell, where.table, where.i, where.j), ratios.get((where.cell, where.table), default))
        return value / r
    return change


@pytest.fixture(scope="module")
def fresh_library(tmp_path_factory):
    """The fresh library of the aged sample's window, made in the test from the committed dv50_vw500
    sample: cell_rise about 1.35 times shorter, cell_fall 1.25, setup 1.1 times smaller, hold 1.05."""
    def change(where: Where, value: float) -> float:
        if where.table in ("cell_rise", "cell_fall"):
            return value / ((1.35 if where.table == "cell_rise" else 1.25) + 0.01 * where.i - 0.005 * where.j)
        if where.table in ("rise_constraint", "fall_constraint"):
            return value / (1.1 if where.timing_type.startswith("setup") else 1.05)
        return value
    return derive(tmp_path_factory.mktemp("fresh") / f"scant_margin_{FRESH}.lib", FRESH, change)


def spread(result: derate.Factors, klass: str, edge: str) -> tuple[float, float]:
    line = {(l.early_late): l.factor for l in result.lines
            if l.kind == "cell_delay" and l.cell_class == klass and l.edge == edge}
    return line["early"], line["late"]


# ---------------------------------------------------------------- OpenSTA's keys and the classes


@pytest.mark.parametrize("timing_type, sense, table, key", [
    ("combinational", "positive_unate", "cell_rise", "rise"),
    ("combinational", "positive_unate", "cell_fall", "fall"),
    ("combinational", "negative_unate", "cell_rise", "fall"),
    ("combinational", "negative_unate", "cell_fall", "rise"),
    ("rising_edge", "non_unate", "cell_rise", "rise"),
    ("rising_edge", "non_unate", "cell_fall", "rise"),
    ("falling_edge", "non_unate", "cell_rise", "fall"),
    ("falling_edge", "non_unate", "cell_fall", "fall"),
    ("combinational_rise", "positive_unate", "cell_rise", "rise"),
    ("combinational_fall", "positive_unate", "cell_fall", "fall"),
])
def test_delay_key_is_the_input_edge(timing_type, sense, table, key):
    print(f"{timing_type} {sense} {table} -> -{key}")
    assert derate.delay_key(timing_type, sense, table) == key


def test_inverter_falling_output_is_keyed_rise():
    # Read the arc as the written library states it: -rise scales INVx1's falling output
    group = liberty.read_delays(AGED_SAMPLE, INV)
    assert [(g["related_pin"], g["pin"], g["timing_type"], g["timing_sense"]) for g in group] == \
        [("A", "Y", "combinational", "negative_unate")]
    key = derate.delay_key(group[0]["timing_type"], group[0]["timing_sense"], "cell_fall")
    print(f"INVx1 cell_fall -> -{key}")
    assert key == "rise"
    assert derate.delay_key(group[0]["timing_type"], group[0]["timing_sense"], "cell_rise") == "fall"


@pytest.mark.parametrize("timing_type, sense, table, code", [
    ("combinational", "non_unate", "cell_rise", "E903"),
    ("three_state_enable", "positive_unate", "cell_rise", "E903"),
    ("combinational", "negative_unate", "rise_transition", "E902"),
])
def test_delay_key_refuses_what_has_no_key(timing_type, sense, table, code):
    with pytest.raises(derate.DerateError, match=code):
        derate.delay_key(timing_type, sense, table)


def test_check_key_is_the_constrained_edge():
    assert derate.check_key("rise_constraint") == "rise"
    assert derate.check_key("fall_constraint") == "fall"
    with pytest.raises(derate.DerateError, match="E904"):
        derate.check_key("cell_rise")


def test_cell_classes_from_the_cell_file():
    expected = {INV: "inverter", INV2: "inverter", NAND: "nand2", "NAND2x1_ASAP7_75t_R": "nand2",
                DFF: "positive-edge flop", "DFFLQNx2_ASAP7_75t_R": "negative-edge flop",
                "DHLx1_ASAP7_75t_R": "latch", "DLLx1_ASAP7_75t_R": "latch", "ICGx1_ASAP7_75t_R": "clock gate",
                "SDFHx1_ASAP7_75t_R": "scan flop"}
    got = {cell: derate.cell_class(kit.cell_spec(cell)) for cell in expected}
    print(got)
    assert got == expected
    assert derate.CLASSES == ("inverter", "nand2", "positive-edge flop", "negative-edge flop", "latch",
                              "clock gate", "scan flop")


def test_unknown_cell_class_fails():
    spec = replace(kit.cell_spec(INV), cell_class="mux")
    with pytest.raises(derate.DerateError, match="E901"):
        derate.cell_class(spec)


def test_fresh_corner_is_the_same_window():
    assert derate.fresh_corner("dv50_vw500") == "dv0_vw500"
    assert derate.fresh_corner("dv37p5_vw550") == "dv0_vw550"
    assert derate.fresh_corner("dv0_vw700") == "dv0_vw700"
    with pytest.raises(ScantError, match="E107"):
        derate.fresh_corner("dv50_vw450")


# ---------------------------------------------------------------- the delay reader


def test_read_delays_of_the_sample():
    groups = {cell: liberty.read_delays(AGED_SAMPLE, cell) for cell in SAMPLE_CELLS}
    for cell, read in groups.items():
        print(cell, [(g["related_pin"], g["timing_type"], sorted(g["tables"])) for g in read])
    assert [g["related_pin"] for g in groups[NAND]] == ["A", "B"]
    flop = groups[DFF][0]
    assert (flop["pin"], flop["related_pin"], flop["timing_type"], flop["timing_sense"], flop["when"]) == \
        ("QN", "CLK", "rising_edge", "non_unate", "")
    assert sorted(flop["tables"]) == sorted(liberty.DELAY_KINDS)
    assert flop["index_2"][-1] == 46.08 and len(flop["tables"]["cell_fall"]) == len(flop["index_1"])
    assert groups[INV][0]["tables"]["cell_fall"][0][0] == 15.7037


def test_read_delays_of_a_missing_cell_fails():
    with pytest.raises(ScantError, match=f"E613 .*{INV2}"):
        liberty.read_delays(AGED_SAMPLE, INV2)


def test_read_delays_of_a_garbled_table_fails(tmp_path):
    text = AGED_SAMPLE.read_text()
    at = text.index("cell_fall (delay_template_7x7_x1)")
    row = text.index('"15.7037, ', at)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:row] + text[row:].replace('"15.7037, 22.8853, ', '"15.7037, ', 1))
    with pytest.raises(ScantError, match="E614 .*INVx1_ASAP7_75t_R.*cell_fall"):
        liberty.read_delays(bad, INV)


def test_read_delays_of_a_group_without_sense_fails(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(AGED_SAMPLE.read_text().replace("timing_sense : negative_unate;", "", 1))
    with pytest.raises(ScantError, match="E633 .*timing_sense"):
        liberty.read_delays(bad, INV)


# ---------------------------------------------------------------- delay factors


def two_inverters(tmp_path: Path, aged_change, fresh_change, sense=None) -> tuple[Path, Path]:
    aged = derive(tmp_path / f"scant_margin_{CORNER}.lib", CORNER, aged_change, copy=(INV, INV2, sense))
    fresh = derive(tmp_path / f"scant_margin_{FRESH}.lib", FRESH, fresh_change, copy=(INV, INV2, sense))
    return aged, fresh


@pytest.mark.parametrize("high, low", [(INV, INV2), (INV2, INV)])
def test_greatest_and_least_ratio_over_two_cells(tmp_path, high, low):
    # Put the greatest ratio in one inverter and the least in the other, then the other way round
    ratios = {(INV, "cell_fall"): 1.30, (INV2, "cell_fall"): 1.40, (high, "cell_fall", 2, 3): 1.50,
              (low, "cell_fall", 5, 1): 1.10, (INV, "cell_rise"): 1.25, (INV2, "cell_rise"): 1.45}
    aged, fresh = two_inverters(tmp_path, unchanged, scaled(ratios))
    result = derate.factors(aged, fresh, CORNER, [INV, INV2])
    rise, fall = result.ratios[("inverter", "rise")], result.ratios[("inverter", "fall")]
    print(f"-rise {rise.least.ratio:.6f} at {rise.least.name}, {rise.greatest.ratio:.6f} at {rise.greatest.name}")
    assert (rise.greatest.cell, rise.greatest.table, rise.greatest.i, rise.greatest.j) == (high, "cell_fall", 2, 3)
    assert (rise.least.cell, rise.least.table, rise.least.i, rise.least.j) == (low, "cell_fall", 5, 1)
    assert spread(result, "inverter", "rise") == pytest.approx((1.10, 1.50), abs=1.01e-6)
    assert spread(result, "inverter", "fall") == pytest.approx((1.25, 1.45), abs=1.01e-6)
    assert rise.entries == fall.entries == 2 * 49
    # Write the late factor at or above the greatest ratio, the early one at or below the least
    early, late = spread(result, "inverter", "rise")
    assert late >= rise.greatest.ratio and early <= rise.least.ratio
    assert all(l.cells == (INV, INV2) for l in result.lines)


def test_negative_and_positive_unate_tables_in_one_class(tmp_path):
    # INVx2's copy is stated positive_unate: its cell_rise joins INVx1's cell_fall under -rise
    ratios = {(INV, "cell_fall"): 1.2, (INV2, "cell_rise"): 1.6, (INV, "cell_rise"): 1.7, (INV2, "cell_fall"): 1.1}
    aged, fresh = two_inverters(tmp_path, unchanged, scaled(ratios), sense="positive_unate")
    result = derate.factors(aged, fresh, CORNER, [INV, INV2])
    rise, fall = result.ratios[("inverter", "rise")], result.ratios[("inverter", "fall")]
    print(f"-rise {spread(result, 'inverter', 'rise')}, -fall {spread(result, 'inverter', 'fall')}")
    assert spread(result, "inverter", "rise") == pytest.approx((1.2, 1.6), abs=1.01e-6)
    assert spread(result, "inverter", "fall") == pytest.approx((1.1, 1.7), abs=1.01e-6)
    assert (rise.least.cell, rise.least.table, rise.greatest.cell, rise.greatest.table) == \
        (INV, "cell_fall", INV2, "cell_rise")
    assert (fall.least.cell, fall.least.table, fall.greatest.cell, fall.greatest.table) == \
        (INV2, "cell_fall", INV, "cell_rise")


def test_factors_of_the_sample_over_its_fresh_library(fresh_library):
    result = derate.factors(AGED_SAMPLE, fresh_library, CORNER, SAMPLE_CELLS)
    for line in result.lines:
        print(line.cell_class, line.kind, line.early_late, line.edge, line.factor)
    # Key clock-to-Q under the rising clock alone: no -fall delay line for the flop
    flop = [(l.kind, l.early_late, l.edge) for l in result.lines if l.cell_class == "positive-edge flop"]
    assert ("cell_delay", "late", "rise") in flop and ("cell_delay", "late", "fall") not in flop
    # Take the fresh tables' ratios of the test, 1.35 (cell_rise) or 1.25 (cell_fall) + 0.01 i - 0.005 j:
    # an inverting cell's -rise holds its cell_fall, the flop's -rise both
    for klass in ("inverter", "nand2"):
        assert spread(result, klass, "rise") == pytest.approx((1.22, 1.31), abs=1.01e-6)
        assert spread(result, klass, "fall") == pytest.approx((1.32, 1.41), abs=1.01e-6)
    assert spread(result, "positive-edge flop", "rise") == pytest.approx((1.22, 1.41), abs=1.01e-6)
    assert {(l.early_late, l.edge): l.factor for l in result.lines if l.kind == "cell_check"} == \
        pytest.approx({("late", "rise"): 1.1, ("late", "fall"): 1.1, ("early", "rise"): 1.05, ("early", "fall"): 1.05},
                      abs=1e-6)
    assert not result.check_misses


def test_a_stated_range_selects_its_entries(fresh_library):
    result = derate.factors(AGED_SAMPLE, fresh_library, CORNER, [INV], slews=(10, 80), loads=(1.44, 5.76))
    # Take rows 1..4 and columns 1..3 of cell_rise's ratios 1.35 + 0.01 i - 0.005 j
    print(result.ratios[("inverter", "fall")])
    assert spread(result, "inverter", "fall") == pytest.approx((1.345, 1.385), abs=1.01e-6)
    assert result.ratios[("inverter", "rise")].entries == 4 * 3


def test_a_stated_range_at_the_ends_of_the_index_passes(fresh_library):
    whole = derate.factors(AGED_SAMPLE, fresh_library, CORNER, [INV, NAND])
    stated = derate.factors(AGED_SAMPLE, fresh_library, CORNER, [INV, NAND], slews=(5, 320), loads=(0.72, 23.04))
    print(f"{len(stated.lines)} lines over slews 5-320 ps, loads 0.72-23.04 fF")
    assert stated.ratios[("nand2", "fall")].entries < whole.ratios[("nand2", "fall")].entries


@pytest.mark.parametrize("slews, loads, code, named", [
    ((5, 320.001), None, "E906", "INVx1_ASAP7_75t_R Y combinational related to A cell_rise index_1"),
    ((4.999, 320), None, "E906", "index_1"),
    (None, (0.72, 46.08), "E906", "NAND2xp5_ASAP7_75t_R Y combinational related to A cell_rise index_2"),
    ((6, 9), None, "E907", "index_1"),
    ((80, 10), None, "E905", ""),
])
def test_a_stated_range_past_the_index_or_empty_fails(fresh_library, slews, loads, code, named):
    with pytest.raises(derate.DerateError, match=code) as caught:
        derate.factors(AGED_SAMPLE, fresh_library, CORNER, [INV, NAND], slews=slews, loads=loads)
    print(caught.value)
    assert named in str(caught.value)


def test_select_just_inside_and_just_past():
    index = (5.0, 10.0, 20.0)
    assert derate.select(index, (5.0, 20.0), "t") == (0, 1, 2)
    assert derate.select(index, (5.001, 19.999), "t") == (1,)
    assert derate.select(index, None, "t") == (0, 1, 2)
    for span in ((4.999, 20.0), (5.0, 20.001)):
        with pytest.raises(derate.DerateError, match="E906"):
            derate.select(index, span, "t")
    with pytest.raises(derate.DerateError, match="E907"):
        derate.select(index, (11.0, 19.0), "t")


def test_a_dv0_corner_has_every_factor_one():
    sample = SAMPLES / "scant_margin_dv0_vw700.lib"
    result = derate.factors(sample, sample, "dv0_vw700", SAMPLE_CELLS)
    print(f"{len(result.lines)} lines at dv0_vw700")
    assert len(result.lines) == 2 * 2 + 2 * 2 + 2 + 4
    assert all(line.factor == 1.0 for line in result.lines)
    assert all(fit.error_ps == 0.0 for fit in result.checks)


# ---------------------------------------------------------------- missing and garbled inputs


def test_a_missing_library_fails(tmp_path, fresh_library):
    with pytest.raises(derate.DerateError, match="E908 .*missing"):
        derate.factors(tmp_path / "scant_margin_dv50_vw500.lib", fresh_library, CORNER, SAMPLE_CELLS)
    with pytest.raises(derate.DerateError, match="E908 .*missing"):
        derate.factors(AGED_SAMPLE, tmp_path / "none.lib", CORNER, SAMPLE_CELLS)


def test_a_garbled_library_fails(tmp_path, fresh_library):
    bad = tmp_path / "scant_margin_dv50_vw500.lib"
    text = AGED_SAMPLE.read_text()
    bad.write_text(text[:len(text) // 2])
    with pytest.raises(ScantError, match="E612 .*garbled"):
        derate.factors(bad, fresh_library, CORNER, SAMPLE_CELLS)


def test_a_library_lacking_a_cell_of_the_class_fails(tmp_path):
    aged = derive(tmp_path / "aged.lib", CORNER, copy=(INV, INV2, None))
    fresh = derive(tmp_path / "fresh.lib", FRESH)
    with pytest.raises(derate.DerateError, match=f"E909 .*fresh.lib lacks {INV2} \\(class inverter\\)"):
        derate.factors(aged, fresh, CORNER, [INV, INV2])


def test_libraries_of_other_grid_points_fail(fresh_library):
    with pytest.raises(derate.DerateError, match="E918"):
        derate.factors(fresh_library, AGED_SAMPLE, CORNER, SAMPLE_CELLS)
    with pytest.raises(derate.DerateError, match="E918"):
        derate.factors(AGED_SAMPLE, SAMPLES / "scant_margin_dv0_vw700.lib", CORNER, SAMPLE_CELLS)


def test_a_table_in_one_library_only_fails(tmp_path, fresh_library):
    text = AGED_SAMPLE.read_text()
    start = text.index("        cell_fall (delay_template_7x7_x1)")
    end = text.index("        }\n", start) + len("        }\n")
    aged = tmp_path / f"scant_margin_{CORNER}.lib"
    aged.write_text(text[:start] + text[end:])
    with pytest.raises(derate.DerateError, match="E911 .*INVx1_ASAP7_75t_R .*cell_fall"):
        derate.factors(aged, fresh_library, CORNER, SAMPLE_CELLS)


def test_a_table_on_another_index_fails(tmp_path, fresh_library):
    text = AGED_SAMPLE.read_text()
    aged = tmp_path / f"scant_margin_{CORNER}.lib"
    aged.write_text(text.replace('index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08")',
                                 'index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.09")'))
    with pytest.raises(derate.DerateError, match="E912 .*index"):
        derate.factors(aged, fresh_library, CORNER, SAMPLE_CELLS)


def test_a_delay_that_is_not_positive_fails(tmp_path, fresh_library):
    aged = derive(tmp_path / f"scant_margin_{CORNER}.lib", CORNER,
                  lambda w, v: -v if (w.cell, w.table, w.i, w.j) == (NAND, "cell_rise", 3, 3) else v)
    with pytest.raises(derate.DerateError, match="E913 .*NAND2xp5_ASAP7_75t_R"):
        derate.factors(aged, fresh_library, CORNER, SAMPLE_CELLS)


# ---------------------------------------------------------------- check factors


@pytest.mark.parametrize("aged", [[8.01, 11.99], [11.99, 8.01]])
def test_a_check_factor_leaving_1p99_ps(aged):
    factor, error, worst = derate.check_factor([10.0, 10.0], aged)
    print(f"factor {factor}, error {error:.4f} ps at {worst}")
    assert factor == 1.0 and error == pytest.approx(1.99) and error <= derate.CHECK_BOUND_PS


@pytest.mark.parametrize("aged", [[7.99, 12.01], [12.01, 7.99]])
def test_a_check_factor_leaving_2p01_ps(aged):
    factor, error, worst = derate.check_factor([10.0, 10.0], aged)
    assert factor == 1.0 and error == pytest.approx(2.01) and error > derate.CHECK_BOUND_PS
    assert worst == aged.index(max(aged, key=lambda v: abs(v - 10.0)))


def test_a_check_factor_crossing_zero():
    fresh = np.array([-40.0, -5.0, 0.5, 12.0, 80.0])
    factor, error, _ = derate.check_factor(fresh, 1.25 * fresh)
    print(f"factor {factor}, error {error:.2e} ps")
    assert factor == 1.25 and error < 1e-9
    # Balance the two worst entries: 10 f - 13 = -(30 f - 33) at f = 1.15, leaving 1.5 ps
    factor, error, _ = derate.check_factor([10.0, 30.0, -20.0], [13.0, 33.0, -23.0])
    assert factor == pytest.approx(1.15, abs=1e-6) and error == pytest.approx(1.5, abs=1e-5)


def test_a_check_needing_more_than_two_misses():
    # Take a flop's hold fall_constraint of -0.84 ps fresh and -9.82 ps aged
    factor, error, _ = derate.check_factor([-0.84], [-9.82])
    print(f"factor {factor}, error {error:.2f} ps")
    assert factor == derate.FACTOR_LIMIT and error == pytest.approx(9.82 - 2 * 0.84)
    assert error > 8.0


def test_a_check_factor_stays_positive():
    factor, error, _ = derate.check_factor([10.0], [-10.0])
    assert factor == derate.STEP and error == pytest.approx(10.0, abs=1e-4)
    factor, error, _ = derate.check_factor([0.0, 0.0], [1.0, -3.0])
    assert factor == 1.0 and error == 3.0


@pytest.mark.parametrize("fresh, aged", [([1.0, 2.0], [1.0]), ([], []), ([1.0, math.nan], [1.0, 2.0])])
def test_check_values_that_do_not_pair_fail(fresh, aged):
    with pytest.raises(derate.DerateError, match="E916"):
        derate.check_factor(fresh, aged)


def flop_checks(tmp_path: Path, fresh_change) -> derate.Factors:
    fresh = derive(tmp_path / f"scant_margin_{FRESH}.lib", FRESH, fresh_change)
    return derate.factors(AGED_SAMPLE, fresh, CORNER, [DFF])


@pytest.mark.parametrize("offset, kept", [(1.99, True), (2.01, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_check_lines_within_two_ps_are_kept(tmp_path, offset, kept, order):
    # Move two positive setup rise_constraint entries apart by the offset, in both orders
    def change(w: Where, value: float) -> float:
        if (w.timing_type, w.table) == ("setup_rising", "rise_constraint") and (w.i, w.j) in ((0, 0), (1, 1)):
            return value + (order if (w.i, w.j) == (0, 0) else -order) * offset
        return value
    result = flop_checks(tmp_path, change)
    fit = [f for f in result.checks if (f.check, f.edge) == ("setup", "rise")][0]
    print(f"setup -rise factor {fit.factor}, {fit.error_ps:.4f} ps at {fit.worst.name}")
    assert fit.factor == pytest.approx(1.0, abs=1e-6) and fit.error_ps == pytest.approx(offset, abs=1e-4)
    assert (fit.line in result.lines) is kept
    assert (fit in result.check_misses) is not kept
    assert fit.early_late == "late" and fit.line.kind == "cell_check"


def test_a_flop_hold_that_no_factor_meets_misses(tmp_path):
    # Take data 320 ps (index_1) and clock 80 ps (index_2): -0.84 ps fresh against -9.82 ps aged
    def aged_change(w: Where, value: float) -> float:
        return -9.82 if (w.timing_type, w.table, w.i, w.j) == ("hold_rising", "fall_constraint", 6, 4) else value

    def fresh_change(w: Where, value: float) -> float:
        return -0.84 if (w.timing_type, w.table, w.i, w.j) == ("hold_rising", "fall_constraint", 6, 4) else value
    aged = derive(tmp_path / f"scant_margin_{CORNER}.lib", CORNER, aged_change)
    fresh = derive(tmp_path / f"scant_margin_{FRESH}.lib", FRESH, fresh_change)
    result = derate.factors(aged, fresh, CORNER, [DFF])
    assert [(m.check, m.edge, m.early_late) for m in result.check_misses] == [("hold", "fall", "early")]
    miss = result.check_misses[0]
    print(f"hold -fall: factor {miss.factor}, {miss.error_ps:.2f} ps at {miss.worst.name} "
          f"(data {miss.worst.index_1:g} ps, clock {miss.worst.index_2:g} ps)")
    # Take the error at the R22 entry itself: the least largest error may be shared by another entry
    at_entry = abs(miss.factor * -0.84 - -9.82)
    print(f"at data 320 ps, clock 80 ps: {at_entry:.2f} ps")
    assert at_entry > 8.0 and miss.error_ps > 8.0 and miss.factor <= derate.FACTOR_LIMIT
    assert not [l for l in result.lines if (l.kind, l.early_late, l.edge) == ("cell_check", "early", "fall")]
    assert len([l for l in result.lines if l.kind == "cell_check"]) == 3


def test_a_check_group_with_when_states_only_fails(tmp_path, fresh_library):
    aged = tmp_path / f"scant_margin_{CORNER}.lib"
    aged.write_text(AGED_SAMPLE.read_text().replace("timing_type : hold_rising;",
                                                    'when : "!SE";\n        timing_type : hold_rising;'))
    with pytest.raises(derate.DerateError, match="E914"):
        derate.factors(aged, fresh_library, CORNER, [DFF])


# ---------------------------------------------------------------- the SDC


def sample_sdc(fresh_library) -> derate.Sdc:
    result = derate.factors(AGED_SAMPLE, fresh_library, CORNER, SAMPLE_CELLS)
    return derate.Sdc(CORNER, FRESH, None, None, result.lines)


@pytest.mark.parametrize("slews, loads", [(None, None), ((10.0, 80.0), (0.72, 5.76))])
def test_sdc_round_trip(tmp_path, fresh_library, slews, loads):
    sdc = replace(sample_sdc(fresh_library), slews=slews, loads=loads)
    path = derate.write_sdc(sdc, tmp_path / "dv50_vw500.sdc", liberty.library_name(FRESH), fresh_library)
    text = path.read_text()
    print(text)
    assert not list(tmp_path.glob("*.tmp"))
    assert text.splitlines()[1] == "# Generated by 'scant-margin derates' (scant_margin/derate.py)"
    assert f"# fresh library: scant_margin_{FRESH} ({fresh_library})" in text
    assert f"# class inverter: {INV}" in text
    assert f"set_timing_derate -cell_delay -late -rise " in text
    assert derate.read_sdc(path) == sdc
    assert derate.applies_over(path, fresh_library) == sdc


def write_text(tmp_path, fresh_library, edit) -> Path:
    path = derate.write_sdc(sample_sdc(fresh_library), tmp_path / "x.sdc", liberty.library_name(FRESH), fresh_library)
    path.write_text(edit(path.read_text()))
    return path


@pytest.mark.parametrize("edit, code", [
    (lambda t: t.replace("[get_lib_cells {", "[get_cells {", 1), "E930"),
    (lambda t: t.replace("-cell_delay -late -rise", "-cell_delay -late -rising", 1), "E930"),
    (lambda t: t + "set_timing_derate -cell_delay -late -rise 1.1\n", "E930"),
    (lambda t: t + "# a note\n", "E929"),
    (lambda t: re.sub(r"(-late -rise )\S+", r"\g<1>0.000000", t, count=1), "E921"),
    (lambda t: re.sub(r"(-late -rise )\S+", r"\g<1>-1.100000", t, count=1), "E921"),
    (lambda t: re.sub(r"(-late -rise )\S+", r"\g<1>nan", t, count=1), "E921"),
    (lambda t: re.sub(r"(-late -rise )\S+", r"\g<1>inf", t, count=1), "E921"),
    (lambda t: re.sub(r"(-late -rise )\S+", r"\g<1>2.010000", t, count=1), "E922"),
    (lambda t: re.sub(r"# fresh library: .*\n", "", t), "E931"),
    (lambda t: re.sub(r"# slews: .*\n", "# slews: 10 to ps\n", t), "E928"),
    (lambda t: t.replace(f"{liberty.library_name(FRESH)}/{INV}", f"other/{INV}", 1), "E932"),
    (lambda t: t.replace(f"# class inverter: {INV}", f"# class inverter: {INV2}"), "E933"),
    (lambda t: t.replace("# corner: dv50_vw500", "# corner: dv25_vw500"), "E931"),
    (lambda t: t.replace("# fresh corner: dv0_vw500", "# fresh corner: dv0_vw700"), "E923"),
    (lambda t: t + t.splitlines()[-1] + "\n", "E925"),
])
def test_a_garbled_sdc_fails(tmp_path, fresh_library, edit, code):
    path = write_text(tmp_path, fresh_library, edit)
    with pytest.raises(derate.DerateError, match=code) as caught:
        derate.read_sdc(path)
    print(caught.value)


def test_a_missing_sdc_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="E927 .*missing"):
        derate.read_sdc(tmp_path / "none.sdc")


@pytest.mark.parametrize("factor, code", [(0.0, "E921"), (-1.0, "E921"), (math.inf, "E921"), (2.000001, "E922")])
def test_writing_a_bad_factor_fails_and_leaves_no_file(tmp_path, fresh_library, factor, code):
    sdc = sample_sdc(fresh_library)
    sdc = replace(sdc, lines=(replace(sdc.lines[0], factor=factor),) + sdc.lines[1:])
    path = tmp_path / "x.sdc"
    with pytest.raises(derate.DerateError, match=code):
        derate.write_sdc(sdc, path, liberty.library_name(FRESH), fresh_library)
    assert not list(tmp_path.iterdir())


def test_writing_over_another_fresh_corner_fails(tmp_path, fresh_library):
    sdc = replace(sample_sdc(fresh_library), fresh_corner="dv0_vw700")
    with pytest.raises(derate.DerateError, match="E923"):
        derate.write_sdc(sdc, tmp_path / "x.sdc", liberty.library_name(FRESH), fresh_library)


def test_a_line_for_a_class_with_no_cell_in_the_library_fails(tmp_path, fresh_library):
    sdc = sample_sdc(fresh_library)
    line = derate.DerateLine("cell_delay", "late", "rise", 1.2, "latch", ("DHLx1_ASAP7_75t_R",))
    path = derate.write_sdc(replace(sdc, lines=sdc.lines + (line,)), tmp_path / "x.sdc",
                            liberty.library_name(FRESH), fresh_library)
    assert derate.read_sdc(path).lines[-1] == line
    with pytest.raises(derate.DerateError, match="E935 .*latch line names \\['DHLx1_ASAP7_75t_R'\\]"):
        derate.applies_over(path, fresh_library)


def test_a_line_leaving_out_a_cell_of_its_class_fails(tmp_path):
    fresh = derive(tmp_path / f"scant_margin_{FRESH}.lib", FRESH, copy=(INV, INV2, None))
    line = derate.DerateLine("cell_delay", "late", "rise", 1.2, "inverter", (INV,))
    path = derate.write_sdc(derate.Sdc(CORNER, FRESH, None, None, (line,)), tmp_path / "x.sdc",
                            liberty.library_name(FRESH), fresh)
    with pytest.raises(derate.DerateError, match=f"E936 .*leaves out \\['{INV2}'\\]"):
        derate.applies_over(path, fresh)


def test_an_sdc_over_another_library_fails(tmp_path, fresh_library):
    path = derate.write_sdc(sample_sdc(fresh_library), tmp_path / "x.sdc", "scant_margin_dv0_vw700", fresh_library)
    with pytest.raises(derate.DerateError, match="E934"):
        derate.applies_over(path, fresh_library)


def test_opensta_reads_the_sdc_with_no_warning(tmp_path, fresh_library):
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    sdc = sample_sdc(fresh_library)
    path = derate.write_sdc(sdc, tmp_path / "dv50_vw500.sdc", liberty.library_name(FRESH), fresh_library)
    design = tmp_path / "top.v"
    design.write_text(f"module top (a, y);\n  input a;\n  output y;\n  {INV} u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "read.tcl"
    back = tmp_path / "back.sdc"
    script.write_text(f"read_liberty {fresh_library}\nread_verilog {design}\nlink_design top\n"
                      f"read_sdc {path}\nwrite_sdc {back}\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    # Take OpenSTA's own record of each line, written back to four decimals with equal keys merged
    recorded = opensta_derates(back.read_text())
    for line in sdc.lines:
        cells = tuple(f"{liberty.library_name(FRESH)}/{c}" for c in line.cells)
        assert recorded[(line.kind, "data", line.edge, line.early_late, cells)] == f"{line.factor:.4f}", line
    assert len({k for k in recorded if k[1] == "data"}) == len(sdc.lines)


def opensta_derates(text: str) -> dict:
    """The derates of an SDC that OpenSTA wrote: (kind, clock or data, edge, early or late, lib cells) ->
    factor text; a key it leaves out covers both of its values."""
    out = {}
    for line in (l for l in text.splitlines() if l.startswith("set_timing_derate")):
        match = re.fullmatch(r"set_timing_derate -(cell_delay|cell_check)((?: -\w+)*) (\S+) "
                             r"\[get_lib_cells \{([^{}]*)\}\]", line)
        assert match, line
        kind, options, factor, cells = match.groups()
        options = options.split()
        paths = [p for p in ("clock", "data") if f"-{p}" in options] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in options] or ["rise", "fall"]
        analyses = [a for a in ("early", "late") if f"-{a}" in options]
        for path in paths:
            for edge in edges:
                for analysis in analyses:
                    out[(kind, path, edge, analysis, tuple(cells.split()))] = factor
    return out


def inverter_hand_check(tmp_path: Path, fresh_library: Path, lines, sdc_path: Path) -> tuple[dict, dict]:
    """(OpenSTA's derated delay of one INVx1 at 20 ps and 2.88 fF per output edge, the fresh table entry
    times the late factor of the arc's input edge, read and multiplied here)."""
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    design = tmp_path / "top.v"
    design.write_text(f"module top (a, y);\n  input a;\n  output y;\n  {INV} u1 (.A(a), .Y(y));\nendmodule\n")
    # Drive the inverter at an entry of its index: input transition 20 ps, load 2.88 fF
    script = tmp_path / "hand.tcl"
    script.write_text(f"read_liberty {fresh_library}\nread_verilog {design}\nlink_design top\n"
                      "create_clock -name virtual -period 1000\nset_input_delay 0 -clock virtual [get_ports a]\n"
                      "set_output_delay 0 -clock virtual [get_ports y]\nset_input_transition 20 [get_ports a]\n"
                      f"set_load 2.88 [get_ports y]\nread_sdc {sdc_path}\n"
                      "report_checks -path_delay max -fall_to [get_ports y] -digits 4\n"
                      "report_checks -path_delay max -rise_to [get_ports y] -digits 4\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "Warning" not in output and "Error" not in output, output
    reported = {("fall" if edge == "v" else "rise"): float(delay) for delay, edge in
                re.findall(rf"^\s*([\d.]+)\s+[\d.]+ ([v^]) u1/Y \({INV}\)", output, re.M)}

    # Read the fresh table entry and multiply it by the late factor of the arc's input edge
    group = liberty.read_delays(fresh_library, INV)[0]
    i, j = group["index_1"].index(20.0), group["index_2"].index(2.88)
    late = {l.edge: l.factor for l in lines if (l.cell_class, l.kind, l.early_late) == ("inverter", "cell_delay", "late")}
    expected = {"fall": group["tables"]["cell_fall"][i][j] * late["rise"],
                "rise": group["tables"]["cell_rise"][i][j] * late["fall"]}
    print(f"\nlate factors {late}; OpenSTA u1/Y {reported}; fresh x factor {expected}")
    return reported, expected


def test_opensta_scales_the_falling_output_of_an_inverter_by_rise(tmp_path, fresh_library):
    sdc = sample_sdc(fresh_library)
    path = derate.write_sdc(sdc, tmp_path / "dv50_vw500.sdc", liberty.library_name(FRESH), fresh_library)
    reported, expected = inverter_hand_check(tmp_path, fresh_library, sdc.lines, path)
    assert reported == pytest.approx(expected, abs=1e-3)


def test_no_ratio_of_a_check_is_taken(fresh_library):
    pairs = derate.check_pairs(derate.read_library(AGED_SAMPLE), derate.read_library(fresh_library), [DFF])
    entry = pairs[0].entries()[0]
    print(f"{len(pairs)} check tables of {DFF}; {entry.name}")
    with pytest.raises(derate.DerateError, match="E937"):
        entry.ratio


def test_factors_are_rounded_outward():
    assert derate.late_factor(1.2345671) == 1.234568 and derate.late_factor(1.234567) == 1.234567
    assert derate.early_factor(1.2345679) == 1.234567 and derate.early_factor(1.234567) == 1.234567
    assert derate.late_factor(1.0) == derate.early_factor(1.0) == 1.0


# ---------------------------------------------------------------- the hand check on written libraries


FRESH_SAMPLE = SAMPLES / f"scant_margin_{FRESH}.lib"


def test_opensta_derates_the_written_inverter_by_its_input_edge(tmp_path):
    # Take the factors of dv50_vw500 over dv0_vw500 as the committed libraries give them, over the stated
    # range of the build, and time one INVx1 in OpenSTA with that SDC
    found = derate.factors(AGED_SAMPLE, FRESH_SAMPLE, CORNER, SAMPLE_CELLS, (5.0, 80.0), (0.72, 5.76))
    sdc = derate.Sdc(CORNER, FRESH, (5.0, 80.0), (0.72, 5.76), found.lines)
    path = derate.write_sdc(sdc, tmp_path / f"{CORNER}.sdc", liberty.library_name(FRESH), FRESH_SAMPLE)
    reported, expected = inverter_hand_check(tmp_path, FRESH_SAMPLE, found.lines, path)
    late = {l.edge: l.factor for l in found.lines
            if (l.cell_class, l.kind, l.early_late) == ("inverter", "cell_delay", "late")}
    assert late["rise"] != late["fall"]
    assert reported == pytest.approx(expected, abs=1e-3)
