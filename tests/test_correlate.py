"""The test design through Yosys and OpenSTA."""
import csv
import io
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from scant_margin import correlate, derate, derate_writer, liberty
from scant_margin.correlate import CorrelateError

SAMPLES = Path(__file__).resolve().parent.parent / "liberty" / "samples"
DESIGN = correlate.DESIGN_DIR
TOP = "design_ci"
NOMINAL = "dv0_vw700"
AGED = "dv50_vw500"
FLOP, INVERTER, NAND = "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"
CELLS = (FLOP, INVERTER, NAND)
CLASSES = {INVERTER: "inverter", NAND: "nand2", FLOP: "positive-edge flop"}
DEPTHS = (2, 3, 4, 6, 8, 10, 12)


def sample(corner: str) -> Path:
    path = SAMPLES / f"scant_margin_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def without(text: str, cell: str) -> str:
    """A library's text with one cell group taken out."""
    start = text.index(f"  cell ({cell})")
    following = text.find("\n  cell (", start + 1)
    end = following + 1 if following > 0 else text.rindex("}")
    return text[:start] + text[end:]


@lru_cache
def mapped(corner: str, folder: str) -> Path:
    """design_ci mapped with a committed sample."""
    netlist = correlate.map_with(sample(corner), DESIGN, Path(folder) / corner)
    print(f"Mapped {TOP} with {sample(corner).name}: {correlate.netlist_cells(netlist, TOP)}")
    return netlist


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> str:
    return str(tmp_path_factory.mktemp("correlate"))


@lru_cache
def timed(corner: str, folder: str) -> dict:
    """OpenSTA's worst paths of design_ci over a committed sample."""
    netlist = mapped(corner, folder)
    found = correlate.run_sta([sample(corner)], netlist, TOP, DESIGN / f"{TOP}.sdc",
                              log=Path(folder) / corner / "sta.log")
    for check in correlate.CHECKS:
        for path in found[check]:
            print(f"{corner} {check} {path.rank}: {path.startpoint} -> {path.endpoint}, {len(path.stages)} stages, "
                  f"arrival {path.arrival_ps} ps, {check} time {path.check_ps} ps, slack {path.slack_ps} ps")
    return found


# ---------------------------------------------------------------- the mapping


