"""The clock cycle that a flop's setup and hold probes continue."""
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, constraints, flop, kit, probes, run
from scant_margin.errors import RunError, TableError
from test_constraint_sweep_aged import own_build

FLOP = "DFFHQNx1_ASAP7_75t_R"
FALLING_FLOP = "DFFLQNx2_ASAP7_75t_R"
SNAPSHOT_PS = 50.0
START_PS = 10.0  # quiet time before a probe's first edge

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own

# The SEQ header's driver waveform: an edge lasts the time of its last point, and crosses 50% between
# its points at 0.437223 and 0.533203 of the swing (index 8 and 9)
EDGE_PS = {5.0: 6.65625, 20.0: 26.625, 320.0: 426.0}
CROSSING_PS = {5.0: (2.125, 2.6875), 20.0: (8.5, 10.75), 320.0: (136.0, 172.0)}


def half(slew: float) -> float:
    """The edge's 50% point (ps from its start), interpolated linearly between the two driver points."""
    before, after = CROSSING_PS[slew]
    return before + (after - before) * (0.5 - 0.437223) / (0.533203 - 0.437223)


H = {slew: half(slew) for slew in EDGE_PS}


def bare_point(corner: str = "dv0_vw700") -> characterise.Point:
    return characterise.Point(corner, aging.supplies(aging.parse_corner(corner).vwin_mv), Path("NETLIST"),
                              Path("MODELS"), 25.0)


def entry(timing_type: str, rising: bool, data_slew: float, clock_slew: float, cell: str = FLOP):
    return constraints.ProbeSetup(kit.cell_spec(cell), "QN", timing_type, rising, data_slew, clock_slew, 0.72)


def snapshots(cycle: flop.Cycle, offset_ps: float = 0.0) -> list:
    """States as the cycle deck writes them, every 50 ps from the cycle's rest (plus `offset_ps`) to the
    cycle's last point, each with an .ic line that gives its time as a net's value."""
    times = np.arange(cycle.t_rest + offset_ps, cycle.t_last + 1e-9, SNAPSHOT_PS)
    return [(float(t), f".ic v(xdut.n_state)={t:.6f}") for t in times]


# ---------------------------------------------------------------- the cycle's waveforms


def test_the_driver_waveform_numbers_are_the_seq_headers():
    header = kit.read_header("SEQ")
    for slew, length in EDGE_PS.items():
        found = probes.threshold_time(header, slew, 50.0, True)
        print(f"{slew:g} ps edge: {header.driver.times_at(slew)[-1]:g} ps long, 50% at {found:.4f} ps")
        assert header.driver.times_at(slew)[-1] == pytest.approx(length, abs=1e-9)
        assert found == pytest.approx(H[slew], abs=1e-6)


# Each row: check, data rising, data slew, clock slew, the start of the clock's first and inactive edge,
# the start of a hold's pin edge to its pre-edge level, the cycle's rest and the measured edge's 50% point T
# by hand. Each edge begins 100 ps after the one before it ends: the first clock edge, a hold's pin edge,
# the clock's inactive edge; a setup's pin keeps its stored level. The rest is the end of a hold's pin edge
# or of a setup's inactive edge; T is the inactive edge's end + 700 + the clock's 50% time.
CYCLES = [
    # first edge 10..436, inactive 536..962
    ("setup_rising", True, 320.0, 320.0, 10.0, 536.0, None, 962.0, 962.0 + 700.0 + H[320.0]),
    # first edge 10..36.625, inactive 136.625..163.25
    ("setup_rising", False, 5.0, 20.0, 10.0, 136.625, None, 163.25, 163.25 + 700.0 + H[20.0]),
    # first edge 10..16.65625, inactive 116.65625..123.3125
    ("setup_rising", True, 320.0, 5.0, 10.0, 116.65625, None, 123.3125, 123.3125 + 700.0 + H[5.0]),
    # first edge 10..436, pre-edge level 536..962, inactive 1062..1488
    ("hold_rising", True, 320.0, 320.0, 10.0, 1062.0, 536.0, 962.0, 1488.0 + 700.0 + H[320.0]),
    # first edge 10..36.625, pre-edge level 136.625..143.28125, inactive 243.28125..269.90625
    ("hold_rising", False, 5.0, 20.0, 10.0, 243.28125, 136.625, 143.28125, 269.90625 + 700.0 + H[20.0]),
    # first edge 10..16.65625, pre-edge level 116.65625..542.65625, inactive 642.65625..649.3125
    ("hold_rising", True, 320.0, 5.0, 10.0, 642.65625, 116.65625, 542.65625, 649.3125 + 700.0 + H[5.0]),
]


