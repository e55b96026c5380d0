"""Minimum pulse width: decks, probe results, tables and their judge, without ngspice runs."""
import dataclasses
import functools
import json
import re
import subprocess
from pathlib import Path

import flop_case as case
import numpy as np
import pytest

from scant_margin import aging, cells, characterise, check_constraints as cc, cli, fit, kit, liberty, pulse_width as pw
from scant_margin import forms, probes, pulse_width_judge as pwj, report, run, search
from scant_margin.errors import LibertyError, RunError, ScantError, TableError

FLOP = case.FLOP
CORNER = "dv50_vw500"
WIDTH_PS = 40.0
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


@pytest.fixture(scope="module")
def flop():
    spec = kit.cell_spec(FLOP)
    sup = aging.supplies(aging.parse_corner(CORNER).vwin_mv)
    point = characterise.Point(CORNER, sup, Path("NETLIST"), kit.kit_path("models"))
    return spec, point, kit.read_header(spec.group)


def setup_of(flop, high: bool, data: int = 1, slew: float = 320.0) -> pw.PulseSetup:
    return pw.PulseSetup(flop[0], "QN", high, data, slew, 0.72)


def deck(flop, high: bool, width: float = WIDTH_PS, header=None, slew: float = 320.0) -> str:
    spec, point, own = flop
    return pw.pulse_deck(setup_of(flop, high, slew=slew), point, header or own, width, 100.0, start="START").text


# ---------------------------------------------------------------- the shipped groups and index


def test_shipped_groups_are_the_two_when_states_of_d():
    groups = pw.shipped_groups(FLOP)
    assert [(g.when, g.sdf_cond, g.related_pin) for g in groups] == [("D", "D", "CLK"), ("!D", "~D", "CLK")]
    assert [g.data_level(kit.cell_spec(FLOP).clocked) for g in groups] == [1, 0]


def test_clock_slews_come_from_the_header_template():
    header = kit.read_header(kit.cell_spec(FLOP).group)
    name = pw.shipped_groups(FLOP)[0].template
    assert header.templates[name]["variable_1"] == "constrained_pin_transition"
    assert pw.clock_slews(FLOP) == [float(v) for v in header.templates[name]["index_1"]]


def test_a_when_state_of_another_pin_is_refused():
    group = pw.ShippedPulseGroup("CLK", "CLK", "CLK", "CLK", "t")
    with pytest.raises(TableError, match="E594"):
        group.data_level(kit.cell_spec(FLOP).clocked)


# ---------------------------------------------------------------- the probe deck's clock edges


def clock_points(text: str) -> tuple[np.ndarray, np.ndarray]:
    """(time ps, volt) of the deck's clock source."""
    body = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    times = np.array([float(t.rstrip("p")) for t in body[0::2]])
    return times, np.array([float(v) for v in body[1::2]])


def trip_times(text: str, level: float) -> list[float]:
    """Times at which the deck's clock crosses a level, in order."""
    times, volts = clock_points(text)
    assert np.all(np.diff(times) > 0), "the clock's times do not rise"
    out = []
    for k in range(len(times) - 1):
        a, b = volts[k] - level, volts[k + 1] - level
        if a * b < 0 or (a == 0 and k > 0):
            out.append(float(times[k] + (times[k + 1] - times[k]) * a / (a - b)) if a != b else float(times[k]))
    return out


def edge_faults(text: str, flop, high: bool, width: float) -> list[str]:
    """What is wrong with a deck's pulse: its start level, its edges' directions, and its width between
    the trip points at Vss + pct * (Vdd - Vss)."""
    _, point, header = flop
    sup = point.supplies
    first, second = ("rise", "fall") if high else ("fall", "rise")
    times, volts = clock_points(text)
    faults = []
    if abs(volts[0] - (sup.vss if high else sup.vdd)) > 1e-9:
        faults.append(f"starts at {volts[0]} V")
    level_first = sup.vss + header.pct[f"input_threshold_pct_{first}"] / 100 * (sup.vdd - sup.vss)
    level_second = sup.vss + header.pct[f"input_threshold_pct_{second}"] / 100 * (sup.vdd - sup.vss)
    crossings_first, crossings_second = trip_times(text, level_first), trip_times(text, level_second)
    if len(crossings_first) != 2 or len(crossings_second) != 2:
        return faults + [f"crosses its trip points {crossings_first}, {crossings_second}"]
    measured = crossings_second[1] - crossings_first[0]
    if abs(measured - width) > 0.01:
        faults.append(f"width {measured:.3f} ps between trip points, not {width:g} ps")
    return faults


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("slew, width", [(5.0, 40.0), (320.0, 40.0), (320.0, 400.0)])
def test_deck_places_the_pulse_between_trip_points(flop, high, slew, width):
    text = deck(flop, high, width, slew=slew)
    faults = edge_faults(text, flop, high, width)
    print(f"\n{'high' if high else 'low'} pulse {width:g} ps at clock slew {slew:g} ps: faults {faults}")
    assert not faults


