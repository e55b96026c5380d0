"""Second simulation of DFFHQNx1 setup and hold in clocked use against the committed sample library."""
import dataclasses
import math
import re
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from test_constraint_sweep_aged import (Entry, capture_deck, clock_to_q, locate, make_flop, own_build, relaxed_all,
                                        run_deck)

CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLES = Path(__file__).resolve().parent.parent / "liberty" / "samples"
# A fit point, whose table is the project's own search, and a held-out point, whose table is the fit's
CORNERS = ("dv50_vw500", "dv37p5_vw550")
SAMPLE = SAMPLES / f"scant_margin_{CORNERS[0]}.lib"
LIBRARY_PS = 2.0  # the swept entry lies within this of the library's
# Two entries where a flop probe that starts from an operating point misjudges a flop in clocked use
ENTRIES = [Entry("hold_rising", True, 320.0, 320.0), Entry("setup_rising", False, 320.0, 20.0)]
# Two setup entries whose figure moves by several ps with the state that the cycle leaves the flop in; swept
# at the held-out point
HELD_OUT_ENTRIES = [Entry("setup_rising", True, 320.0, 320.0), Entry("setup_rising", True, 80.0, 320.0)]
CORNER_ENTRIES = {CORNERS[0]: ENTRIES, CORNERS[1]: ENTRIES + HELD_OUT_ENTRIES}
VARIABLES = ("constrained_pin_transition", "related_pin_transition")

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


def unquoted(value) -> str:
    return str(value).strip().strip('"')


def numbers(value) -> list:
    """Rows of numbers of an index or values attribute; a row that is not all numbers raises ValueError."""
    rows = [[float(t) for t in unquoted(item).split(",")] for item in (value if isinstance(value, list) else [value])]
    if not all(math.isfinite(v) for row in rows for v in row):
        raise ValueError(f"a value that is not finite in {rows}")
    return rows


def only(groups: list, what: str):
    if len(groups) != 1:
        raise ValueError(f"{len(groups)} groups of {what}, not one")
    return groups[0]


def library_figure(path: Path, cell: str, entry: Entry) -> float:
    """The library's figure (ps) of an entry of the cell's pin against CLK. Which index is the constrained
    pin's transition and which the related pin's is read from the table's template; the committed
    sample's constraint_template_7x7 states variable_1 constrained_pin_transition (the data slew) and
    variable_2 related_pin_transition (the clock slew)."""
    library = parse_liberty(path.read_text())

    # Find the table of the entry's check and data edge
    found = only([c for c in library.get_groups("cell") if unquoted(c.args[0]) == cell], f"cell {cell}")
    pin = only([p for p in found.get_groups("pin") if unquoted(p.args[0]) == entry.pin], f"pin {entry.pin}")
    timing = only([t for t in pin.get_groups("timing") if t["timing_type"] is not None
                   and unquoted(t["timing_type"]) == entry.timing_type and unquoted(t["related_pin"]) == "CLK"
                   and t["when"] is None], f"{entry.timing_type} of pin {entry.pin}")
    kind = "rise_constraint" if entry.data_rising else "fall_constraint"
    table = only(timing.get_groups(kind), f"{kind} of {entry.timing_type}")

    # Read which index is which from the table's template
    name = unquoted(only(table.args, f"the template name of {kind}"))
    template = only([g for g in library.get_groups("lu_table_template") if unquoted(g.args[0]) == name],
                    f"lu_table_template {name}")
    variables = (unquoted(template["variable_1"]), unquoted(template["variable_2"]))
    if sorted(variables) != sorted(VARIABLES):
        raise ValueError(f"template {name} states variables {variables}, not {VARIABLES}")

    # Pick the entry's row and column
    index_1, index_2 = only(numbers(table["index_1"]), "index_1"), only(numbers(table["index_2"]), "index_2")
    values = numbers(table["values"])
    if [len(row) for row in values] != [len(index_2)] * len(index_1):
        raise ValueError(f"values of {[len(row) for row in values]} entries do not match the index "
                         f"{len(index_1)} x {len(index_2)}")
    slews = {"constrained_pin_transition": entry.data_slew_ps, "related_pin_transition": entry.clock_slew_ps}
    return values[index_1.index(slews[variables[0]])][index_2.index(slews[variables[1]])]


def agrees(swept_ps: float, library_ps: float) -> bool:
    return abs(swept_ps - library_ps) <= LIBRARY_PS