# The span from the cycle's rest to its last state: a setup's rest lies 700 ps before the measured edge
# begins (650 ps in whole steps within 690), a hold's 100 ps + the clock edge + 700 ps (within 790 ps + the
# clock edge: 1216, 816.625, 796.656), by clock slew
SETUP_LAST_PS = 650.0
HOLD_LAST_PS = {320.0: 1200.0, 20.0: 800.0, 5.0: 750.0}


def expected_cycle(ps, header, sup, first_start, inactive_start, pin_start):
    """The clock and data waveforms of a cycle from its hand-calculated edge times."""
    clock_rising = ps.spec.clocked.clock_edge == "rise"
    pre = 0 if ps.data_rising else 1
    first = pre if ps.is_setup else 1 - pre
    clock = [(0.0, sup.vss if clock_rising else sup.vdd)]
    clock += characterise.pwl_edge(header, ps.clock_slew_ps, clock_rising, sup, first_start)
    clock += characterise.pwl_edge(header, ps.clock_slew_ps, not clock_rising, sup, inactive_start)
    data = [(0.0, sup.vdd if first else sup.vss)]
    if pin_start is not None:
        data += characterise.pwl_edge(header, ps.data_slew_ps, bool(pre), sup, pin_start)
    return clock, data


def check_cycle(ps, first_start, inactive_start, pin_start, t_rest, t_measured):
    header, sup = kit.read_header("SEQ"), bare_point().supplies
    cycle = flop.cycle_waveforms(ps, header, sup)
    clock_rest = t_measured - H[ps.clock_slew_ps] - (inactive_start + EDGE_PS[ps.clock_slew_ps])
    print(f"{ps.spec.name} {ps.timing_type} {'rise' if ps.data_rising else 'fall'}, data {ps.data_slew_ps:g} ps, "
          f"clock {ps.clock_slew_ps:g} ps: T {cycle.t_measured:.4f} ps (by hand {t_measured:.4f}), rest "
          f"{cycle.t_rest:.4f} ps (by hand {t_rest:.4f}), clock at rest {clock_rest:.4f} ps before the measured "
          f"edge begins")
    assert cycle.t_measured == pytest.approx(t_measured, abs=1e-9)
    assert cycle.t_rest == pytest.approx(t_rest, abs=1e-9)
    last = SETUP_LAST_PS if ps.is_setup else HOLD_LAST_PS[ps.clock_slew_ps]
    assert cycle.t_last == pytest.approx(cycle.t_rest + last, abs=0.005)
    assert clock_rest == pytest.approx(700.0, abs=1e-9)
    clock, data = expected_cycle(ps, header, sup, first_start, inactive_start, pin_start)
    np.testing.assert_allclose(np.array(cycle.clock), np.array(clock), rtol=0, atol=1e-9)
    np.testing.assert_allclose(np.array(cycle.data), np.array(data), rtol=0, atol=1e-9)
    return cycle


@pytest.mark.parametrize("timing_type, rising, data_slew, clock_slew, first_start, inactive_start, pin_start, "
                         "t_rest, t_measured", CYCLES,
                         ids=[f"{c[0]}-{'rise' if c[1] else 'fall'}-data{c[2]:g}-clock{c[3]:g}" for c in CYCLES])
