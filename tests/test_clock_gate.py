"""The clock gate's states, judges of its probes and its Liberty groups."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, check_constraints as cc, clock_gate as cg, kit, liberty, probes, run
from scant_margin.errors import ConfigError, LibertyError, TableError

GATE = "ICGx1_ASAP7_75t_R"
ENABLED = "(ENA) + (!ENA * SE)"
DISABLED = "(!ENA * !SE)"


def bare_point(corner: str = "dv50_vw500") -> characterise.Point:
    return characterise.Point(corner, aging.supplies(aging.parse_corner(corner).vwin_mv), Path("NETLIST"),
                              Path("MODELS"), 25.0)


# ---------------------------------------------------------------- states


def test_when_states_of_the_shipped_groups():
    pins = ("ENA", "SE")
    assert cg.when_states(ENABLED, pins) == [{"ENA": 1, "SE": 1}, {"ENA": 1, "SE": 0}, {"ENA": 0, "SE": 1}]
    assert cg.when_states(DISABLED, pins) == [{"ENA": 0, "SE": 0}]
    assert len(cg.when_states("", pins)) == 4


@pytest.mark.parametrize("when", ["(ENA) + (!ENA * CLK)", "ENA & SE", "(ENA + ", "ENA SE"])
def test_a_garbled_when_or_another_pin_fails(when):
    with pytest.raises(TableError, match="E641"):
        cg.when_states(when, ("ENA", "SE"))


def test_edges_exist_where_the_latch_holds_iq_high():
    gate = kit.cell_spec(GATE).clock_gate
    assert cg.edge_states(gate, DISABLED, rising=True) == []
    assert cg.edge_states(gate, DISABLED, rising=False) == [{"ENA": 0, "SE": 0}]
    assert len(cg.edge_states(gate, "", rising=True)) == 3 and len(cg.edge_states(gate, "", rising=False)) == 4


def test_shipped_groups_of_the_gated_clock():
    groups = cg.shipped_arc_groups(GATE)
    print("\n" + "\n".join(f"{g.timing_type} when '{g.when}' {g.kinds}" for g in groups))
    assert [(g.timing_type, g.when) for g in groups] == [
        ("combinational_fall", ENABLED), ("combinational_fall", DISABLED), ("combinational", "")]
    assert groups[2].kinds == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_takes_the_larger_entry_in_either_order(order):
    a, b = np.array([[10.0, 30.0], [5.0, 7.0]]), np.array([[12.0, 20.0], [5.5, 6.0]])
    tables = [a, b] if order == 0 else [b, a]
    assert cg.slowest(tables).tolist() == [[12.0, 30.0], [5.5, 7.0]]


def test_slowest_of_no_state_fails():
    with pytest.raises(TableError, match="E643"):
        cg.slowest([])


def test_group_tables_take_each_groups_own_states():
    # Give every state its own value: the disabled state's fall is slowest, the enabled rise of ENA 0 SE 1
    spec = kit.cell_spec(GATE)
    values = {(("ENA", 1), ("SE", 1)): 1.0, (("ENA", 1), ("SE", 0)): 2.0, (("ENA", 0), ("SE", 1)): 3.0,
              (("ENA", 0), ("SE", 0)): 9.0}
    by_state = {}
    for state, value in values.items():
        by_state[(state, False)] = {"cell_fall": np.full((1, 1), value), "fall_transition": np.full((1, 1), value)}
        if state != (("ENA", 0), ("SE", 0)):
            by_state[(state, True)] = {"cell_rise": np.full((1, 1), value), "rise_transition": np.full((1, 1), value)}
    found = {(g.when, k): float(t[k][0][0]) for g, t in cg.group_tables(spec, by_state) for k in t}
    assert found[(ENABLED, "cell_fall")] == 3.0 and found[(DISABLED, "cell_fall")] == 9.0
    assert found[("", "cell_rise")] == 3.0 and found[("", "cell_fall")] == 9.0


def test_pulse_width_states():
    spec = kit.cell_spec(GATE)
    assert cg.pulse_levels(spec, ENABLED) == {"ENA": 1, "SE": 0}
    assert cg.pulse_levels(spec, DISABLED) == {"ENA": 0, "SE": 0}


def test_a_clock_gate_with_a_stray_constraint_fails():
    cfg = json.loads(json.dumps(kit.load_cells()))
    cfg["cell"][GATE]["constraints"][0]["timing_types"] = ["setup_falling", "hold_falling"]
    with pytest.raises(ConfigError, match="E127"):
        kit.cell_spec(GATE, cfg)


def test_a_clock_gate_storage_level_that_is_not_iq_fails():
    cfg = json.loads(json.dumps(kit.load_cells()))
    cfg["cell"][GATE]["clock_gate"]["storage"]["N_M11_g"] = "Q"
    with pytest.raises(ConfigError, match="E127"):
        kit.cell_spec(GATE, cfg)


def test_leakage_states_of_the_clock_gate():
    spec = kit.cell_spec(GATE)
    built = [characterise.when_text(s) for s in characterise.states(spec) if characterise.leakage_start(spec, s)]
    print(f"\n{len(built)} leakage states: {built}")
    assert len(built) == 12 and "!CLK * ENA * !SE * GCLK" not in built
    _, storage = characterise.leakage_start(spec, {"CLK": 1, "ENA": 0, "SE": 0, "GCLK": 1})
    assert storage == ".ic v(xdut.n_m11_g)={vdd} v(xdut.n_m5_g)={vss}"


# ---------------------------------------------------------------- the probes' judges


def gate_setup(timing_type: str, rising: bool) -> probes.ProbeSetup:
    return probes.ProbeSetup(kit.cell_spec(GATE), "GCLK", timing_type, rising, 320.0, 5.0, 0.72, "ENA")


def probe_job(ps: probes.ProbeSetup) -> run.Job:
    return cg.probe_deck(ps, bare_point(), kit.read_header("SEQ"), 12.0, 30.0)


@pytest.mark.parametrize("timing_type, rising, enabled", [("setup_rising", True, True), ("setup_rising", False, False),
                                                          ("hold_rising", True, False), ("hold_rising", False, True)])
def test_cycles_of_each_check_and_edge(timing_type, rising, enabled):
    assert cg.enabled_cycle(gate_setup(timing_type, rising)) is enabled


@pytest.mark.parametrize("share, passes", [(0.30, False), (0.1001, False), (0.0999, True)])
def test_disabled_probe_is_judged_by_the_peak_of_gclk(share, passes):
    # A runt that peaks at 30% of the window fails (second review, case 1), as does one just past 10%
    ps = gate_setup("setup_rising", False)
    sup = bare_point().supplies
    probe = cg.read_probe({"gclk_peak": sup.vss + share * sup.window}, ps, bare_point(), 30.0, probe_job(ps))
    print(f"\npeak {share:.2%} of the window: {probe}")
    assert probe.passes(cg.RUNT_SHARE) is passes


def enabled_result(delay_ps: float, dip_ps: float | None, peak_share: float = 1.0) -> dict:
    sup = bare_point().supplies
    result = {"gclk_peak": sup.vss + peak_share * sup.window, "clk_to_gclk": delay_ps * 1e-12,
              "gclk_high_at": 100e-12}
    if dip_ps is not None:
        result["gclk_dip_at"] = dip_ps * 1e-12
    return result


def test_enabled_probe_whose_gclk_falls_back_before_clk_falls_fails():
    ps = gate_setup("hold_rising", False)
    job = probe_job(ps)
    fall = cg.fall_time(job)
    clipped = cg.read_probe(enabled_result(30.0, fall - 1.0), ps, bare_point(), 30.0, job)
    whole = cg.read_probe(enabled_result(30.0, fall + 1.0), ps, bare_point(), 30.0, job)
    print(f"\nCLK falls at {fall:g} ps: GCLK back below 90% 1 ps before {clipped}, 1 ps after {whole}")
    assert not clipped.passes(0.10) and whole.passes(0.10)


@pytest.mark.parametrize("delay, passes", [(33.0 * 0.999, True), (33.0 * 1.001, False)])
def test_enabled_probe_push_out_just_either_side_of_ten_percent(delay, passes):
    ps = gate_setup("setup_rising", True)
    probe = cg.read_probe(enabled_result(delay, None), ps, bare_point(), 30.0, probe_job(ps))
    assert probe.passes(0.10) is passes


def test_enabled_probe_that_never_reaches_ninety_percent_fails():
    ps = gate_setup("setup_rising", True)
    result = enabled_result(30.0, None, peak_share=0.85)
    result.pop("gclk_high_at")
    assert not cg.read_probe(result, ps, bare_point(), 30.0, probe_job(ps)).captured


@pytest.mark.parametrize("garble", ["missing", "nan", "bool"])
def test_garbled_probe_result_fails(garble):
    ps = gate_setup("setup_rising", True)
    result = enabled_result(30.0, None)
    if garble == "missing":
        result.pop("gclk_peak")
    else:
        result["gclk_peak"] = math.nan if garble == "nan" else True
    with pytest.raises(TableError, match="E646"):
        cg.read_probe(result, ps, bare_point(), 30.0, probe_job(ps))


def test_enabled_probe_at_ninety_percent_without_delay_fails():
    ps = gate_setup("setup_rising", True)
    result = enabled_result(30.0, None)
    result.pop("clk_to_gclk")
    with pytest.raises(TableError, match="E647"):
        cg.read_probe(result, ps, bare_point(), 30.0, probe_job(ps))


def test_probe_of_a_pin_that_is_no_enable_fails():
    ps = probes.ProbeSetup(kit.cell_spec(GATE), "GCLK", "setup_rising", True, 320.0, 5.0, 0.72, "CLK")
    with pytest.raises(TableError, match="E644"):
        probe_job(ps)


def test_probe_deck_places_the_edges_by_the_thresholds_between_the_rails():
    # Setup with the enable 12 ps before the clock: the enable's 50% point 12 ps before the clock's
    ps = gate_setup("setup_rising", True)
    text = probe_job(ps).text
    header, sup = kit.read_header("SEQ"), bare_point().supplies
    clock = [tuple(float(v.rstrip("p")) for v in pair) for pair in zip(*[iter(
        text.split("vclk clk 0 pwl(")[1].split(")")[0].split())] * 2)]
    enable = [tuple(float(v.rstrip("p")) for v in pair) for pair in zip(*[iter(
        text.split("venable enable 0 pwl(")[1].split(")")[0].split())] * 2)]
    level = sup.vss + 0.5 * sup.window
    t_clock = np.interp(level, [v for _, v in clock[:len(clock) // 2 + 1]], [t for t, _ in clock[:len(clock) // 2 + 1]])
    t_enable = np.interp(level, [v for _, v in enable], [t for t, _ in enable])
    print(f"\nclock 50% at {t_clock:.3f} ps, enable 50% at {t_enable:.3f} ps")
    assert header.pct["input_threshold_pct_rise"] == 50.0
    assert t_clock - t_enable == pytest.approx(12.0, abs=0.01)


def disabled_job(width_ps: float = 20.0) -> run.Job:
    setup = cg.pulse_setup(kit.cell_spec(GATE), DISABLED, False, 5.0)
    return cg.pulse_deck(setup, bare_point(), kit.read_header("SEQ"), width_ps, 30.0)


def disabled_waveform(levels: list, start_ps: float) -> str:
    """GCLK's waveform as ngspice's wrdata writes it, each level a share of the window, 5 ps apart from
    `start_ps` on, after GCLK high through the CLK-high phase before the pulse."""
    sup = bare_point().supplies
    rows = [(t, 1.0) for t in np.arange(0.0, start_ps, 5.0)] + [(start_ps + 5.0 * k, share)
                                                                 for k, share in enumerate(levels)]
    return "\n".join(f" {t * 1e-12:.8e}  {sup.vss + share * sup.window:.8e} " for t, share in rows)


def disabled_result(levels: list, job: run.Job, iq_share: float = 0.0) -> dict:
    sup = bare_point().supplies
    return {"gclk_max": sup.vdd, "gclk_min": sup.vss, "iq_end": sup.vss + iq_share * sup.window,
            f"file:{cg.WAVEFORM}": disabled_waveform(levels, cg.pulse_start(job))}


@pytest.mark.parametrize("levels, passes", [
    ([1.0, 0.5, 0.05, 0.0, 0.0999, 0.02], True),  # falls, then stays below 10%
    ([1.0, 0.5, 0.05, 0.0, 0.1001, 0.02], False),  # comes back just past 10%
    ([1.0, 0.6, 0.3, 0.12, 0.11, 0.10001], False),  # never falls below 10%: a runt low pulse
    ([1.0, 0.5, 0.12, 0.1, 0.05, 0.0], True),  # still falling through 10% as the next high phase begins
    ([1.0, 0.5, 0.0999, 0.09, 0.0, 0.03], True),  # the first point below 10% is not the peak of a second pulse
])
def test_disabled_pulse_is_judged_by_gclk_once_it_has_fallen(levels, passes):
    # GCLK is low at the start and high through the CLK-high phase before the pulse: only the pulse counts
    job = disabled_job()
    result = disabled_result(levels, job)
    result[f"file:{cg.WAVEFORM}"] = " 0.0  0.1 \n" + result[f"file:{cg.WAVEFORM}"]
    probe = cg.read_pulse(result, cg.pulse_setup(kit.cell_spec(GATE), DISABLED, False, 5.0), bare_point(), 30.0, job)
    print(f"\n{levels}: {probe}")
    assert probe.passes(cg.RUNT_SHARE) is passes


@pytest.mark.parametrize("iq_share, passes", [(0.0999, True), (0.1001, False)])
def test_disabled_pulse_needs_the_latch_settled_low_at_the_end(iq_share, passes):
    # A latch still deciding at the end of the next high phase may raise GCLK later (dv25_vw500, 5 ps)
    job = disabled_job()
    result = disabled_result([1.0, 0.5, 0.0, 0.0], job, iq_share)
    setup = cg.pulse_setup(kit.cell_spec(GATE), DISABLED, False, 5.0)
    assert cg.read_pulse(result, setup, bare_point(), 30.0, job).passes(cg.RUNT_SHARE) is passes


@pytest.mark.parametrize("text", [None, "", "garbled text\n", " 0.0 0.1\n 5e-12 nan\n", " 0.0 0.1\n 5e-12 0.1\n"])
def test_disabled_pulse_without_a_readable_waveform_fails(text):
    # The last waveform ends before the pulse begins
    job = disabled_job()
    sup = bare_point().supplies
    result = {"gclk_max": sup.vdd, "gclk_min": sup.vss, "iq_end": sup.vss}
    if text is not None:
        result[f"file:{cg.WAVEFORM}"] = text
    with pytest.raises(TableError, match="E650"):
        cg.read_pulse(result, cg.pulse_setup(kit.cell_spec(GATE), DISABLED, False, 5.0), bare_point(), 30.0, job)


def test_disabled_pulse_without_iq_at_the_end_fails():
    job = disabled_job()
    result = disabled_result([1.0, 0.0, 0.0], job)
    del result["iq_end"]
    with pytest.raises(TableError, match="E646"):
        cg.read_pulse(result, cg.pulse_setup(kit.cell_spec(GATE), DISABLED, False, 5.0), bare_point(), 30.0, job)


@pytest.mark.parametrize("top, passes", [(0.9001, True), (0.8999, False)])
def test_enabled_low_pulse_must_raise_gclk_to_ninety_percent(top, passes):
    # The latch takes IQ high in the low phase, so GCLK rises with CLK's second edge
    spec = kit.cell_spec(GATE)
    setup = cg.pulse_setup(spec, ENABLED, False, 5.0)
    sup = bare_point().supplies
    job = cg.pulse_deck(setup, bare_point(), kit.read_header("SEQ"), 20.0, 30.0)
    assert "after a CLK rise with ENA 0 SE 0" in job.text
    result = {"gclk_max": sup.vss + top * sup.window, "gclk_min": sup.vss, "clk_to_gclk": 30e-12, "iq_end": sup.vdd}
    assert cg.read_pulse(result, setup, bare_point(), 30.0, job).passes(0.10) is passes


def test_histories_of_each_pulse():
    gate = kit.cell_spec(GATE).clock_gate
    assert cg.histories(gate, {"ENA": 1, "SE": 0}, high=True) == [{}]
    assert cg.histories(gate, {"ENA": 0, "SE": 1}, high=False) == [{"ENA": 0, "SE": 0}]
    assert cg.histories(gate, {"ENA": 0, "SE": 0}, high=False) == [{"ENA": 1, "SE": 0}, {"ENA": 0, "SE": 1}]


def pwl_points(text: str, source: str) -> list:
    body = text.split(f"{source} 0 pwl(")[1].split(")")[0].split()
    return [(float(t.rstrip("p")), float(v)) for t, v in zip(body[0::2], body[1::2])]


def crossings(points: list, level: float) -> list:
    """Times (ps) at which a PWL source crosses `level`, each way."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return out


