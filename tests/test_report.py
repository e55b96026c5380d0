"""Error histograms and the accuracy report."""
import json

import pandas as pd
import pytest

from scant_margin import cli, report
from scant_margin.report import ReportError

INV = "INVx1_ASAP7_75t_R"
DFF = "DFFHQNx1_ASAP7_75t_R"
KIT_CSV = """cell,arc,timing_type,table,index,own_ps,kit_ps
INVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,6.6,6.0
INVx1_ASAP7_75t_R,A-Y,combinational,fall_transition,0 0,3.8,4.0
DFFHQNx1_ASAP7_75t_R,CLK-D,setup_rising,rise_constraint,0 0,-2.0,0.0
DFFHQNx1_ASAP7_75t_R,CLK-D,hold_rising,fall_constraint,0 0,5.0,3.5
"""
RESULTS_HEADER = "cell,corner,timing_type,table,i,j,data_slew_ps,clock_slew_ps,table_ps,direct_ps,error_ps,runs\n"
RESULTS_CSV = RESULTS_HEADER + (
    "DFFHQNx1_ASAP7_75t_R,dv12p5_vw650,setup_rising,rise_constraint,0,0,5,5,10.0,11.5,-1.5,6\n"
    "DFFHQNx1_ASAP7_75t_R,dv12p5_vw650,setup_rising,fall_constraint,0,1,5,10,-3.0,-4.0,1.0,6\n"
    "DFFHQNx1_ASAP7_75t_R,dv37p5_vw550,hold_rising,rise_constraint,2,2,40,40,-8.0,-8.5,0.5,5\n")


def item(name, table_ps=None, ngspice_ps=None):
    out = {"name": name, "status": "pass", "text": "the table gives ..."}
    if table_ps is not None:
        out.update(table_ps=table_ps, ngspice_ps=ngspice_ps, gate=True)
    return out


ITEMS = [item(f"{INV}/dv0_vw700/delay/A-Y/fall", 105.0, [100.0, 100.0]),
         item(f"{INV}/dv50_vw500/delay/A-Y/rise/between", 48.0, 50.0),
         item(f"{INV}/dv12p5_vw650/slew/A-Y/fall", 20.2, [20.0]),
         item(f"{DFF}/dv0_vw700/setup/CLK-D/rise"),
         item(f"{INV}/dv0_vw700/leakage/mean")]


def write_signoff(tmp_path, items=ITEMS, kit=KIT_CSV, checks=None):
    path = tmp_path / "signoff" / "report.json"
    (path.parent / "models").mkdir(parents=True)
    checks = checks if checks is not None else {"arcs": {"status": "pass", "items": items}}
    path.write_text(json.dumps({"version": "1.6c", "name": "ci", "verdict": "PARTIAL", "not_run": ["lock"],
                                "checks": checks}))
    if kit is not None:
        (path.parent / "models" / "reference.dv0_vw700.csv").write_text(kit)
    return path


def run_report(tmp_path, signoff, results=None):
    csv_path = tmp_path / "results.csv"
    if results is not None:
        csv_path.write_text(results)
    return report.write_report(signoff, "signoff run signoff/ci.toml of commit abc1234 on 2026-12-19",
                               constraints_csv=csv_path, report_dir=tmp_path / "reports", bulk_dir=tmp_path / "bulk")


# ---------------------------------------------------------------- one error, and reading ngspice_ps


def test_table_105_against_ngspice_100_is_plus_5_pct_and_plus_5_ps():
    row = report.item_error(item(f"{INV}/dv50_vw500/delay/A-Y/fall", 105.0, [100.0]))
    assert row["error_pct"] == pytest.approx(5.0, abs=1e-12)
    assert row["error_ps"] == pytest.approx(5.0, abs=1e-12)


@pytest.mark.parametrize("value", [100.0, [100.0], [100.0, 99.0], 100])
def test_ngspice_as_float_or_list_reads_its_first_value(value):
    assert report.ngspice_ps(value, "x") == 100.0