def test_cycle_times_match_the_hand_calculation(timing_type, rising, data_slew, clock_slew, first_start,
                                                inactive_start, pin_start, t_rest, t_measured):
    ps = entry(timing_type, rising, data_slew, clock_slew)
    check_cycle(ps, first_start, inactive_start, pin_start, t_rest, t_measured)


@pytest.mark.parametrize("timing_type, inactive_start, pin_start, t_rest", [
    # First edge falls 10..36.625, inactive rises 136.625..163.25
    ("setup_falling", 136.625, None, 163.25),
    # First edge falls 10..36.625, pre-edge level 136.625..163.25, inactive rises 263.25..289.875
    ("hold_falling", 263.25, 136.625, 163.25),
])
def test_cycle_of_a_falling_edge_flop_swaps_the_clock_levels(timing_type, inactive_start, pin_start, t_rest):
    ps = entry(timing_type, True, 20.0, 20.0, FALLING_FLOP)
    cycle = check_cycle(ps, 10.0, inactive_start, pin_start, t_rest, inactive_start + 26.625 + 700.0 + H[20.0])
    sup = bare_point().supplies
    assert cycle.clock[0][1] == sup.vdd and cycle.clock[-1][1] == sup.vdd
    assert min(v for _, v in cycle.clock) == sup.vss


# ---------------------------------------------------------------- the cycle's raw data


RAW = """Title: * clock cycle made in the test
Date: Tue Dec 22 05:56:22  2026
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(clk)\tvoltage
\t2\tv(n.xdut.n0#di)\tvoltage
\t3\tv(out)\tvoltage
\t4\tv(xdut.n_12_1)\tvoltage
Values:
 0\t5.396930000000001e-10
\t0.000000000000000e+00
\t6.980337156361605e-01
\t6.999998670000000e-01
\t5.308277880000000e-01
 1\t5.896930000000001e-10
\t0.000000000000000e+00
\t6.980337000000000e-01
\t6.999998680000000e-01
\t5.308277000000000e-01
 2\t6.396930000000001e-10
\t0.000000000000000e+00
\t6.980336000000000e-01
\t6.999998690000000e-01
\t5.308276000000000e-01
"""


def test_raw_points_read_every_point():
    points = characterise.read_raw_points(RAW, "test", "the clock cycle", "E531")
    print("\n" + "\n".join(f"{t:.3f} ps: {state}" for t, state in points))
    assert [t for t, _ in points] == pytest.approx([539.693, 589.693, 639.693], abs=1e-9)
    assert points[0][1] == {"clk": 0.0, "n.xdut.n0#di": pytest.approx(0.6980337156361605),
                            "out": pytest.approx(0.699999867), "xdut.n_12_1": pytest.approx(0.530827788)}
    assert points[2][1]["xdut.n_12_1"] == pytest.approx(0.5308276)


@pytest.mark.parametrize("garble", [
    ("No. Points: 3\n", ""), ("No. Variables: 5\n", ""), ("Values:\n", ""), ("Variables:\n", ""),
    ("No. Points: 3", "No. Points: 4"), ("No. Variables: 5", "No. Variables: 6"),
    ("\t6.980336000000000e-01\n", ""), ("5.308277000000000e-01", "nan"), ("5.308277000000000e-01", "inf"),
    ("5.308277000000000e-01", "5.3.8e-01"), ("\t0\ttime\ttime", "\t0\tv(clk)\tvoltage"),
    ("No. Points: 3", "No. Points: 0"),
], ids=["no-points-line", "no-variables-count", "no-values-line", "no-variables-line", "points-count",
        "variables-count", "value-missing", "nan", "inf", "garbled-number", "first-not-time", "no-points"])
def test_garbled_raw_points_fail(garble):
    text = RAW.replace(*garble)
    assert text != RAW
    with pytest.raises(TableError, match="^E531 the clock cycle of test"):
        print(characterise.read_raw_points(text, "test", "the clock cycle", "E531"))


def test_empty_raw_points_fail():
    with pytest.raises(TableError, match="^E531"):
        characterise.read_raw_points("", "test", "the clock cycle", "E531")


