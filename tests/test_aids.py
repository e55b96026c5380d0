"""Convergence aids and the aid study."""
import functools
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from scant_margin import aging, aid_study, characterise, check_constraints as cc, constraints, flop, kit, netlist, run
from scant_margin.aid_study import AidStudyError
from scant_margin.characterise import AID_LADDER, STEP_AID, Aid
from scant_margin.check_constraints import ConstraintCheckError
from scant_margin.errors import RunError

CORNER = "dv50_vw500"
FLOP = "DFFHQNx1_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
FIRST = AID_LADDER[0]
WEAKER_FACTOR = 100.0
WEAKER = FIRST.weaker(WEAKER_FACTOR)
MOVE_BOUND_PS = 0.5
SLOW_FAST = "data slew 320 ps, clock slew 5 ps"


# ---------------------------------------------------------------- margins under an aid and a weaker one


@pytest.fixture(scope="module")
def own_build(tmp_path_factory):
    """Netlists, runs, cache and failed runs of the module's own, so build/ is never written."""
    tmp = tmp_path_factory.mktemp("aids")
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


# Take one entry a kind, the setup of a falling data edge at the slowest data slew and the fastest clock
# slew; a clock gate's in an enabled cycle (rising ENA) and in a disabled one (falling ENA)
STUDIED = [
    ("flop", FLOP, "D", f"D setup_rising fall_constraint, {SLOW_FAST}"),
    ("flop-falling-clock", "DFFLQNx2_ASAP7_75t_R", "D", f"D setup_falling fall_constraint, {SLOW_FAST}"),
    ("latch-high", LATCH, "D", f"D setup_falling fall_constraint, {SLOW_FAST}"),
    ("latch-low", "DLLx1_ASAP7_75t_R", "D", f"D setup_rising fall_constraint, {SLOW_FAST}"),
    ("clock-gate-enabled", "ICGx1_ASAP7_75t_R", "ENA", f"ENA setup_rising rise_constraint, {SLOW_FAST}"),
    ("clock-gate-disabled", "ICGx1_ASAP7_75t_R", "ENA", f"ENA setup_rising fall_constraint, {SLOW_FAST}"),
    ("scan-flop-D", SCAN, "D", f"D setup_rising fall_constraint when (!SE * SI), {SLOW_FAST}"),
    ("scan-flop-SE", SCAN, "SE", f"SE setup_rising fall_constraint when (D * !SI), {SLOW_FAST}"),
]
LISTED_MISSES = {
    "scan-flop-D": pytest.mark.xfail(strict=True, raises=RunError, reason=(
        "listed miss: at rshunt 1e14 ngspice stops deck 'flop_cycle', the clock cycle of the relaxed run, at "
        "every retry with 'Error: Transient op failed, timestep too small', so no margin under the first rung")),
    "scan-flop-SE": pytest.mark.xfail(strict=True, raises=RunError, reason=(
        "listed miss: at rshunt 1e14 ngspice stops deck 'relaxed_clk_to_q' with 'Error: Transient op failed, "
        "timestep too small', so no margin under the first rung")),
}


def study_cases() -> list:
    return [pytest.param(cell, pin, name, id=case_id, marks=[LISTED_MISSES[case_id]] if case_id in LISTED_MISSES
                         else []) for case_id, cell, pin, name in STUDIED]


def study_entry(cell: str, pin: str, name: str) -> aid_study.StudyEntry:
    entries = aid_study.study_entries(cell, pin, pulse=False)
    found = [e for e in entries if e.name == name]
    assert len(found) == 1, f"{cell}: no study entry '{name}' among {[e.name for e in entries]}"
    return found[0]


@pytest.mark.parametrize("cell, pin, name", study_cases())
def test_margin_moves_little_under_an_aid_a_hundred_times_weaker(own_build, cell, pin, name):
    entry = study_entry(cell, pin, name)
    spec = kit.cell_spec(cell)
    point = characterise.point_for(cell, CORNER)
    header = kit.read_header(spec.group)
    seeds = aid_study.first_seed(entry)

    # Search under the first rung, then under the same aid weaker, from the same seeds
    print(f"\n{cell} {entry.name} at {CORNER}: searching under {FIRST.name}")
    in_use_ps, in_use_aids = aid_study.searched(entry, point, header, FIRST, seeds)
    print(f"{cell} {entry.name}: {FIRST.name} {in_use_ps:.3f} ps; searching under {WEAKER.name}")
    weaker_ps, weaker_aids = aid_study.searched(entry, point, header, WEAKER, seeds)
    move = weaker_ps - in_use_ps
    print(f"{cell} {entry.name}: {FIRST.name} {in_use_ps:.3f} ps, {WEAKER.name} {weaker_ps:.3f} ps, "
          f"move {move:+.3f} ps")

    assert in_use_aids == [FIRST.name]
    assert weaker_aids == [WEAKER.name]
    assert abs(move) <= MOVE_BOUND_PS


