"""The constraint probe of DFFHQNx1 in ngspice."""
import dataclasses
import functools
import math
import re
import subprocess

import numpy as np
import pytest

from scant_margin import characterise, constraints, flop as flops, kit, measure, netlist, probes, run
from scant_margin.errors import MeasureError, RunError, ScantError
from scant_margin.search import PUSH_OUT, Probe

CELL = "DFFHQNx1_ASAP7_75t_R"
CORNER = "dv0_vw700"
SLEW_PS = 40.0  # data and clock slew of the entry under test
SWEEP_STEP_PS = 0.1
SWEEP_HALF_PS = 1.0
AGREE_PS = 0.2
# Allow one Newton iteration for the operating point and no gmin or source stepping: ngspice prints
# "Transient op failed, timestep too small" and no data rows
NO_CONVERGENCE = ".options itl1=1 itl2=1 gminsteps=0 srcsteps=0"


@pytest.fixture(scope="module")
def own_build(tmp_path_factory):
    """Netlists, runs, cache and failed runs of the module's own, so build/ is never written."""
    tmp = tmp_path_factory.mktemp("constraint_probe")
    single = run.run_single
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(netlist, "write_cell_netlist",
                   functools.partial(netlist.write_cell_netlist, out_dir=tmp / "netlists"))
        mp.setattr(run, "CACHE", tmp / "cache")
        mp.setattr(run, "FAILED", tmp / "failed")
        # Point run_single at the module's runs: it binds build/runs as its default, and run_jobs passes
        # its own runs_dir on
        mp.setattr(run, "run_single", lambda job, runs_dir=tmp / "runs": single(job, runs_dir))
        yield tmp


@pytest.fixture(scope="module")
def flop(own_build):
    spec = kit.cell_spec(CELL)
    return spec, characterise.point_for(CELL, CORNER), kit.read_header(spec.group)


def probe_setup(flop, timing_type: str) -> constraints.ProbeSetup:
    spec, _, _ = flop
    return constraints.ProbeSetup(spec, "QN", timing_type, True, SLEW_PS, SLEW_PS,
                                  constraints.constraint_load(CELL))


@pytest.fixture(scope="module")
def setup_entry(flop):
    """setup_rising, data rising: the entry's ProbeSetup and its relaxed clock-to-Q and transition (ps)."""
    ps = probe_setup(flop, "setup_rising")
    return ps, constraints.relaxed_clock_to_q(ps, flop[1], flop[2])


def probe_job(flop, entry, margin_ps: float) -> run.Job:
    (ps, (relaxed, relaxed_tr)), (_, point, header) = entry, flop
    return constraints.probe_deck(ps, point, header, margin_ps, relaxed, relaxed_tr)


def ngspice_output(job: run.Job, folder) -> str:
    """The deck's ngspice output, as run.py's workers run it (its .spiceinit, batch mode)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.spiceinit_text())
    (folder / "deck.sp").write_text(job.text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    return proc.stdout + proc.stderr


# ---------------------------------------------------------------- failed runs are errors, never "not captured"


def without_ic(states: list) -> list:
    """The cycle's states at their times with their .ic lines left out."""
    return [(t, "* the state's .ic left out") for t, _ in states]


def test_probe_deck_that_does_not_converge_is_an_error(flop, setup_entry):
    # Leave out the cycle's state: one Newton iteration from its .ic would converge
    (ps, (relaxed, relaxed_tr)), (_, point, header) = setup_entry, flop
    states = without_ic(flops.cycle_states(ps, point, header))
    job = constraints.probe_deck(ps, point, header, 20.0, relaxed, relaxed_tr, start=states)
    broken = dataclasses.replace(job, text=job.text.replace("\n.tran ", f"\n{NO_CONVERGENCE}\n.tran ", 1))
    assert broken.text != job.text
    with pytest.raises((RunError, MeasureError), match="^E304 .*deck 'constraint_probe'"):
        run.run_single(broken)