def cycle_job() -> run.Job:
    return run.Job("flop_cycle", "* cycle made in the test\n", (), files=("cycle.raw",))


def test_cycle_ic_gives_each_state_the_nets_of_the_cell_and_the_output():
    states = flop.cycle_ic(cycle_job(), {"file:cycle.raw": RAW}, "dv0_vw700")
    print("\n" + "\n".join(f"{t:.3f} ps: {ic}" for t, ic in states))
    assert [t for t, _ in states] == pytest.approx([539.693, 589.693, 639.693], abs=1e-9)
    assert states[0][1] == ".ic v(out)=0.699999867 v(xdut.n_12_1)=0.530827788"
    assert all("clk" not in ic and "#di" not in ic for _, ic in states)


def test_cycle_ic_without_a_net_of_the_cell_fails():
    text = RAW.replace("v(xdut.n_12_1)", "v(data)")
    with pytest.raises(TableError, match="^E531 the clock cycle of deck 'flop_cycle' at dv0_vw700 names no net"):
        flop.cycle_ic(cycle_job(), {"file:cycle.raw": text}, "dv0_vw700")


def test_cycle_ic_without_its_raw_file_fails():
    with pytest.raises(TableError, match="^E531"):
        flop.cycle_ic(cycle_job(), {}, "dv0_vw700")


# ---------------------------------------------------------------- the cycle deck


def test_cycle_deck_writes_its_states_from_the_cycles_rest_to_its_last_point():
    ps, header, point = entry("setup_rising", True, 320.0, 20.0), kit.read_header("SEQ"), bare_point()
    cycle = flop.cycle_waveforms(ps, header, point.supplies)
    job = flop.cycle_deck(ps, point, header, start="START")
    print(f"\n{job.text}")
    assert job.deck == "flop_cycle" and job.files == ("cycle.raw",) and job.measures == ()
    assert f"\n.tran 50p {cycle.t_last:.6g}p {cycle.t_rest:.6g}p 5p\n" in job.text
    assert "\nlinearize\nwrite cycle.raw\n" in job.text and "set filetype=ascii" in job.text
    assert f"vclk clk 0 pwl({characterise.pwl_text(cycle.clock)})" in job.text
    assert f"vdata data 0 pwl({characterise.pwl_text(cycle.data)})" in job.text
    # Hold the old output on the slave and the first edge's level, which it stored, on the master
    assert ("\n.ic v(xdut.n_m11_g)=0 v(xdut.n_m9_g)=0.7\n.nodeset v(xdut.n_m5_g)=0 v(xdut.n_m6_g)=0.7\nSTART\n"
            in job.text)


@pytest.mark.parametrize("timing_type, data, master, pin", [
    # A setup's cycle starts at the pre-edge level, low, and keeps it: QN high on the master
    ("setup_rising", "0", "v(xdut.n_m5_g)=0 v(xdut.n_m6_g)=0.7", "pwl(0p 0)\n"),
    # A hold's at the other level, high, then moves to the pre-edge level: QN low on the master
    ("hold_rising", "0.7", "v(xdut.n_m5_g)=0.7 v(xdut.n_m6_g)=0", "pwl(0p 0.7 136.625p 0.7 "),
])
def test_start_deck_holds_the_pin_at_the_cycles_first_level(timing_type, data, master, pin):
    ps = entry(timing_type, True, 20.0, 20.0)
    job = flop.start_deck(ps, bare_point())
    cycle = flop.cycle_deck(ps, bare_point(), kit.read_header("SEQ"), start="START").text
    print(f"\n{job.text}\n{cycle}")
    assert f"\nvdata data 0 {data}\n" in job.text and f"\n.nodeset {master}\n" in job.text
    assert f"\nvdata data 0 {pin}" in cycle and f"\n.nodeset {master}\nSTART\n" in cycle