def test_study_bound_is_half_a_picosecond():
    assert aid_study.BOUND_PS == MOVE_BOUND_PS
    assert aid_study.WEAKER_FACTOR == WEAKER_FACTOR


# ---------------------------------------------------------------- the gate at each row's bound


def gate_row(error_ps: float, bound_ps: float, cell: str = FLOP, i: int = 0) -> dict:
    return {"cell": cell, "corner": "dv37p5_vw550", "timing_type": "setup_rising", "table": "rise_constraint",
            "i": i, "j": 0, "error_ps": error_ps, "bound_ps": bound_ps}


@pytest.mark.parametrize("error_ps", [1.6041, -1.6041])
def test_row_just_past_its_bound_fails(error_ps):
    with pytest.raises(ConstraintCheckError, match="E556"):
        cc.judge([gate_row(error_ps, 1.604)])


@pytest.mark.parametrize("error_ps", [1.6039, -1.6039, 1.604, -1.604])
def test_row_within_its_bound_passes(error_ps):
    print(cc.judge([gate_row(error_ps, 1.604)]))


@pytest.mark.parametrize("reverse", [False, True], ids=["tight-first", "tight-last"])
def test_each_row_is_judged_at_its_own_bound(reverse):
    # Fail a row past its own tight bound, within the other row's loose one
    past_tight = [gate_row(1.7, 1.604, FLOP, 0), gate_row(1.0, 1.9, SCAN, 1)]
    with pytest.raises(ConstraintCheckError, match="E556.*1 past their bound"):
        cc.judge(past_tight[::-1] if reverse else past_tight)

    # Pass a row past the other row's tight bound, within its own loose one
    within_own = [gate_row(1.5, 1.604, FLOP, 0), gate_row(1.8, 1.9, SCAN, 1)]
    print(cc.judge(within_own[::-1] if reverse else within_own))


@pytest.mark.parametrize("bound", [None, "two"], ids=["missing", "garbled"])
def test_row_without_a_bound_fails(bound):
    row = gate_row(0.1, 1.604)
    if bound is None:
        del row["bound_ps"]
    else:
        row["bound_ps"] = bound
    with pytest.raises(ConstraintCheckError, match="E562"):
        cc.judge([row])


# ---------------------------------------------------------------- the move of a cell's kind


@pytest.fixture(scope="module")
def flop_fingerprint() -> str:
    return constraints.constraint_fingerprint(FLOP)


def moves_text(kinds: dict, fingerprints: dict) -> str:
    """A study's file written in the test: kind -> {rung: move}, cell -> fingerprint."""
    lines = ['run = "written in the test"', f'corner = "{CORNER}"', "bound_ps = 0.5", "", "[fingerprints]"]
    lines += [f'{cell} = "{value}"' for cell, value in fingerprints.items()]
    for kind, moves in kinds.items():
        inline = ", ".join(f'"{rung}" = {move}' for rung, move in moves.items())
        lines += ["", "[[kind]]", f'name = "{kind}"', f"moves_ps = {{{inline}}}"]
    lines += ["", "[[row]]", 'kind = "flop"', f'cell = "{FLOP}"', 'entry = "written in the test"', f'rung = "{FIRST.name}"',
              'error = ""']
    return "\n".join(lines) + "\n"


def write_moves_file(tmp_path: Path, kinds: dict, fingerprints: dict) -> Path:
    path = tmp_path / "aid_moves.toml"
    path.write_text(moves_text(kinds, fingerprints))
    return path


def test_kind_without_a_measured_move_fails(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"latch": {FIRST.name: 0.1}}, {FLOP: flop_fingerprint})
    with pytest.raises(AidStudyError, match="E808"):
        print(aid_study.aid_move(FLOP, {FIRST.name}, path))


def test_kind_with_no_moves_fails(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"flop": {}}, {FLOP: flop_fingerprint})
    with pytest.raises(AidStudyError, match="E808"):
        print(aid_study.aid_move(FLOP, {FIRST.name}, path))


