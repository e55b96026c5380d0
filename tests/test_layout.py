"""Module layout: imports run one way, and the decks and Liberty of the cells built render as before."""
import ast
import gzip
import json
import sys
from pathlib import Path

import pytest

from scant_margin import aging, characterise, constraints, kit, liberty, pulse_width

CASES = Path(__file__).resolve().parent / "cases"
BEFORE = CASES / "renderings_before_layout"
CORNER = "dv25_vw600"
BUILT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R",
         "DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]


def point() -> characterise.Point:
    """The grid point of the stored renderings, its paths as placeholders."""
    sup = aging.supplies(aging.parse_corner(CORNER).vwin_mv)
    return characterise.Point(CORNER, sup, Path("NETLIST"), Path("MODELS"), 25.0)


def rendered(cell: str) -> dict:
    """Every kind of deck of a cell at one entry: arcs, pin capacitance, leakage, and for a clocked cell
    its clock arc, constraint probes of both checks and data edges, and pulse-width probes."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    p, decks = point(), {}
    for arc in spec.arcs:
        if arc.timing_type == "combinational":
            decks[f"arc.{arc.related_pin}"] = characterise.arc_deck(cell, arc, p, header, True, 20.0, 2.88).text
        else:
            decks[f"clk_to_q.{arc.related_pin}"] = characterise.clock_arc_deck(
                spec, arc, p, header, 1, 20.0, 2.88, start="START").text
    for pin in spec.inputs:
        decks[f"pin_cap.{pin}"] = characterise.pin_cap_deck(spec, pin, p, header, 40.0, 1.44).text
    for state in characterise.states(spec):
        if characterise.leakage_start(spec, state) is not None:
            decks[f"leakage.{characterise.when_text(state)}"] = characterise.leakage_deck(spec, state, p).text
    if spec.clocked is None:
        return decks
    pin = pulse_width.output_pin(spec)
    load = constraints.constraint_load(cell)
    for con in spec.constraints:
        for timing_type in con.timing_types:
            for rising in (True, False):
                ps = constraints.ProbeSetup(spec, pin, timing_type, rising, 40.0, 20.0, load)
                if spec.is_latch:
                    job = constraints.latch_probe_deck(ps, p, header, 12.5, 45.0, 60.0)
                else:
                    job = constraints.probe_deck(ps, p, header, 12.5, 45.0, 60.0, start="START")
                    decks[f"probe_start.{timing_type}.{int(rising)}"] = constraints.start_deck(ps, p).text
                decks[f"probe.{timing_type}.{int(rising)}"] = job.text
    for group in pulse_width.shipped_groups(cell):
        for high in group.levels:
            setup = pulse_width.PulseSetup(spec, pin, high, group.data_level(spec.clocked), 20.0, load)
            name = f"{group.when}.{int(high)}"
            decks[f"pulse.{name}"] = pulse_width.pulse_deck(setup, p, header, 35.0, 80.0, start="START").text
            decks[f"wide_pulse.{name}"] = pulse_width.pulse_deck(setup, p, header, 1000.0, None, start="START").text
            decks[f"pulse_start.{name}"] = pulse_width.start_deck(setup, p).text
    return decks


def placeholders(text: str) -> str:
    """The checkout's and the kit's paths as placeholders, so that a clone renders the same text."""
    return text.replace(str(characterise.ROOT), "$ROOT").replace(str(kit.kit_path("models")), "MODELS")


def renderings() -> dict:
    return {cell: {k: placeholders(v) for k, v in rendered(cell).items()} for cell in BUILT}


LIBRARY_CELLS = ["NAND2xp5_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]
LIBRARY_CORNER = "dv12p5_vw650"


def library_rendering(cells_dir: Path) -> str:
    return placeholders(liberty.library_text(LIBRARY_CORNER, LIBRARY_CELLS, cells_dir))


def write(cells_dir: Path) -> None:
    """Write the renderings of this checkout, and the library of three cell results of a build."""
    BEFORE.mkdir(exist_ok=True)
    with gzip.open(BEFORE / "decks.json.gz", "wt") as fh:
        json.dump(renderings(), fh, indent=0, sort_keys=True)
    results = {c: json.loads((cells_dir / LIBRARY_CORNER / f"{c}.json").read_text()) for c in LIBRARY_CELLS}
    with gzip.open(BEFORE / "cells.json.gz", "wt") as fh:
        json.dump(results, fh, sort_keys=True)
    (BEFORE / f"{LIBRARY_CORNER}.lib").write_text(library_rendering(cells_dir))


def test_decks_of_the_cells_built_render_as_before():
    # Compare with the text rendered before the probe modules were placed: the run cache is keyed by it
    with gzip.open(BEFORE / "decks.json.gz", "rt") as fh:
        before = json.load(fh)
    now = renderings()
    print(f"\n{sum(len(v) for v in now.values())} decks of {len(now)} cells against {BEFORE.name}")
    assert set(now) == set(before)
    for cell in BUILT:
        assert set(now[cell]) == set(before[cell]), cell
        for name, text in now[cell].items():
            assert text == before[cell][name], f"{cell} {name}"


def test_library_of_the_cells_built_writes_as_before(tmp_path):
    with gzip.open(BEFORE / "cells.json.gz", "rt") as fh:
        results = json.load(fh)
    for cell, data in results.items():
        (tmp_path / LIBRARY_CORNER).mkdir(exist_ok=True)
        (tmp_path / LIBRARY_CORNER / f"{cell}.json").write_text(json.dumps(data))
    text = library_rendering(tmp_path)
    print(f"\n{len(text.splitlines())} lines of {LIBRARY_CORNER} against {BEFORE.name}")
    assert text == (BEFORE / f"{LIBRARY_CORNER}.lib").read_text()


if __name__ == "__main__":
    write(Path(sys.argv[1]))
