"""Module layout: imports run one way, and the decks and Liberty of the cells built render as before."""
import ast
import gzip
import json
import re
import sys
from pathlib import Path

from scant_margin import aging, characterise, constraints, flop, kit, latch, liberty, probes, pulse_width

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
                    job = latch.latch_probe_deck(ps, p, header, 12.5, 45.0, 60.0)
                else:
                    # Continue the clock cycle from a state where the pin rests
                    rest = flop.cycle_waveforms(ps, header, p.supplies).t_rest
                    job = constraints.probe_deck(ps, p, header, 12.5, 45.0, 60.0, start=[(rest, "START")])
                    decks[f"probe_start.{timing_type}.{int(rising)}"] = flop.start_deck(ps, p).text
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


# The convergence aid's lines of the stored renderings, each with the .options line below it: the deck
# templates' notes on rshunt 1e11, and the pin-capacitance deck's
_STORED_AID = re.compile(
    r"^(?P<note>\* rshunt 1e11 \(10 pA at 1 V a node\) lets the operating point converge where DFFHQNx1's latches "
    r"leave\n\* a node floating \(dv50_vw600, dv50_vw650\); at dv25_vw500 it moves a clock-to-Q of 131\.228 ps by "
    r"0\.021 ps\n"
    r"|\* rshunt 1e11 \(10 pA at 1 V a node\) lets the operating point of a latch converge\n"
    r"|\* the deck's own options: rshunt 1e11 lets the operating point of DFFHQNx1's latches converge\n"
    r"|(?P<pin_cap>\* rshunt 1e11 lets the operating point of a latch converge \(10 pA at 1 V a node\)\n))"
    r"\.options klu rshunt=1e11(?=[ \n])", re.MULTILINE)


def with_aid_lines(stored: str) -> str:
    """A stored rendering with its convergence aid's lines as the decks write them now: each note on
    rshunt 1e11 above an .options line taking rshunt=1e11 becomes the lines naming the aid ladder's first
    rung, and rshunt=1e11 that rung's options. A deck with no such lines, or with rshunt among its cell's
    own options, is left as stored."""
    first = characterise.AID_LADDER[0].values()

    def now(match) -> str:
        reason = ("* it lets the operating point of a latch converge\n" if match["pin_cap"] else
                  "* rshunt ties every node to node 0, which lies at Vss: a floating net of a latch is pulled "
                  "toward a rail\n")
        return f"* convergence aid: {first['aid_name']}\n{reason}.options klu {first['aid']}"
    return _STORED_AID.sub(now, stored)


PACKAGE = Path(characterise.__file__).resolve().parent
# The layers of the architecture's section 4, lowest first: a module imports only its own layer or a lower one
LAYERS = [
    ["errors", "kit", "aging", "netlist", "forms"],
    ["run", "measure", "search"],
    ["characterise"],
    ["probes"],
    ["flop", "latch", "clock_gate", "pulse_width"],
    ["constraints"],
    ["cells", "check_constraints", "pulse_width_judge", "liberty", "fit", "report", "check_tables", "pending",
     "aid_study", "derate", "derate_judge", "derate_writer", "guardband", "correlate"],
    ["cli", "__main__"],
]
LAYER = {name: k for k, names in enumerate(LAYERS) for name in names}


def package_imports(path: Path) -> tuple[set, list]:
    """The package's modules that a module imports, and every private name it takes from one of them."""
    tree = ast.parse(path.read_text())
    modules, private = set(), []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module is None:
                modules.update(a.name for a in node.names)
            else:
                modules.add(node.module.split(".")[0])
                private += [f"{node.module}.{a.name}" for a in node.names if a.name.startswith("_")]
    aliases = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1 and node.module is None:
            aliases.update({(a.asname or a.name): a.name for a in node.names})
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in aliases \
                and node.attr.startswith("_") and not node.attr.startswith("__"):
            private.append(f"{aliases[node.value.id]}.{node.attr}")
    return modules, private


def module_graph(package: Path = PACKAGE) -> dict:
    return {p.stem: package_imports(p) for p in sorted(package.glob("*.py")) if p.stem != "__init__"}


