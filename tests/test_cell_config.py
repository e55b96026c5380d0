"""Cell options and clock edges in the cell file."""
import copy
from pathlib import Path

import pytest

from scant_margin import aging, characterise, kit
from scant_margin.errors import ConfigError
from test_layout import with_aid_lines

CASES = Path(__file__).resolve().parent / "cases"
BEFORE = CASES / "decks_before_cell_options"
CORNER = "dv25_vw600"
FLOP_RISE = "DFFHQNx1_ASAP7_75t_R"
FLOP_FALL = "DFFLQNx2_ASAP7_75t_R"
LATCH_HIGH = "DHLx1_ASAP7_75t_R"
LATCH_LOW = "DLLx1_ASAP7_75t_R"


def point() -> characterise.Point:
    """The grid point of the stored renderings, its paths as placeholders."""
    sup = aging.supplies(aging.parse_corner(CORNER).vwin_mv)
    return characterise.Point(CORNER, sup, Path("NETLIST"), Path("MODELS"), 25.0)


def rendered(cell: str) -> dict:
    """Arc and pin-capacitance decks of a cell, as the stored renderings were made."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    decks = {}
    for arc in spec.arcs:
        if arc.timing_type == "combinational":
            job = characterise.arc_deck(cell, arc, point(), header, True, 20.0, 2.88)
            decks[f"arc.{cell}.{arc.related_pin}.sp"] = job.text
    for pin in spec.inputs:
        job = characterise.pin_cap_deck(spec, pin, point(), header, 40.0, 1.44)
        decks[f"pin_cap.{cell}.{pin}.sp"] = job.text
    return decks


@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", FLOP_RISE])
def test_decks_of_existing_cells_render_as_before(cell):
    # Compare with the text rendered by the code before cells took options: the cache is keyed by it
    decks = rendered(cell)
    print(f"\n{cell}: {len(decks)} decks against {BEFORE.name}")
    assert decks
    for name, text in decks.items():
        assert text == with_aid_lines((BEFORE / name).read_text()), name


def test_nand2x1_decks_take_its_options():
    decks = rendered("NAND2x1_ASAP7_75t_R")
    assert kit.cell_spec("NAND2x1_ASAP7_75t_R").options == "rshunt=1e11"
    for name, text in decks.items():
        print(f"\n{name}: {next(l for l in text.splitlines() if l.startswith('.options'))}")
        assert ".options klu rshunt=1e11\n" in text, name


def test_inverter_x2_has_no_options():
    decks = rendered("INVx2_ASAP7_75t_R")
    assert all(".options klu\n" in t or ".options klu \n" in t for t in decks.values())


def config_with(cell: str, **changes) -> dict:
    cfg = copy.deepcopy(kit.load_cells())
    cfg["cell"][cell].update(changes)
    return cfg


@pytest.mark.parametrize("options", ["rshunt=0", "rshunt=-1e11", "rshunt=", "rshunt", "method=gear",
                                     "rshunt=1e11\n.include x", "gmin=abc", "reltol=inf", 1e11])
def test_bad_options_fail(options):
    with pytest.raises(ConfigError, match="^E123"):
        kit.cell_spec("NAND2x1_ASAP7_75t_R", config_with("NAND2x1_ASAP7_75t_R", options=options))


def test_good_options_pass_in_one_line():
    cfg = config_with("NAND2x1_ASAP7_75t_R", options="  rshunt=1e11   gmin=1e-15 ")
    assert kit.cell_spec("NAND2x1_ASAP7_75t_R", cfg).options == "rshunt=1e11 gmin=1e-15"


def test_flops_take_their_clock_edges():
    rise, fall = kit.cell_spec(FLOP_RISE), kit.cell_spec(FLOP_FALL)
    assert (rise.clocked.clock_edge, rise.arcs[0].timing_type) == ("rise", "rising_edge")
    assert (fall.clocked.clock_edge, fall.arcs[0].timing_type) == ("fall", "falling_edge")
    assert fall.constraints[0].timing_types == ("setup_falling", "hold_falling")


@pytest.mark.parametrize("cell, types", [(FLOP_FALL, ["setup_rising", "hold_falling"]),
                                         (FLOP_FALL, ["setup_falling", "hold_rising"]),
                                         (FLOP_RISE, ["setup_falling", "hold_rising"]),
                                         (FLOP_RISE, ["setup_rising", "hold_falling"]),
                                         (FLOP_RISE, ["recovery_rising"])])
def test_constraint_of_the_other_edge_fails(cell, types):
    constraint = [{"pin": "D", "related_pin": "CLK", "timing_types": types}]
    with pytest.raises(ConfigError, match="^E126"):
        kit.cell_spec(cell, config_with(cell, constraints=constraint))


def test_latches_open_on_their_clock_edge_and_check_at_the_other():
    high, low = kit.cell_spec(LATCH_HIGH), kit.cell_spec(LATCH_LOW)
    assert high.is_latch and low.is_latch and not kit.cell_spec(FLOP_RISE).is_latch
    assert (high.clocked.clock_edge, high.arcs[0].timing_type) == ("rise", "rising_edge")
    assert (low.clocked.clock_edge, low.arcs[0].timing_type) == ("fall", "falling_edge")
    assert high.constraints[0].timing_types == ("setup_falling", "hold_falling")
    assert low.constraints[0].timing_types == ("setup_rising", "hold_rising")


@pytest.mark.parametrize("cell, types", [(LATCH_HIGH, ["setup_rising", "hold_falling"]),
                                         (LATCH_HIGH, ["setup_falling", "hold_rising"]),
                                         (LATCH_LOW, ["setup_falling", "hold_rising"]),
                                         (LATCH_LOW, ["setup_rising", "hold_falling"])])
def test_latch_constraint_at_its_opening_edge_fails(cell, types):
    constraint = [{"pin": "D", "related_pin": "CLK", "timing_types": types}]
    with pytest.raises(ConfigError, match="^E126 .*latch"):
        kit.cell_spec(cell, config_with(cell, constraints=constraint))


def test_latch_storage_lines_hold_no_master():
    spec = kit.cell_spec(LATCH_HIGH)
    lines = characterise.storage_lines(spec.clocked, 1, 0, point().supplies)
    assert lines.splitlines() == [".ic v(xdut.n_m5_g)=0.65 v(xdut.n_m6_g)=0.05"]  # dv25_vw600


@pytest.mark.parametrize("cell, timing_type", [(FLOP_FALL, "rising_edge"), (FLOP_RISE, "falling_edge"),
                                               (FLOP_FALL, "combinational")])
def test_clock_arc_of_the_other_edge_fails(cell, timing_type):
    arcs = [{"related_pin": "CLK", "pin": "QN", "timing_sense": "non_unate", "timing_type": timing_type}]
    with pytest.raises(ConfigError, match="^E125"):
        kit.cell_spec(cell, config_with(cell, arcs=arcs))


def test_clock_arc_without_clocked_description_fails():
    cfg = copy.deepcopy(kit.load_cells())
    del cfg["cell"][FLOP_FALL]["clocked"]
    with pytest.raises(ConfigError, match="^E124"):
        kit.cell_spec(FLOP_FALL, cfg)