@pytest.mark.parametrize("slew", [5.0, 320.0])
def test_low_pulse_follows_a_rise_that_latched_the_other_iq(slew):
    # CLK rises with SE high, SE falls after the rise, then CLK makes a 60 ps low pulse at its trip points
    spec, header = kit.cell_spec(GATE), kit.read_header("SEQ")
    sup = bare_point().supplies
    setup = cg.pulse_setup(spec, DISABLED, False, slew, before={"ENA": 0, "SE": 1})
    text = cg.pulse_deck(setup, bare_point(), header, 60.0, 30.0).text
    clock, se = pwl_points(text, "vclk clk"), pwl_points(text, "vside_se side_se")
    assert "vside_ena side_ena 0 pwl(0p 0.1)" in text and ".ic v(xdut.n_m11_g)=0.6 v(xdut.n_m5_g)=0.1" in text
    rise_end = next(t for t, v in clock if v == sup.vdd)
    fall_start = next(t0 for (t0, v0), (_, v1) in zip(clock, clock[1:]) if t0 > rise_end and v0 == sup.vdd > v1)
    se_start, se_end = se[1][0], se[-1][0]
    trips = crossings(clock, sup.level(50.0))
    print(f"\nCLK up by {rise_end:.3f} ps, SE falls {se_start:.3f} to {se_end:.3f} ps, CLK falls from "
          f"{fall_start:.3f} ps, trips {[round(t, 3) for t in trips]}")
    assert se[0][1] == sup.vdd and se[-1][1] == sup.vss
    assert se_start - rise_end == pytest.approx(cg.LATCH_GAP_PS)
    assert fall_start - se_end == pytest.approx(cg.LATCH_GAP_PS, abs=0.01)
    assert len(trips) == 3 and trips[2] - trips[1] == pytest.approx(60.0, abs=0.01)
    assert cg.pulse_start(cg.pulse_deck(setup, bare_point(), header, 60.0, 30.0)) == pytest.approx(fall_start, abs=1e-3)  # its first edge starts at once


