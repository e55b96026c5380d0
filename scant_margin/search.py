"""Constraint search: the data-to-clock margin at which clock-to-Q is pushed out by 10% (architecture §7).

The margin x (ps) grows toward the relaxed side: setup x = t(CLK) - t(D), hold x = t(D) - t(CLK), both
at the 50% points. A probe at x either captures (with a push-out over the relaxed clock-to-Q) or does
not; it passes when it captured and the push-out is at most the target. The search is seeded (the
neighbouring entry, the same entry at the nearest built grid point), bracketed by doubling, and closed
by regula falsi (Illinois) on the push-out; a probe that did not capture closes by bisection. The
bracketing is bounded by its own count (the two seeds and at most ten doublings from a first step of
max(2 ps, the seeds' spread, 5% of the seed)); the closing from the bracket found is bounded by
3 + ceil(log2(bracket / resolution)) runs, at most 16. An unfinished search is an error.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from .errors import ScantError

PUSH_OUT = 0.10
RESOLUTION_PS = 0.1
MAX_RUNS = 16
FIRST_STEP_PS = 2.0
FIRST_STEP_SHARE = 0.05  # a margin far from zero starts doubling from 5% of itself
MAX_DOUBLINGS = 10  # 2 ps * 2^10 = 2 ns: past any margin of a cell in the first release


class SearchError(ScantError):
    """A search that could not finish: its bracket and runs are in the message."""


@dataclass(frozen=True)
class Probe:
    captured: bool
    push_out: float | None = None  # (clock-to-Q - relaxed) / relaxed, only on a captured run

    def passes(self, target: float) -> bool:
        return self.captured and self.push_out is not None and self.push_out <= target


@dataclass
class SearchResult:
    margin_ps: float  # the passing end of the final bracket
    bracket: tuple  # (failing x, passing x)
    runs: int
    limit: int
    trace: list = field(default_factory=list)
    bracket_runs: int = 0  # of `runs`, those spent on the seeds and the doubling


def run_limit(bracket_ps: float, resolution: float = RESOLUTION_PS) -> int:
    """3 + ceil(log2(bracket / resolution)), at most 16."""
    if bracket_ps <= resolution:
        return 3
    return min(MAX_RUNS, 3 + math.ceil(math.log2(bracket_ps / resolution)))


class _Prober:
    """Counts runs, keeps a trace, and refuses a run past the count limit."""

    def __init__(self, probe: Callable[[float], Probe], target: float, limit: int):
        self.probe, self.target, self.limit = probe, target, limit
        self.trace: list = []

    def __call__(self, x: float) -> Probe:
        if len(self.trace) >= self.limit:
            raise SearchError(f"E530 search unfinished after {len(self.trace)} runs (limit {self.limit})")
        result = self.probe(x)
        if not isinstance(result, Probe):
            raise SearchError(f"E531 probe at {x:.4g} ps returned {result!r}, not a Probe")
        self.trace.append((x, result))
        return result


def _bracket(prober: _Prober, seeds: list[float]) -> tuple[tuple, tuple]:
    """(x, probe) of a failing and a passing point, from the seeds, widened by doubling."""
    seeds = sorted({round(s, 6) for s in seeds}) or [0.0]
    tried = [(x, prober(x)) for x in seeds[:2]]
    fails = [t for t in tried if not t[1].passes(prober.target)]
    passes = [t for t in tried if t[1].passes(prober.target)]
    if fails and passes:
        fail = max(fails, key=lambda t: t[0])
        good = min(passes, key=lambda t: t[0])
        if fail[0] < good[0]:
            return fail, good
        raise SearchError(f"E532 probe passes at {good[0]:.4g} ps but fails at the larger margin "
                          f"{fail[0]:.4g} ps: the push-out is not monotone in the margin")
    spread = (seeds[-1] - seeds[0]) if len(seeds) > 1 else 0.0
    step = max(FIRST_STEP_PS, spread, FIRST_STEP_SHARE * max(abs(s) for s in seeds))
    if passes:  # all pass: move toward the tight side
        good = min(passes, key=lambda t: t[0])
        for _ in range(MAX_DOUBLINGS):
            x = good[0] - step
            r = prober(x)
            if not r.passes(prober.target):
                return (x, r), good
            good, step = (x, r), 2 * step
    else:  # all fail: move toward the relaxed side
        fail = max(fails, key=lambda t: t[0])
        for _ in range(MAX_DOUBLINGS):
            x = fail[0] + step
            r = prober(x)
            if r.passes(prober.target):
                return fail, (x, r)
            fail, step = (x, r), 2 * step
    raise SearchError(f"E533 no bracket within {MAX_DOUBLINGS} doublings from seeds {seeds}")


def _g(probe: Probe, target: float) -> float | None:
    """Distance from the target in log push-out (push-out grows about exponentially as the margin
    shrinks); None for a probe that did not capture."""
    if not probe.captured or probe.push_out is None:
        return None
    return math.log(max(probe.push_out, 1e-6)) - math.log(target)


def _extrapolate(trace: list, xf: float, xp: float, target: float) -> float | None:
    """Root of g from the two captured passing points nearest the failing end, or None."""
    passing = sorted((x, _g(p, target)) for x, p in trace if p.passes(target) and xf < x <= xp)
    if len(passing) < 2 or passing[0][1] == passing[1][1]:
        return None
    (x1, g1), (x2, g2) = passing[0], passing[1]
    return x1 - g1 * (x2 - x1) / (g2 - g1)


def find_margin(probe: Callable[[float], Probe], seeds: list[float], target: float = PUSH_OUT,
                resolution: float = RESOLUTION_PS) -> SearchResult:
    """The smallest margin (to `resolution`) at which the probe still passes."""
    prober = _Prober(probe, target, 2 + MAX_DOUBLINGS)
    (xf, pf), (xp, pp) = _bracket(prober, seeds)
    bracket_runs = len(prober.trace)
    prober.limit = bracket_runs + min(MAX_RUNS, run_limit(xp - xf, resolution))
    gf, gp = _g(pf, target), _g(pp, target)
    kept = 0  # Illinois: +1 if the passing end stayed put last time, -1 the failing end
    same_side = 0  # steps in a row that moved the same end
    try:
        while xp - xf > resolution * (1 + 1e-9):
            if same_side >= 2:
                x = (xf + xp) / 2  # a push-out shaped like a step stalls the secant: bisect once
                same_side = 0
            elif gf is not None and gf != gp:
                x = xp - gp * (xp - xf) / (gp - gf)  # regula falsi in log push-out
            else:
                x = _extrapolate(prober.trace, xf, xp, target)
                x = (xf + xp) / 2 if x is None or not math.isfinite(x) else x
            x = min(max(x, xf + resolution / 2), xp - resolution / 2)
            r = prober(x)
            if r.passes(target):
                xp, gp = x, _g(r, target)
                if kept == -1 and gf is not None:
                    gf /= 2
                same_side = same_side + 1 if kept == -1 else 1
                kept = -1
                close = x - resolution  # the crossing is likely just below: close the bracket there
            else:
                xf, gf = x, _g(r, target)
                if kept == 1:
                    gp /= 2
                same_side = same_side + 1 if kept == 1 else 1
                kept = 1
                close = x + resolution
            if xp - xf > resolution * (1 + 1e-9) and xf < close < xp and _near(x, xf, xp, gf, gp, resolution):
                r = prober(close)
                if r.passes(target):
                    xp, gp = close, _g(r, target)
                else:
                    xf, gf = close, _g(r, target)
    except SearchError as exc:
        raise SearchError(f"{exc}; bracket [{xf:.4g}, {xp:.4g}] ps") from exc
    return SearchResult(xp, (xf, xp), len(prober.trace), prober.limit, prober.trace, bracket_runs)


def _near(x: float, xf: float, xp: float, gf, gp, resolution: float) -> bool:
    """Whether the secant puts the crossing within one resolution step of the probe just made."""
    if gf is None or gp is None or gf == gp:
        return False
    root = xp - gp * (xp - xf) / (gp - gf)
    return abs(root - x) <= resolution
