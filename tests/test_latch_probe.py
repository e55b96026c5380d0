"""The latch probes at the closing edge in ngspice."""
import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, constraints, kit, latch as latches, measure, probes, run, search
from scant_margin.errors import MeasureError, RunError, ScantError, TableError
from scant_margin.search import PUSH_OUT, Probe
from test_constraint_probe import NO_CONVERGENCE, ngspice_output, own_build

HIGH = "DHLx1_ASAP7_75t_R"  # open while CLK is high, closed by its falling edge
LOW = "DLLx1_ASAP7_75t_R"  # open while CLK is low, closed by its rising edge
CORNER = "dv0_vw700"
DROOPED = "dv50_vw500"  # Vdd 0.60 V, Vss 0.10 V: a trip point at pct * Vdd is 50 mV off
SLEW_PS = 40.0
MOVE_PS = 0.1  # the most a value may move when the latch stays open twice as long

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 probe test: netlists, runs and cache of the module's own


def setup_type(cell: str) -> str:
    return kit.cell_spec(cell).constraints[0].timing_types[0]


def hold_type(cell: str) -> str:
    return kit.cell_spec(cell).constraints[0].timing_types[1]


def probe_setup(cell: str, timing_type: str, data_rising: bool = True, data_slew: float = SLEW_PS,
                clock_slew: float = SLEW_PS) -> constraints.ProbeSetup:
    return constraints.ProbeSetup(kit.cell_spec(cell), "Q", timing_type, data_rising, data_slew, clock_slew,
                                  constraints.constraint_load(cell))


def bare_point(corner: str) -> characterise.Point:
    """A grid point's supplies without its netlist: for reading results only."""
    return characterise.Point(corner, aging.supplies(aging.grid_point(corner).vwin_mv), Path("netlist"),
                              Path("models"))


def pwl_points(text: str, source: str) -> tuple[np.ndarray, np.ndarray]:
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    return (np.array([float(t.rstrip("p")) for t in body[0::2]]), np.array([float(v) for v in body[1::2]]))


def crossing(times, volts, level: float) -> float:
    """Time (ps) at which a monotone pwl crosses a level."""
    order = np.argsort(volts)
    assert volts.min() < level < volts.max(), (level, volts.min(), volts.max())
    return float(np.interp(level, volts[order], times[order]))


# ---------------------------------------------------------------- the deck's edges


@pytest.mark.parametrize("cell", [HIGH, LOW])
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_data_edge_sits_at_the_margin_from_the_closing_edge(own_build, cell, check, data_rising):
    spec, header = kit.cell_spec(cell), kit.read_header("SEQ")
    point = characterise.point_for(cell, DROOPED)
    sup = point.supplies
    timing_type = setup_type(cell) if check == "setup" else hold_type(cell)
    ps = probe_setup(cell, timing_type, data_rising, 320.0, 5.0)
    job = constraints.probe_deck(ps, point, header, 12.5, 200.0, 220.0)
    assert job.deck == f"latch_{check}_probe"

    # Start the clock at the open level: high for DHLx1, low for DLLx1; end it at the closed level
    clock_t, clock_v = pwl_points(job.text, "vclk")
    data_t, data_v = pwl_points(job.text, "vdata")
    open_level = sup.vdd if spec.clocked.clock_edge == "rise" else sup.vss
    closed_level = sup.vss if spec.clocked.clock_edge == "rise" else sup.vdd
    assert (clock_v[0], clock_v[-1]) == pytest.approx((open_level, closed_level))
    assert (data_v[0], data_v[-1]) == pytest.approx((sup.vss, sup.vdd) if data_rising else (sup.vdd, sup.vss))

    # Measure the margin between the 50% points taken between the rails
    middle = sup.vss + 0.5 * (sup.vdd - sup.vss)
    after = crossing(data_t, data_v, middle) - crossing(clock_t, clock_v, middle)
    print(f"{cell} {timing_type} data {'rising' if data_rising else 'falling'}: data 50% {after:+.4f} ps after "
          f"the closing edge's")
    assert after == pytest.approx(-12.5 if check == "setup" else 12.5, abs=1e-3)

    # Start the latch loop at the old output, which the old data gives through the open latch
    old = sup.vss if data_rising else sup.vdd
    assert f"v(xdut.n_m5_g)={old:.6g}" in job.text and ".nodeset" not in job.text