def test_rung_used_but_not_measured_fails(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: 0.1}}, {FLOP: flop_fingerprint})
    with pytest.raises(AidStudyError, match="E809.*rshunt 1e13"):
        print(aid_study.aid_move(FLOP, {FIRST.name, AID_LADDER[2].name}, path))


def test_no_recorded_aid_fails(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: 0.1}}, {FLOP: flop_fingerprint})
    with pytest.raises(AidStudyError, match="E809"):
        print(aid_study.aid_move(FLOP, set(), path))


def test_missing_study_file_fails(tmp_path):
    with pytest.raises(AidStudyError, match="E805"):
        aid_study.aid_move(FLOP, {FIRST.name}, tmp_path / "aid_moves.toml")


@pytest.mark.parametrize("text", [
    "run = \"r\"\n[fingerprints\n",
    f"[fingerprints]\n{FLOP} = \"x\"\n\n[[row]]\nkind = \"flop\"\n",
    "[[kind]]\nname = \"flop\"\nmoves_ps = {\"rshunt 1e14\" = 0.1}\n\n[[row]]\nkind = \"flop\"\n",
], ids=["bad-toml", "no-kind", "no-fingerprints"])
def test_garbled_study_file_fails(tmp_path, text):
    path = tmp_path / "aid_moves.toml"
    path.write_text(text)
    with pytest.raises(AidStudyError, match="E806"):
        aid_study.aid_move(FLOP, {FIRST.name}, path)


@pytest.mark.parametrize("move", ['"0.1"', "-0.1", "nan", "true"], ids=["string", "negative", "nan", "boolean"])
def test_move_that_is_not_a_number_of_ps_fails(tmp_path, flop_fingerprint, move):
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: move}}, {FLOP: flop_fingerprint})
    with pytest.raises(AidStudyError, match="E806"):
        aid_study.aid_move(FLOP, {FIRST.name}, path)


def test_cell_studied_under_another_fingerprint_fails(tmp_path, flop_fingerprint):
    other = "0" * len(flop_fingerprint)
    assert other != flop_fingerprint
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: 0.1}}, {FLOP: other})
    with pytest.raises(AidStudyError, match="E807"):
        aid_study.aid_move(FLOP, {FIRST.name}, path)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_largest_move_of_the_used_rungs_is_taken(tmp_path, flop_fingerprint, first, second):
    rung_a, rung_b = FIRST.name, AID_LADDER[2].name
    path = write_moves_file(tmp_path, {"flop": {rung_a: first, rung_b: second}}, {FLOP: flop_fingerprint})
    both = aid_study.aid_move(FLOP, {rung_a, rung_b}, path)
    alone = aid_study.aid_move(FLOP, {rung_a}, path)
    print(f"\nmoves {first} and {second} ps: both rungs {both} ps, {rung_a} alone {alone} ps")
    assert both == 0.4
    assert alone == first


def test_study_file_with_a_matching_fingerprint_gives_the_move(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: 0.3}}, {FLOP: flop_fingerprint})
    assert aid_study.aid_move(FLOP, {FIRST.name}, path) == 0.3


def study_row(move_ps, rung: str = FIRST.name, kind: str = "flop", cell: str = FLOP, entry: str = "made in the test") -> dict:
    measured = move_ps is not None
    return {"kind": kind, "cell": cell, "entry": entry, "rung": rung, "in_use_ps": 100.0 if measured else None,
            "weaker_ps": 100.0 + move_ps if measured else None, "move_ps": move_ps,
            "error": "" if measured else "at rshunt 1e14, 100 times weaker: E304 ngspice failed (Transient op failed)"}


@pytest.mark.parametrize("moves, largest", [((0.2, 0.4), 0.4), ((0.4, 0.2), 0.4),
                                            ((0.2, -0.45), 0.45), ((-0.45, 0.2), 0.45)],
                         ids=["rising", "falling", "negative-last", "negative-first"])
def test_kind_moves_take_the_largest_magnitude(moves, largest):
    found = aid_study.kind_moves([study_row(m) for m in moves])
    print(f"\nmoves {moves}: {found}")
    assert found == {"flop": {FIRST.name: pytest.approx(largest)}}


def test_kind_moves_keep_rungs_and_kinds_apart():
    rows = [study_row(0.1), study_row(0.3, AID_LADDER[2].name), study_row(-0.2, kind="latch", cell=LATCH)]
    assert aid_study.kind_moves(rows) == {
        "flop": {FIRST.name: pytest.approx(0.1), AID_LADDER[2].name: pytest.approx(0.3)},
        "latch": {FIRST.name: pytest.approx(0.2)}}