@pytest.mark.parametrize("corner", [NOMINAL, AGED])
def test_mapping_uses_only_the_library_cells(work, corner):
    netlist = mapped(corner, work)
    counts = correlate.netlist_cells(netlist, TOP)
    assert set(counts) == set(CELLS)
    # Count the registers, the kept stages, their loads, the hold path's three inverters and abc's cells
    inverters, nands = sum(d // 2 for d in DEPTHS), sum(d - d // 2 for d in DEPTHS)
    assert counts[FLOP] == 2 * len(DEPTHS) + 4
    assert counts[INVERTER] > inverters + sum(DEPTHS) + 3 and counts[NAND] > nands
    text = netlist.read_text()
    for depth in DEPTHS:
        kind = "inverter" if (depth - 1) % 2 else "nand2"
        assert f"\\chain_{depth}.stage[{depth - 1}].{kind}.gate " in text
    assert (netlist.parent / "scant_margin_" f"{corner}.genlib").is_file()


@pytest.mark.parametrize("cell", [NAND, INVERTER])
def test_a_library_lacking_an_instantiated_cell_is_refused(tmp_path, cell):
    library = tmp_path / "short.lib"
    library.write_text(without(sample(NOMINAL).read_text(), cell))
    with pytest.raises(CorrelateError, match=f"E973 library .* lacks {cell}, which design_ci instantiates") as error:
        correlate.map_with(library, DESIGN, tmp_path / "map")
    print(error.value)


def test_a_library_lacking_the_flop_is_refused(tmp_path):
    library = tmp_path / "short.lib"
    library.write_text(without(sample(NOMINAL).read_text(), FLOP))
    with pytest.raises(CorrelateError, match=r"E973 library .* lacks a register cell for the \$_DFF_P_") as error:
        correlate.map_with(library, DESIGN, tmp_path / "map")
    print(error.value)


def test_a_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(CorrelateError, match="E971 library .* is missing"):
        correlate.map_with(tmp_path / "none.lib", DESIGN, tmp_path / "map")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(sample(NOMINAL).read_text()[:5000])
    with pytest.raises(CorrelateError, match="E971 library .* cannot be read"):
        correlate.map_with(garbled, DESIGN, tmp_path / "map")
    (tmp_path / "design_x").mkdir()
    with pytest.raises(CorrelateError, match="E971 design design_x: .*design_x.v is missing"):
        correlate.map_with(sample(NOMINAL), tmp_path / "design_x", tmp_path / "map")


def test_a_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(correlate.shutil, "which", lambda name: None)
    with pytest.raises(CorrelateError, match="E970 yosys is not on PATH"):
        correlate.map_with(sample(NOMINAL), DESIGN, tmp_path / "map")
    with pytest.raises(CorrelateError, match="E970 sta is not on PATH"):
        correlate.run_sta([sample(NOMINAL)], DESIGN / f"{TOP}.v", TOP, DESIGN / f"{TOP}.sdc")


def test_a_tool_that_hangs_fails(tmp_path, monkeypatch):
    def hang(*args, **kwargs):
        raise correlate.subprocess.TimeoutExpired(args[0], correlate.TIMEOUT_S)
    monkeypatch.setattr(correlate.subprocess, "run", hang)
    with pytest.raises(CorrelateError, match="E972 Yosys did not map design_ci .* within 300 s"):
        correlate.map_with(sample(NOMINAL), DESIGN, tmp_path / "map")
    with pytest.raises(CorrelateError, match="E974 OpenSTA .* did not finish within 300 s"):
        correlate.run_sta([sample(NOMINAL)], DESIGN / f"{TOP}.v", TOP, DESIGN / f"{TOP}.sdc")


@pytest.mark.parametrize("function, written", [("!A", "!A"), ("!(A * B)", "!(A * B)"), ("!(A & B)", "!(A * B)"),
                                               ("(A | B)", "(A + B)")])
def test_genlib_function_takes_liberty_operators(function, written):
    assert correlate._genlib_function(function, {"A", "B"}, "cell") == written


@pytest.mark.parametrize("function, reason", [("A ^ B", "holds '\\^'"), ("A B", "without an operator"),
                                              ("!C", "names C"), ("A'", "holds '''"), ("", "empty")])
def test_genlib_function_refuses_what_it_cannot_write(function, reason):
    with pytest.raises(CorrelateError, match=f"E971 cell: function.*{reason}"):
        correlate._genlib_function(function, {"A", "B"}, "cell")


def test_genlib_holds_the_combinational_cells():
    text = correlate.genlib_text(sample(NOMINAL))
    print(text)
    assert re.search(rf"^GATE {INVERTER} 0\.04374 Y=!A;$", text, re.M)
    assert re.search(rf"^GATE {NAND} \S+ Y=!\(A \* B\);$", text, re.M)
    assert FLOP not in text
    assert re.search(r"^PIN A INV 0\.615184 46\.08 1 0 1 0$", text, re.M)


NETLIST = """module design_ci(clk, a, y);
  input clk;
  input a;
  output y;
  wire n;
  INVx1_ASAP7_75t_R \\u0.gate  (
    .A(a),
    .Y(n)
  );
  %s
  assign y = n;
endmodule
"""


@pytest.mark.parametrize("statement, found", [
    ("", {INVERTER: 1}),
    ("NAND2xp5_ASAP7_75t_R u1 (.A(a), .B(a), .Y());", {INVERTER: 1, NAND: 1}),
    ("\\$_DFF_P_ r (.C(clk), .D(n), .Q(y));", {INVERTER: 1, "$_DFF_P_": 1}),
])
def test_netlist_cells_are_read_by_type(tmp_path, statement, found):
    netlist = tmp_path / "n.v"
    netlist.write_text(NETLIST % statement)
    assert correlate.netlist_cells(netlist, TOP) == found


@pytest.mark.parametrize("statement", ["reg r;", "always @(posedge clk) r <= a;"])
def test_a_netlist_with_logic_left_unmapped_is_refused(tmp_path, statement):
    netlist = tmp_path / "n.v"
    netlist.write_text(NETLIST % statement)
    with pytest.raises(CorrelateError, match="E973 .* which no cell of the library implements"):
        correlate.netlist_cells(netlist, TOP)


def test_yosys_statistics_are_read_by_type():
    output = ("Printing statistics.\n\n=== design_ci ===\n\n      131   10.425 cells\n       17    4.957   "
              f"{FLOP}\n       81    3.543   {INVERTER}\n       33    1.925   {NAND}\n   Chip area for module\n")
    assert correlate.stat_cells(output, "test") == {FLOP: 17, INVERTER: 81, NAND: 33}
    with pytest.raises(CorrelateError, match="E972 test: Yosys's statistics list 130 cells of 131"):
        correlate.stat_cells(output.replace("   33 ", "   32 "), "test")


# ---------------------------------------------------------------- OpenSTA


@pytest.mark.parametrize("corner", [NOMINAL, AGED])
def test_opensta_times_the_design_with_no_warning(work, corner):
    found = timed(corner, work)
    setup, hold = found["setup"], found["hold"]
    assert len(setup) == correlate.PATH_COUNT and len({p.endpoint for p in setup}) == len(setup)
    assert all(p.path_group == "reg2reg" for p in setup + hold)
    # Find every chain: a launch register, then its stages
    assert {len(p.stages) - 1 for p in setup} >= set(DEPTHS)
    worst = setup[0]
    assert len(worst.stages) == 13 and worst.stages[0].cell == FLOP
    assert worst.slack_ps == min(p.slack_ps for p in setup)
    assert abs(worst.required_ps - worst.arrival_ps - worst.slack_ps) < 1e-3
    assert hold[0].slack_ps == min(p.slack_ps for p in hold)
    assert [s.cell for s in hold[0].stages] == [FLOP, INVERTER] and hold[0].stages[1].instance == "hold_inverter"


def test_a_warning_fails_the_run(work, tmp_path):
    sdc = tmp_path / "warned.sdc"
    sdc.write_text((DESIGN / f"{TOP}.sdc").read_text() + "set_load 2 [get_ports no_such_port]\n")
    with pytest.raises(CorrelateError, match="E974 OpenSTA .* and \\[.Warning 366") as error:
        correlate.run_sta([sample(NOMINAL)], mapped(NOMINAL, work), TOP, sdc)
    print(str(error.value)[:300])


def test_an_error_fails_the_run(work, tmp_path):
    sdc = tmp_path / "broken.sdc"
    sdc.write_text((DESIGN / f"{TOP}.sdc").read_text() + "set_load\n")
    with pytest.raises(CorrelateError, match="E974"):
        correlate.run_sta([sample(NOMINAL)], mapped(NOMINAL, work), TOP, sdc)


def shifted(text: str, row: str) -> str:
    """A report with the first number of a row moved one place left of its column."""
    line = next(line for line in text.splitlines() if row in line)
    number = re.search(r"-?\d+\.\d+", line).group()
    return text.replace(line, line.replace(" " + number, number + " ", 1), 1)


@lru_cache
def report(folder: str) -> str:
    return (Path(folder) / NOMINAL / "sta.log").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("scant-margin: hold paths\n", ""), "0 'scant-margin: hold paths' sections"),
    (lambda t: t.replace(" time 1ps", " time 1ns"), "does not report 'time 1ps'"),
    (lambda t: t.replace("library setup time", "library setup margin"), "is a row this tool does not read"),
    (lambda t: t.replace("   data arrival time", "   data arrival"), "is a row this tool does not read"),
    (lambda t: re.sub(r"(scant-margin: hold paths\n)(?s:.*)(scant-margin: done)", r"\1No paths found.\n\2", t),
     "the hold section holds no path"),
    (lambda t: t.replace("Path Type: min", "Path Type: max"), "is of type max, not min"),
    (lambda t: shifted(t, "library setup time"), "under no column"),
], ids=["section", "units", "check-row", "arrival-row", "no-path", "path-type", "column"])
def test_a_garbled_report_fails(work, change, message):
    timed(NOMINAL, work)
    text = change(report(work))
    assert text != report(work)
    with pytest.raises(CorrelateError, match=f"E975 .*{message}"):
        correlate.parse_report(text, "report")