def test_threshold_at_pct_of_vdd_is_caught(flop):
    # Plant the error: the header's thresholds moved so that the deck's trip points sit at pct * Vdd
    _, point, header = flop
    sup = point.supplies
    wrong = dict(header.pct)
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
        wrong[key] = 100 * (header.pct[key] / 100 * sup.vdd - sup.vss) / (sup.vdd - sup.vss)
    # Take a pulse wide enough to reach both levels, so that only its width can tell
    text = deck(flop, True, width=400.0, header=dataclasses.replace(header, pct=wrong))
    faults = edge_faults(text, flop, True, 400.0)
    print(f"\nthresholds at pct * Vdd: {faults}")
    assert any("width" in f for f in faults)


def test_swapped_pulse_level_is_caught(flop):
    faults = edge_faults(deck(flop, False), flop, True, WIDTH_PS)
    print(f"\nlow pulse judged as a high one: {faults}")
    assert faults


@pytest.mark.parametrize("high, capture, storage", [
    # DFFHQNx1 rises to capture: a high pulse captures at its first edge with the master open to D;
    # a low pulse starts with the master closed on the old value and captures at its closing edge
    (True, "first", "N_M6_g)=0.1"), (False, "closing", "N_M6_g)=0.6")])
def test_deck_captures_at_the_edge_of_its_level(flop, high, capture, storage):
    text = deck(flop, high)
    assert f"captures at the pulse's {capture} edge" in text
    assert re.search(r"trig v\(clk\) val=0\.35 rise=1 targ v\(out\) val=0\.35 fall=1", text)
    assert storage.lower() in text.lower()
    first = characterise.AID_LADDER[0].values()["aid"]
    assert "vdata data 0 0.6" in text and f".options klu {first} reltol=3e-3" in text


def test_a_negative_width_gives_a_clock_that_stays_below_its_trip_point(flop):
    _, point, _ = flop
    times, volts = clock_points(deck(flop, True, width=-30.0))
    assert volts.max() < point.supplies.level(50.0)
    assert np.all(np.diff(times) > 0)


# ---------------------------------------------------------------- reading a probe


def job() -> run.Job:
    return run.Job("pulse_width", "* title", ("q_final",), ("clk_to_q",))


def test_probe_that_captured_reads_its_push_out(flop):
    # DFFHQNx1's QN falls to 0.1 V on capturing D = 1
    probe = pw.read_probe({"q_final": 0.11, "clk_to_q": 110e-12}, setup_of(flop, True), flop[1], flop[2], 100.0, job())
    assert probe.captured and probe.push_out == pytest.approx(0.10)


def test_probe_that_captured_the_wrong_value_fails(flop):
    probe = pw.read_probe({"q_final": 0.59, "clk_to_q": 90e-12}, setup_of(flop, True), flop[1], flop[2], 100.0, job())
    assert not probe.captured and not probe.passes(search.PUSH_OUT)


def test_probe_whose_output_hovers_near_mid_rail_fails(flop):
    # Measured: QN at 0.349 V after a pulse just too short (DFFHQNx1, dv0_vw500)
    sup = flop[1].supplies
    hovering = sup.level(50.0) - 0.001
    probe = pw.read_probe({"q_final": hovering, "clk_to_q": 101e-12}, setup_of(flop, True), flop[1], flop[2], 100.0,
                          job())
    assert not probe.captured


@pytest.mark.parametrize("data", [1, 0])
def test_probe_is_captured_just_inside_the_settled_band_only(flop, data):
    # D = 1 makes QN fall to Vss, D = 0 makes it rise to Vdd; the band is 10% of the window
    sup = flop[1].supplies
    edge = sup.level(10.0) if data else sup.level(90.0)
    inside, outside = (edge - 0.001, edge + 0.001) if data else (edge + 0.001, edge - 0.001)
    setup = setup_of(flop, True, data=data)
    assert pw.read_probe({"q_final": inside, "clk_to_q": 101e-12}, setup, flop[1], flop[2], 100.0, job()).captured
    assert not pw.read_probe({"q_final": outside, "clk_to_q": 101e-12}, setup, flop[1], flop[2], 100.0,
                             job()).captured