@pytest.fixture(scope="module")
def flops(own_build):
    return {corner: make_flop(CELL, own_build / "runs", corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def relaxed(flops):
    return {corner: relaxed_all(flop, CORNER_ENTRIES[corner]) for corner, flop in flops.items()}


# ---------------------------------------------------------------- the library reader and the bound


def written(tmp_path: Path, text: str) -> Path:
    path = tmp_path / SAMPLE.name
    path.write_text(text)
    return path


def test_the_template_sets_which_index_is_the_data_slew(tmp_path):
    # Swap the template's variables: the setup entry (320 ps data, 20 ps clock) reads the transposed cell
    setup = ENTRIES[1]
    transposed = dataclasses.replace(setup, data_slew_ps=setup.clock_slew_ps, clock_slew_ps=setup.data_slew_ps)
    sample_text = SAMPLE.read_text()
    swapped = sample_text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                  "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    assert swapped != sample_text
    read, across = library_figure(SAMPLE, CELL, setup), library_figure(SAMPLE, CELL, transposed)
    print(f"\n{setup.name} at {setup.data_slew_ps:g} / {setup.clock_slew_ps:g} ps: {read:g} ps; transposed "
          f"{across:g} ps")
    assert read != across
    assert library_figure(written(tmp_path, swapped), CELL, setup) == across
    assert library_figure(written(tmp_path, swapped), CELL, transposed) == read


def garbled(text: str) -> str:
    """The text with an 'x' before the first value of the cell's hold_rising rise_constraint."""
    at = text.index("timing_type : hold_rising;", text.index(f"cell ({CELL})"))
    return text[:at] + re.sub(r'(values \( \\\n\s*")', r"\1x", text[at:], count=1)


@pytest.mark.parametrize("change", ["no hold table", "a garbled value", "an unknown variable"])
def test_a_missing_or_garbled_table_fails(tmp_path, change):
    sample_text = SAMPLE.read_text()
    text = {"no hold table": sample_text.replace("timing_type : hold_rising;", "timing_type : removal_rising;"),
            "a garbled value": garbled(sample_text),
            "an unknown variable": sample_text.replace("variable_2 : related_pin_transition;",
                                                       "variable_2 : total_output_net_capacitance;")}[change]
    assert text != sample_text
    with pytest.raises(ValueError):
        library_figure(written(tmp_path, text), CELL, ENTRIES[0])


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(OSError):
        library_figure(tmp_path / SAMPLE.name, CELL, ENTRIES[0])


@pytest.mark.parametrize("swept, library, expected", [(-30.01, -32.0, True), (-29.99, -32.0, False),
                                                      (-32.0, -30.01, True), (-32.0, -29.99, False)])
def test_the_bound_is_two_ps(swept, library, expected):
    assert agrees(swept, library) is expected


# ---------------------------------------------------------------- the sweep against the library


# The listed misses of each test: (corner, entry index) -> (what the test raises, the reason); none now
SWEEP_MISSES: dict = {}
STORE_MISSES: dict = {}


def cases(misses: dict):
    """Each corner and entry, marked with its listed miss where it has one."""
    out = []
    for corner in CORNERS:
        for k, entry in enumerate(CORNER_ENTRIES[corner]):
            marks = []
            if (corner, k) in misses:
                raises, reason = misses[(corner, k)]
                marks = [pytest.mark.xfail(strict=True, raises=raises, reason=reason)]
            slews = f"{entry.data_slew_ps:g}-{entry.clock_slew_ps:g}"
            out.append(pytest.param(corner, entry, marks=marks,
                                    id=f"{corner}-{entry.name.replace(' ', '-')}-{slews}"))
    return out


@pytest.mark.parametrize("corner, entry", cases(SWEEP_MISSES))
def test_clocked_sweep_agrees_with_the_sample_library(flops, relaxed, corner, entry):
    library = library_figure(SAMPLES / f"scant_margin_{corner}.lib", CELL, entry)
    t0 = time.perf_counter()
    swept, runs = locate(flops[corner], entry, library, relaxed[corner][entry])
    print(f"\n{CELL} {corner} {entry.name} at data slew {entry.data_slew_ps:g} ps, clock slew "
          f"{entry.clock_slew_ps:g} ps: {runs} runs in {time.perf_counter() - t0:.1f} s, swept {swept:.2f} ps, "
          f"library {library:g} ps, difference {swept - library:+.2f} ps")
    assert agrees(swept, library), f"swept {swept:.2f} ps against the library's {library:g} ps"


@pytest.mark.parametrize("corner, entry", cases(STORE_MISSES))
def test_the_flop_stores_the_kept_level_at_the_library_figure(flops, relaxed, corner, entry):
    # Run the clock cycle with the data edge at the library's own figure
    library = library_figure(SAMPLES / f"scant_margin_{corner}.lib", CELL, entry)
    flop = flops[corner]
    job = capture_deck(flop, entry, library)
    result = run_deck(flop, job)
    value = clock_to_q(flop, entry, result, job)
    print(f"\n{corner} {entry.name} at the library's {library:g} ps: q_final {result['q_final']:.4f} V, "
          + ("no capture" if value is None else
             f"clock-to-Q {value:.2f} ps against a relaxed {relaxed[corner][entry]:.2f} ps"))
    assert value is not None, f"{entry.name}: the output did not reach its captured value at {library:g} ps"