# ---------------------------------------------------------------- the hand check


def interpolate(x: float, y: float, xs, ys, values) -> float:
    """Bilinear value at (x, y), extrapolating from the end segments."""
    xs, ys, values = np.asarray(xs), np.asarray(ys), np.asarray(values)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def connections(netlist: Path) -> tuple[dict, list]:
    """The mapped netlist's instances as {instance: (cell, {pin: net})} and its output ports."""
    text = netlist.read_text()
    instances = {}
    for cell, name, body in re.findall(r"^\s*(\S+_ASAP7_75t_R)\s+(\\\S+|\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances[name.lstrip("\\")] = (cell, pins)
    outputs = [p.strip() for line in re.findall(r"^\s*output\s+(?:\[[^]]*\]\s*)?([^;]+);", text, re.M)
               for p in line.split(",")]
    return instances, outputs


def load_of(netlist: Path, instance: str, pin: str, edge: str, library) -> float:
    """The wire-free load of an output pin: the capacitance of every input on its net for the edge."""
    instances, outputs = connections(netlist)
    net = instances[instance][1][pin]
    assert net not in outputs, f"{instance}/{pin} drives port {net}"
    total = 0.0
    for name, (cell, pins) in instances.items():
        for input_pin, other in pins.items():
            if other == net and (name, input_pin) != (instance, pin):
                group = library.get_group("cell", cell).get_group("pin", input_pin)
                total += float(group[f"{edge}_capacitance"])
    return total


@lru_cache
def delay_groups(path: Path, cell: str) -> list:
    return liberty.read_delays(path, cell)


def tables(path: Path, cell: str, related: str, edge: str) -> tuple:
    """(transitions, loads, delay, slew) of a cell's arc for its output edge."""
    groups = [g for g in delay_groups(path, cell) if g["related_pin"] == related]
    assert len(groups) == 1
    group = groups[0]
    return (group["index_1"], group["index_2"], group["tables"][f"cell_{edge}"],
            group["tables"][f"{edge}_transition"])


@lru_cache
def parsed(path: Path):
    return parse_liberty(path.read_text())


@pytest.mark.parametrize("corner", [NOMINAL, AGED])
def test_two_stage_arrival_matches_the_tables(work, corner):
    path = timed(corner, work)["hold"][0]
    flop, inverter = path.stages
    assert (flop.cell, inverter.cell) == (FLOP, INVERTER)
    library = parsed(sample(corner))
    for template in library.get_groups("lu_table_template"):
        if "delay" in str(template.args[0]):
            assert str(template["variable_1"]) == "input_net_transition"
            assert str(template["variable_2"]) == "total_output_net_capacitance"
    clock = float(re.search(r"^set_input_transition (\S+) \[get_ports \{clk ", (DESIGN / f"{TOP}.sdc").read_text(),
                            re.M).group(1))
    netlist = mapped(corner, work)

    # Time the flop at the clock's transition and its wire-free load
    load = load_of(netlist, flop.instance, flop.to_pin.split("/")[-1], flop.to_edge, library)
    x1, x2, delay, slew = tables(sample(corner), FLOP, "CLK", flop.to_edge)
    clock_to_q = interpolate(clock, load, x1, x2, delay)
    transition = interpolate(clock, load, x1, x2, slew)

    # Time the inverter at the flop's output transition and its own load
    own = load_of(netlist, inverter.instance, "Y", inverter.to_edge, library)
    x1, x2, delay, _ = tables(sample(corner), INVERTER, "A", inverter.to_edge)
    inverter_delay = interpolate(transition, own, x1, x2, delay)
    hand = clock_to_q + inverter_delay
    print(f"{corner}: clock {clock} ps; flop load {load:.4f} fF (OpenSTA {flop.load_ff}), clock-to-Q {clock_to_q:.4f} "
          f"ps, transition {transition:.4f} ps (OpenSTA {flop.slew_ps}); inverter load {own:.4f} fF (OpenSTA "
          f"{inverter.load_ff}), delay {inverter_delay:.4f} ps; arrival {hand:.4f} ps by hand, {path.arrival_ps} ps "
          f"by OpenSTA")
    assert flop.from_slew_ps == clock
    assert abs(hand - path.arrival_ps) <= 0.005 * hand


# ---------------------------------------------------------------- derate lines


def sdc_lines(corner: str, drop=(), factors: dict | None = None) -> list:
    """Every delay and check line of design_ci's classes but those in `drop` ((kind, class, early_late,
    edge)), at factor 1.0 or the one `factors` gives the line."""
    lines = []
    for cell, klass in CLASSES.items():
        edges = ("rise",) if cell == FLOP else derate.EDGES
        keys = [("cell_delay", a, e) for a in correlate.ANALYSES for e in edges]
        if cell == FLOP:
            keys += [("cell_check", a, e) for a in correlate.ANALYSES for e in derate.EDGES]
        for kind, analysis, edge in keys:
            key = (kind, klass, analysis, edge)
            if key not in drop:
                lines.append(derate.DerateLine(kind, analysis, edge, (factors or {}).get(key, 1.0), klass, (cell,)))
    return sorted(lines, key=derate.order)


def lib_dir(tmp_path: Path, corner: str = NOMINAL, drop=(), lacking: dict | None = None,
            factors: dict | None = None) -> Path:
    """A library folder of the committed samples, with the SDC of a grid point over its fresh library. A
    fresh library that no sample holds stands in as the grid point's own sample under the fresh name: its
    cells are read, never timed."""
    folder = tmp_path / "lib"
    for point in {corner, derate.fresh_corner(corner), NOMINAL}:
        path = liberty.lib_path(point, folder)
        path.parent.mkdir(parents=True, exist_ok=True)
        if (SAMPLES / path.name).is_file():
            text = (SAMPLES / path.name).read_text()
        else:
            text = sample(corner).read_text().replace(liberty.library_name(corner), liberty.library_name(point))
        for cell in (lacking or {}).get(point, ()):
            text = without(text, cell)
        path.write_text(text)
    fresh = derate.fresh_corner(corner)
    sdc = derate.Sdc(corner, fresh, (5.0, 80.0), (0.72, 5.76), tuple(sdc_lines(corner, drop, factors)))
    derate.write_sdc(sdc, derate.sdc_path(corner, folder), liberty.library_name(fresh), liberty.lib_path(fresh, folder))
    return folder


def test_needed_lines_follow_opensta_keys():
    delays, checks = correlate.needed_lines(sample(NOMINAL), CELLS)
    print(sorted(delays), sorted(checks))
    assert delays == {(k, a, e) for k in ("inverter", "nand2") for a in ("early", "late") for e in ("rise", "fall")} \
        | {("positive-edge flop", a, "rise") for a in ("early", "late")}
    assert checks == {("positive-edge flop", "late", e) for e in ("rise", "fall")} \
        | {("positive-edge flop", "early", e) for e in ("rise", "fall")}


def test_a_whole_sdc_misses_no_line(tmp_path):
    assert correlate.missing_lines(NOMINAL, CELLS, lib_dir(tmp_path)) == ((), ())


@pytest.mark.parametrize("dropped", [("cell_delay", "inverter", "late", "rise"),
                                     ("cell_delay", "nand2", "early", "fall"),
                                     ("cell_delay", "positive-edge flop", "late", "rise")])
def test_a_missing_delay_line_is_named_by_its_row(tmp_path, dropped):
    delays, checks = correlate.missing_lines(NOMINAL, CELLS, lib_dir(tmp_path, drop={dropped}))
    kind, klass, analysis, edge = dropped
    print(delays)
    assert delays == (derate_writer.pending_key({"class": klass, "kind": kind, "early_late": analysis, "edge": edge,
                                                 "corner": NOMINAL}),)
    assert checks == ()


def test_a_check_line_does_not_stand_for_a_delay_line(tmp_path):
    dropped = {("cell_delay", "positive-edge flop", "early", "rise"), ("cell_check", "positive-edge flop", "late",
                                                                       "fall")}
    delays, checks = correlate.missing_lines(NOMINAL, CELLS, lib_dir(tmp_path, drop=dropped))
    assert delays == (f"scant-margin:derate:positive-edge-flop/cell_delay/early/rise/{NOMINAL}",)
    assert checks == (f"scant-margin:derate:positive-edge-flop/cell_check/late/fall/{NOMINAL}",)


def test_a_missing_sdc_fails(tmp_path):
    folder = lib_dir(tmp_path)
    derate.sdc_path(NOMINAL, folder).unlink()
    with pytest.raises(CorrelateError, match="E976 the SDC of dv0_vw700 cannot be read .*E927"):
        correlate.missing_lines(NOMINAL, CELLS, folder)


# ---------------------------------------------------------------- a grid point


def test_a_corner_is_timed_three_ways(tmp_path):
    out = tmp_path / "out"
    timing = correlate.time_corner(NOMINAL, out, DESIGN, lib_dir(tmp_path))
    print(timing.notes, timing.not_timed)
    assert timing.timed and timing.derate_timed and not timing.not_timed
    assert set(timing.runs) == set(correlate.RUNS)
    for run in correlate.RUNS:
        for check in correlate.CHECKS:
            read = correlate.read_run(NOMINAL, run, check, out)
            assert read == timing.runs[run].paths(check)
    # Derate by 1.0 over the same library: every run alike
    assert timing.runs["derated"].setup == timing.runs["aged"].setup
    assert (out / NOMINAL / f"{TOP}.mapped.v").is_file()
    assert correlate.read_timing(NOMINAL, out)["derate_timed"] is True


def test_the_derated_run_applies_the_sdc_by_input_edge(tmp_path):
    line = ("cell_delay", "inverter", "late", "rise")
    timing = correlate.time_corner(NOMINAL, tmp_path / "out", DESIGN, lib_dir(tmp_path, factors={line: 1.25}))
    moved = kept = 0
    for path in timing.runs["derated"].setup:
        for stage in path.stages:
            # Time each stage from the tables at OpenSTA's slew and load, and derate it by its input edge
            x1, x2, delay, _ = tables(sample(NOMINAL), stage.cell, stage.from_pin.split("/")[-1], stage.to_edge)
            factor = 1.25 if (stage.cell, stage.from_edge) == (INVERTER, "rise") else 1.0
            expected = factor * interpolate(stage.from_slew_ps, stage.load_ff, x1, x2, delay)
            assert abs(stage.delay_ps - expected) <= 1e-3 * expected, (path.endpoint, stage)
            moved, kept = moved + (factor != 1.0), kept + (factor == 1.0)
    print(f"{moved} inverter stages with a rising input derated by 1.25, {kept} stages kept")
    assert moved > len(DEPTHS) and kept > len(DEPTHS)


def test_a_corner_missing_a_delay_line_is_not_derate_timed(tmp_path):
    out = tmp_path / "out"
    dropped = ("cell_delay", "nand2", "late", "fall")
    timing = correlate.time_corner(NOMINAL, out, DESIGN, lib_dir(tmp_path, drop={dropped}))
    print(timing.notes)
    assert timing.timed and not timing.derate_timed
    assert timing.not_timed == {"derated": (f"scant-margin:derate:nand2/cell_delay/late/fall/{NOMINAL}",)}
    assert not correlate.run_csv(NOMINAL, "derated", "setup", out).exists()
    with pytest.raises(CorrelateError, match="E977 .*derated.setup.csv is missing"):
        correlate.read_run(NOMINAL, "derated", "setup", out)


def test_a_corner_whose_library_lacks_a_cell_names_the_cells_row(tmp_path):
    out = tmp_path / "out"
    timing = correlate.time_corner(AGED, out, DESIGN, lib_dir(tmp_path, AGED, lacking={AGED: (NAND,)}))
    print(timing.notes, timing.not_timed)
    assert not timing.timed and not timing.runs
    key = f"ci:liberty:{NAND}/{AGED}/present"
    assert timing.not_timed == {run: (key,) for run in correlate.RUNS}
    assert not any("gate" in k for keys in timing.not_timed.values() for k in keys)


def test_a_corner_whose_fresh_library_lacks_a_cell_is_not_derate_timed(tmp_path):
    fresh = derate.fresh_corner(AGED)
    folder = lib_dir(tmp_path, AGED, lacking={fresh: (FLOP,)})
    timing = correlate.time_corner(AGED, tmp_path / "out", DESIGN, folder)
    assert timing.timed and set(timing.runs) == {"aged", "nominal"}
    assert timing.not_timed == {"derated": (f"ci:liberty:{FLOP}/{fresh}/present",)}


def test_a_corner_without_its_library_fails(tmp_path):
    folder = lib_dir(tmp_path)
    liberty.lib_path(NOMINAL, folder).unlink()
    with pytest.raises(CorrelateError, match="E971 library .*scant_margin_dv0_vw700.lib is missing"):
        correlate.time_corner(NOMINAL, tmp_path / "out", DESIGN, folder)


def test_a_corner_off_the_grid_fails(tmp_path):
    with pytest.raises(Exception, match="E10[67]"):
        correlate.time_corner("dv5_vw700", tmp_path / "out", DESIGN, tmp_path)


# ---------------------------------------------------------------- CSV of paths


def test_paths_read_back_as_written(work, tmp_path):
    paths = timed(NOMINAL, work)["setup"]
    written, stages = correlate.write_paths(paths, NOMINAL, "aged", tmp_path / "aged.setup.csv")
    assert stages.name == "aged.setup.stages.csv"
    assert correlate.read_paths(written) == paths


def with_field(text: str, column: str, value: str) -> str:
    """A CSV's text with one column of its first row set to a value."""
    rows = list(csv.reader(io.StringIO(text)))
    rows[1][rows[0].index(column)] = value
    return "".join(",".join(row) + "\n" for row in rows)


@pytest.mark.parametrize("target, change, message", [
    ("paths", lambda t: with_field(t, "arrival_ps", "x246.8"), "is not a number"),
    ("paths", lambda t: with_field(t, "slack_ps", "nan"), "slack_ps nan is not finite"),
    ("paths", lambda t: "\n".join(t.splitlines()[:1]) + "\n", "holds no path"),
    ("paths", lambda t: t.replace("arrival_ps", "arrival"), "columns"),
    ("stages", lambda t: "\n".join(t.splitlines()[:-1]) + "\n", "states \\d+ stages"),
    ("stages", lambda t: with_field(t, "to_edge", "high"), "are not rise or fall"),
    ("stages", lambda t: None, "is missing"),
], ids=["number", "not-finite", "empty", "columns", "stage-count", "edge", "missing"])
def test_a_garbled_csv_fails(work, tmp_path, target, change, message):
    paths = timed(NOMINAL, work)["setup"]
    written = dict(zip(("paths", "stages"), correlate.write_paths(paths, NOMINAL, "aged", tmp_path / "a.setup.csv")))
    text = change(written[target].read_text())
    if text is None:
        written[target].unlink()
    else:
        written[target].write_text(text)
    with pytest.raises(CorrelateError, match=f"E977 .*{message}"):
        correlate.read_paths(written["paths"])