def test_search_stops_on_a_probe_that_does_not_converge(flop, monkeypatch):
    plain = flops.probe_deck

    def no_convergence(*args, **kwargs):
        job = plain(*args, **dict(kwargs, start=without_ic(kwargs["start"])))
        return dataclasses.replace(job, text=job.text.replace("\n.tran ", f"\n{NO_CONVERGENCE}\n.tran ", 1))

    monkeypatch.setattr(flops, "probe_deck", no_convergence)
    with pytest.raises((RunError, MeasureError), match="^E304"):
        constraints.search_entry(probe_setup(flop, "setup_rising"), flop[1], flop[2], [])


def test_probe_deck_with_a_zero_length_run_is_an_error(flop, setup_entry):
    job = probe_job(flop, setup_entry, 20.0)
    broken = dataclasses.replace(job, text=re.sub(r"^\.tran .*$", ".tran 1p 0p", job.text, flags=re.MULTILINE))
    with pytest.raises((RunError, MeasureError), match="^E304"):
        run.run_single(broken)


def with_last_time(job: run.Job) -> run.Job:
    """The probe with the time of its last point printed as well (t_last)."""
    text = job.text.replace("\n.endc", "\nlet t_last = time[length(time) - 1]\nprint t_last\n.endc", 1)
    return dataclasses.replace(job, text=text, measures=job.measures + ("t_last",))


def stop_time_ps(job: run.Job) -> float:
    return float(re.search(r"^\.tran \S+ (\S+)p$", job.text, re.MULTILINE).group(1))


def test_probe_that_captures_ends_once_its_output_has_settled(flop, setup_entry):
    # Raise the data 60 ps ahead of the clock: QN falls and the run stops once it is within 10% of Vss
    job = probe_job(flop, setup_entry, 60.0)
    result = run.run_single(with_last_time(job))
    sup = flop[1].supplies
    print(f"\ncaptured: q_final {result['q_final']:.4f} V at {result['t_last'] * 1e12:.1f} ps of "
          f"{stop_time_ps(job):.1f} ps")
    assert sup.level(-2.0) < result["q_final"] < sup.level(10.0)
    assert result["t_last"] * 1e12 < stop_time_ps(job) - 50.0
    assert constraints.read_probe(result, setup_entry[0], flop[1], setup_entry[1][0], job).captured


def test_probe_that_does_not_capture_runs_to_its_stop_time(flop, setup_entry):
    job = probe_job(flop, setup_entry, -200.0)
    result = run.run_single(with_last_time(job))
    print(f"\nnot captured: q_final {result['q_final']:.4f} V at {result['t_last'] * 1e12:.3f} ps")
    assert result["t_last"] * 1e12 == pytest.approx(stop_time_ps(job), abs=1e-6)


def test_probe_that_stops_at_a_settled_level_past_its_new_value_only(flop, setup_entry):
    # Stop for a falling QN below 10% of the window, never above 90%
    job = probe_job(flop, setup_entry, 60.0)
    sup = flop[1].supplies
    line = re.search(r"^stop when v\(out\) (\S+) (\S+)$", job.text, re.MULTILINE)
    assert line.group(1) == "<" and float(line.group(2)) == pytest.approx(sup.level(10.0))
    hold = probe_setup(flop, "hold_rising")
    hold_job = constraints.probe_deck(hold, flop[1], flop[2], 20.0,
                                      *constraints.relaxed_clock_to_q(hold, flop[1], flop[2]))
    line = re.search(r"^stop when v\(out\) (\S+) (\S+)$", hold_job.text, re.MULTILINE)
    assert line.group(1) == ">" and float(line.group(2)) == pytest.approx(sup.level(90.0))


def test_probe_where_qn_never_switches_is_not_captured(flop, setup_entry):
    # Raise the data 200 ps after the clock: the flop keeps its old QN = 1 and clk_to_q never triggers
    job = probe_job(flop, setup_entry, -200.0)
    result = run.run_single(job)
    assert "clk_to_q" not in result
    assert result["q_final"] > flop[1].supplies.level(90.0)
    assert constraints.read_probe(result, setup_entry[0], flop[1], setup_entry[1][0], job) == Probe(False)