# ---------------------------------------------------------------- reading a probe's result


SETUP_RESULT = {"q_settled": 0.5999, "q_final": 0.6, "clk_final": 0.1, "d_to_q": 110e-12, "d_to_settled": 130e-12}


def read(cell: str, timing_type: str, result: dict, data_rising: bool = True, corner: str = DROOPED) -> Probe:
    ps = probe_setup(cell, timing_type, data_rising)
    job = run.Job(latches.LATCH_DECKS[ps.is_setup], "", ())
    return latches.read_latch_probe(result, ps, bare_point(corner), 100.0, job)


def closed(cell: str, sup) -> float:
    return sup.vss if kit.cell_spec(cell).clocked.clock_edge == "rise" else sup.vdd


@pytest.mark.parametrize("cell", [HIGH, LOW])
@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("value", ["q_settled", "q_final"])
@pytest.mark.parametrize("share, settled", [(0.0999, True), (0.1001, False)])
def test_setup_passes_only_with_q_settled_at_the_new_rail(cell, data_rising, value, share, settled):
    # Vdd 0.60 V, Vss 0.10 V: 10% of the window from the new rail is 50 mV
    sup = bare_point(DROOPED).supplies
    rail = sup.vdd if data_rising else sup.vss
    result = dict(SETUP_RESULT, q_settled=rail, q_final=rail, clk_final=closed(cell, sup))
    result[value] = rail - share * sup.window if data_rising else rail + share * sup.window
    probe = read(cell, setup_type(cell), result, data_rising)
    assert probe.captured == settled
    if settled:
        assert probe.push_out == pytest.approx(0.10)  # D-to-Q 110 ps over the relaxed 100 ps


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_setup_settled_without_d_to_q_fails(cell):
    sup = bare_point(DROOPED).supplies
    result = {k: v for k, v in SETUP_RESULT.items() if k != "d_to_q"}
    with pytest.raises(TableError, match="^E575"):
        read(cell, setup_type(cell), dict(result, clk_final=closed(cell, sup)))


@pytest.mark.parametrize("missing", ["q_settled", "q_final", "clk_final"])
@pytest.mark.parametrize("garble", [None, float("nan"), float("inf"), "0.6x"])
def test_setup_result_missing_or_garbled_fails(missing, garble):
    result = dict(SETUP_RESULT, clk_final=0.1)
    if garble is None:
        del result[missing]
    else:
        result[missing] = garble
    with pytest.raises(TableError, match=f"^E573 .*{missing}"):
        read(HIGH, setup_type(HIGH), result)


@pytest.mark.parametrize("cell", [HIGH, LOW])
@pytest.mark.parametrize("share, ok", [(0.0, True), (0.0999, True), (0.1001, False), (1.0, False)])
def test_a_run_whose_clock_did_not_close_fails(cell, share, ok):
    # DHLx1 closes at Vss, DLLx1 at Vdd: a clock left 10% of the window or more from it never closed
    sup = bare_point(DROOPED).supplies
    rail = closed(cell, sup)
    away = rail + share * sup.window if rail == sup.vss else rail - share * sup.window
    for timing_type in (setup_type(cell), hold_type(cell)):
        result = dict(SETUP_RESULT, clk_final=away, q_max=0.12, q_min=0.09)
        if ok:
            read(cell, timing_type, result)
        else:
            with pytest.raises(TableError, match="^E574 .*no closed phase"):
                read(cell, timing_type, result)


@pytest.mark.parametrize("cell", [HIGH, LOW])
@pytest.mark.parametrize("data_rising, q_max, q_min, disturbance", [
    (True, 0.13, 0.05, 0.06),  # Q stored at Vss: rose 30 mV, its undershoot not counted
    (True, 0.05, 0.02, 0.0),  # only below the stored rail
    (False, 0.66, 0.58, 0.04),  # Q stored at Vdd: fell 20 mV, its overshoot not counted
    (False, 0.61, 0.10, 1.0),  # flipped
    (True, 0.15, 0.10, 0.10), (True, 0.15005, 0.10, 0.1001),  # at the limit and just past
])
def test_hold_disturbance_is_the_excursion_toward_the_other_rail(cell, data_rising, q_max, q_min, disturbance):
    sup = bare_point(DROOPED).supplies
    probe = read(cell, hold_type(cell), {"q_max": q_max, "q_min": q_min, "clk_final": closed(cell, sup)},
                 data_rising)
    assert probe.captured and probe.push_out == pytest.approx(disturbance, abs=1e-9)
    assert probe.passes(latches.HOLD_DISTURBANCE) == (disturbance <= 0.10 + 1e-12)