def test_probe_without_q_final_is_an_error(flop):
    with pytest.raises(TableError, match="E591"):
        pw.read_probe({"clk_to_q": 90e-12}, setup_of(flop, True), flop[1], flop[2], 100.0, job())


def test_probe_that_captured_without_clk_to_q_is_an_error(flop):
    with pytest.raises(TableError, match="E592"):
        pw.read_probe({"q_final": 0.11}, setup_of(flop, True), flop[1], flop[2], 100.0, job())


def test_probe_whose_output_moved_before_the_capture_edge_is_an_error(flop):
    with pytest.raises(TableError, match="E626"):
        pw.read_probe({"q_final": 0.11, "clk_to_q": -1e-13}, setup_of(flop, True), flop[1], flop[2], 100.0, job())


def test_probe_just_after_the_capture_edge_is_read(flop):
    probe = pw.read_probe({"q_final": 0.11, "clk_to_q": 1e-13}, setup_of(flop, True), flop[1], flop[2], 100.0, job())
    assert probe.captured and probe.push_out == pytest.approx(-0.999)


# ---------------------------------------------------------------- the wide pulse and the search


def test_failed_wide_pulse_run_is_an_error(flop, monkeypatch):
    def failed(job, *args):
        raise RunError("E304 ngspice stopped")
    monkeypatch.setattr(run, "run_single", failed)
    with pytest.raises(TableError, match="E590"):
        pw.wide_clock_to_q(setup_of(flop, True), flop[1], flop[2], start="START")


RAW = ("No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.a)\tvoltage\n\t2\tv(xdut.b)\tvoltage\n"
       "Values:\n 0\t0.0\n\t0.25\n\t0.5\n")


def _start_fails_at(options_failing: tuple):
    """A fake ngspice whose start deck fails where its .options line holds one of `options_failing`."""
    def fake(job, *args):
        line = next(l for l in job.text.splitlines() if l.startswith(".options"))
        if any(option in line.split() for option in options_failing):
            raise RunError(f"E304 ngspice failed (Transient op failed) at '{line}'")
        return {"file:start.raw": RAW}
    return fake


def test_start_state_found_at_the_probes_options_is_taken(flop, monkeypatch):
    monkeypatch.setattr(run, "run_single", _start_fails_at(()))
    nodeset = pw.start_nodeset(setup_of(flop, True), flop[1])
    assert nodeset.startswith(".nodeset v(xdut.a)=0.25 v(xdut.b)=0.5")


def test_start_state_is_retried_at_ngspice_own_reltol(flop, monkeypatch):
    monkeypatch.setattr(run, "run_single", _start_fails_at(("reltol=3e-3",)))
    nodeset = pw.start_nodeset(setup_of(flop, True), flop[1])
    print(f"\n{nodeset}")
    assert nodeset.splitlines()[0].startswith("* start state at ngspice's own reltol")
    assert nodeset.splitlines()[1] == ".nodeset v(xdut.a)=0.25 v(xdut.b)=0.5"


def test_start_state_is_found_up_the_aid_ladder(flop, monkeypatch):
    # Every rung stops but the last
    last = characterise.AID_LADDER[-1]

    def fake(job, *args):
        line = next(l for l in job.text.splitlines() if l.startswith(".options"))
        if f".options klu {last.values()['aid']} " not in line + " ":
            raise RunError(f"E304 ngspice failed (Transient op failed) at '{line}'")
        return {"file:start.raw": RAW}
    monkeypatch.setattr(run, "run_single", fake)
    nodeset = pw.start_nodeset(setup_of(flop, True), flop[1])
    print(f"\n{nodeset}")
    assert nodeset.splitlines()[0] == \
        f"* start state at {last.name}: at {characterise.AID_LADDER[0].name} it found no operating point"
    assert nodeset.splitlines()[1] == ".nodeset v(xdut.a)=0.25 v(xdut.b)=0.5"


def test_start_state_that_fails_every_way_is_left_out(flop, monkeypatch):
    ran = []
    monkeypatch.setattr(run, "run_single", lambda job, *args: ran.append(job.text) or (_ for _ in ()).throw(
        RunError("E304 ngspice failed (Transient op failed)")))
    assert pw.start_nodeset(setup_of(flop, True), flop[1]) == pw.NO_START
    options = [next(l for l in text.splitlines() if l.startswith(".options")) for text in ran]
    print("\n" + "\n".join(options))
    # The probes' options, ngspice's own reltol, then each later rung of the aid ladder
    aids = [aid.values()["aid"] for aid in characterise.AID_LADDER]
    assert options == [f".options klu {aids[0]} {pw.PROBE_OPTIONS}", f".options klu {aids[0]} "] + \
        [f".options klu {aid} {pw.PROBE_OPTIONS}" for aid in aids[1:]]