@pytest.mark.parametrize("value", [[], None, "100", 0.0, -1.0, [float("nan")], True])
def test_ngspice_empty_text_or_not_positive_fails(value):
    with pytest.raises(ReportError, match="E564"):
        report.ngspice_ps(value, "x")


def test_ngspice_just_above_zero_reads():
    assert report.ngspice_ps([1e-9], "x") == 1e-9


# ---------------------------------------------------------------- worst and median picks


@pytest.mark.parametrize("values, expected", [([-7.0, 5.0], -7.0), ([5.0, -7.0], -7.0),
                                              ([7.0, -5.0], 7.0), ([-5.0, 7.0], 7.0)])
def test_worst_is_largest_magnitude_with_its_sign_in_either_order(values, expected):
    assert report.worst(values) == expected


@pytest.mark.parametrize("values", [[-7.0, 5.0, 1.0], [1.0, 5.0, -7.0]])
def test_median_is_of_magnitudes_in_either_order(values):
    assert report.median_abs(values) == 5.0


def test_no_values_have_no_worst_or_median():
    assert report.worst([]) is None and report.median_abs([]) is None


# ---------------------------------------------------------------- item names


@pytest.mark.parametrize("name, kind, place, set_name", [
    (f"{INV}/dv50_vw500/delay/A-Y/fall", "delay", "entry", "fit"),
    (f"{INV}/dv25_vw600/slew/A-Y/rise/between", "slew", "between", "fit"),
    (f"{INV}/dv37p5_vw600/delay/A-Y/rise/between", "delay", "between", "held-out"),
    (f"{INV}/dv25_vw550/slew/A-Y/fall", "slew", "entry", "held-out"),
    (f"{DFF}/dv0_vw700/setup/CLK-D/rise", "setup", "", "fit"),
    (f"{DFF}/dv0_vw650/hold/CLK-D/fall", "hold", "", "held-out"),
    (f"{INV}/dv0_vw700/leakage/mean", "leakage", "", "fit")])
def test_item_name_gives_class_place_and_set(name, kind, place, set_name):
    got = report.classify_item(name)
    assert (got.kind, got.place, got.set) == (kind, place, set_name)


@pytest.mark.parametrize("name", [f"{INV}/dv50_vw500", f"{INV}/dv50_vw500/delay/A-Y/up",
                                  f"{INV}/dv50_vw500/delay/A-Y/fall/inside", f"{INV}/dv50_vw500/slew/A-Y",
                                  f"{INV}/dv51_vw500/delay/A-Y/fall", f"{INV}/dv50_vw450/delay/A-Y/fall"])
def test_garbled_item_name_or_corner_off_the_grid_fails(name):
    with pytest.raises(ReportError, match="E563"):
        report.classify_item(name)


# ---------------------------------------------------------------- missing and garbled inputs


def test_missing_report_json_fails(tmp_path):
    with pytest.raises(ReportError, match="E560"):
        run_report(tmp_path, tmp_path / "report.json")


def test_garbled_report_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"arcs": ')
    with pytest.raises(ReportError, match="E561"):
        run_report(tmp_path, path)


@pytest.mark.parametrize("checks", [{"liberty": {"items": []}}, {"arcs": {"status": "pass"}}])
def test_report_json_without_checks_arcs_items_fails(tmp_path, checks):
    with pytest.raises(ReportError, match="E562"):
        run_report(tmp_path, write_signoff(tmp_path, checks=checks))


def test_arcs_without_a_slew_item_fails(tmp_path):
    with pytest.raises(ReportError, match="E570"):
        run_report(tmp_path, write_signoff(tmp_path, items=[ITEMS[0], ITEMS[3]]))


@pytest.mark.parametrize("text", [
    RESULTS_HEADER.replace(",error_ps", ""),  # a column missing
    RESULTS_HEADER,  # no entries
    RESULTS_CSV.replace(",-1.5,6", ",n/a,6"),  # a number that is not one
    RESULTS_CSV.replace("hold_rising", "recovery_rising"),  # a timing type of no class here
    RESULTS_CSV.replace(",-1.5,6", ",-1.4,6"),  # error_ps is not table_ps - direct_ps
    RESULTS_CSV.replace("dv37p5_vw550", "dv40_vw550"),  # a corner off the grid
    RESULTS_CSV + "DFFHQNx1_ASAP7_75t_R,dv12p5_vw650\n",  # a short line
    RESULTS_CSV.replace(",-1.5,6", ",-1.5,"),  # a short line missing only its run count
])
def test_garbled_constraint_results_fail(tmp_path, text):
    with pytest.raises(ReportError, match="E568"):
        run_report(tmp_path, write_signoff(tmp_path), results=text)