@pytest.mark.parametrize("result", [{"q_max": 0.1, "q_min": 0.2}, {"q_min": 0.1}, {"q_max": float("nan"), "q_min": 0.1}])
def test_hold_result_garbled_fails(result):
    with pytest.raises(TableError, match="^E573"):
        read(HIGH, hold_type(HIGH), dict(result, clk_final=0.1))


# ---------------------------------------------------------------- ngspice output of the decks


@pytest.fixture(scope="module")
def latch(own_build):
    spec = kit.cell_spec(HIGH)
    return spec, characterise.point_for(HIGH, CORNER), kit.read_header(spec.group)


@pytest.fixture(scope="module")
def outputs(latch, tmp_path_factory):
    """ngspice output of a setup probe 20 ps ahead (settled, every measure printed) and of a hold probe."""
    _, point, header = latch
    texts = {}
    for timing_type, margin in ((setup_type(HIGH), 20.0), (hold_type(HIGH), 20.0)):
        ps = probe_setup(HIGH, timing_type)
        relaxed = constraints.relaxed_clock_to_q(ps, point, header)
        job = constraints.probe_deck(ps, point, header, margin, *relaxed)
        texts[timing_type] = (ps, relaxed, job, ngspice_output(job, tmp_path_factory.mktemp(timing_type)))
    return texts


def reread(latch, entry, text: str) -> Probe:
    ps, relaxed, job, _ = entry
    values = measure.read_measures(text, job.measures, job.optional)
    return constraints.read_probe(values, ps, latch[1], relaxed[0], job)


def test_outputs_read_as_passing(latch, outputs):
    setup, hold = (reread(latch, outputs[t], outputs[t][3]) for t in (setup_type(HIGH), hold_type(HIGH)))
    print(f"setup probe 20 ps ahead {setup}, hold probe 20 ps after {hold}")
    assert setup.passes(PUSH_OUT) and hold.passes(latches.HOLD_DISTURBANCE)


@pytest.mark.parametrize("timing_type, name", [("setup_falling", "q_settled"), ("setup_falling", "q_final"),
                                               ("setup_falling", "clk_final"), ("hold_falling", "q_max"),
                                               ("hold_falling", "q_min"), ("hold_falling", "clk_final")])
@pytest.mark.parametrize("garbled", [None, "0.6.9", "nan"])
def test_output_without_a_measure_or_with_a_garbled_one_fails(latch, outputs, timing_type, name, garbled):
    text = outputs[timing_type][3]
    pattern = rf"^({name}\s*=\s*)\S+.*$"
    bad = re.sub(pattern, "" if garbled is None else rf"\g<1>{garbled}", text, flags=re.MULTILINE)
    assert bad != text
    with pytest.raises(MeasureError, match=f"^E40[34] measure '{name}'"):
        reread(latch, outputs[timing_type], bad)


def test_settled_output_without_d_to_q_fails(latch, outputs):
    entry = outputs[setup_type(HIGH)]
    bad = re.sub(r"^d_to_q\s*=.*$", "", entry[3], flags=re.MULTILINE)
    with pytest.raises(TableError, match="^E575"):
        reread(latch, entry, bad)


def test_hold_run_that_never_closes_fails(latch):
    # Hold the clock at its open level throughout: the run has no closed phase
    _, point, header = latch
    ps = probe_setup(HIGH, hold_type(HIGH))
    relaxed = constraints.relaxed_clock_to_q(ps, point, header)
    job = constraints.probe_deck(ps, point, header, 20.0, *relaxed)
    broken = dataclasses.replace(job, text=re.sub(r"^vclk clk 0 pwl\(.*\)$", f"vclk clk 0 {point.supplies.vdd:g}",
                                                  job.text, flags=re.MULTILINE))
    assert broken.text != job.text
    with pytest.raises(TableError, match="^E574"):
        constraints.read_probe(run.run_single(broken), ps, point, relaxed[0], broken)


