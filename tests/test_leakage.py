"""Leakage per state."""
import pytest

from scant_margin import characterise, kit
from scant_margin.characterise import leakage_determined


def test_accountings_within_the_factor_are_determined():
    assert leakage_determined(40.0, 30.0)
    assert leakage_determined(30.0, 40.0)


def test_accountings_just_past_the_factor_are_not_determined_in_both_orders():
    assert not leakage_determined(1.3501, 1.0)
    assert not leakage_determined(1.0, 1.3501)
    assert leakage_determined(1.35, 1.0)


@pytest.mark.parametrize("power, reaching", [(0.0, 1.0), (1.0, 0.0), (-1.0, -1.0)])
def test_non_positive_accountings_are_not_determined(power, reaching):
    assert not leakage_determined(power, reaching)


def test_flop_states_are_taken_with_the_clock_at_rest_only():
    spec = kit.cell_spec("DFFHQNx1_ASAP7_75t_R")
    taken = [s for s in characterise.states(spec) if characterise.leakage_start(spec, s) is not None]
    assert len(characterise.states(spec)) == 8
    assert len(taken) == 4 and all(s["CLK"] == 0 for s in taken)


def test_inverter_leakage_at_the_kit_corner_is_determined_and_positive():
    spec = kit.cell_spec("INVx1_ASAP7_75t_R")
    point = characterise.point_for(spec.name, "dv0_vw700")
    kept, left_out = characterise.leakage(spec, point)
    assert [s["when"] for s in kept] == ["!A", "A"] and not left_out
    assert all(10.0 < s["value"] < 100.0 for s in kept)  # tens of pW for ASAP7 INVx1 at 0.7 V


def _failing_run(message):
    def run_single(job, runs_dir=None):
        raise characterise.run.RunError(message)
    return run_single


def test_state_without_an_operating_point_is_left_out_and_listed(monkeypatch):
    spec = kit.cell_spec("INVx1_ASAP7_75t_R")
    point = characterise.point_for(spec.name, "dv0_vw700")
    monkeypatch.setattr(characterise.run, "run_single",
                        _failing_run("E304 ngspice failed (Error: Transient op failed, timestep too small)"))
    kept, left_out = characterise.leakage(spec, point)
    assert kept == [] and [s["when"] for s in left_out] == ["!A", "A"]
    assert all(s["value"] is None and "operating point" in s["reason"] and s["warning"] == "W706"
               for s in left_out)


def test_state_whose_transient_stops_is_left_out_with_its_own_warning(monkeypatch):
    spec = kit.cell_spec("INVx1_ASAP7_75t_R")
    point = characterise.point_for(spec.name, "dv0_vw700")
    monkeypatch.setattr(characterise.run, "run_single", _failing_run(
        'E304 ngspice failed (Timestep too small; time = 1.25428e-09, timestep = 1.25e-23: trouble with '
        'node "xdut.n_m0_g"): deck \'leakage\''))
    kept, left_out = characterise.leakage(spec, point)
    print(left_out[0]["reason"])
    assert kept == [] and [s["when"] for s in left_out] == ["!A", "A"]
    assert all(s["warning"] == "W709" and "transient stopped" in s["reason"] for s in left_out)


def test_negative_edge_flop_states_are_taken_with_the_clock_high_only():
    spec = kit.cell_spec("DFFLQNx2_ASAP7_75t_R")
    taken = [s for s in characterise.states(spec) if characterise.leakage_start(spec, s) is not None]
    assert len(taken) == 4 and all(s["CLK"] == 1 for s in taken)


def test_other_run_failures_of_a_leakage_state_stop_the_build(monkeypatch):
    spec = kit.cell_spec("INVx1_ASAP7_75t_R")
    point = characterise.point_for(spec.name, "dv0_vw700")
    monkeypatch.setattr(characterise.run, "run_single", _failing_run("E304 ngspice failed (exit code 1)"))
    with pytest.raises(characterise.run.RunError, match="exit code 1"):
        characterise.leakage(spec, point)