def test_checks_of_the_falling_clock_edge_take_their_class(tmp_path):
    # Write the negative-edge flop's checks, each pair in both orders
    rows = RESULTS_CSV.replace("DFFHQNx1", "DFFLQNx2").replace("setup_rising", "setup_falling") \
        .replace("hold_rising", "hold_falling")
    rows += RESULTS_CSV.splitlines(keepends=True)[1]
    path = tmp_path / "results.csv"
    path.write_text(rows)
    data = report.read_constraint_results(path)
    print(data[["cell", "class", "what"]])
    assert list(data["class"]) == ["setup", "setup", "hold", "setup"]


def test_missing_kit_comparison_fails(tmp_path):
    with pytest.raises(ReportError, match="E565"):
        run_report(tmp_path, write_signoff(tmp_path, kit=None))


@pytest.mark.parametrize("kit", [KIT_CSV.replace(",kit_ps", ",kit"), KIT_CSV.replace(",6.0\n", ",0.0\n"),
                                 KIT_CSV.replace("cell_fall", "cell_flal"), "", KIT_CSV.replace("6.6", "x")])
def test_garbled_kit_comparison_fails(tmp_path, kit):
    with pytest.raises(ReportError, match="E566"):
        run_report(tmp_path, write_signoff(tmp_path, kit=kit))


def test_kit_comparison_without_a_setup_section_fails_when_setup_is_shown(tmp_path):
    kit = "".join(line + "\n" for line in KIT_CSV.splitlines() if "setup_rising" not in line)
    with pytest.raises(ReportError, match="E567"):
        run_report(tmp_path, write_signoff(tmp_path, kit=kit))


@pytest.mark.parametrize("text", ["", "  ", "run a\nrun b"])
def test_run_not_named_on_one_line_fails(text):
    with pytest.raises(ReportError, match="E569"):
        report.check_run_text(text)


# ---------------------------------------------------------------- written reports


def read_summary(tmp_path):
    return pd.read_csv(tmp_path / "reports" / "accuracy.csv", comment="#").set_index(["class", "set"])


def test_report_without_constraint_results_says_not_run(tmp_path):
    written = run_report(tmp_path, write_signoff(tmp_path))
    md = (tmp_path / "reports" / "accuracy.md").read_text()
    assert md.startswith("Generated by scant_margin/report.py from ")
    assert "commit abc1234 on 2026-12-19" in md
    assert "| setup | not run in this build |" in md and "| hold | not run in this build |" in md
    assert "1 setup items are left out" in md.replace("Signoff's ", "")
    summary = read_summary(tmp_path)
    assert summary.loc[("delay", "fit"), "count"] == 2
    assert summary.loc[("delay", "fit"), "worst"] == pytest.approx(5.0)  # +5% outweighs -4%
    assert summary.loc[("delay", "fit"), "median"] == pytest.approx(4.5)
    assert summary.loc[("slew", "held-out"), "worst"] == pytest.approx(1.0)
    assert summary.loc[("delay", "kit dv0_vw700"), "median"] == pytest.approx(10.0)
    assert summary.loc[("setup", "held-out"), "note"] == "not run in this build"
    assert sorted(p.name for p in written if p.suffix == ".png") == ["hist_delay.png", "hist_slew.png"]
    for path in (tmp_path / "reports" / "accuracy.csv", tmp_path / "bulk" / "errors.csv"):
        assert path.read_text().startswith("# generated by scant_margin/report.py from ")


