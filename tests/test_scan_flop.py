"""The scan flop's when states, select rule, decks and pulse-width states."""
import dataclasses
import re
from pathlib import Path

import pytest

from scant_margin import aging, characterise, constraints, flop, kit, probes, pulse_width, run, search
from scant_margin.errors import RunError, TableError

SCAN = "SDFHx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"


def bare_point(corner: str = "dv0_vw700") -> characterise.Point:
    return characterise.Point(corner, aging.supplies(aging.parse_corner(corner).vwin_mv), Path("NETLIST"),
                              Path("MODELS"), 25.0)


def setup_of(pin: str, when: str, timing_type: str, rising: bool) -> probes.ProbeSetup:
    spec = kit.cell_spec(SCAN)
    return probes.ProbeSetup(spec, "QN", timing_type, rising, 20.0, 20.0, 0.72, pin,
                             probes.check_side(spec, pin, when), when)


def rest_state(ps: probes.ProbeSetup) -> list:
    """The clock cycle's state where the pin rests, its .ic the word START: what a probe continues."""
    cycle = flop.cycle_waveforms(ps, kit.read_header("SEQ"), bare_point().supplies)
    return [(cycle.t_rest, "START")]


def cycle_raw(job: run.Job) -> dict:
    """The result of a clock cycle deck: one state of the output and one net of the cell, written at the
    first time of the deck's .tran line."""
    t_ps = float(re.search(r"^\.tran \S+ \S+ (\S+)p ", job.text, re.M)[1])
    text = ("No. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n"
            f"\t2\tv(xdut.n_m0_g)\tvoltage\nValues:\n 0\t{t_ps * 1e-12:.15e}\n\t0.0\n\t0.7\n")
    return {"file:cycle.raw": text}


# ---------------------------------------------------------------- states


def test_each_check_is_searched_in_the_shipped_when_states():
    found = [(con.pin, t, when) for con, t, when in constraints.checks(kit.cell_spec(SCAN))]
    print("\n" + "\n".join(map(str, found)))
    assert len(found) == 12
    assert {(p, w) for p, _, w in found} == {("D", "(!SE * SI)"), ("D", "(!SE * !SI)"), ("SE", "(D * !SI)"),
                                             ("SE", "(!D * SI)"), ("SI", "(D * SE)"), ("SI", "(!D * SE)")}
    assert [(con.pin, t, when) for con, t, when in constraints.checks(kit.cell_spec(FLOP))] == [
        ("D", "setup_rising", ""), ("D", "hold_rising", "")]


@pytest.mark.parametrize("pin, when, side", [
    ("D", "(!SE * SI)", (("SE", 0), ("SI", 1))),
    ("SE", "(!D * SI)", (("D", 0), ("SI", 1))),
    ("SI", "(D * SE)", (("D", 1), ("SE", 1))),
])
def test_a_when_state_holds_the_other_inputs(pin, when, side):
    assert probes.check_side(kit.cell_spec(SCAN), pin, when) == side


@pytest.mark.parametrize("when", ["(!SE)", "(SE + SI)", "(!SE * CLK)", "(!SE * "])
def test_a_when_that_leaves_no_single_state_fails(when):
    with pytest.raises(TableError, match="E518|E641"):
        probes.check_side(kit.cell_spec(SCAN), "D", when)


@pytest.mark.parametrize("levels, stored", [
    ({"D": 1, "SE": 0, "SI": 0}, 1), ({"D": 0, "SE": 0, "SI": 1}, 0),
    ({"D": 1, "SE": 1, "SI": 0}, 0), ({"D": 0, "SE": 1, "SI": 1}, 1),
])
def test_the_flop_stores_what_se_selects(levels, stored):
    assert kit.selected(kit.cell_spec(SCAN).clocked, levels) == stored


# ---------------------------------------------------------------- the select rule