@pytest.mark.parametrize("reverse", [False, True], ids=["unrun-last", "unrun-first"])
def test_row_whose_weaker_aid_did_not_run_does_not_count(reverse):
    rows = [study_row(0.1), study_row(None)]
    assert aid_study.kind_moves(rows[::-1] if reverse else rows) == {"flop": {FIRST.name: pytest.approx(0.1)}}
    assert aid_study.kind_moves([study_row(None)]) == {}


# ---------------------------------------------------------------- the forced aid and the weaker aid


def test_forced_aid_is_the_one_rung_and_is_undone_after():
    aid = AID_LADDER[3]
    with characterise.forced_aid(aid):
        assert characterise.aid_ladder() == (aid,)
        assert characterise.first_aid() == aid and characterise.step_aid() == aid
    assert characterise.aid_ladder() == AID_LADDER
    assert characterise.first_aid() == FIRST and characterise.step_aid() == STEP_AID


def test_forced_aid_is_undone_after_an_exception():
    with pytest.raises(RuntimeError):
        with characterise.forced_aid(WEAKER):
            assert characterise.aid_ladder() == (WEAKER,)
            raise RuntimeError("stop in the block")
    assert characterise.aid_ladder() == AID_LADDER
    assert characterise.step_aid() == STEP_AID


def test_forced_aid_is_carried_into_pool_threads():
    with characterise.forced_aid(WEAKER), ThreadPoolExecutor(max_workers=2) as pool:
        ladders = list(pool.map(run.carried(lambda _: characterise.aid_ladder()), range(2)))
    assert ladders == [(WEAKER,), (WEAKER,)]


@pytest.mark.parametrize("aid", [FIRST, AID_LADDER[1], STEP_AID, Aid("both", "1e12", "abstol=1e-9", 2.0)],
                         ids=lambda a: a.name)
def test_weaker_aid_scales_rshunt_and_keeps_the_rest(aid):
    weaker = aid.weaker(WEAKER_FACTOR)
    print(f"\n{aid.name}: {aid.values()} -> {weaker.name}: {weaker.values()}")
    assert float(weaker.rshunt) == pytest.approx(float(aid.rshunt) * 100)
    assert weaker.options == aid.options and weaker.step_ps == aid.step_ps
    assert weaker.name == f"{aid.name}, 100 times weaker"
    assert weaker.values()["aid_name"] == weaker.name
    assert weaker.values()["aid"].startswith(f"rshunt={weaker.rshunt}")


def test_first_rung_weaker_is_rshunt_1e16():
    assert float(WEAKER.rshunt) == 1e16
    assert WEAKER.options == "" and WEAKER.step_ps is None
    assert WEAKER != FIRST


# ---------------------------------------------------------------- recording the aids of runs


def aid_deck(name: str) -> run.Job:
    return run.Job("aid_probe", f"* probe at {name}\n* convergence aid: {name}\n.end\n", ("x",))


def test_recording_collects_the_aids_of_decks_run_in_the_block(tmp_path, monkeypatch):
    ran = []

    def fake_run_one(job, folder):
        ran.append(job.text.splitlines()[0])
        return {"x": 1.0}

    monkeypatch.setattr(run, "run_one", fake_run_one)
    runs = tmp_path / "runs"
    run.run_single(aid_deck("before the block"), runs)

    # Run in the block: directly, by run_jobs, and in a pool of the test's own
    with run.recording_aids() as used:
        result = run.run_single(aid_deck("direct"), runs)
        run.run_jobs([aid_deck("run_jobs one"), aid_deck("run_jobs two")], n_workers=2, runs_dir=runs)
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(run.carried(lambda job: run.run_single(job, runs)), [aid_deck("carried")]))
    run.run_single(aid_deck("after the block"), runs)

    print(f"\nran {ran}; recorded {sorted(used)}")
    assert result == {"x": 1.0}
    assert len(ran) == 6
    assert used == {"direct", "run_jobs one", "run_jobs two", "carried"}


def test_deck_that_stops_is_not_recorded(tmp_path, monkeypatch):
    def fake_run_one(job, folder):
        if "stops" in job.text:
            raise RunError("E304 ngspice failed (Transient op failed)")
        return {"x": 1.0}

    monkeypatch.setattr(run, "run_one", fake_run_one)
    with run.recording_aids() as used:
        with pytest.raises(RunError):
            run.run_single(aid_deck("stops"), tmp_path / "runs")
        run.run_single(aid_deck("finishes"), tmp_path / "runs")
    assert used == {"finishes"}