def test_low_pulse_history_must_name_the_enables():
    spec, header = kit.cell_spec(GATE), kit.read_header("SEQ")
    setup = cg.pulse_setup(spec, DISABLED, False, 5.0, before={"ENA": 1})
    with pytest.raises(TableError, match="E651"):
        cg.pulse_deck(setup, bare_point(), header, 60.0, 30.0)


@pytest.mark.parametrize("when, field, widths, runs", [
    (ENABLED, "levels", {(1, 1): 30.0, (1, 0): 31.5, (0, 1): 29.0}, 15),
    (ENABLED, "levels", {(1, 1): 31.5, (1, 0): 29.0, (0, 1): 30.0}, 15),
    (DISABLED, "before", {(1, 0): 31.5, (0, 1): 30.9}, 10),
    (DISABLED, "before", {(1, 0): 30.9, (0, 1): 31.5}, 10),
])
def test_pulse_entry_takes_its_widest_state_and_history(monkeypatch, when, field, widths, runs):
    # Give the enabled when's three states, or the disabled state's two histories, unequal widths in either order
    def fake(setup, point, header, seeds, slope=None):
        levels = dict(getattr(setup, field))
        return cg.search.SearchResult(widths[(levels["ENA"], levels["SE"])], (0, 0), 5, 10)
    monkeypatch.setattr(cg, "pulse_search_entry", fake)
    found = cg.widest_pulse(kit.cell_spec(GATE), when, False, 5.0, bare_point(), kit.read_header("SEQ"), [])
    assert found.margin_ps == 31.5 and found.runs == runs