@pytest.mark.parametrize("when, timing_type, rising, captured, start", [
    # SE rising selects SI: setup stores SI, hold keeps D
    ("(D * !SI)", "setup_rising", True, 0, 1), ("(D * !SI)", "hold_rising", True, 1, 1),
    ("(!D * SI)", "setup_rising", True, 1, 0), ("(!D * SI)", "hold_rising", True, 0, 0),
    # SE falling selects D: setup stores D, hold keeps SI
    ("(D * !SI)", "setup_rising", False, 1, 0), ("(D * !SI)", "hold_rising", False, 0, 0),
    ("(!D * SI)", "setup_rising", False, 0, 1), ("(!D * SI)", "hold_rising", False, 1, 1),
])
def test_an_se_probe_stores_the_input_that_se_selects(when, timing_type, rising, captured, start):
    ps = setup_of("SE", when, timing_type, rising)
    assert (ps.captured_data, ps.start_data) == (captured, start)


@pytest.mark.parametrize("when", ["(D * !SI)", "(!D * SI)"])
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("rising", [True, False])
def test_an_se_probe_that_stores_the_other_input_fails(when, timing_type, rising):
    # Plant the case: QN ends at the level of the input that SE did not select
    ps = setup_of("SE", when, timing_type, rising)
    sup = bare_point().supplies
    right = characterise.captured_output(ps.spec.clocked, ps.captured_data)
    job = flop.probe_deck(ps, bare_point(), kit.read_header("SEQ"), 20.0, 50.0, 20.0, start=rest_state(ps))
    wrong = {"q_final": sup.vdd if not right else sup.vss, "clk_to_q": 50e-12}
    held = {"q_final": sup.vdd if right else sup.vss, "clk_to_q": 50e-12}
    assert not flop.read_probe(wrong, ps, bare_point(), 50.0, job).captured
    assert flop.read_probe(held, ps, bare_point(), 50.0, job).captured


def test_a_flop_with_d_alone_stores_d():
    ps = probes.ProbeSetup(kit.cell_spec(FLOP), "QN", "hold_rising", True, 20.0, 20.0, 0.72, "D")
    assert (ps.captured_data, ps.start_data) == (0, 0)


# ---------------------------------------------------------------- decks


def test_an_se_probe_drives_se_and_holds_d_and_si():
    ps = setup_of("SE", "(D * !SI)", "setup_rising", True)
    header = kit.read_header("SEQ")
    text = flop.probe_deck(ps, bare_point(), header, 20.0, 50.0, 20.0, start=rest_state(ps)).text
    start = flop.start_deck(ps, bare_point()).text
    cycle = flop.cycle_deck(ps, bare_point(), header, start="START").text
    for deck in (text, start, cycle):
        assert "vside_d side_d 0 0.7\nvside_si side_si 0 0.0" in deck
        assert "xdut vss vdd clk data side_d side_si out SDFHx1_ASAP7_75t_R" in deck
    # QN rises: the flop stores SI low, selected by SE's rise
    assert "stop when v(out) > 0.63" in text and "SE rise" in text.splitlines()[0]
    assert "vdata data 0 0\nvside_d" in start  # SE at its old level
    # Store D high on the cycle's first edge, SE at its old level until the probe's edge: QN low on the
    # slave, as the probe expects
    assert "vdata data 0 pwl(0p 0)\n" in cycle and "SE rise" in cycle.splitlines()[0]
    assert "\n.ic v(xdut.n_m12_g)=0 v(xdut.n_m15_g)=0.7\n.nodeset v(xdut.n_m8_g)=0.7 v(xdut.n_m9_g)=0\n" in cycle


def test_the_relaxed_run_of_an_se_probe_holds_se_at_its_new_level(monkeypatch):
    ps = setup_of("SE", "(!D * SI)", "setup_rising", False)
    decks = []

    def single(job):
        decks.append(job)
        if job.deck == "flop_cycle":
            return cycle_raw(job)
        return {"cell_delay": 50e-12, "transition": 20e-12, "q_final": 0.7, "clk_to_q": 50e-12}
    monkeypatch.setattr(flop, "_STATES", {})
    monkeypatch.setattr(characterise, "nodeset_of", lambda *a: "START")
    monkeypatch.setattr(flop.run, "run_single", single)
    flop.relaxed_clock_to_q(ps, bare_point(), kit.read_header("SEQ"))
    print("\n" + "\n".join(job.text.splitlines()[0] for job in decks))
    assert [job.deck for job in decks] == ["relaxed_clk_to_q", "flop_cycle", "relaxed_probe"]
    assert "vside_d side_d 0 0.0\nvside_se side_se 0 0.0\nvside_si side_si 0 0.7" in decks[0].text
    # Run the cycle and the relaxed probe with D low and SI high, SE falling 300 ps ahead at a 5 ps slew
    assert all("vside_d side_d 0 0.0\nvside_si side_si 0 0.7" in job.text for job in decks[1:])
    assert "SE fall against CLK rise: margin 300 ps, data slew 5 ps" in decks[2].text.splitlines()[0]
    assert "data slew 5 ps" in decks[1].text.splitlines()[0]