# ---------------------------------------------------------------- missing or garbled outputs fail


@pytest.fixture(scope="module")
def captured_output(flop, setup_entry, tmp_path_factory):
    """ngspice output of a probe 20 ps on the relaxed side: captured, both measures printed."""
    job = probe_job(flop, setup_entry, 20.0)
    text = ngspice_output(job, tmp_path_factory.mktemp("captured"))
    assert re.search(r"^q_final\s*=", text, re.MULTILINE) and re.search(r"^clk_to_q\s*=", text, re.MULTILINE)
    return job, text


def _reread(flop, setup_entry, job, text) -> Probe:
    values = measure.read_measures(text, job.measures, job.optional)
    return constraints.read_probe(values, setup_entry[0], flop[1], setup_entry[1][0], job)


def test_captured_output_reads_as_captured(flop, setup_entry, captured_output):
    probe = _reread(flop, setup_entry, *captured_output)
    assert probe.captured and probe.passes(PUSH_OUT)


def test_output_without_q_final_fails(flop, setup_entry, captured_output):
    job, text = captured_output
    without = re.sub(r"^q_final\s*=.*$", "", text, flags=re.MULTILINE)
    with pytest.raises(MeasureError, match="^E403 measure 'q_final'"):
        _reread(flop, setup_entry, job, without)


@pytest.mark.parametrize("garbled", ["6.9.9e-05", "nan", "inf", "", "1e999"])
def test_output_with_a_garbled_q_final_fails(flop, setup_entry, captured_output, garbled):
    job, text = captured_output
    bad = re.sub(r"^(q_final\s*=\s*)\S+", lambda m: m.group(1) + garbled, text, flags=re.MULTILINE)
    assert bad != text
    with pytest.raises(MeasureError):
        _reread(flop, setup_entry, job, bad)


@pytest.mark.parametrize("garbled", ["5.9e-11x", "nan", "--"])
def test_captured_output_with_a_garbled_clk_to_q_fails(flop, setup_entry, captured_output, garbled):
    job, text = captured_output
    bad = re.sub(r"^(clk_to_q\s*=\s*)\S+", lambda m: m.group(1) + garbled, text, flags=re.MULTILINE)
    with pytest.raises(ScantError, match="^E515"):
        _reread(flop, setup_entry, job, bad)


def test_read_probe_without_q_final_fails_with_a_numbered_error(flop, setup_entry, captured_output):
    with pytest.raises(ScantError):
        constraints.read_probe({}, setup_entry[0], flop[1], setup_entry[1][0], captured_output[0])


def test_read_probe_with_a_non_finite_q_final_fails(flop, setup_entry, captured_output):
    with pytest.raises(ScantError):
        constraints.read_probe({"q_final": math.nan}, setup_entry[0], flop[1], setup_entry[1][0],
                               captured_output[0])


@pytest.mark.parametrize("change, error", [("unreached", "E402"), ("missing", "E403")])
def test_relaxed_run_without_clock_to_q_fails(flop, monkeypatch, change, error):
    plain = characterise.clock_arc_deck

    def broken(*args, **kwargs):
        job = plain(*args, **kwargs)
        if change == "unreached":  # QN never reaches 2 V: the measure prints 'failed'
            text = re.sub(r"(meas tran cell_delay .* targ v\(out\) val=)\S+", r"\g<1>2", job.text)
        else:
            text = re.sub(r"^meas tran cell_delay .*$", "", job.text, flags=re.MULTILINE)
        assert text != job.text
        return dataclasses.replace(job, text=text)

    monkeypatch.setattr(flops, "clock_arc_deck", broken)
    with pytest.raises(MeasureError, match=f"{error} measure 'cell_delay'"):
        constraints.search_entry(probe_setup(flop, "setup_rising"), flop[1], flop[2], [])


# ---------------------------------------------------------------- second simulation: a plain sweep