# ---------------------------------------------------------------- Liberty


def constraint_group(when: str, values: list, timing_type: str = "setup_rising") -> dict:
    return {"pin": "ENA", "related_pin": "CLK", "timing_type": timing_type, "when": when, "sdf_cond": "~SE",
            "index_1": [5.0, 10.0], "index_2": [5.0, 10.0], "misses": [],
            "tables": {"rise_constraint": values, "fall_constraint": values}}


@pytest.mark.parametrize("order", [0, 1])
def test_group_without_when_takes_the_worse_state_in_either_order(order):
    a = constraint_group("!SE", [[10.0, -3.0], [4.0, 8.0]])
    b = constraint_group("SE", [[9.0, -2.0], [6.0, 8.0]])
    worst = liberty.worst_of_states([a, b] if order == 0 else [b, a])
    assert worst["tables"]["rise_constraint"] == [[10.0, -2.0], [6.0, 8.0]]
    assert "when" not in worst


def test_states_on_different_indexes_fail():
    a = constraint_group("!SE", [[10.0, -3.0], [4.0, 8.0]])
    b = dict(constraint_group("SE", [[9.0, -2.0], [6.0, 8.0]]), index_1=[5.0, 20.0])
    with pytest.raises(LibertyError, match="E631"):
        liberty.worst_of_states([a, b])