def later_rungs() -> list:
    """The ladder's rungs after the first that a probe runs at: a rung that adds to the first aid's rshunt
    only an option that a retry already took renders the same deck, and is not run again."""
    first = characterise.AID_LADDER[0]
    return [aid for aid in characterise.AID_LADDER[1:]
            if not (aid.rshunt == first.rshunt and aid.options in probes.PROBE_RETRIES)]


# A probe's runs, each from the same state of its clock cycle: at its own options, at each of the probes'
# retries, at each later rung of the aid ladder, at the step aid
PROBE_RUNS = 1 + len(probes.PROBE_RETRIES) + len(later_rungs()) + 1


def options_at(aid, extra: str = "", step: str = "5p") -> str:
    """A probe's .options line at an aid, a retry's options first, and its largest step."""
    return f".options klu {aid.values()['aid']} {extra}reltol=3e-3 abstol=1e-10 .tran {step}"


@pytest.mark.parametrize("stops", range(1, PROBE_RUNS))
def test_a_probe_that_ngspice_stops_runs_again_from_its_state_at_other_options(monkeypatch, stops):
    # Each retry in turn: at the probes' own options, at abstol 1e-9, with Gear, up the aid ladder, at
    # the step aid's largest step; the cycle runs once and every retry continues from its state
    ps = setup_of("D", "(!SE * SI)", "hold_rising", True)
    ran, cycles = [], []

    def stop_first(job):
        ran.append(job.text)
        if len(ran) <= stops:
            raise RunError("E304 ngspice failed (Timestep too small)")
        return {"q_final": 0.0}
    monkeypatch.setattr(flop, "cycle_states", lambda ps, point, header: cycles.append(ps) or rest_state(ps))
    monkeypatch.setattr(flop.run, "run_single", stop_first)
    job, _ = flop.run_probe(ps, bare_point(), kit.read_header("SEQ"), 10.0, 50.0, 20.0)
    assert len(ran) == stops + 1 and job.text == ran[-1] and job.deck == "constraint_probe" and cycles == [ps]
    assert all("\nSTART\n" in text and flop.NO_START not in text for text in ran)
    # Render the first deck again at the first retry: the probes' own options, from the same state
    assert ran[1] == ran[0]
    options = [re.search(r"^\.options .*$", text, re.M)[0] + " " + re.search(r"^\.tran \S+", text, re.M)[0]
               for text in ran]
    aids = [run.aid_names(text) for text in ran]
    print("\n" + "\n".join(f"{o} ({', '.join(a)})" for o, a in zip(options, aids)))
    first, later, step = characterise.AID_LADDER[0], later_rungs(), characterise.STEP_AID
    assert options[0] == options[1] == options_at(first)
    assert len(set(options[1:])) == len(options) - 1
    # ngspice takes the first of two values of an option, so a retry's abstol comes first
    retries = [options_at(first, "abstol=1e-9 "), options_at(first, "method=gear ")] + \
        [options_at(aid) for aid in later] + [options_at(step, step=f"{step.step_ps:g}p")]
    assert options[2:] == retries[:stops - 1]
    assert aids == ([[first.name]] * 4 + [[aid.name] for aid in later] + [[step.name]])[:stops + 1]


def test_a_probe_that_ngspice_stops_every_way_raises(monkeypatch):
    ps = setup_of("D", "(!SE * SI)", "hold_rising", True)
    ran = []
    monkeypatch.setattr(flop, "cycle_states", lambda ps, point, header: rest_state(ps))
    monkeypatch.setattr(flop.run, "run_single",
                        lambda job: ran.append(job) or (_ for _ in ()).throw(RunError(f"E304 stopped {len(ran)}")))
    with pytest.raises(RunError, match=f"E304 stopped {PROBE_RUNS}$"):
        flop.run_probe(ps, bare_point(), kit.read_header("SEQ"), 10.0, 50.0, 20.0)