def test_wide_pulse_run_that_stops_ngspice_is_retried_at_its_own_reltol(flop, monkeypatch):
    def fake(job, *args):
        line = next(l for l in job.text.splitlines() if l.startswith(".options"))
        if "reltol=3e-3" in line.split():
            raise RunError(f"E304 ngspice failed (Timestep too small) at '{line}'")
        return {"q_final": 0.1, "clk_to_q": 123e-12}
    monkeypatch.setattr(run, "run_single", fake)
    assert pw.wide_clock_to_q(setup_of(flop, True), flop[1], flop[2], start="START") == pytest.approx(123.0)


def test_no_capture_at_the_widest_pulse_is_an_error(flop, monkeypatch):
    monkeypatch.setattr(run, "run_single", lambda job, *args: {"q_final": 0.6})
    with pytest.raises(TableError, match="E593"):
        pw.wide_clock_to_q(setup_of(flop, True), flop[1], flop[2], start="START")


def test_search_that_finds_no_bracket_is_an_error(flop, monkeypatch):
    # Capture at the wide pulse only: every probe fails, so the doubling ends without a bracket
    calls = []

    def fake(job, *args):
        calls.append(job.deck)
        return {"q_final": 0.1, "clk_to_q": 100e-12} if job.deck == "wide_pulse" else {"q_final": 0.6}
    monkeypatch.setattr(run, "run_single", fake)
    monkeypatch.setattr(pw, "start_nodeset", lambda setup, point: "START")
    with pytest.raises(search.SearchError, match="E533.*min_pulse_width rise_constraint when D"):
        pw.search_entry(setup_of(flop, True), flop[1], flop[2], [])
    print(f"\n{len(calls)} runs before the search gave up")
    assert calls.count("pulse_width") == 2 + search.MAX_DOUBLINGS


def _step_flop(failing_options: tuple):
    """A flop that captures from 37.34 ps, clock-to-Q falling from 130 to 100 ps as the pulse widens, whose
    probe decks stop ngspice where their .options line holds one of `failing_options`."""
    def fake(job, *args):
        line = next((l for l in job.text.splitlines() if l.startswith(".options")), "")
        if job.deck == "pulse_width" and any(option in line.split() for option in failing_options):
            raise RunError(f"E304 ngspice failed (Timestep too small) at '{line}'")
        width = pw.WIDE_PULSE_PS if job.deck == "wide_pulse" else float(
            re.search(r"pulse of (\S+) ps", job.text).group(1))
        if width < 37.34:
            return {"q_final": 0.6}
        return {"q_final": 0.1, "clk_to_q": (100.0 + 30.0 * np.exp(-(width - 37.34) / 5.0)) * 1e-12}
    return fake


def test_probe_that_stops_ngspice_is_retried_at_its_own_reltol(flop, monkeypatch):
    monkeypatch.setattr(run, "run_single", _step_flop(("reltol=3e-3",)))
    monkeypatch.setattr(pw, "start_nodeset", lambda setup, point: "START")
    found = pw.search_entry(setup_of(flop, True), flop[1], flop[2], [])
    edge = 37.34 + 5.0 * np.log(3.0)
    assert edge <= found.margin_ps <= edge + search.RESOLUTION_PS


def test_probe_that_stops_ngspice_at_both_options_is_an_error(flop, monkeypatch):
    monkeypatch.setattr(run, "run_single", _step_flop(("reltol=3e-3", characterise.AID_LADDER[0].values()["aid"])))
    monkeypatch.setattr(pw, "start_nodeset", lambda setup, point: "START")
    with pytest.raises(RunError, match="E304"):
        pw.search_entry(setup_of(flop, True), flop[1], flop[2], [])


def test_search_finds_the_edge_of_a_step_to_a_tenth_of_a_ps(flop, monkeypatch):
    # A flop that captures from 37.34 ps, clock-to-Q falling from 130 to 100 ps as the pulse widens
    def fake(job, *args):
        width = pw.WIDE_PULSE_PS if job.deck == "wide_pulse" else float(
            re.search(r"pulse of (\S+) ps", job.text).group(1))
        if width < 37.34:
            return {"q_final": 0.6}
        return {"q_final": 0.1, "clk_to_q": (100.0 + 30.0 * np.exp(-(width - 37.34) / 5.0)) * 1e-12}
    monkeypatch.setattr(run, "run_single", fake)
    monkeypatch.setattr(pw, "start_nodeset", lambda setup, point: "START")
    found = pw.search_entry(setup_of(flop, True), flop[1], flop[2], [])
    edge = 37.34 + 5.0 * np.log(3.0)  # where clock-to-Q is 110 ps
    print(f"\nfound {found.margin_ps:.3f} ps in {found.runs} runs, edge {edge:.3f} ps")
    assert edge <= found.margin_ps <= edge + search.RESOLUTION_PS


