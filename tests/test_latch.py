"""Latches: their decks, leakage states, Liberty groups and pulse widths, without ngspice runs."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import flop_case
import latch_case as case
import pytest
from liberty.parser import parse_liberty

from scant_margin import aging, cells, characterise, constraints, fit, forms, kit, liberty, search
from scant_margin import pulse_width as pw, pulse_width_judge as pwj
from scant_margin.errors import LibertyError, TableError

CORNER = "dv50_vw500"
HIGH, LOW = case.HIGH, case.LOW


def point_of(corner: str = CORNER) -> characterise.Point:
    sup = aging.supplies(aging.parse_corner(corner).vwin_mv)
    return characterise.Point(corner, sup, Path("NETLIST"), kit.kit_path("models"))


def closed_level(cell: str) -> int:
    return 0 if kit.cell_spec(cell).clocked.clock_edge == "rise" else 1


# ---------------------------------------------------------------- arcs


@pytest.mark.parametrize("cell, level", [(HIGH, "0.6"), (LOW, "0.1")])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_data_arc_follows_d_with_the_clock_transparent(cell, level, rising):
    spec = kit.cell_spec(cell)
    arc = next(a for a in spec.arcs if a.related_pin == "D")
    header = kit.read_header(spec.group)
    text = characterise.arc_deck(cell, arc, point_of(), header, rising, 20.0, 1.44).text
    edge = "rise" if rising else "fall"
    print(text.splitlines()[0])
    assert characterise.table_kinds(rising, arc) == ((f"cell_{edge}", f"{edge}_transition"))
    assert f"vside_clk side_clk 0 {level}\n" in text
    assert re.search(rf"trig v\(in\) val=0\.35 {edge}=1 targ v\(out\) val=0\.35 {edge}=1", text)


@pytest.mark.parametrize("cell, clock_start", [(HIGH, "0.1"), (LOW, "0.6")])
@pytest.mark.parametrize("data", [1, 0])
def test_clock_arc_starts_closed_on_the_old_value_without_a_master(cell, clock_start, data):
    spec = kit.cell_spec(cell)
    arc = spec.arcs[0]
    header = kit.read_header(spec.group)
    text = characterise.clock_arc_deck(spec, arc, point_of(), header, data, 20.0, 1.44, start="START").text
    start = characterise.start_state_deck(spec, point_of(), data, "STORAGE", "", 1.44, "Q", "clk_to_q_start").text
    old_q, old_nq = ("0.1", "0.6") if data else ("0.6", "0.1")
    print(text.splitlines()[0])
    assert re.search(rf"^vclk clk 0 pwl\(0p {clock_start} ", text, re.M)
    assert f".ic v(xdut.n_m5_g)={old_q} v(xdut.n_m6_g)={old_nq}\nSTART\n" in text
    assert not re.search(r"^\.nodeset", text, re.M)
    assert f"vclk clk 0 {clock_start}\n" in start
    out = "rise" if data else "fall"
    assert re.search(rf"targ v\(out\) val=0\.35 {out}=1", text)


# ---------------------------------------------------------------- pin capacitance and leakage


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_pins_move_with_the_latch_closed_and_d_low(cell):
    spec = kit.cell_spec(cell)
    assert characterise.pin_side(spec, "D") == {"CLK": closed_level(cell)}
    assert characterise.pin_side(spec, "CLK") == {"D": 0}


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_latch_leakage_states_are_the_shipped_six(cell):
    spec = kit.cell_spec(cell)
    taken = [s for s in characterise.states(spec) if characterise.leakage_start(spec, s) is not None]
    closed = [s for s in taken if s["CLK"] == closed_level(cell)]
    transparent = [s for s in taken if s["CLK"] != closed_level(cell)]
    print(f"{cell}: {[characterise.when_text(s) for s in taken]}")
    assert len(closed) == 4 and {(s["D"], s["Q"]) for s in closed} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert [(s["D"], s["Q"]) for s in transparent] == [(0, 0), (1, 1)]


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_closed_latch_holds_q_by_ic_and_a_transparent_one_needs_none(cell):
    spec = kit.cell_spec(cell)
    closed = closed_level(cell)
    held = characterise.leakage_deck(spec, {"CLK": closed, "D": 1, "Q": 0}, point_of()).text
    open_ = characterise.leakage_deck(spec, {"CLK": 1 - closed, "D": 1, "Q": 1}, point_of()).text
    assert ".ic v(xdut.n_m5_g)=0.1 v(xdut.n_m6_g)=0.6\n" in held and not re.search(r"^\.nodeset", held, re.M)
    assert not re.search(r"^\.(ic|nodeset)", open_, re.M)
    assert f"vin_clk in_clk 0 {'0.1' if closed else '0.6'}\n" in open_


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_transparent_latch_showing_the_other_value_has_no_deck(cell):
    spec = kit.cell_spec(cell)
    state = {"CLK": 1 - closed_level(cell), "D": 1, "Q": 0}
    assert characterise.leakage_start(spec, state) is None
    with pytest.raises(TableError, match="E519"):
        characterise.leakage_deck(spec, state, point_of())


def test_flop_leakage_states_stay_those_of_the_clock_at_rest():
    for cell, rest in (("DFFHQNx1_ASAP7_75t_R", 0), ("DFFLQNx2_ASAP7_75t_R", 1)):
        spec = kit.cell_spec(cell)
        taken = [s for s in characterise.states(spec) if characterise.leakage_start(spec, s) is not None]
        assert len(taken) == 4 and all(s["CLK"] == rest for s in taken)
        assert all(characterise.leakage_start(spec, s)[1].count(".nodeset") == 1 for s in taken)


# ---------------------------------------------------------------- the Liberty groups


@pytest.mark.parametrize("cell, enable", [(HIGH, "CLK"), (LOW, "!CLK")])
def test_latch_group_enables_on_the_opening_level(cell, enable):
    group = cells.latch_group(kit.cell_spec(cell).clocked)
    assert group == {"state": ["IQ", "IQN"], "enable": enable, "data_in": "D", "clock": "CLK"}


def write(tmp_path, results: list, corner: str = CORNER) -> Path:
    cells = tmp_path / "cells"
    for result in results:
        flop_case.store(cells, result)
    return liberty.write_library(corner, [r["cell"] for r in results], cells_dir=cells, out_dir=tmp_path / "lib")


@pytest.mark.parametrize("cell, enable", [(HIGH, "CLK"), (LOW, "!CLK")])
def test_latch_is_written_with_its_latch_group_and_data_arc(tmp_path, cell, enable):
    path = write(tmp_path, [case.latch_result(CORNER, cell)])
    group = parse_liberty(path.read_text()).get_group("cell", cell)
    [latch] = group.get_groups("latch")
    print(f"latch ({', '.join(map(str, latch.args))}) enable {latch['enable']} data_in {latch['data_in']}")
    assert [str(a) for a in latch.args] == ["IQ", "IQN"] and not group.get_groups("ff")
    assert str(latch["enable"]).strip('"') == enable and str(latch["data_in"]).strip('"') == "D"
    assert str(group.get_group("pin", "CLK")["clock"]) == "true"
    assert group.get_group("pin", "D")["clock"] is None
    arcs = {str(t["related_pin"]).strip('"'): t for t in group.get_group("pin", "Q").get_groups("timing")}
    assert (str(arcs["D"]["timing_sense"]), str(arcs["D"]["timing_type"])) == ("positive_unate", "combinational")
    assert str(arcs["CLK"]["timing_type"]) == ("rising_edge" if cell == HIGH else "falling_edge")
    whens = [str(g["when"]).strip('"') for g in group.get_groups("leakage_power")]
    assert len(whens) == 6 and all(re.fullmatch(r"!?CLK \* !?D \* !?Q", w) for w in whens)


@pytest.mark.parametrize("garble", [{"enable": None}, {"state": ["IQ"]}, {"data_in": "D Q"}, "latch"])
def test_garbled_latch_group_fails(tmp_path, garble):
    result = case.latch_result(CORNER)
    if isinstance(garble, dict):
        result["latch"].update(garble)
    else:
        result["latch"] = garble
    with pytest.raises(LibertyError, match="E630"):
        write(tmp_path, [result])


@pytest.mark.parametrize("cell, kind", [(HIGH, "rise_constraint"), (LOW, "fall_constraint")])
def test_pulse_width_group_of_one_kind_is_written_and_read_as_such(tmp_path, cell, kind):
    path = write(tmp_path, [case.latch_result(CORNER, cell)])
    groups = liberty.read_pulse_widths(path, cell)
    print(f"{cell}: {[(g['when'], sorted(g['tables'])) for g in groups]}")
    assert [(g["when"], list(g["tables"])) for g in groups] == [("D", [kind]), ("!D", [kind])]
    other = "fall_constraint" if kind == "rise_constraint" else "rise_constraint"
    assert other not in path.read_text().split("min_pulse_width")[1].split("pin (D)")[0]


def test_pulse_width_group_of_neither_kind_fails(tmp_path):
    path = write(tmp_path, [case.latch_result(CORNER)])
    text = path.read_text()
    at = text.index("timing_type : min_pulse_width")
    text = text[:at] + text[at:].replace("rise_constraint (", "other_constraint (", 1)
    path.write_text(text)
    with pytest.raises(LibertyError, match="E621 .*neither"):
        liberty.read_pulse_widths(path, HIGH)


def test_opensta_reads_the_latches_with_no_warning(tmp_path):
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    library = write(tmp_path, [case.latch_result(CORNER, HIGH), case.latch_result(CORNER, LOW)])
    design = tmp_path / "two.v"
    design.write_text("module top (en, d, q, r);\n  input en, d;\n  output q, r;\n  wire m;\n"
                      f"  {HIGH} high (.CLK(en), .D(d), .Q(m));\n  {LOW} low (.CLK(en), .D(m), .Q(q));\n"
                      "  assign r = m;\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {design}\nlink_design top\n"
                      "create_clock -name en -period 1000 -waveform {0 500} [get_ports en]\n"
                      "set_input_delay 100 -clock en [get_ports d]\n"
                      "report_checks -path_delay max -through [get_pins high/Q]\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    # Take OpenSTA's reading of each enable: DHLx1 open while CLK is high, DLLx1 while it is low
    assert "Startpoint: high (positive level-sensitive latch clocked by en)" in output
    assert "Endpoint: low (negative level-sensitive latch clocked by en)" in output
    assert re.search(r"v high/Q \(DHLx1_ASAP7_75t_R\)", output) and "slack (MET)" in output


def test_yosys_reads_the_latches_with_no_warning(tmp_path):
    library = write(tmp_path, [case.latch_result(CORNER, HIGH), case.latch_result(CORNER, LOW)])
    proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True,
                          timeout=120)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 2 cell types from liberty file." in output, output


# ---------------------------------------------------------------- pulse width


@pytest.mark.parametrize("cell, kind, high", [(HIGH, "rise_constraint", True), (LOW, "fall_constraint", False)])
def test_shipped_latch_groups_list_the_transparent_pulse_alone(cell, kind, high):
    groups = pw.shipped_groups(cell)
    assert [(g.when, g.kinds, g.levels) for g in groups] == [("D", (kind,), (high,)), ("!D", (kind,), (high,))]
    flop_groups = pw.shipped_groups("DFFHQNx1_ASAP7_75t_R")
    assert all(g.levels == (True, False) for g in flop_groups)


@pytest.mark.parametrize("cell, high, clock_start", [(HIGH, True, "0.1"), (LOW, False, "0.6")])
def test_transparent_pulse_opens_at_its_first_edge_from_the_closed_level(cell, high, clock_start):
    spec = kit.cell_spec(cell)
    setup = pw.PulseSetup(spec, "Q", high, 1, 20.0, 0.72)
    header = kit.read_header(spec.group)
    text = pw.pulse_deck(setup, point_of(), header, 40.0, 100.0, start="START").text
    start = pw.start_deck(setup, point_of()).text
    print(text.splitlines()[0])
    assert setup.capture_at_first_edge and setup.q_new == 1
    assert "The latch captures at the pulse's first edge" in text
    assert re.search(rf"^vclk clk 0 pwl\(0\.0000p {clock_start} ", text, re.M)
    assert f"vclk clk 0 {clock_start}\n" in start
    assert ".ic v(xdut.n_m5_g)=0.1 v(xdut.n_m6_g)=0.6\n" in text and not re.search(r"^\.nodeset", text, re.M)
    edge = "rise" if high else "fall"
    assert re.search(rf"trig v\(clk\) val=0\.35 {edge}=1 targ v\(out\) val=0\.35 rise=1", text)


@pytest.mark.parametrize("cell, kind", [(HIGH, "rise_constraint"), (LOW, "fall_constraint")])
def test_pulse_tables_search_the_listed_kind_alone(monkeypatch, cell, kind):
    asked = []

    def fake(setup, point, header, seeds, slope=None):
        asked.append((setup.kind, setup.when, setup.clock_slew_ps))
        width = 30.0 + setup.clock_slew_ps / 10
        return search.SearchResult(width, (width - 0.1, width), 6, 12)

    monkeypatch.setattr(pw, "search_entry", fake)
    spec = kit.cell_spec(cell)
    groups = pw.pulse_tables(spec, point_of(), kit.read_header(spec.group))
    assert {k for k, _, _ in asked} == {kind} and len(asked) == 2 * len(case.SLEWS)
    assert [(g["when"], list(g["tables"])) for g in groups] == [("D", [kind]), ("!D", [kind])]
    assert groups[0]["tables"][kind] == [30.0 + s / 10 for s in case.SLEWS]


def test_judge_takes_the_kind_that_the_fit_points_hold(tmp_path):
    cells = tmp_path / "cells"
    fingerprint = pw.constraint_fingerprint(HIGH)
    for point in aging.fit_points():
        result = case.latch_result(point.name)
        for group in result["pulse_width"]:
            group["constraint_fingerprint"] = fingerprint
            group["tables"]["rise_constraint"] = [v + point.dvth_mv / 10 for v in group["tables"]["rise_constraint"]]
        flop_case.store(cells, result)
    held = case.latch_result(flop_case.HELD_OUT)
    flop_case.store(cells, held)
    library = liberty.write_library(flop_case.HELD_OUT, [HIGH], cells_dir=cells, out_dir=tmp_path / "lib")
    entries = pwj.judged_entries(HIGH, flop_case.HELD_OUT, library, cells)
    print(f"{len(entries)} entries: {sorted({(e.when, e.kind) for e in entries})}")
    assert {e.kind for e in entries} == {"rise_constraint"} and {e.when for e in entries} == {"D", "!D"}


def test_fingerprint_of_a_latch_renders_its_transparent_pulse_only(monkeypatch):
    rendered = []
    real = pw.pulse_deck

    def spy(setup, *args, **kwargs):
        rendered.append(setup.high)
        return real(setup, *args, **kwargs)

    monkeypatch.setattr(pw, "pulse_deck", spy)
    pw.constraint_fingerprint(LOW)
    assert set(rendered) == {False}
    rendered.clear()
    pw.constraint_fingerprint("DFFHQNx1_ASAP7_75t_R")
    assert set(rendered) == {True, False}


def test_stored_result_of_a_latch_holds_no_ff_group(tmp_path):
    result = case.latch_result(CORNER)
    assert "ff" not in result and json.loads(json.dumps(result))["latch"]["enable"] == "CLK"


@pytest.mark.parametrize("cell, group, other", [(HIGH, "latch", "ff"), (LOW, "latch", "ff"),
                                                 ("DFFHQNx1_ASAP7_75t_R", "ff", "latch")])
@pytest.mark.parametrize("pulses", [True, False], ids=["pulse-width", "no-pulse-width"])
def test_characterise_writes_the_latch_group_beside_its_pulse_widths(tmp_path, monkeypatch, cell, group, other,
                                                                     pulses):
    # Stand in for every ngspice step: only what the result holds is judged here
    monkeypatch.setattr(characterise, "CELLS_DIR", tmp_path)
    monkeypatch.setattr(characterise, "read_index", lambda name: {
        f"{a.related_pin}->{a.pin}": {"index_1": [5.0, 10.0], "index_2": [1.0, 2.0], "misses": []}
        for a in kit.cell_spec(name).arcs})
    monkeypatch.setattr(characterise, "point_for", lambda name, corner: point_of(corner))
    monkeypatch.setattr(characterise, "arc_tables", lambda *args: {})
    monkeypatch.setattr(characterise, "leakage", lambda spec, point: ([], []))
    monkeypatch.setattr(characterise, "pin_caps", lambda *args: {})
    monkeypatch.setattr(constraints, "constraints_at", lambda *args: [])
    monkeypatch.setattr(pw, "pulse_width_at", lambda spec, *args: [{"searched": spec.name}])
    result = json.loads(cells.characterise_cell(cell, CORNER, pulses).read_text())
    print(f"{cell}: {sorted(result)}")
    assert group in result and other not in result
    assert result[group]["clock"] == "CLK"
    assert ("pulse_width" in result) == pulses


@pytest.mark.parametrize("corner", ["dv37p5_vw650", "dv12p5_vw550"])
def test_fit_predicts_the_one_kind_of_a_latch_group_off_the_grid(tmp_path, corner):
    # Give every entry, when state and fit point its own value; dv37p5_vw650 lies in both last intervals
    cells = tmp_path / "cells"
    fingerprint = pw.constraint_fingerprint(LOW)

    # Take values of the fit's own alpha-power form, so that only the one-kind group is judged
    def law(when, j, dvth_mv, vwin_mv):
        params = (30.0 + 4.0 * j + (3.0 if when == "!D" else 0.0), 0.2, 1.3 + 0.02 * j, 5.0 + 0.5 * j)
        return float(forms.alpha_power(params, dvth_mv / 1000, vwin_mv / 1000))

    for point in aging.fit_points():
        result = case.latch_result(point.name, LOW)
        for group in result["pulse_width"]:
            group["constraint_fingerprint"] = fingerprint
            group["tables"]["fall_constraint"] = [law(group["when"], j, point.dvth_mv, point.vwin_mv)
                                                  for j in range(len(case.SLEWS))]
        flop_case.store(cells, result)
    fitted = fit.fit_cell(LOW, [p.name for p in aging.fit_points()], cells)
    predicted = fit.predict_cell(fitted, corner, cells)
    here = aging.parse_corner(corner)
    for group in predicted["pulse_width"]:
        assert list(group["tables"]) == ["fall_constraint"]
        expected = [law(group["when"], j, here.dvth_mv, here.vwin_mv) for j in range(len(case.SLEWS))]
        print(f"{corner} when {group['when']}: {[round(v, 3) for v in group['tables']['fall_constraint']]}")
        assert group["tables"]["fall_constraint"] == pytest.approx(expected, abs=0.01)
    assert predicted["latch"]["enable"] == "!CLK" and "ff" not in predicted


@pytest.mark.parametrize("cell, level, kind", [(HIGH, "high", "rise_constraint"), (LOW, "low", "fall_constraint")])
def test_opensta_takes_the_transparent_pulse_from_the_one_kind_written(tmp_path, cell, level, kind):
    # OpenSTA checks a latch's pulse width only beside its setup and hold groups: without them it
    # reported 0.00 required, so the synthetic result keeps them
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    result = case.latch_result(CORNER, cell)
    library = write(tmp_path, [result])
    design = tmp_path / "one.v"
    design.write_text(f"module top (en, d, q);\n  input en, d;\n  output q;\n  {cell} one (.CLK(en), .D(d), .Q(q));\n"
                      "endmodule\n")
    script = tmp_path / "mpw.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {design}\nlink_design top\n"
                      "create_clock -name en -period 1000 -waveform {0 500} [get_ports en]\n"
                      "set_input_transition 40 [get_ports en]\nreport_check_types -min_pulse_width -verbose\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0 and "Warning" not in output and "Error" not in output, output
    required = float(re.search(rf"([\d.]+)\s+required pulse width \({level}\)", output).group(1))
    at_40 = case.SLEWS.index(40.0)
    widths = [g["tables"][kind][at_40] for g in result["pulse_width"]]
    assert len(set(widths)) == 2 and required == pytest.approx(max(widths), abs=0.01), (required, widths)
