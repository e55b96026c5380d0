"""Constraint search on synthetic push-out curves."""
import math

import pytest

from scant_margin import search
from scant_margin.search import Probe, SearchError, find_margin, run_limit

RES = search.RESOLUTION_PS
# find_margin stops at a bracket of resolution * (1 + 1e-9): the same float allowance here
WIDEST = RES * (1 + 1e-9)


def step_probe(x0: float):
    """Not captured below x0, captured with no push-out from x0 on: the search can only bisect."""
    return lambda x: Probe(True, 0.0) if x >= x0 else Probe(False)


def exp_probe(xc: float, xs: float, tau: float = 3.0):
    """Push-out 10% at xc, growing as exp(-(x - xc) / tau) toward xs; no capture at or below xs."""
    return lambda x: Probe(True, 0.10 * math.exp(-(x - xc) / tau)) if x > xs else Probe(False)


def hyperbolic_probe(xc: float, xs: float):
    """Push-out 10% at xc, 0.1 (xc - xs) / (x - xs): it diverges at xs, where capture is lost."""
    return lambda x: Probe(True, 0.10 * (xc - xs) / (x - xs)) if x > xs else Probe(False)


def assert_on_crossing(result, probe, xc: float):
    """The answer is the passing end of a bracket no wider than 0.1 ps that holds the crossing."""
    xf, xp = result.bracket
    assert result.margin_ps == xp
    assert probe(xp).passes(search.PUSH_OUT) and not probe(xf).passes(search.PUSH_OUT)
    assert xp - xf <= WIDEST
    assert 0.0 <= xp - xc <= WIDEST, (xc, result.bracket)


# ---------------------------------------------------------------- the run limit, both sides


def test_bisection_that_needs_16_closing_runs_converges_at_the_cap():
    # Seed at 0 and 6400 ps: 2 runs, then ceil(log2(64000)) = 16 halvings, the closing cap
    result = find_margin(step_probe(3.21), [0.0, 6400.0])
    assert result.runs == result.limit == 2 + search.MAX_RUNS == 18
    assert_on_crossing(result, step_probe(3.21), 3.21)


def test_bisection_that_needs_17_closing_runs_is_unfinished():
    # A 6600 ps bracket needs ceil(log2(66000)) = 17 halvings, one past the closing cap of 16.
    with pytest.raises(SearchError, match=r"^E530 search unfinished after 18 runs \(limit 18\)"):
        find_margin(step_probe(3.21), [0.0, 6600.0])


@pytest.mark.parametrize("curve", [exp_probe(7.33, 4.0), hyperbolic_probe(7.33, 4.0)], ids=["exp", "hyperbolic"])
def test_search_converges_at_its_run_count_and_fails_one_run_short(curve, monkeypatch):
    # The cap bounds the closing runs, those after the seeds and the doubling.
    free = find_margin(curve, [30.0])
    closing = free.runs - free.bracket_runs
    monkeypatch.setattr(search, "MAX_RUNS", closing)
    exact = find_margin(curve, [30.0])
    assert (exact.runs, exact.margin_ps) == (free.runs, free.margin_ps)
    monkeypatch.setattr(search, "MAX_RUNS", closing - 1)
    with pytest.raises(SearchError, match=rf"^E530 search unfinished after {free.runs - 1} runs"):
        find_margin(curve, [30.0])


@pytest.mark.parametrize("slack, fits", [(3, True), (4, False)], ids=["at_the_limit", "one_run_past"])
def test_search_keeps_to_bracket_runs_plus_run_limit(slack, fits, monkeypatch):
    # Bisection of a 12.8 ps seed bracket needs 7 runs after its 2 seeds; the formula allows 3 + 7.
    formula = search.run_limit
    monkeypatch.setattr(search, "run_limit", lambda b, r=RES: formula(b, r) - slack)
    probe = step_probe(3.21)
    if fits:
        result = find_margin(probe, [0.0, 12.8])
        assert result.runs == result.limit == 2 + 7
        assert_on_crossing(result, probe, 3.21)
    else:
        with pytest.raises(SearchError, match=r"^E530 search unfinished after 8 runs \(limit 8\)"):
            find_margin(probe, [0.0, 12.8])


@pytest.mark.parametrize("bracket_ps, runs", [
    (0.05, 3), (0.1, 3), (0.1001, 4), (0.2, 4), (0.2001, 5),
    (102.4, 13), (102.5, 14), (204.8, 14), (204.9, 15),
    (409.6, 15), (409.7, 16), (819.2, 16), (819.3, 16), (1e6, 16),
])
def test_run_limit(bracket_ps, runs):
    assert run_limit(bracket_ps) == runs


# ---------------------------------------------------------------- bracketing and the crossing


@pytest.mark.parametrize("seeds", [[30.0], [-30.0], [8.5], [6.0], [], [5.0, 9.0], [9.0, 5.0],
                                   [-40.0, 40.0], [40.0, -40.0]],
                         ids=["above", "below_no_capture", "just_above", "just_below", "none",
                              "pair", "pair_reversed", "wide_pair", "wide_pair_reversed"])
@pytest.mark.parametrize("make", [exp_probe, hyperbolic_probe], ids=["exp", "hyperbolic"])
def test_every_seed_reaches_the_crossing(make, seeds):
    probe = make(7.33, 4.0)
    assert_on_crossing(find_margin(probe, seeds), probe, 7.33)