# ---------------------------------------------------------------- stored groups, the fit and the Liberty file


def law(when: str, kind: str, j: int) -> tuple:
    """Alpha-power parameters of one entry: every entry, when state and level its own."""
    return (30.0 + 4.0 * j + (3.0 if when == "D" else 0.0) + (1.5 if kind == "rise_constraint" else 0.0),
            0.2, 1.3 + 0.02 * j, 5.0 + 0.5 * j)


def pulse_groups(corner: str, offset: float = 0.0) -> list:
    point = aging.parse_corner(corner)
    out = []
    for g in pw.shipped_groups(FLOP):
        tables = {kind: [float(forms.alpha_power(law(g.when, kind, j), point.dvth_mv / 1000, point.vwin_mv / 1000))
                         + offset for j in range(len(SLEWS))] for kind in pw.KIND.values()}
        out.append({"pin": "CLK", "related_pin": "CLK", "timing_type": pw.TIMING_TYPE, "when": g.when,
                    "sdf_cond": g.sdf_cond, "index_1": SLEWS, "tables": tables,
                    "slopes": {k: [-0.2] * len(SLEWS) for k in tables},
                    "aids": {k: [[case.AID.name] for _ in SLEWS] for k in tables},
                    "constraint_fingerprint": FINGERPRINT()})
    return out


@functools.lru_cache(maxsize=1)
def FINGERPRINT() -> str:
    return pw.constraint_fingerprint(FLOP)


def flop_with_pulses(corner: str, predicted: bool = False) -> dict:
    result = case.flop_result(corner, predicted)
    result["pulse_width"] = pulse_groups(corner)
    return result


@pytest.fixture
def fit_cells(tmp_path):
    cells = tmp_path / "cells"
    for point in aging.fit_points():
        case.store(cells, flop_with_pulses(point.name))
    return cells


@pytest.mark.parametrize("corner", ["dv37p5_vw650", "dv12p5_vw550"])
def test_fit_predicts_a_one_dimensional_table_off_the_grid(fit_cells, corner):
    # dv37p5_vw650 lies in the last interval of both axes
    fitted = fit.fit_cell(FLOP, [p.name for p in aging.fit_points()], fit_cells)
    predicted = fit.predict_cell(fitted, corner, fit_cells)
    point = aging.parse_corner(corner)
    for group in predicted["pulse_width"]:
        for kind, values in group["tables"].items():
            assert len(values) == len(SLEWS) and not isinstance(values[0], list)
            expected = [forms.alpha_power(law(group["when"], kind, j), point.dvth_mv / 1000, point.vwin_mv / 1000)
                        for j in range(len(SLEWS))]
            assert values == pytest.approx(expected, abs=0.01)
    assert len({v for g in predicted["pulse_width"] for t in g["tables"].values() for v in t}) == 28


def test_fit_refuses_a_garbled_stored_table(fit_cells):
    result = flop_with_pulses("dv25_vw600")
    result["pulse_width"][1]["tables"]["fall_constraint"][3] = "garbled"
    case.store(fit_cells, result)
    with pytest.raises(TableError, match="E595"):
        fit.fit_cell(FLOP, [p.name for p in aging.fit_points()], fit_cells)


def test_fit_refuses_a_fit_point_without_pulse_width_tables(fit_cells):
    result = flop_with_pulses("dv25_vw600")
    del result["pulse_width"]
    case.store(fit_cells, result)
    with pytest.raises(fit.FitError, match="E624"):
        fit.fit_cell(FLOP, [p.name for p in aging.fit_points()], fit_cells)


def test_fit_refuses_pulse_width_tables_of_another_fingerprint(fit_cells):
    result = flop_with_pulses("dv25_vw600")
    result["pulse_width"][0]["constraint_fingerprint"] = "0123456789abcdef"
    case.store(fit_cells, result)
    with pytest.raises(fit.FitError, match="E596"):
        fit.fit_cell(FLOP, [p.name for p in aging.fit_points()], fit_cells)


def write_library(tmp_path, result: dict) -> Path:
    cells = tmp_path / "lib_cells"
    case.store(cells, result)
    return liberty.write_library(result["corner"], [FLOP], cells_dir=cells, out_dir=tmp_path / "lib")