def test_aid_names_reads_every_aid_line():
    text = "* title\n* convergence aid: rshunt 1e14\n.options klu rshunt=1e14\n* not an aid line\n"
    assert run.aid_names(text) == ["rshunt 1e14"]
    assert run.aid_names("* title\n.end\n") == []


# ---------------------------------------------------------------- node 0 at Vss


def drooped_point() -> characterise.Point:
    return characterise.Point(CORNER, aging.supplies(aging.grid_point(CORNER).vwin_mv), Path("NETLIST"), Path("MODELS"))


def test_referred_point_has_the_window_above_node_0():
    grid = drooped_point()
    referred = characterise.referred_to_vss(grid)
    print(f"\n{CORNER}: grid {grid.supplies}, referred {referred.supplies} at {referred.ground_v} V, "
          f"rails {referred.rails}")
    assert (grid.supplies.vdd, grid.supplies.vss) == pytest.approx((0.6, 0.1))
    assert (referred.supplies.vdd, referred.supplies.vss) == pytest.approx((0.5, 0.0))
    assert referred.ground_v == pytest.approx(0.1)
    assert (referred.rails.vdd, referred.rails.vss) == pytest.approx((0.6, 0.1))
    assert referred.supplies.level(50.0) + referred.ground_v == pytest.approx(referred.rails.level(50.0))
    assert referred.rails.level(50.0) == pytest.approx(0.35)


def test_point_for_refers_a_flop_and_leaves_an_inverter(own_build):
    flop_point = characterise.point_for(FLOP, CORNER)
    inverter_point = characterise.point_for(INVERTER, CORNER)
    print(f"\n{FLOP}: {flop_point.supplies} at {flop_point.ground_v} V; {INVERTER}: {inverter_point.supplies} "
          f"at {inverter_point.ground_v} V")
    assert (flop_point.supplies.vdd, flop_point.supplies.vss) == pytest.approx((0.5, 0.0))
    assert flop_point.ground_v == pytest.approx(0.1)
    assert (inverter_point.supplies.vdd, inverter_point.supplies.vss) == pytest.approx((0.6, 0.1))
    assert inverter_point.ground_v == 0.0
    assert inverter_point.rails == inverter_point.supplies