def test_report_with_constraint_results_gives_ps_and_kit_in_ps(tmp_path):
    (tmp_path / "bulk").mkdir()
    run_report(tmp_path, write_signoff(tmp_path), results=RESULTS_CSV)
    summary = read_summary(tmp_path)
    assert summary.loc[("setup", "held-out"), "worst"] == pytest.approx(-1.5)  # -1.5 ps outweighs +1.0 ps
    assert summary.loc[("setup", "held-out"), "unit"] == "ps"
    assert summary.loc[("hold", "fit"), "note"] == "none in this run"
    assert summary.loc[("setup", "kit dv0_vw700"), "worst"] == pytest.approx(-2.0)  # kit 0 ps: never divided
    assert (tmp_path / "bulk" / "hist_setup.png").stat().st_size > 0


def test_cli_report_step_writes_and_fails_with_its_number(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "REPORT_DIR", tmp_path / "reports")
    monkeypatch.setattr(report, "BULK_DIR", tmp_path / "bulk")
    monkeypatch.setattr(report, "CONSTRAINTS_CSV", tmp_path / "results.csv")
    path = write_signoff(tmp_path)
    assert cli.main(["report", "--signoff", str(path), "--run", "signoff run signoff/ci.toml"]) == 0
    assert (tmp_path / "reports" / "accuracy.md").exists()
    assert cli.main(["report", "--signoff", str(tmp_path / "none.json"), "--run", "x"]) == 1
    assert "E560" in capsys.readouterr().err


# ---------------------------------------------------------------- the history below the figures


def _with_history(tmp_path, text):
    history = tmp_path / "history.md"
    if text is not None:
        history.write_text(text)
    return report.write_report(write_signoff(tmp_path), "signoff run signoff/ci.toml of commit abc1234 on 2026-12-19",
                               constraints_csv=tmp_path / "results.csv", report_dir=tmp_path / "reports",
                               bulk_dir=tmp_path / "bulk", history=history)


def test_the_history_is_carried_below_the_figures_and_named_as_a_source(tmp_path):
    _with_history(tmp_path, "## Earlier builds\n\nThe build of commit abc1234 missed by 2.2 ps.\n")
    text = (tmp_path / "reports" / "accuracy.md").read_text()
    print(text.splitlines()[0])
    assert "its last section is" in text.splitlines()[0] and "history.md" in text.splitlines()[0]
    assert text.index("| delay |") < text.index("## Earlier builds") < text.index("missed by 2.2 ps")


@pytest.mark.parametrize("text", [None, "Earlier builds\n", ""], ids=["missing", "no_heading", "empty"])
def test_a_missing_or_headless_history_fails(tmp_path, text):
    with pytest.raises(ReportError, match="E572"):
        _with_history(tmp_path, text)


def test_rows_of_a_cell_left_out_count_and_are_named(tmp_path):
    (tmp_path / "bulk").mkdir()
    lines = RESULTS_CSV.strip().splitlines()
    marked = [lines[0] + ",library"] + [line + (",left out" if k == 0 else ",build/lib/x.lib")
                                        for k, line in enumerate(lines[1:])]
    run_report(tmp_path, write_signoff(tmp_path), results="\n".join(marked) + "\n")
    md = (tmp_path / "reports" / "accuracy.md").read_text()
    print([line for line in md.splitlines() if "left out of its" in line])
    assert "Of these, 1 entries are of a cell that the libraries step left out" in md
    assert read_summary(tmp_path).loc[("setup", "held-out"), "worst"] == pytest.approx(-1.5)


# ---------------------------------------------------------------- the worst error per cell

NAND = "NAND2xp5_ASAP7_75t_R"
DFFL = "DFFLQNx2_ASAP7_75t_R"
# INVx1 at fit points +5% and -4%, NAND2xp5 at held-out points -7% and +2%; each cell's first pair in
# either order
CELL_ITEMS = [item(f"{INV}/dv0_vw700/delay/A-Y/fall", 105.0, [100.0]),  # +5%, +5 ps
              item(f"{INV}/dv50_vw500/delay/A-Y/rise/between", 48.0, 50.0),  # -4%, -2 ps
              item(f"{NAND}/dv37p5_vw600/delay/A-Y/fall", 93.0, 100.0),  # -7%, -7 ps
              item(f"{NAND}/dv25_vw550/delay/B-Y/rise", 10.2, 10.0),  # +2%, +0.2 ps
              item(f"{INV}/dv12p5_vw650/slew/A-Y/fall", 20.2, [20.0]),
              item(f"{NAND}/dv12p5_vw650/slew/A-Y/fall", 30.0, [40.0])]