def test_liberty_round_trip_of_min_pulse_width_groups(tmp_path):
    result = flop_with_pulses(CORNER)
    path = write_library(tmp_path, result)
    text = path.read_text()
    assert "lu_table_template (mpw_constraint_template_7x7)" in text
    assert 'when : "!D";' in text and 'sdf_cond : "~D";' in text
    groups = liberty.read_pulse_widths(path, FLOP)
    assert [(g["pin"], g["related_pin"], g["when"], g["sdf_cond"]) for g in groups] == [
        ("CLK", "CLK", "D", "D"), ("CLK", "CLK", "!D", "~D")]
    for stated, stored in zip(groups, result["pulse_width"]):
        assert stated["index_1"] == SLEWS
        for kind in pw.KIND.values():
            assert stated["tables"][kind] == pytest.approx(stored["tables"][kind], rel=1e-5)
    # The setup and hold groups read as before, the pulse-width groups apart
    assert sorted(g["timing_type"] for g in liberty.read_constraints(path, FLOP)) == ["hold_rising", "setup_rising"]


def test_liberty_reader_refuses_a_group_without_when(tmp_path):
    path = write_library(tmp_path, flop_with_pulses(CORNER))
    path.write_text(path.read_text().replace('when : "!D";', "", 1))
    with pytest.raises(LibertyError, match="E621"):
        liberty.read_pulse_widths(path, FLOP)


def test_liberty_reader_refuses_values_short_of_the_index(tmp_path):
    path = write_library(tmp_path, flop_with_pulses(CORNER))
    text = path.read_text()
    at = text.index("timing_type : min_pulse_width")
    head, tail = text[:at], text[at:]
    tail = re.sub(r'values \( \\\n(\s*)"([^,"]+), ', r'values ( \\\n\1"', tail, count=1)
    path.write_text(head + tail)
    with pytest.raises(LibertyError, match="E621"):
        liberty.read_pulse_widths(path, FLOP)


def test_liberty_writer_refuses_a_table_short_of_its_index(tmp_path):
    result = flop_with_pulses(CORNER)
    result["pulse_width"][0]["tables"]["rise_constraint"].pop()
    with pytest.raises(LibertyError, match="E622"):
        write_library(tmp_path, result)


# ---------------------------------------------------------------- entries judged at a held-out point


FRESH = np.array([30.0, 31.0, 33.0, 36.0, 40.0, 45.0, 51.0])  # every entry differs


def test_chosen_entries_of_a_one_dimensional_table():
    change = np.array([1.0, 1.0, 4.0, 1.0, 1.0, -2.0, 1.0])
    assert pwj.chosen_entries(FRESH, FRESH + change) == [0, 6, 3, 2, 5]


def test_chosen_entries_swap_highest_and_lowest_with_fresh_and_aged():
    change = np.array([1.0, 1.0, 4.0, 1.0, 1.0, -2.0, 1.0])
    assert pwj.chosen_entries(FRESH + change, FRESH) == [0, 6, 3, 5, 2]


def test_chosen_entries_refuse_tables_that_do_not_pair():
    with pytest.raises(TableError, match="E625"):
        pwj.chosen_entries(FRESH, FRESH[:6])


@pytest.fixture
def judged(tmp_path, monkeypatch):
    """Fit points with pulse-width groups, a held-out library written from the fit, and an aid study."""
    cells = tmp_path / "cells"
    case.use_aid_study(monkeypatch, tmp_path, [FLOP])
    for point in aging.fit_points():
        result = flop_with_pulses(point.name)
        for group in result["pulse_width"]:
            # Give the aged neighbour its own highest and lowest change
            if point.dvth_mv == 50:
                for kind in group["tables"]:
                    group["tables"][kind][2] += 30.0
                    group["tables"][kind][5] -= 30.0
        case.store(cells, result)
    held = flop_with_pulses(case.HELD_OUT, predicted=True)
    case.store(cells, held)
    library = liberty.write_library(case.HELD_OUT, [FLOP], cells_dir=cells, out_dir=tmp_path / "lib")
    return cells, library


def test_judged_entries_take_the_values_the_library_states(judged):
    cells, library = judged
    entries = pwj.judged_entries(FLOP, case.HELD_OUT, library, cells)
    assert len(entries) == 2 * 2 * 5
    assert sorted({e.j for e in entries}) == [0, 2, 3, 5, 6]
    stated = {g["when"]: g for g in liberty.read_pulse_widths(library, FLOP)}
    for e in entries:
        assert e.value_ps == stated[e.when]["tables"][e.kind][e.j] and e.slope == -0.2


