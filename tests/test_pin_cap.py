"""Pin capacitance against a small-signal simulation."""
import functools

import numpy as np
import pytest

from scant_margin import characterise, kit, netlist, run

CELL = "INVx1_ASAP7_75t_R"
BIAS_STEP_V = 0.005  # fine enough for the Miller peak at the switching point (10 mV moves the sum 0.1%)
AC_HZ = 1e6  # the 0.72 fF load is 220 Mohm here, so the output sits on its DC transfer curve


@pytest.fixture
def own_build(tmp_path, monkeypatch):
    """Netlists, runs and cache of the test's own, so build/ is never written and every run is fresh."""
    monkeypatch.setattr(netlist, "write_cell_netlist",
                        functools.partial(netlist.write_cell_netlist, out_dir=tmp_path / "netlists"))
    monkeypatch.setattr(run, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(run, "FAILED", tmp_path / "failed")
    monkeypatch.setattr(run, "RUNS", tmp_path / "runs")
    # Point the product's run_jobs calls here too: it binds build/runs as its default
    monkeypatch.setattr(run, "run_jobs", functools.partial(run.run_jobs, runs_dir=tmp_path / "runs"))
    return tmp_path


def _ac_input_cap_deck(point: characterise.Point, biases) -> run.Job:
    """Im(Y)/(2 pi f) of pin A at each DC bias from Vss to Vdd, the output on its DC transfer curve."""
    sup = point.supplies
    lines = [f"* {CELL} A: small-signal input capacitance over the swing at {point.corner}",
             f'.include "{point.models}"', f'.include "{point.netlist}"',
             f"vdd vdd 0 {sup.vdd:g}", f"vss vss 0 {sup.vss:g}", f"vin in 0 dc {sup.vss:g} ac 1",
             f"xdut vss vdd in out {CELL}", "cload out 0 0.72f", f".temp {point.temp_c:g}",
             # Go straight to gmin stepping: direct Newton stopped on a singular matrix at one dv50_vw500 bias
             ".options noopiter", ".control"]
    for k, v in enumerate(biases):
        lines += [f"alter vin dc = {v:.6g}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let c_in_{k} = -imag(i(vin)) / (2 * pi * {AC_HZ:g})", f"print c_in_{k}"]
    lines += [".endc", ".end"]
    return run.Job("ac_input_cap", "\n".join(lines) + "\n", tuple(f"c_in_{k}" for k in range(len(biases))))


def _charge_over_swing_by_ac(point: characterise.Point) -> float:
    """The gate charge moved over the swing, summed from small-signal capacitances, over the swing (fF)."""
    sup = point.supplies
    biases = np.linspace(sup.vss, sup.vdd, int(round(sup.window / BIAS_STEP_V)) + 1)
    [res] = run.run_jobs([_ac_input_cap_deck(point, biases)], n_workers=1)
    c_ff = np.array([res[f"c_in_{k}"] for k in range(len(biases))]) * 1e15
    return float(np.trapezoid(c_ff, biases) / sup.window)


@pytest.mark.parametrize("corner", ["dv0_vw700", "dv50_vw500"])
def test_pin_cap_matches_small_signal_charge_over_swing(own_build, corner):
    spec = kit.cell_spec(CELL)
    point = characterise.point_for(CELL, corner)
    caps = characterise.pin_caps(spec, point, kit.read_header(spec.group), 40, 0.72)["A"]
    expected = _charge_over_swing_by_ac(point)
    # Gate charge is a state function, so both carry Miller and bias alike: 5% is numerics, yet catches 2x.
    assert caps["rise_capacitance"] == pytest.approx(expected, rel=0.05)
    assert caps["fall_capacitance"] == pytest.approx(expected, rel=0.05)


def test_pin_cap_of_a_linear_capacitor_is_its_value(own_build, monkeypatch):
    # Put a 1 fF capacitor on the pin with Vss raised to 0.1 V: charge over the 0.5 V swing must give 1 fF
    cap_netlist = own_build / "capx1.sp"
    cap_netlist.write_text(".subckt CAPx1 VSS VDD A Y\nc1 A VSS 1f\nr1 Y VSS 1k\n.ends CAPx1\n")
    monkeypatch.setattr(kit, "cell_ports", lambda cell, netlist=None: ["VSS", "VDD", "A", "Y"])
    spec = kit.CellSpec("CAPx1", "INVBUF", "inverter", ("A",), ("Y",), {"Y": "!A"},
                        (kit.Arc("A", "Y", "negative_unate"),))
    sup = characterise.aging.supplies(500)
    point = characterise.Point("dv50_vw500", sup, cap_netlist, kit.kit_path("models"))
    caps = characterise.pin_caps(spec, point, kit.read_header("INVBUF"), 40, 0.72)["A"]
    assert caps["rise_capacitance"] == pytest.approx(1.0, rel=0.01)
    assert caps["fall_capacitance"] == pytest.approx(1.0, rel=0.01)


def _fake_charges(closed_ff: tuple, open_ff: tuple):
    """run_jobs giving each pin-capacitance deck its charge at dv0_vw700 (swing 0.7 V): D's pair (fF)
    with the clock low (closed) or high (transparent), 0.4 fF for CLK."""
    def fake(jobs, *args, **kwargs):
        out = []
        for job in jobs:
            title = job.text.splitlines()[0]
            if " D: " not in title:
                rise, fall = 0.4, 0.4
            elif "vside_clk side_clk 0 0.7\n" in job.text:
                rise, fall = open_ff
            elif "vside_clk side_clk 0 0.0\n" in job.text:
                rise, fall = closed_ff
            else:
                raise AssertionError(f"no clock level in {title}")
            out.append({"q_rise": -rise * 0.7e-15, "q_fall": fall * 0.7e-15})
        return out
    return fake


@pytest.mark.parametrize("closed, transparent, expected", [((0.44, 0.43), (0.55, 0.54), (0.55, 0.54)),
                                                           ((0.55, 0.54), (0.44, 0.43), (0.55, 0.54)),
                                                           ((0.44, 0.56), (0.55, 0.43), (0.55, 0.56))])
def test_latch_data_pin_takes_the_larger_of_closed_and_transparent(monkeypatch, closed, transparent, expected):
    spec = kit.cell_spec("DHLx1_ASAP7_75t_R")
    point = characterise.point_for(spec.name, "dv0_vw700")
    texts = []
    fake = _fake_charges(closed, transparent)

    def recorded(jobs, *args, **kwargs):
        texts.extend(job.text for job in jobs)
        return fake(jobs)

    monkeypatch.setattr(run, "run_jobs", recorded)
    caps = characterise.pin_caps(spec, point, kit.read_header(spec.group), 40.0, 0.72)
    assert len(texts) == 3  # CLK, D closed, D transparent
    assert (caps["D"]["rise_capacitance"], caps["D"]["fall_capacitance"]) == pytest.approx(expected)
    assert caps["D"]["capacitance"] == pytest.approx(max(expected))
    assert caps["CLK"]["rise_capacitance"] == pytest.approx(0.4)


def test_flop_data_pin_is_taken_once():
    spec = kit.cell_spec("DFFHQNx1_ASAP7_75t_R")
    assert not spec.is_latch
    assert characterise.transparent_side(kit.cell_spec("DLLx1_ASAP7_75t_R")) == {"CLK": 0}
    assert characterise.transparent_side(kit.cell_spec("DHLx1_ASAP7_75t_R")) == {"CLK": 1}