CELL_RESULTS = [
    f"{DFF},dv12p5_vw650,setup_rising,rise_constraint,0,0,5,5,10.0,11.5,-1.5,6\n",
    f"{DFF},dv12p5_vw650,setup_rising,fall_constraint,0,1,5,10,-3.0,-4.0,1.0,6\n",
    f"{DFFL},dv37p5_vw550,setup_falling,rise_constraint,2,2,40,40,-6.0,-8.5,2.5,5\n",
    f"{DFFL},dv37p5_vw550,setup_falling,fall_constraint,1,2,20,40,-6.0,-5.5,-0.5,5\n",
    f"{DFFL},dv37p5_vw550,min_pulse_width,rise_constraint,0,0,5,5,40.0,40.3,-0.3,6\n"]


def cell_rows(tmp_path):
    return pd.read_csv(tmp_path / "reports" / "accuracy-cells.csv", comment="#", dtype=str,
                       keep_default_na=False).set_index(["cell", "class", "set"])


def cell_line(md, cell):
    return next(line for line in md.splitlines() if line.startswith(f"| {cell} |"))


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_worst_per_cell_is_of_largest_magnitude_with_its_sign_in_either_order(tmp_path, order):
    items, results = list(CELL_ITEMS), list(CELL_RESULTS)
    if order == "reversed":
        items[0:2], items[2:4] = items[1::-1], items[3:1:-1]
        results[0:2], results[2:4] = results[1::-1], results[3:1:-1]
    (tmp_path / "bulk").mkdir()
    run_report(tmp_path, write_signoff(tmp_path, items=items), results=RESULTS_HEADER + "".join(results))
    rows = cell_rows(tmp_path)
    md = (tmp_path / "reports" / "accuracy.md").read_text()
    print(*[line for line in md.splitlines() if line.startswith("| ") and "_ASAP7_" in line], sep="\n")
    # Check the delay pick: +5% outweighs -4% on INVx1, -7% outweighs +2% on NAND2xp5
    assert rows.loc[(INV, "delay", "fit"), "count"] == "2"
    assert float(rows.loc[(INV, "delay", "fit"), "worst"]) == pytest.approx(5.0)
    assert float(rows.loc[(INV, "delay", "fit"), "worst_ps"]) == pytest.approx(5.0)
    assert float(rows.loc[(NAND, "delay", "held-out"), "worst"]) == pytest.approx(-7.0)
    assert float(rows.loc[(NAND, "delay", "held-out"), "worst_ps"]) == pytest.approx(-7.0)
    assert rows.loc[(INV, "delay", "held-out"), "note"] == "none in this run"
    # Check the constraint pick: -1.5 ps outweighs +1.0 ps on DFFHQNx1, +2.5 ps outweighs -0.5 ps on DFFLQNx2
    assert float(rows.loc[(DFF, "setup", "held-out"), "worst"]) == pytest.approx(-1.5)
    assert float(rows.loc[(DFFL, "setup", "held-out"), "worst"]) == pytest.approx(2.5)
    assert rows.loc[(DFFL, "setup", "held-out"), "unit"] == "ps"
    assert float(rows.loc[(DFFL, "pulse width", "held-out"), "worst"]) == pytest.approx(-0.3)
    # Check the table's text, one row per cell
    assert cell_line(md, INV) == (f"| {INV} | held-out: none in this run; fit 2: +5% (+5 ps) "
                                  "| held-out 1: +1% (+0.2 ps) | none in this run | none in this run "
                                  "| none in this run | none in this run | none in this run |")
    assert cell_line(md, NAND).startswith(f"| {NAND} | held-out 2: -7% (-7 ps) | held-out 1: -25% (-10 ps) |")
    assert cell_line(md, DFF) == (f"| {DFF} | none in this run | none in this run | held-out 2: -1.5 ps "
                                  "| none in this run | none in this run | none in this run | none in this run |")
    assert cell_line(md, DFFL) == (f"| {DFFL} | none in this run | none in this run | held-out 2: +2.5 ps "
                                   "| none in this run | none in this run | none in this run | held-out 1: -0.3 ps |")
    assert md.index("| delay |") < md.index(f"| {DFF} |") < md.index("- Delay and slew:")