def test_library_without_the_pulse_width_groups_fails(judged, tmp_path):
    cells, library = judged
    text = library.read_text()
    text = re.sub(r"      timing \(\) \{\n[^{}]*timing_type : min_pulse_width;.*?\n      \}\n", "", text, flags=re.S)
    assert "min_pulse_width" not in text
    library.write_text(text)
    with pytest.raises(TableError, match="E598"):
        pwj.judged_entries(FLOP, case.HELD_OUT, library, cells)


def test_fit_point_of_another_fingerprint_is_refused_by_the_judge(judged):
    cells, library = judged
    path = cells / "dv0_vw500" / f"{FLOP}.json"
    result = json.loads(path.read_text())
    result["pulse_width"][1]["constraint_fingerprint"] = "0123456789abcdef"
    path.write_text(json.dumps(result))
    with pytest.raises(TableError, match="E597"):
        pwj.judged_entries(FLOP, case.HELD_OUT, library, cells)


def test_check_point_judges_pulse_width_beside_setup_and_hold(judged, monkeypatch):
    cells, library = judged
    calls = []
    monkeypatch.setattr(cc.constraints, "search_entry", case.fake_search(calls))
    monkeypatch.setattr(characterise, "point_for", lambda cell, corner: characterise.Point(
        corner, aging.supplies(550.0), Path("NETLIST"), Path("MODELS")))

    def fake(setup, point, header, seeds, slope=None):
        calls.append(("pulse", setup.kind, setup.when, setup.clock_slew_ps))
        return search.SearchResult(seeds[0] - 0.5, (seeds[0] - 0.6, seeds[0] - 0.5), 6, 12)
    monkeypatch.setattr(pw, "search_entry", fake)
    rows = cc.check_point(FLOP, case.HELD_OUT, library, cells)
    pulse = [r for r in rows if r["timing_type"] == "min_pulse_width"]
    assert len(pulse) == 20 and all(r["error_ps"] == pytest.approx(0.5) for r in pulse)
    assert {r["when"] for r in pulse} == {"D", "!D"} and {r["when"] for r in rows if r not in pulse} == {""}
    cc.write_rows(rows, library.parent / "rows.csv")


# ---------------------------------------------------------------- the option and the report


@pytest.mark.parametrize("text, value", [("yes", True), ("no", False)])
def test_pulse_width_option(text, value):
    assert cli.check_pulse_width(text) is value


def test_pulse_width_option_refuses_another_word():
    with pytest.raises(ScantError, match="E623"):
        cli.check_pulse_width("maybe")


def test_report_reads_pulse_width_rows_as_their_own_class(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("cell,corner,timing_type,table,i,j,data_slew_ps,clock_slew_ps,table_ps,direct_ps,error_ps,runs,when\n"
                    f"{FLOP},dv37p5_vw550,min_pulse_width,fall_constraint,1,3,nan,40,81.0,80.2,0.8,7,!D\n"
                    f"{FLOP},dv37p5_vw550,setup_rising,rise_constraint,0,0,5,5,20.0,19.5,0.5,6,\n")
    errors = report.read_constraint_results(path)
    assert list(errors["class"]) == ["pulse width", "setup"]
    assert report.figures(errors[errors["class"] == "pulse width"], "pulse width")["worst"] == pytest.approx(0.8)


def test_note_of_a_cell_left_out_names_the_when_state_of_a_pulse_width_entry():
    worst = {"timing_type": "min_pulse_width", "table": "fall_constraint", "i": 1, "j": 3, "when": "!D",
             "data_slew_ps": float("nan"), "clock_slew_ps": 40.0, "error_ps": -2.4, "bound_ps": case.BOUND_PS}
    note = cc.left_out_note({"cell": FLOP, "corner": case.HELD_OUT, "worst": worst})
    assert note.startswith("W707") and "min_pulse_width fall_constraint[1][3] (when !D, clock slew 40 ps" in note


# ---------------------------------------------------------------- OpenSTA and yosys read the groups


def test_opensta_reads_min_pulse_width_groups_and_takes_the_high_pulse_from_rise_constraint(tmp_path):
    # A missing tool fails here: this check is not skipped
    result = flop_with_pulses(CORNER)
    library = write_library(tmp_path, result)
    (tmp_path / "one.v").write_text("module top (clk, d, qn);\n  input clk, d;\n  output qn;\n"
                                    f"  {FLOP} ff (.CLK(clk), .D(d), .QN(qn));\nendmodule\n")
    script = tmp_path / "mpw.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'one.v'}\nlink_design top\n"
                      "create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]\n"
                      "set_input_transition 40 [get_ports clk]\n"
                      "report_check_types -min_pulse_width -verbose\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    output = proc.stdout + proc.stderr
    print(output)
    assert proc.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    required = float(re.search(r"([\d.]+)\s+required pulse width \(high\)", output).group(1))
    at_40 = SLEWS.index(40.0)
    highs = [g["tables"]["rise_constraint"][at_40] for g in result["pulse_width"]]
    assert any(abs(required - h) < 0.01 for h in highs), (required, highs)


def test_yosys_reads_min_pulse_width_groups_without_warnings(tmp_path):
    library = write_library(tmp_path, flop_with_pulses(CORNER))
    proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True, timeout=120)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 1 cell types from liberty file." in output, output