def test_search_stops_on_a_probe_that_does_not_converge(latch, monkeypatch):
    plain = latches.latch_probe_deck

    def no_convergence(*args, **kwargs):
        job = plain(*args, **kwargs)
        return dataclasses.replace(job, text=job.text.replace("\n.tran ", f"\n{NO_CONVERGENCE}\n.tran ", 1))

    monkeypatch.setattr(latches, "latch_probe_deck", no_convergence)
    with pytest.raises((RunError, MeasureError), match="^E304 .*deck 'relaxed_latch_probe'"):
        constraints.search_entry(probe_setup(HIGH, hold_type(HIGH)), latch[1], latch[2], [])


# ---------------------------------------------------------------- a transient that stops


def test_probe_whose_transient_stops_is_run_again_at_ngspice_own_reltol(latch, monkeypatch):
    # At reltol 3e-3 and ngspice's own abstol this probe's transient stopped on a timestep too small at
    # node n_m0_g, with its largest step 1/200 of its run (it runs through at 5 ps, and at abstol 1e-10):
    # take those options and that step to make the run stop
    _, point, header = latch
    monkeypatch.setattr(latches.latch_probe_deck, "__defaults__", ("reltol=3e-3",))

    # Run every deck at that run's aid, rshunt 1e11, the ladder's last rung: at the weaker rungs it goes through
    aid = characterise.AID_LADDER[-1]
    assert aid.values()["aid"] == "rshunt=1e11"
    ps = probe_setup(HIGH, hold_type(HIGH), True, 20.0, 320.0)
    with characterise.forced_aid(aid):
        relaxed = constraints.relaxed_clock_to_q(ps, point, header)
        t_end = float(re.search(r"^\.tran \S+ (\S+)p$", latches.latch_probe_deck(
            ps, point, header, 40.0804, *relaxed).text, re.MULTILINE).group(1))
        monkeypatch.setattr(latches, "PROBE_MAX_STEP_PS", probes.probe_step(t_end))
        first = latches.latch_probe_deck(ps, point, header, 40.0804, *relaxed)
        with pytest.raises(RunError, match="Timestep too small"):
            run.run_single(first)
        latches.RETRIED.clear()
        job, result = latches.run_latch_probe(ps, point, header, 40.0804, *relaxed)
    probe = constraints.read_probe(result, ps, point, relaxed[0], job)
    print(f"retried at ngspice's own reltol: {probe}")
    assert "reltol" not in job.text and latches.RETRIED == [first.text.splitlines()[0]]
    assert run.aid_names(job.text) == [aid.name]


@pytest.mark.parametrize("first, second, retried", [
    ("E304 ngspice failed (Timestep too small; time = 5.7e-10): deck", None, True),
    ("E304 ngspice failed (Timestep too small; time = 5.7e-10): deck", "E304 again", True),
    ("E304 ngspice failed (Transient op failed): deck", None, False),
])
def test_only_a_stopped_transient_is_run_again(latch, monkeypatch, first, second, retried):
    runs = []

    def fake(job, runs_dir=None):
        runs.append(job)
        if len(runs) == 1:
            raise RunError(first)
        if second is not None:
            raise RunError(second)
        return {"ran": len(runs)}

    monkeypatch.setattr(run, "run_single", fake)
    ps = probe_setup(HIGH, setup_type(HIGH))
    if retried and second is None:
        job, result = latches.run_latch_probe(ps, latch[1], latch[2], 10.0, 50.0, 60.0)
        assert result == {"ran": 2} and "reltol" in runs[0].text and "reltol" not in job.text
    else:
        with pytest.raises(RunError, match="^E304"):
            latches.run_latch_probe(ps, latch[1], latch[2], 10.0, 50.0, 60.0)
        assert len(runs) == (2 if retried else 1)


# ---------------------------------------------------------------- the relaxed run


def test_relaxed_run_that_does_not_settle_fails(latch, monkeypatch):
    # Move the relaxed data edge 200 ps after the closing edge: the closed latch keeps the old value
    monkeypatch.setattr(latches, "RELAXED_MARGIN_PS", -200.0)
    with pytest.raises(ScantError, match="^E576 .*did not settle"):
        constraints.relaxed_clock_to_q(probe_setup(HIGH, setup_type(HIGH)), latch[1], latch[2])