def sweep_crossing(flop, ps, relaxed, answer_ps: float, runs_dir) -> tuple[float, list]:
    """Smallest passing margin of a 0.1 ps sweep over answer +/- 1 ps, on the 0.1 ps grid of ps."""
    _, point, header = flop
    k0 = round(answer_ps / SWEEP_STEP_PS)
    half = round(SWEEP_HALF_PS / SWEEP_STEP_PS)
    margins = [round((k0 + k) * SWEEP_STEP_PS, 6) for k in range(-half, half + 1)]
    jobs = [constraints.probe_deck(ps, point, header, x, *relaxed) for x in margins]
    results = run.run_jobs(jobs, runs_dir=runs_dir)
    passes = [constraints.read_probe(r, ps, point, relaxed[0], j).passes(PUSH_OUT)
              for r, j in zip(results, jobs)]
    # Require the crossing inside the window: a fail at its tight end, a pass at its relaxed end
    assert not passes[0] and passes[-1], list(zip(margins, passes))
    first = next(i for i in range(len(passes)) if all(passes[i:]))
    return margins[first], list(zip(margins, passes))


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_search_agrees_with_a_plain_sweep(own_build, flop, timing_type):
    ps = probe_setup(flop, timing_type)
    relaxed = constraints.relaxed_clock_to_q(ps, flop[1], flop[2])
    found = constraints.search_entry(ps, flop[1], flop[2], [])
    swept, table = sweep_crossing(flop, ps, relaxed, found.margin_ps, own_build / "runs")
    assert abs(swept - found.margin_ps) <= AGREE_PS, (found.margin_ps, found.runs, table)
    # Require a single crossing in the window: the sweep fails on one side of it and passes on the other
    assert [p for _, p in table] == sorted(p for _, p in table), table


def test_relaxed_setup_run_that_does_not_capture_fails(flop, monkeypatch):
    monkeypatch.setattr(flops, "read_probe", lambda *a, **k: Probe(False))
    with pytest.raises(ScantError,
                       match="^E528 .*the relaxed probe of the clock cycle did not capture, deck 'relaxed_probe'"):
        constraints.relaxed_clock_to_q(probe_setup(flop, "setup_rising"), flop[1], flop[2])


@pytest.mark.parametrize("timing_type, margin", [("setup_rising", flops.RELAXED_SETUP_MARGIN_PS),
                                                  ("hold_rising", None)])
def test_relaxed_run_continues_the_clock_cycle(flop, timing_type, margin):
    # Take the relaxed run from the probe deck continuing the cycle at the shortest data slew, a setup's data
    # 300 ps ahead and a hold's held, not from the clock-to-Q deck; its transition is that deck's
    ps, (_, point, header) = probe_setup(flop, timing_type), flop
    held = run.run_single(characterise.clock_arc_deck(
        ps.spec, ps.spec.arcs[0], point, header, ps.captured_data, ps.clock_slew_ps, ps.load_ff))
    held_ps, held_tr = held["cell_delay"] * 1e12, held["transition"] * 1e12
    relaxed, relaxed_tr = constraints.relaxed_clock_to_q(ps, point, header)
    shared = dataclasses.replace(ps, data_slew_ps=float(header.driver.slews[0]))
    job, probe = flops.run_probe(shared, point, header, margin, held_ps, held_tr, deck="relaxed_probe")
    print(f"{timing_type}: relaxed clock-to-Q {relaxed:.3f} ps, the cycle's probe {probe['clk_to_q'] * 1e12:.3f} ps "
          f"({job.text.splitlines()[0]}), data held from an operating point {held_ps:.3f} ps")
    assert relaxed == pytest.approx(probe["clk_to_q"] * 1e12, abs=1e-9)
    assert relaxed != pytest.approx(held_ps, abs=1e-3)
    assert relaxed_tr == pytest.approx(held_tr, abs=1e-9)