def test_library_on_another_index_than_the_fit_points_fails(judged):
    cells, library = judged
    library.write_text(library.read_text().replace('index_1 ("5, 10, 20, 40, 80, 160, 320");',
                                                   'index_1 ("5, 10, 20, 40, 80, 160, 640");'))
    with pytest.raises(TableError, match="E599"):
        pwj.judged_entries(FLOP, case.HELD_OUT, library, cells)


def test_characterise_without_pulse_width_says_so(tmp_path, monkeypatch, capsys):
    asked = []

    def fake(cell, corner, pulse_width=True):
        asked.append(pulse_width)
        monkeypatch.setattr(cli, "ROOT", tmp_path)
        result = tmp_path / "result.json"
        result.write_text(json.dumps({"leakage_left_out": []}))
        return result
    monkeypatch.setattr(cells, "characterise_cell", fake)
    assert cli.main(["characterise", "--cells", FLOP, "--corners", "dv0_vw700", "--pulse-width", "no"]) == 0
    assert asked == [False]
    assert f"W713 {FLOP} dv0_vw700: min_pulse_width tables not searched (--pulse-width no)" in capsys.readouterr().out


def test_probe_that_stops_ngspice_but_at_the_retry_step_runs_there(flop, monkeypatch):
    # Every rung stops but the last, the step aid's, whose largest step is 1 ps
    inner = _step_flop(())
    ran = []

    def fake(job, *args):
        ran.append(job.text)
        if job.deck == "pulse_width" and not re.search(r"^\.tran 1p ", job.text, re.M):
            raise RunError("E304 ngspice failed (Timestep too small)")
        return inner(job, *args)
    monkeypatch.setattr(run, "run_single", fake)
    monkeypatch.setattr(pw, "start_nodeset", lambda setup, point: "START")
    job, result = pw.run_ladder(lambda options, other, aid, step: pw.pulse_deck(
        setup_of(flop, True), flop[1], flop[2], 40.0, 100.0, other or "START", options, aid, step))
    steps = [re.search(r"^\.tran (\S+) ", text, re.M).group(1) for text in ran]
    print(f"\n{len(ran)} runs, largest steps {steps}")

    # Its own two options, the probes' retries, each later rung of the aid ladder, then the step aid
    first = characterise.AID_LADDER[0]
    later = [aid for aid in characterise.AID_LADDER[1:]
             if not (aid.rshunt == first.rshunt and aid.options in probes.PROBE_RETRIES)]
    rungs = 2 + len(probes.PROBE_RETRIES) + len(later) + 1
    assert characterise.STEP_AID.step_ps == 1.0
    assert len(ran) == rungs and steps[-1] == "1p" and len(set(steps[:-1])) == 1 and steps[0] != "1p"
    assert run.aid_names(ran[-1]) == [characterise.STEP_AID.name]
    assert result["q_final"] == 0.1 and pw.NO_START in job.text


@pytest.mark.parametrize("same", [True, False])
def test_a_points_own_groups_of_a_build_before_are_taken_back_only_under_the_same_fingerprint(flop, monkeypatch,
                                                                                                  same):
    spec, point, header = flop
    groups = [{"when": g.when, "tables": {}, "point_fingerprint": "here" if same else "elsewhere"}
              for g in pw.shipped_groups(spec.name)]
    monkeypatch.setattr(pw, "built_groups", lambda cell, corner: groups if corner == point.corner else None)
    monkeypatch.setattr(pw, "point_fingerprint", lambda cell, p: "here")
    searched = []
    monkeypatch.setattr(pw, "pulse_tables", lambda *a, **k: searched.append(a) or [{"when": "searched"}])
    found = pw.pulse_width_at(spec, point, header)
    assert (found is groups and not searched) if same else \
        (found == [{"when": "searched", "point_fingerprint": "here"}] and len(searched) == 1)