@pytest.mark.parametrize("cell", [HIGH, LOW])
@pytest.mark.parametrize("corner", [CORNER, DROOPED])
def test_relaxed_d_to_q_does_not_depend_on_the_clock_slew(own_build, cell, corner):
    # The relaxed run takes the shortest clock slew; at the longest the clock edge still comes after
    # the output has settled
    header = kit.read_header("SEQ")
    point = characterise.point_for(cell, corner)
    for data_rising in (True, False):
        values = []
        for clock_slew in (5.0, 320.0):
            ps = probe_setup(cell, setup_type(cell), data_rising, 320.0, clock_slew)
            job = latches.latch_probe_deck(ps, point, header, constraints.RELAXED_MARGIN_PS, 0.0, 0.0)
            result = run.run_single(job)
            values.append((result["d_to_q"] * 1e12, result["d_to_settled"] * 1e12))
        shared = constraints.relaxed_clock_to_q(probe_setup(cell, hold_type(cell), data_rising, 320.0, 80.0),
                                                point, header)
        print(f"{cell} {corner} data {'rising' if data_rising else 'falling'} (320 ps): D-to-Q {values[0][0]:.3f} ps "
              f"at a 5 ps clock slew, {values[1][0]:.3f} ps at 320 ps; D-to-settled {values[0][1]:.3f}, "
              f"{values[1][1]:.3f} ps")
        assert values[1] == pytest.approx(values[0], abs=0.01)
        assert shared == pytest.approx(values[0], abs=1e-9)


def test_seeds_scale_by_the_relaxed_d_to_q(own_build):
    header = kit.read_header("SEQ")
    here, there = characterise.point_for(LOW, DROOPED), characterise.point_for(LOW, CORNER)
    ps = probe_setup(LOW, hold_type(LOW))
    ratio = constraints.Seeder({}, there, header).ratio(ps, here)
    expected = latches.relaxed_d_to_q(ps, here, header)[0] / latches.relaxed_d_to_q(ps, there, header)[0]
    print(f"{LOW} relaxed D-to-Q at {DROOPED} over {CORNER}: {ratio:.4f}")
    assert ratio == pytest.approx(expected) and ratio > 1.5


# ---------------------------------------------------------------- the time the latch is open


@pytest.mark.parametrize("cell, corner", [(HIGH, CORNER), (LOW, DROOPED)])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_values_do_not_depend_on_the_time_the_latch_is_open(own_build, monkeypatch, cell, corner, check):
    header = kit.read_header("SEQ")
    point = characterise.point_for(cell, corner)
    ps = probe_setup(cell, setup_type(cell) if check == "setup" else hold_type(cell))
    found = constraints.search_entry(ps, point, header, [])
    relaxed = constraints.relaxed_clock_to_q(ps, point, header)
    before = constraints.probe_deck(ps, point, header, found.margin_ps, *relaxed).text

    # Double the time the latch is open before the closing edge
    monkeypatch.setattr(latches, "LATCH_OPEN_PS", 2 * latches.LATCH_OPEN_PS)
    after = constraints.probe_deck(ps, point, header, found.margin_ps, *relaxed).text
    closing = [float(re.search(r"50% point at (\S+) ps", text).group(1)) for text in (before, after)]
    assert closing[1] == pytest.approx(2 * closing[0])
    doubled = constraints.search_entry(ps, point, header, [])
    print(f"{cell} {corner} {ps.timing_type}: {found.margin_ps:.3f} ps open {latches.LATCH_OPEN_PS / 2:g} ps "
          f"({found.runs} runs), {doubled.margin_ps:.3f} ps open {latches.LATCH_OPEN_PS:g} ps ({doubled.runs} runs)")
    assert abs(doubled.margin_ps - found.margin_ps) <= MOVE_PS


# ---------------------------------------------------------------- the constraint fingerprint


def test_latch_fingerprints_hold_their_own_decks_and_constants(monkeypatch):
    flop = "DFFHQNx1_ASAP7_75t_R"
    before = {c: constraints.constraint_fingerprint(c) for c in (HIGH, LOW, flop)}
    assert len(set(before.values())) == 3
    monkeypatch.setattr(latches, "LATCH_OPEN_PS", 2 * latches.LATCH_OPEN_PS)
    after = {c: constraints.constraint_fingerprint(c) for c in (HIGH, LOW, flop)}
    assert after[HIGH] != before[HIGH] and after[LOW] != before[LOW]
    assert after[flop] == before[flop]  # the flop's decks and constants are untouched
    monkeypatch.setattr(search, "PUSH_OUT", 0.2)
    assert constraints.constraint_fingerprint(HIGH) != after[HIGH]