def fake_raw(times_ps) -> str:
    """A raw file of the cycle with one net of the cell at each of `times_ps`."""
    header = RAW.split("No. Variables:")[0]
    lines = ["No. Variables: 3", f"No. Points: {len(times_ps)}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(out)\tvoltage", "\t2\tv(xdut.n_12_1)\tvoltage", "Values:"]
    for k, t in enumerate(times_ps):
        lines += [f" {k}\t{t * 1e-12:.15e}", "\t7.0e-01", f"\t{0.5 + k * 1e-3:.6e}"]
    return header + "\n".join(lines) + "\n"


def test_a_cycle_that_ngspice_stops_runs_again_without_its_start_and_is_kept(monkeypatch):
    ps, header, point = entry("hold_rising", True, 20.0, 20.0), kit.read_header("SEQ"), bare_point()
    ran = []

    def stop_first(job):
        ran.append(job.text)
        if len(ran) == 1:
            raise RunError("E304 ngspice failed (Timestep too small)")
        return {"file:cycle.raw": fake_raw([700.0, 750.0])}
    monkeypatch.setattr(flop, "_STATES", {})
    monkeypatch.setattr(flop, "start_nodeset", lambda ps, point: ".nodeset START")
    monkeypatch.setattr(flop.run, "run_single", stop_first)
    states = flop.cycle_states(ps, point, header)
    again = flop.cycle_states(ps, point, header)
    print(f"\n{len(ran)} runs: {states}")
    assert len(ran) == 2 and ".nodeset START" in ran[0] and characterise.NO_START in ran[1]
    assert ".nodeset START" not in ran[1]
    assert [t for t, _ in states] == pytest.approx([700.0, 750.0]) and again is states


def test_a_cycle_that_ngspice_stops_every_way_raises(monkeypatch):
    ps, header, point = entry("hold_rising", True, 20.0, 20.0), kit.read_header("SEQ"), bare_point()
    ran = []
    monkeypatch.setattr(flop, "_STATES", {})
    monkeypatch.setattr(flop, "start_nodeset", lambda ps, point: ".nodeset START")
    monkeypatch.setattr(flop.run, "run_single",
                        lambda job: ran.append(job) or (_ for _ in ()).throw(RunError(f"E304 stopped {len(ran)}")))
    # Count the runs: from its start, without it at each retry, at each later rung that renders a deck of
    # its own, at the step aid
    first = characterise.AID_LADDER[0]
    later = [aid for aid in characterise.AID_LADDER[1:]
             if not (aid.rshunt == first.rshunt and aid.options in probes.PROBE_RETRIES)]
    runs = 1 + len(probes.PROBE_RETRIES) + len(later) + 1
    with pytest.raises(RunError, match=f"E304 stopped {runs}$"):
        flop.cycle_states(ps, point, header)
    print(f"\n{len(ran)} runs, each stopped")
    assert len(ran) == runs and flop._STATES == {}
    assert ".nodeset START" in ran[0].text and all(characterise.NO_START in job.text for job in ran[1:])


# ---------------------------------------------------------------- the probe's state


def state_time(ps, margin_ps, states) -> float:
    """The time of the state whose .ic the probe deck takes."""
    text = flop.probe_deck(ps, bare_point(), kit.read_header("SEQ"), margin_ps, 50.0, 20.0, start=states).text
    taken = [t for t, ic in states if f"\n{ic}\n" in text]
    assert len(taken) == 1, text
    return taken[0]


# A setup margin of 250 ps at 320 ps slews begins the data edge 450 ps after the cycle's rest (700 less
# 250), so the latest state at least 10 ps before it lies 400 ps after the rest
ORDERS = [pytest.param(False, id="in-time-order"), pytest.param(True, id="latest-first")]