def source_level(text: str, name: str) -> float:
    found = re.findall(rf"^{name} {name} 0 (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


def test_flop_leakage_deck_is_at_the_rails_and_its_probe_at_vss(own_build):
    spec = kit.cell_spec(FLOP)
    point = characterise.point_for(FLOP, CORNER)
    header = kit.read_header(spec.group)
    state = next(s for s in characterise.states(spec) if characterise.leakage_start(spec, s) is not None)
    leakage = characterise.leakage_deck(spec, state, point)
    ps = constraints.ProbeSetup(spec, "QN", "setup_rising", False, 320.0, 5.0, constraints.constraint_load(FLOP))
    rest = flop.cycle_waveforms(ps, header, point.supplies).t_rest
    probe = flop.probe_deck(ps, point, header, 10.0, 50.0, 20.0, start=[(rest, "* start")])
    cycle = flop.cycle_deck(ps, point, header, start="* start")
    print(f"\nleakage vdd {source_level(leakage.text, 'vdd')} V, vss {source_level(leakage.text, 'vss')} V; "
          f"probe vdd {source_level(probe.text, 'vdd')} V, vss {source_level(probe.text, 'vss')} V; "
          f"cycle vdd {source_level(cycle.text, 'vdd')} V, vss {source_level(cycle.text, 'vss')} V")
    assert source_level(leakage.text, "vss") == pytest.approx(0.1)
    assert source_level(leakage.text, "vdd") == pytest.approx(0.6)
    for deck in (probe, cycle):
        assert re.search(r"^vss vss 0 0$", deck.text, re.MULTILINE), deck.text
        assert source_level(deck.text, "vdd") == pytest.approx(0.5)
        assert run.aid_names(deck.text) == [FIRST.name]


# ---------------------------------------------------------------- the study's file


def test_study_file_gives_back_its_moves_and_rows(tmp_path):
    error = 'at rshunt 1e14: E304 ngspice failed (Transient op failed, "timestep too small")'
    rows = [
        dict(study_row(-0.3179, entry=f"D setup_rising fall_constraint, {SLOW_FAST}"), in_use_ps=135.3812,
             weaker_ps=135.0633),
        dict(study_row(0.2, entry=f"D hold_rising rise_constraint, {SLOW_FAST}"), in_use_ps=-20.5, weaker_ps=-20.3),
        dict(study_row(None, kind="scan flop", cell=SCAN), error=error),
        dict(study_row(-0.12, AID_LADDER[2].name, kind="scan flop", cell=SCAN), in_use_ps=186.12, weaker_ps=186.0),
    ]
    path = aid_study.write_moves(rows, "rows made in the test", tmp_path / "aid_moves.toml")
    data = aid_study.read_moves(path)
    print(f"\n{path.read_text()}")

    # Compare the moves per kind and every row, each without its unmeasured fields
    moves = {k["name"]: k["moves_ps"] for k in data["kind"]}
    assert moves == {"flop": {FIRST.name: pytest.approx(0.3179)},
                     "scan flop": {AID_LADDER[2].name: pytest.approx(0.12)}}
    assert len(data["row"]) == len(rows)
    for written, read in zip(rows, data["row"]):
        kept = {k: v for k, v in written.items() if v is not None}
        assert read == {k: pytest.approx(v, abs=5e-5) if isinstance(v, float) else v for k, v in kept.items()}
    assert data["row"][2]["error"] == error
    assert set(data["fingerprints"]) == {FLOP, SCAN}
    assert not list(tmp_path.glob("*.tmp"))

    # Read the moves back as the gate does
    assert aid_study.aid_move(FLOP, {FIRST.name}, path) == pytest.approx(0.3179)
    with pytest.raises(AidStudyError, match="E809"):
        aid_study.aid_move(SCAN, {FIRST.name}, path)


# ---------------------------------------------------------------- aids recorded at the fit points


def test_cell_not_in_the_study_fails(tmp_path, flop_fingerprint):
    path = write_moves_file(tmp_path, {"flop": {FIRST.name: 0.1}}, {"DFFLQNx2_ASAP7_75t_R": flop_fingerprint})
    with pytest.raises(AidStudyError, match="E807.*did not search"):
        aid_study.aid_move(FLOP, {FIRST.name}, path)


def fit_point_results(tmp_path: Path, constraint_aids, pulse_aids) -> Path:
    """Cell results at the nine fit points with one 2 x 2 check table and one two-entry pulse table."""
    import json
    for point in aging.fit_points():
        folder = tmp_path / point.name
        folder.mkdir(parents=True, exist_ok=True)
        result = {"constraints": [{"timing_type": "setup_rising", "tables": {"rise_constraint": [[1, 2], [3, 4]]},
                                   "aids": {"rise_constraint": constraint_aids}}],
                  "pulse_width": [{"timing_type": "min_pulse_width", "tables": {"rise_constraint": [5, 6]},
                                   "aids": {"rise_constraint": pulse_aids}}]}
        (folder / f"{FLOP}.json").write_text(json.dumps(result))
    return tmp_path


def test_fit_point_aids_gather_every_entry(tmp_path):
    one, other = [FIRST.name], [FIRST.name, AID_LADDER[2].name]
    cells = fit_point_results(tmp_path, [[one, one], [one, other]], [one, one])
    used = cc.fit_point_aids(FLOP, cells)
    print(f"\nfit-point aids: {sorted(used)}")
    assert used == {FIRST.name, AID_LADDER[2].name}


@pytest.mark.parametrize("constraint_aids, pulse_aids", [
    ([[[FIRST.name], None], [[FIRST.name], [FIRST.name]]], [[FIRST.name], [FIRST.name]]),
    ([[[FIRST.name], []], [[FIRST.name], [FIRST.name]]], [[FIRST.name], [FIRST.name]]),
    ([[[FIRST.name], [FIRST.name]], [[FIRST.name], [FIRST.name]]], [[FIRST.name], None]),
    (None, [[FIRST.name], [FIRST.name]]),
], ids=["check-entry-none", "check-entry-empty", "pulse-entry-none", "no-record"])
def test_fit_point_table_without_an_aid_record_fails(tmp_path, constraint_aids, pulse_aids):
    cells = fit_point_results(tmp_path, constraint_aids, pulse_aids)
    with pytest.raises(ConstraintCheckError, match="E561"):
        cc.fit_point_aids(FLOP, cells)