def layer_faults(graph: dict) -> list[str]:
    """Each import of a higher layer, each module placed in no layer, each private name taken."""
    faults = []
    for name, (imports, private) in graph.items():
        if name not in LAYER:
            faults.append(f"{name} is in no layer")
            continue
        faults += [f"{name} imports {m}, a higher layer" for m in sorted(imports) if LAYER.get(m, -1) > LAYER[name]]
        faults += [f"{name} takes the private name {p}" for p in private]
    return faults


def cycles(graph: dict) -> list[list[str]]:
    """Import cycles among the package's modules (each found once from its first module)."""
    found, state = [], {}

    def visit(name, path):
        state[name] = "open"
        for m in sorted(graph.get(name, (set(), []))[0]):
            if m not in graph:
                continue
            if state.get(m) == "open":
                found.append(path[path.index(m):] + [m])
            elif m not in state:
                visit(m, path + [m])
        state[name] = "done"
    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


def test_imports_run_one_way_with_no_private_name_taken():
    graph = module_graph()
    print(f"\n{len(graph)} modules in {len(LAYERS)} layers")
    assert layer_faults(graph) == []
    assert cycles(graph) == []


def write_package(tmp_path: Path, files: dict) -> Path:
    for name, text in files.items():
        (tmp_path / f"{name}.py").write_text(text)
    return tmp_path


def test_an_upward_import_and_a_private_name_are_found(tmp_path):
    graph = module_graph(write_package(tmp_path, {
        "kit": "from . import characterise\n", "flop": "from .latch import _hidden\nfrom . import probes\nprobes._lock\n",
        "latch": "", "probes": "", "characterise": ""}))
    assert layer_faults(graph) == ["flop takes the private name latch._hidden", "flop takes the private name probes._lock",
                                   "kit imports characterise, a higher layer"]


def test_a_cycle_and_a_module_in_no_layer_are_found(tmp_path):
    graph = module_graph(write_package(tmp_path, {"flop": "from . import latch\n", "latch": "from . import flop\n",
                                                  "stray": ""}))
    assert cycles(graph) == [["flop", "latch", "flop"]]
    assert layer_faults(graph) == ["stray is in no layer"]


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


# The decks that changed by design when the flop's setup and hold probes came to continue a clock cycle:
# every flop probe starts from a state of the cycle, and a hold's start state holds the pin at its other
# level, which the cycle's first edge stores. They are rendered still, and no longer compared.
CHANGED_WITH_THE_CLOCK_CYCLE = {
    "DFFHQNx1_ASAP7_75t_R": {f"{kind}.{check}.{rising}" for kind, check in [
        ("probe", "setup_rising"), ("probe", "hold_rising"), ("probe_start", "hold_rising")] for rising in (0, 1)},
    "DFFLQNx2_ASAP7_75t_R": {f"{kind}.{check}.{rising}" for kind, check in [
        ("probe", "setup_falling"), ("probe", "hold_falling"), ("probe_start", "hold_falling")] for rising in (0, 1)},
}


def test_decks_of_the_cells_built_render_as_before():
    # Compare with the text rendered before the probe modules were placed: the run cache is keyed by it
    with gzip.open(BEFORE / "decks.json.gz", "rt") as fh:
        before = json.load(fh)
    now = renderings()
    changed = sum(len(v) for v in CHANGED_WITH_THE_CLOCK_CYCLE.values())
    print(f"\n{sum(len(v) for v in now.values())} decks of {len(now)} cells against {BEFORE.name}, "
          f"{changed} of them changed with the clock cycle")
    assert set(now) == set(before)
    aided = compared = 0
    for cell in BUILT:
        assert set(now[cell]) == set(before[cell]), cell
        for name, text in now[cell].items():
            # Take the probes' options as they are now: abstol 1e-10 joined reltol 3e-3 after these renderings
            stored = before[cell][name].replace("reltol=3e-3", probes.PROBE_OPTIONS)
            expected = with_aid_lines(stored)
            # Check that a deck listed as changed does differ, so the list leaves out no deck that renders as before
            if name in CHANGED_WITH_THE_CLOCK_CYCLE.get(cell, ()):
                assert text != expected, f"{cell} {name} renders as before but is listed as changed"
                continue
            aided += expected != stored
            compared += 1
            assert text == expected, f"{cell} {name}"
    print(f"{compared} decks compared, {aided} of them with their aid lines as written now")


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