@pytest.mark.parametrize("reverse", ORDERS)
@pytest.mark.parametrize("offset_ps, taken_ps", [(0.0, 400.0), (25.0, 425.0)])
def test_probe_continues_from_the_latest_state_before_its_first_edge(reverse, offset_ps, taken_ps):
    ps = entry("setup_rising", True, 320.0, 320.0)
    cycle = flop.cycle_waveforms(ps, kit.read_header("SEQ"), bare_point().supplies)
    states = snapshots(cycle, offset_ps)
    before = cycle.t_measured - 250.0 - H[320.0] - START_PS
    print(f"\nfirst edge less 10 ps at {before - cycle.t_rest:.3f} ps after the cycle's rest; states at "
          f"{[round(t - cycle.t_rest, 3) for t, _ in states]}")
    taken = state_time(ps, 250.0, states[::-1] if reverse else states)
    print(f"taken: the state {taken - cycle.t_rest:.3f} ps after the cycle's rest")
    assert taken == pytest.approx(cycle.t_rest + taken_ps, abs=1e-9)


def test_probe_deck_counts_its_waveforms_from_the_state_it_takes():
    ps, header, sup = entry("setup_rising", True, 320.0, 320.0), kit.read_header("SEQ"), bare_point().supplies
    cycle = flop.cycle_waveforms(ps, header, sup)
    states = snapshots(cycle)
    t0 = cycle.t_rest + 400.0
    text = flop.probe_deck(ps, bare_point(), header, 250.0, 50.0, 20.0, start=states).text
    clock = characterise.pwl_edge(header, 320.0, True, sup, cycle.t_measured - H[320.0] - t0)
    data = characterise.pwl_edge(header, 320.0, True, sup, cycle.t_measured - 250.0 - H[320.0] - t0)
    print(f"\n{text}")
    assert f"vclk clk 0 pwl({characterise.pwl_text([(0.0, 0.0)] + clock)})" in text
    assert f"vdata data 0 pwl({characterise.pwl_text([(0.0, 0.0)] + data)})" in text
    assert f"* every net starts where the clock cycle left it {cycle.t_measured - t0:.6g} ps before" in text


# Start the data edge 10 ps after the cycle's rest, at the first state: the clock's edge begins 700 ps after
# a setup's rest and 100 + 26.625 + 700 ps after a hold's, so the margin is 690 or 816.625 ps plus the
# clock's 50% time less the data's
@pytest.mark.parametrize("timing_type, sign, to_clock_ps", [("setup_rising", 1.0, 690.0),
                                                           ("hold_rising", -1.0, 816.625)])
@pytest.mark.parametrize("data_slew", [5.0, 320.0])
def test_a_data_edge_before_the_cycles_rest_fails(timing_type, sign, to_clock_ps, data_slew):
    ps = entry(timing_type, True, data_slew, 20.0)
    cycle = flop.cycle_waveforms(ps, kit.read_header("SEQ"), bare_point().supplies)
    states = snapshots(cycle)
    margin = sign * (to_clock_ps + H[20.0] - H[data_slew])
    print(f"\n{timing_type}, data slew {data_slew:g} ps: margin {margin:.4f} ps at the cycle's rest")
    assert state_time(ps, margin, states) == pytest.approx(cycle.t_rest, abs=1e-9)
    with pytest.raises(TableError, match=f"^E532 {FLOP} {timing_type} at dv0_vw700: a data edge"):
        state_time(ps, margin + sign * 0.01, states)


@pytest.mark.parametrize("margin", [pytest.param(20.0, id="margin"), pytest.param(None, id="no-data-edge")])
def test_a_probe_without_a_state_before_its_first_edge_fails(margin):
    ps = entry("hold_rising", True, 20.0, 20.0)
    cycle = flop.cycle_waveforms(ps, kit.read_header("SEQ"), bare_point().supplies)
    # A state 1 ps later than 10 ps before the clock's edge begins, the probe's first edge
    late = cycle.t_measured - H[20.0] - START_PS + 1.0
    for states in ([], [(late, ".ic v(xdut.n_late)=0")]):
        with pytest.raises(TableError, match="^E532"):
            state_time(ps, margin, states)


@pytest.mark.parametrize("timing_type, data_slew, clock_slew", [("setup_rising", 320.0, 320.0),
                                                               ("hold_rising", 320.0, 5.0),
                                                               ("setup_rising", 5.0, 20.0)])