@pytest.mark.parametrize("stops", range(len(characterise.AID_LADDER)))
def test_a_start_state_that_ngspice_stops_is_found_at_the_retry_aid(monkeypatch, stops):
    ran = []

    def stop_first(job, storage, corner):
        ran.append(job.text)
        if len(ran) <= stops:
            raise RunError("E304 ngspice failed (Transient op failed)")
        return "NODESET"
    monkeypatch.setattr(characterise, "nodeset_of", stop_first)
    ps = setup_of("D", "(!SE * SI)", "hold_rising", True)
    assert flop.start_nodeset(ps, bare_point()) == "NODESET"
    aid = characterise.AID_LADDER[stops]
    assert len(ran) == stops + 1 and f".options klu {aid.values()['aid']} reltol=3e-3 abstol=1e-10" in ran[-1]
    assert run.aid_names(ran[-1]) == [aid.name]


def test_a_start_state_that_ngspice_stops_every_way_is_left_out(monkeypatch):
    monkeypatch.setattr(characterise, "nodeset_of",
                        lambda *a: (_ for _ in ()).throw(RunError("E304 ngspice failed (Transient op failed)")))
    ps = setup_of("D", "(!SE * SI)", "hold_rising", True)
    assert flop.start_nodeset(ps, bare_point()) == characterise.NO_START


@pytest.mark.parametrize("stops", range(len(characterise.AID_LADDER)))
def test_a_clock_to_q_deck_that_ngspice_stops_runs_up_the_aid_ladder(monkeypatch, stops):
    spec = kit.cell_spec(SCAN)
    ran = []

    def stop_first(job):
        ran.append(job.text)
        if len(ran) <= stops:
            raise RunError("E304 ngspice failed (Transient op failed)")
        return {"cell_delay": 50e-12, "transition": 20e-12}
    monkeypatch.setattr(characterise.run, "run_single", stop_first)
    characterise.run_clock_arc(lambda aid: characterise.clock_arc_deck(
        spec, spec.arcs[0], bare_point(), kit.read_header("SEQ"), 1, 20.0, 0.72, start="START", aid=aid))
    aid = characterise.AID_LADDER[stops]
    assert len(ran) == stops + 1 and f".options klu {aid.values()['aid']}\n" in ran[-1]
    assert run.aid_names(ran[-1]) == [aid.name]


def test_the_scan_flop_has_a_second_capacitance_state_for_se_and_si():
    sides = dict(characterise.selecting_sides(kit.cell_spec(SCAN)))
    assert sides == {"SE": {"CLK": 0, "D": 1, "SI": 0}, "SI": {"CLK": 0, "D": 1, "SE": 1}}
    assert characterise.selecting_sides(kit.cell_spec(FLOP)) == []


def test_a_leakage_state_starts_the_master_at_the_selected_input():
    spec = kit.cell_spec(SCAN)
    _, storage = characterise.leakage_start(spec, {"CLK": 0, "D": 1, "SE": 1, "SI": 0, "QN": 1})
    assert ".nodeset v(xdut.n_m8_g)={vss} v(xdut.n_m9_g)={vdd}" in storage


# ---------------------------------------------------------------- pulse widths


def test_each_shipped_pulse_group_holds_four_states_storing_one_level():
    spec = kit.cell_spec(SCAN)
    for group in pulse_width.shipped_groups(SCAN):
        states = group.states(spec)
        stored = {kit.selected(spec.clocked, {**dict(side), "D": data}) for data, side in states}
        print(f"\n{group.when}: {states}")
        assert len(states) == 4 and len(stored) == 1


def test_a_pulse_group_whose_states_store_both_levels_fails():
    group = pulse_width.ShippedPulseGroup("CLK", "CLK", "(D * !SE) + (SI * SE)", "", "t")
    states = group.states(kit.cell_spec(SCAN))
    assert len(states) == 4
    mixed = dataclasses.replace(group, when="(D * !SE) + (!D * !SE)")
    with pytest.raises(TableError, match="E594"):
        mixed.states(kit.cell_spec(SCAN))