def gate_result(corner: str = "dv0_vw700") -> dict:
    """A clock gate's result with tables whose entries all differ."""
    spec = kit.cell_spec(GATE)
    grid = np.arange(4.0).reshape(2, 2)
    arcs = [{"related_pin": "CLK", "pin": "GCLK", "timing_sense": "positive_unate", "timing_type": g.timing_type,
             "when": g.when, "sdf_cond": g.sdf_cond, "index_1": [5.0, 10.0], "index_2": [0.72, 1.44], "misses": [],
             "tables": {k: (grid + 10 * n + 100 * m).tolist() for m, k in enumerate(g.kinds)}}
            for n, g in enumerate(cg.shipped_arc_groups(GATE))]
    checks = [dict(constraint_group("!SE" if pin == "ENA" else "!ENA", (grid + 7 * n).tolist(), t), pin=pin,
                   sdf_cond="~SE" if pin == "ENA" else "~ENA")
              for n, (pin, t) in enumerate((p, t) for p in ("ENA", "SE") for t in ("setup_rising", "hold_rising"))]
    pulses = [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": ENABLED,
               "sdf_cond": "adacond0", "index_1": [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
               "tables": {"rise_constraint": [12.0 + k for k in range(7)], "fall_constraint": [11.0 + k for k in range(7)]}},
              {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": DISABLED,
               "sdf_cond": "adacond1", "index_1": [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
               "tables": {"fall_constraint": [19.0 + k for k in range(7)]}}]
    caps = {"rise_capacitance": 0.42, "fall_capacitance": 0.43, "capacitance": 0.43}
    from scant_margin import cells
    return {"cell": GATE, "corner": corner, "area": 0.26244, "cell_class": "icg", "function": {"GCLK": "CLK & IQ"},
            "inputs": list(spec.inputs), "outputs": ["GCLK"], "pins": {p: caps for p in spec.inputs},
            "leakage": [{"when": "CLK * ENA * !SE * GCLK", "value": 250.0}], "arcs": arcs, "constraints": checks,
            "pulse_width": pulses, "clock_gate": cells.gate_group(spec.clock_gate)}


@pytest.fixture
def gate_library(tmp_path) -> Path:
    cells_dir = tmp_path / "cells"
    (cells_dir / "dv0_vw700").mkdir(parents=True)
    (cells_dir / "dv0_vw700" / f"{GATE}.json").write_text(json.dumps(gate_result()))
    return liberty.write_library("dv0_vw700", [GATE], cells_dir, tmp_path / "lib")


def test_library_states_the_clock_gate(gate_library):
    text = gate_library.read_text()
    cell = text.split(f"cell ({GATE})")[1]
    print(cell[:900])
    for line in ("clock_gating_integrated_cell : latch_posedge_precontrol;", 'statetable ("CLK ENA SE", "IQ")',
                 'internal_node : "IQ";', "clock_gate_clock_pin : true;", "clock_gate_enable_pin : true;",
                 "clock_gate_test_pin : true;", "clock_gate_out_pin : true;", 'state_function : "CLK & IQ";',
                 f'when : "{DISABLED}";', "timing_type : combinational_fall;"):
        assert line in cell, line
    assert 'function : "CLK & IQ"' not in cell.replace("state_function", "")


def test_library_reads_back_each_when_state_and_the_worse_state(gate_library):
    groups = liberty.read_constraints(gate_library, GATE)
    keys = [(g["pin"], g["timing_type"], g["when"]) for g in groups]
    print(f"\n{keys}")
    assert keys == [("ENA", "setup_rising", "!SE"), ("ENA", "setup_rising", ""), ("ENA", "hold_rising", "!SE"),
                    ("ENA", "hold_rising", ""), ("SE", "setup_rising", "!ENA"), ("SE", "setup_rising", ""),
                    ("SE", "hold_rising", "!ENA"), ("SE", "hold_rising", "")]
    assert groups[0]["tables"] == groups[1]["tables"]
    cc.check_worst_states({cc._key(g): g for g in groups}, gate_library)


def test_a_group_without_when_below_its_state_is_refused(gate_library):
    groups = liberty.read_constraints(gate_library, GATE)
    groups[1]["tables"]["rise_constraint"][0][0] -= 1.0
    with pytest.raises(cc.ConstraintCheckError, match="E560"):
        cc.check_worst_states({cc._key(g): g for g in groups}, gate_library)


def test_garbled_statetable_fails(tmp_path):
    result = gate_result()
    result["clock_gate"]["statetable"] = ["L L L : L"]
    (tmp_path / "dv0_vw700").mkdir()
    (tmp_path / "dv0_vw700" / f"{GATE}.json").write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="E632"):
        liberty.library_text("dv0_vw700", [GATE], tmp_path)