def test_the_search_limit_is_the_margin_whose_edge_begins_10_ps_after_the_first_written_state(
        timing_type, data_slew, clock_slew):
    # The cycle deck writes the cycle's rest to 6 digits, and ngspice's first state lands on that time
    ps, header = entry(timing_type, True, data_slew, clock_slew), kit.read_header("SEQ")
    cycle = flop.cycle_waveforms(ps, header, bare_point().supplies)
    written = float(f"{cycle.t_rest:.6g}")
    room = cycle.t_measured - written - START_PS - H[data_slew]
    low, high = flop.margin_limits(ps, bare_point(), header)
    print(f"\n{timing_type} data {data_slew:g} ps clock {clock_slew:g} ps: the cycle rests at {cycle.t_rest:.5f} ps, "
          f"written {written:g} ps; limits ({low:.4f}, {high:.4f}) ps, by hand {room:.4f} ps")
    limit = high if timing_type.startswith("setup") else low
    assert (low, high) == ((-np.inf, pytest.approx(room, abs=1e-9)) if timing_type.startswith("setup")
                           else (pytest.approx(-room, abs=1e-9), np.inf))
    states = [(written + k * SNAPSHOT_PS, f".ic v(xdut.n_state)={k}") for k in range(3)]
    assert state_time(ps, limit, states) == written
    past = limit + (0.01 if timing_type.startswith("setup") else -0.01)
    with pytest.raises(TableError, match="^E532"):
        state_time(ps, past, states)


def test_a_hold_probe_with_no_margin_has_no_data_edge():
    ps = entry("hold_rising", True, 20.0, 20.0)
    cycle = flop.cycle_waveforms(ps, kit.read_header("SEQ"), bare_point().supplies)
    states = snapshots(cycle)
    text = flop.probe_deck(ps, bare_point(), kit.read_header("SEQ"), None, 50.0, 20.0, start=states).text
    print(f"\n{text}")
    assert "\nvdata data 0 pwl(0p 0)\n" in text and ": margin none ps," in text.splitlines()[0]
    # Take the latest state at least 10 ps before the clock edge begins
    assert state_time(ps, None, states) == states[-1][0] and states[-1][0] <= cycle.t_last


# ---------------------------------------------------------------- the cycle in ngspice


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_the_cycle_run_in_ngspice_writes_its_states_and_stores_the_old_output(own_build, timing_type):
    spec = kit.cell_spec(FLOP)
    point = characterise.point_for(FLOP, "dv0_vw700")
    header = kit.read_header(spec.group)
    ps = constraints.ProbeSetup(spec, "QN", timing_type, True, 40.0, 40.0, constraints.constraint_load(FLOP))
    cycle = flop.cycle_waveforms(ps, header, point.supplies)
    job = flop.cycle_deck(ps, point, header)
    states = flop.cycle_ic(job, run.run_single(job), point.corner)
    times = [t for t, _ in states]
    print(f"\n{timing_type}: the cycle rests at {cycle.t_rest:.3f} ps, last point {cycle.t_last:.3f} ps; states at "
          f"{[round(t, 3) for t, _ in states]}")
    assert times[0] == pytest.approx(cycle.t_rest, abs=0.005)  # the deck writes its times to 6 digits
    assert np.diff(times) == pytest.approx(SNAPSHOT_PS, abs=1e-6)
    assert cycle.t_last - SNAPSHOT_PS < times[-1] <= cycle.t_last + 0.005
    assert all(ic.startswith(".ic v(out)=") and "v(xdut.n_m11_g)=" in ic for _, ic in states)

    # Find the old output in the last state: the first edge stored it
    q_old = 1 - characterise.captured_output(spec.clocked, ps.captured_data)
    out = float(states[-1][1].split()[1].split("=")[1])
    print(f"QN {out:.4f} V in the last state, the old output {q_old}")
    assert abs(out - (point.supplies.vdd if q_old else point.supplies.vss)) < 0.1 * point.supplies.window