@pytest.mark.parametrize("pct", [30.0, 70.0])
@pytest.mark.parametrize("rising", [True, False])
def test_threshold_time_is_where_the_edge_crosses_its_trip_point(flop, pct, rising):
    # A falling edge crosses 30% where the driver waveform has come 70% of the way down.
    _, point, header = flop
    sup = point.supplies
    edge = characterise.pwl_edge(header, 320.0, rising, sup, 0.0)
    at = probes.threshold_time(header, 320.0, pct, rising)
    times, volts = zip(*edge)
    order = np.argsort(volts)
    crossing = float(np.interp(sup.level(pct), np.array(volts)[order], np.array(times)[order]))
    print(f"{'rising' if rising else 'falling'} 320 ps edge crosses {pct:g}% at {at:.3f} ps")
    assert at == pytest.approx(crossing, abs=1e-9)


# ---------------------------------------------------------------- the probes' starting state


RAW = """Title: * start
No. Variables: 3
No. Points: 1
Variables:
\t0\ttime\ttime
\t1\tv(clk)\tvoltage
\t2\tv(xdut.n_12_1)\tvoltage
Values:
 0\t0.000000e+00
\t1.000000e-01
\t5.200950e-01
"""


def test_raw_start_reads_the_first_point():
    assert characterise.read_raw_start(RAW, "test") == {"time": 0.0, "clk": 0.1, "xdut.n_12_1": 0.520095}


@pytest.mark.parametrize("garble", [("No. Variables: 3", "No. Variables: 4"), ("5.200950e-01", "5.2.0e-01"),
                                    ("Values:", "Valeurs:"), ("5.200950e-01", "nan")])
def test_garbled_raw_start_fails(garble):
    with pytest.raises(ScantError, match="^E529"):
        characterise.read_raw_start(RAW.replace(*garble), "test")


def test_probe_of_a_cycle_from_its_start_state_agrees_with_its_own_operating_point(own_build):
    # The .nodeset only guides the cycle's operating point: at dv50_vw500 probes continuing either cycle
    # give one clock-to-Q.
    spec = kit.cell_spec(CELL)
    point = characterise.point_for(CELL, "dv50_vw500")
    header = kit.read_header(spec.group)
    ps = constraints.ProbeSetup(spec, "QN", "setup_rising", False, 40.0, 40.0, constraints.constraint_load(CELL))
    start = flops.start_nodeset(ps, point)
    assert "xdut." in start and "n_m11_g" not in start.lower()  # the .ic nets stay with their .ic
    cycles = [flops.cycle_deck(ps, point, header, start=s) for s in ("", start)]
    states = [flops.cycle_ic(job, result, point.corner)
              for job, result in zip(cycles, run.run_jobs(cycles, runs_dir=own_build / "runs"))]
    jobs = [constraints.probe_deck(ps, point, header, 30.0, 190.0, 20.0, start=s) for s in states]
    plain, started = run.run_jobs(jobs, runs_dir=own_build / "runs")
    print(f"clock-to-Q {plain['clk_to_q'] * 1e12:.4f} ps continuing the cycle from its own operating point, "
          f"{started['clk_to_q'] * 1e12:.4f} ps from the start state")
    assert [t for t, _ in states[0]] == [t for t, _ in states[1]]
    assert started["clk_to_q"] * 1e12 == pytest.approx(plain["clk_to_q"] * 1e12, abs=0.01)


def test_clock_to_q_from_its_start_state_agrees_with_its_own_operating_point(own_build):
    spec = kit.cell_spec(CELL)
    point = characterise.point_for(CELL, "dv50_vw500")
    header = kit.read_header(spec.group)
    jobs = [characterise.clock_arc_deck(spec, spec.arcs[0], point, header, data, 40.0, 2.88, start=s)
            for data in (0, 1) for s in ("", None)]
    results = run.run_jobs(jobs, runs_dir=own_build / "runs")
    for data, (plain, started) in zip((0, 1), (results[:2], results[2:])):
        print(f"data {data}: clock-to-Q {plain['cell_delay'] * 1e12:.4f} ps from its own operating point, "
              f"{started['cell_delay'] * 1e12:.4f} ps from the start state")
        assert started["cell_delay"] * 1e12 == pytest.approx(plain["cell_delay"] * 1e12, abs=0.01)
        assert started["transition"] * 1e12 == pytest.approx(plain["transition"] * 1e12, abs=0.01)