@pytest.mark.parametrize("cell, timing_type, klass", [
    ("ICGx1_ASAP7_75t_R", "setup_rising", "clock-gate setup"), ("ICGx1_ASAP7_75t_R", "hold_rising", "clock-gate hold"),
    ("ICGx1_ASAP7_75t_R", "min_pulse_width", "pulse width"), (DFF, "setup_rising", "setup"), (DFF, "hold_rising", "hold")])
def test_a_clock_gates_checks_take_the_clock_gate_classes(cell, timing_type, klass):
    assert report.constraint_class(cell, timing_type) == klass


def test_ps_beside_a_per_cell_pct_is_picked_on_its_own(tmp_path):
    # Write -4% of 50 ps (-2 ps) and +3% of 100 ps (+3 ps): the % and the ps worst come from different entries
    items = [item(f"{INV}/dv50_vw500/delay/A-Y/rise", 48.0, 50.0),
             item(f"{INV}/dv0_vw700/delay/A-Y/fall", 103.0, 100.0),
             item(f"{INV}/dv12p5_vw650/slew/A-Y/fall", 20.2, [20.0])]
    run_report(tmp_path, write_signoff(tmp_path, items=items))
    md = (tmp_path / "reports" / "accuracy.md").read_text()
    print(cell_line(md, INV))
    assert "fit 2: -4% (+3 ps)" in cell_line(md, INV)


def test_cells_without_constraint_results_say_not_run(tmp_path):
    run_report(tmp_path, write_signoff(tmp_path, items=CELL_ITEMS))
    rows = cell_rows(tmp_path)
    md = (tmp_path / "reports" / "accuracy.md").read_text()
    print(cell_line(md, INV))
    assert cell_line(md, INV).endswith("| not run in this build | not run in this build | not run in this build |")
    assert rows.loc[(NAND, "setup", "held-out"), "note"] == "not run in this build"
    assert rows.loc[(NAND, "setup", "held-out"), "count"] == ""
    assert (tmp_path / "reports" / "accuracy-cells.csv").read_text().startswith("# generated by scant_margin/report.py")


@pytest.mark.parametrize("results, code", [
    (RESULTS_HEADER + CELL_RESULTS[0].replace(DFF, "DFF|HQNx1"), "E568"),  # a cell name that would break the table
    (RESULTS_HEADER + CELL_RESULTS[0].replace(DFF, "DFF HQNx1"), "E568"),
    (RESULTS_HEADER + CELL_RESULTS[0].replace(",-1.5,6", ",-1.5"), "E568"),  # a short line
    (RESULTS_HEADER.replace("cell,", "cel,") + CELL_RESULTS[0], "E568"),  # the cell column missing
    (None, "E560"),  # signoff's report missing
])
def test_garbled_or_missing_input_fails_and_keeps_the_last_report(tmp_path, results, code):
    (tmp_path / "reports").mkdir()
    for name in ("accuracy.md", "accuracy-cells.csv"):
        (tmp_path / "reports" / name).write_text("the last report\n")
    signoff = tmp_path / "none.json" if results is None else write_signoff(tmp_path, items=CELL_ITEMS)
    with pytest.raises(ReportError, match=code) as caught:
        run_report(tmp_path, signoff, results=results)
    print(caught.value)
    for name in ("accuracy.md", "accuracy-cells.csv"):
        assert (tmp_path / "reports" / name).read_text() == "the last report\n"


@pytest.mark.parametrize("cell", ["INV|x1", "INV x1", "1INVx1"])
def test_an_arcs_item_of_a_garbled_cell_name_fails(cell):
    with pytest.raises(ReportError, match="E563"):
        report.classify_item(f"{cell}/dv50_vw500/delay/A-Y/fall")