@pytest.mark.parametrize("xc, xs, tau", [(-19.55, -25.0, 1.0), (0.04, -3.0, 8.0), (11.07, 10.9, 0.5),
                                         (122.3, 100.0, 20.0)])
def test_exponential_push_out_hits_its_crossing_within_0p1_ps(xc, xs, tau):
    probe = exp_probe(xc, xs, tau)
    assert_on_crossing(find_margin(probe, [0.0]), probe, xc)


def test_seed_above_and_seed_below_give_the_same_crossing():
    probe = hyperbolic_probe(-7.95, -12.0)
    above, below = find_margin(probe, [10.0]), find_margin(probe, [-30.0])
    assert_on_crossing(above, probe, -7.95)
    assert_on_crossing(below, probe, -7.95)
    assert abs(above.margin_ps - below.margin_ps) <= WIDEST


# ---------------------------------------------------------------- failures


@pytest.mark.parametrize("garbage", [None, 0.05, True, {"captured": True, "push_out": 0.05},
                                     (True, 0.05)], ids=["none", "float", "bool", "dict", "tuple"])
def test_probe_returning_garbage_fails(garbage):
    with pytest.raises(SearchError, match="^E531"):
        find_margin(lambda x: garbage, [0.0])


def test_garbage_after_the_bracket_fails():
    good = hyperbolic_probe(7.33, 4.0)
    with pytest.raises(SearchError, match="^E531"):
        find_margin(lambda x: good(x) if x in (5.0, 9.0) else "q_final=?", [5.0, 9.0])


def test_probe_that_never_passes_has_no_bracket():
    with pytest.raises(SearchError, match="^E533"):
        find_margin(lambda x: Probe(False), [0.0])


def test_probe_pushed_out_everywhere_has_no_bracket():
    with pytest.raises(SearchError, match="^E533"):
        find_margin(lambda x: Probe(True, 0.11), [0.0])


# ---------------------------------------------------------------- seeds and the neighbour's slope


@pytest.mark.parametrize("offset", [-1.5, -0.3, 0.3, 1.5])
def test_a_near_seed_and_the_neighbours_slope_close_in_four_runs(offset):
    # Log push-out falls 0.25 a ps; the seed lies `offset` ps from the crossing, the slope hint 20% off.
    probe = exp_probe(37.21, 20.0, 4.0)
    result = find_margin(probe, [37.21 + offset], slope=-0.25 * 1.2)
    print(f"seed {offset:+} ps: {result.runs} runs, slope {result.slope:.3f}")
    assert_on_crossing(result, probe, 37.21)
    assert result.runs <= 4
    assert result.slope == pytest.approx(-0.25, rel=1e-3)


@pytest.mark.parametrize("slope", [None, -0.05, -1.0], ids=["none", "shallow", "steep"])
def test_a_wrong_or_missing_slope_still_reaches_the_crossing(slope):
    probe = hyperbolic_probe(-7.95, -12.0)
    assert_on_crossing(find_margin(probe, [-2.0], slope=slope), probe, -7.95)


def test_a_positive_slope_is_not_taken():
    # A push-out that grows with the margin would send the prediction the wrong way: the search doubles instead.
    probe = exp_probe(7.33, 4.0)
    assert_on_crossing(find_margin(probe, [30.0], slope=+0.3), probe, 7.33)



# ---------------------------------------------------------------- the probe's margin limits


def test_a_step_past_the_greatest_margin_probes_the_limit_and_closes_below_it():
    # Doubling up from 0 ps toward a crossing at 300 ps would probe 510 ps; the limit is 380 ps
    probe = step_probe(300.0)
    result = find_margin(probe, [0.0], limits=(-math.inf, 380.0))
    assert all(x <= 380.0 for x, _ in result.trace)
    assert 380.0 in [x for x, _ in result.trace]
    assert_on_crossing(result, probe, 300.0)


def test_a_step_past_the_least_margin_probes_the_limit_and_closes_above_it():
    # A hold-like curve: passing above -300 ps, the search doubling down from 0 ps
    probe = step_probe(-300.0)
    result = find_margin(probe, [0.0], limits=(-380.0, math.inf))
    assert all(x >= -380.0 for x, _ in result.trace)
    assert_on_crossing(result, probe, -300.0)


@pytest.mark.parametrize("limits, crossing", [((-math.inf, 380.0), 380.05), ((-380.0, math.inf), -380.05)],
                         ids=["greatest", "least"])
def test_a_crossing_just_past_a_limit_ends_the_search(limits, crossing):
    # The crossing lies 0.05 ps outside the probe's margins: no bracket exists within them
    with pytest.raises(SearchError, match=r"^E534 no bracket within the probe's margins"):
        find_margin(step_probe(crossing), [0.0], limits=limits)


def test_a_crossing_at_a_limit_is_found():
    probe = step_probe(380.0)
    result = find_margin(probe, [0.0], limits=(-math.inf, 380.0))
    assert result.margin_ps == 380.0


def test_a_seed_past_a_limit_starts_at_the_limit():
    probe = step_probe(300.0)
    result = find_margin(probe, [900.0], limits=(-math.inf, 380.0))
    assert result.trace[0][0] == 380.0
    assert_on_crossing(result, probe, 300.0)