@pytest.mark.parametrize("order, first, searched, runs", [(0, 0, [0, 1, 3], 19), (1, 0, [0], 9), (0, 1, [1], 9),
                                                          (1, 3, [3, 0, 1, 2], 24)])
def test_a_pulse_entry_takes_its_widest_state_in_either_order(monkeypatch, order, first, searched, runs):
    # Each state's narrowest pulse; a search takes 6 runs, a state probed once at the first one's width 1
    spec = kit.cell_spec(SCAN)
    group = pulse_width.shipped_groups(SCAN)[0]
    widths = [40.0, 41.5, 39.0, 40.5] if order == 0 else [41.5, 40.0, 40.5, 39.0]
    states = group.states(spec)
    seen = []

    def fake(setup, point, header, seeds, slope=None):
        k = states.index((setup.data, setup.side))
        seen.append((k, list(seeds)))
        return search.SearchResult(widths[k], (0, 0), 6, 10)
    monkeypatch.setattr(pulse_width, "search_entry", fake)
    monkeypatch.setattr(pulse_width, "passes_at", lambda setup, point, header, width: widths[states.index((setup.data, setup.side))] <= width)
    found, state = pulse_width.widest_entry(spec, group, True, 20.0, bare_point(), kit.read_header("SEQ"), [30.0],
                                            first=first)
    print(f"\nsearched {seen}, widest {found.margin_ps} ps in state {state}, {found.runs} runs")
    assert found.margin_ps == 41.5 and state == widths.index(41.5) and found.runs == runs
    assert sorted(k for k, _ in seen) == sorted(searched) and seen[0] == (first, [30.0])
    assert all(seeds == [widths[first]] for _, seeds in seen[1:])


def test_a_pin_capacitance_deck_that_ngspice_stops_runs_up_the_aid_ladder(monkeypatch):
    # Every deck stops at the first rung but the data pin's, which runs there; the others run at the second
    spec = kit.cell_spec(SCAN)
    first, second = characterise.AID_LADDER[:2]
    ran = []

    def stop_at_first(jobs, *args, **kwargs):
        raise RunError("E304 ngspice failed (Timestep too small)")

    def single(job):
        ran.append(job.text)
        if run.aid_names(job.text) == [first.name] and "pin capacitance SDFHx1_ASAP7_75t_R D:" not in job.text:
            raise RunError("E304 ngspice failed (Timestep too small)")
        return {"q_rise": -0.6e-15 * 0.7, "q_fall": 0.6e-15 * 0.7}
    monkeypatch.setattr(characterise.run, "run_jobs", stop_at_first)
    monkeypatch.setattr(characterise.run, "run_single", single)
    caps = characterise.pin_caps(spec, bare_point(), kit.read_header("SEQ"), 40.0, 0.72)
    print(f"\n{len(ran)} runs: {sorted(caps)}")
    assert sorted(caps) == sorted(spec.inputs) and all(c["capacitance"] == pytest.approx(0.6) for c in caps.values())
    # Six decks (four pins, SE and SI in their second state): each at the first rung, five again at the second
    aids = [run.aid_names(text) for text in ran]
    assert aids.count([first.name]) == 6 and aids.count([second.name]) == 5 and len(ran) == 11
    assert all((f".options klu {second.values()['aid']}\n" in text) == (aid == [second.name])
               for text, aid in zip(ran, aids))
    assert all((f"* ngspice stopped this deck at {first.name}\n" in text) == (aid == [second.name])
               for text, aid in zip(ran, aids))


def test_a_combinational_pin_capacitance_deck_that_ngspice_stops_raises(monkeypatch):
    spec = kit.cell_spec("INVx1_ASAP7_75t_R")
    monkeypatch.setattr(characterise.run, "run_jobs",
                        lambda *a, **k: (_ for _ in ()).throw(RunError("E304 ngspice failed (Timestep too small)")))
    with pytest.raises(RunError, match="E304"):
        characterise.pin_caps(spec, bare_point(), kit.read_header("SEQ"), 40.0, 0.72)
