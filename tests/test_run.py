"""Worker pool and result cache."""
import os
import re

import pytest

from scant_margin import run
from scant_margin.errors import MeasureError, RunError, ScantError

R_OHM, C_F = 10e3, 10e-15  # RC = 100 ps, far above the 0.1 ps step and the 0.1 ps input edge

RC_DECK = f"""* RC delay of a near-ideal step: 0.693 RC from 50% in to 50% out
vin in 0 pwl(0 0 10p 0 10.1p 1)
r1 in out {R_OHM:g}
c1 out 0 {C_F:g}
.tran 0.1p 1000p
.control
run
meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran never_reached trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.endc
.end
"""


@pytest.fixture
def fresh_cache(tmp_path, monkeypatch):
    """A cache, a failed-run folder and a memo of stopped runs of the test's own, so every run here calls
    ngspice."""
    monkeypatch.setattr(run, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(run, "FAILED", tmp_path / "failed")
    monkeypatch.setattr(run, "_STOPPED", {})
    return tmp_path


def _deck_including(path) -> run.Job:
    return run.Job("include_probe", f'* probe\n.include "{path}"\n.end\n', ("x",))


def test_cache_key_changes_when_included_file_changes_by_one_byte(tmp_path):
    inc = tmp_path / "inc.sp"
    inc.write_text("r1 a b 1k\n")
    before = run.cache_key(_deck_including(inc))
    inc.write_text("r1 a b 2k\n")
    assert run.cache_key(_deck_including(inc)) != before


def test_cache_key_is_equal_for_equal_content(tmp_path):
    inc = tmp_path / "inc.sp"
    inc.write_text("r1 a b 1k\n")
    before = run.cache_key(_deck_including(inc))
    inc.write_text("r1 a b 1k\n")
    assert run.cache_key(_deck_including(inc)) == before


def test_cache_key_follows_content_when_mtime_and_size_are_unchanged(tmp_path):
    inc = tmp_path / "inc.sp"
    inc.write_text("r1 a b 1k\n")
    stamp = inc.stat().st_mtime_ns
    before = run.cache_key(_deck_including(inc))
    inc.write_text("r1 a b 2k\n")
    os.utime(inc, ns=(stamp, stamp))  # same stamp and size as before: only the content differs
    assert run.cache_key(_deck_including(inc)) != before


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(RunError, match="E303"):
        run.cache_key(_deck_including(tmp_path / "absent.sp"))


def test_rc_delay_is_0p693_rc(fresh_cache):
    job = run.Job("rc", RC_DECK.replace("meas tran never_reached", "* meas tran never_reached"), ("rc_delay",))
    [result] = run.run_jobs([job], n_workers=1, runs_dir=fresh_cache / "runs")
    assert result["rc_delay"] == pytest.approx(0.693 * R_OHM * C_F, rel=0.01)


def test_measure_that_does_not_trigger_fails_naming_deck_and_run_folder(fresh_cache):
    # ngspice-45 also prints 'Error: measure  never_reached  trig(TARG) : out of interval' on stderr
    job = run.Job("rc_never", RC_DECK, ("rc_delay", "never_reached"))
    with pytest.raises(MeasureError, match="never_reached") as info:
        run.run_jobs([job], n_workers=1, runs_dir=fresh_cache / "runs")
    assert "'rc_never'" in str(info.value)
    assert re.search(rf"run folder {re.escape(str(fresh_cache / 'runs'))}/\S*worker\d", str(info.value))


def test_spice_error_fails_naming_deck_and_run_folder(fresh_cache):
    deck = RC_DECK.replace("c1 out 0", "xbad out 0 NOKIT_CAP\nc1 out 0")
    job = run.Job("unknown_subckt", deck, ("rc_delay",))
    with pytest.raises(RunError) as info:
        run.run_jobs([job], n_workers=1, runs_dir=fresh_cache / "runs")
    message = str(info.value)
    assert "'unknown_subckt'" in message
    assert re.search(rf"run folder {re.escape(str(fresh_cache / 'runs'))}/\S*worker\d", message)
    assert (fresh_cache / "failed").is_dir() and list((fresh_cache / "failed").glob("*/deck.sp"))


def test_failed_run_is_not_cached(fresh_cache):
    job = run.Job("rc", RC_DECK, ("rc_delay", "never_reached"))
    with pytest.raises(ScantError):
        run.run_jobs([job], n_workers=1, runs_dir=fresh_cache / "runs")
    assert not list((fresh_cache / "cache").glob("*/*.json"))


def test_a_run_that_ngspice_stopped_is_not_simulated_again_in_the_same_process(fresh_cache, monkeypatch):
    deck = RC_DECK.replace("c1 out 0", "xbad out 0 NOKIT_CAP\nc1 out 0")
    job = run.Job("unknown_subckt", deck, ("rc_delay",))
    simulated = []
    real = run._run_in
    monkeypatch.setattr(run, "_run_in", lambda *a: simulated.append(a[1].deck) or real(*a))
    messages = []
    for _ in range(2):
        with pytest.raises(RunError) as info:
            run.run_single(job, runs_dir=fresh_cache / "runs")
        messages.append(str(info.value))
    print("\n" + "\n".join(messages))
    assert simulated == ["unknown_subckt"]
    assert messages[1].startswith(messages[0]) and "not simulated again" in messages[1]
    # Simulate a deck that differs by one character
    with pytest.raises(RunError):
        run.run_single(run.Job("unknown_subckt", deck + "\n", ("rc_delay",)), runs_dir=fresh_cache / "runs")
    assert len(simulated) == 2


def test_jobs_return_in_job_order_over_two_workers(fresh_cache):
    jobs = [run.Job("rc", RC_DECK.replace("meas tran never_reached", "* meas tran never_reached")
                    .replace(f"r1 in out {R_OHM:g}", f"r1 in out {r:g}"), ("rc_delay",))
            for r in (20e3, 5e3, 10e3)]
    delays = [res["rc_delay"] for res in run.run_jobs(jobs, n_workers=2, runs_dir=fresh_cache / "runs")]
    assert delays == pytest.approx([0.693 * r * C_F for r in (20e3, 5e3, 10e3)], rel=0.01)


# ---------------------------------------------------------------- files a deck writes

WRITING_DECK = RC_DECK.replace("meas tran never_reached trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1\n",
                               "set filetype=ascii\nwrite state.raw v(out)\n")


def test_a_file_the_deck_writes_is_returned_and_cached(fresh_cache, tmp_path):
    job = run.Job("writes", WRITING_DECK, ("rc_delay",), files=("state.raw",))
    first = run.run_one(job, tmp_path / "w0")
    assert "Variables:" in first["file:state.raw"] and "v(out)" in first["file:state.raw"]
    assert not (tmp_path / "w0" / "state.raw").exists()
    again = run.run_one(job, tmp_path / "w1")  # from the cache: no folder is written
    assert again == first and not (tmp_path / "w1").exists()


def test_a_file_the_deck_does_not_write_fails(fresh_cache, tmp_path):
    job = run.Job("writes", WRITING_DECK, ("rc_delay",), files=("other.raw",))
    with pytest.raises(RunError, match="^E304 ngspice wrote no file other.raw: deck 'writes'"):
        run.run_one(job, tmp_path / "w0")


def test_files_change_the_cache_key_only_where_given():
    plain = run.Job("writes", WRITING_DECK, ("rc_delay",))
    assert run.cache_key(plain) != run.cache_key(run.Job("writes", WRITING_DECK, ("rc_delay",), files=("state.raw",)))
    assert run.cache_key(plain) == run.cache_key(run.Job("writes", WRITING_DECK, ("rc_delay",), files=()))
