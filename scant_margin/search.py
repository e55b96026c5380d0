"""Constraint search: the data-to-clock margin at which clock-to-Q is pushed out by 10% (architecture §7).

The margin x (ps) grows toward the relaxed side: setup x = t(CLK) - t(D), hold x = t(D) - t(CLK), both
at the 50% points. A probe at x either captures (with a push-out over the relaxed clock-to-Q) or does
not; it passes when it captured and the push-out is at most the target. The search is seeded (the
neighbouring entry, the same entry at the nearest built grid point), bracketed by doubling, and closed
by regula falsi (Illinois) on the push-out; a probe that did not capture closes by bisection. Its run
limit is 3 + ceil(log2(bracket / resolution)), at most 16; an unfinished search is an error.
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
    step = max(FIRST_STEP_PS, (seeds[-1] - seeds[0]) if len(seeds) > 1 else 0.0)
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


def _log_push(probe: Probe) -> float:
    """Push-out grows about exponentially as the margin shrinks: interpolate its logarithm."""
    return math.log(max(probe.push_out, 1e-6))


def _estimate(trace: list, xf: float, xp: float, target: float, resolution: float) -> float:
    """Next margin to try: log-linear in the push-out between the nearest captured points on each
    side; from the two nearest passing points when the failing end did not capture; else bisection."""
    captured = [(x, p) for x, p in trace if p.captured and p.push_out is not None and xf <= x <= xp]
    fail_side = [t for t in captured if t[1].push_out > target]
    pass_side = sorted((t for t in captured if t[1].push_out <= target), key=lambda t: t[0])
    if fail_side and pass_side:
        (x1, p1), (x2, p2) = max(fail_side, key=lambda t: t[0]), pass_side[0]
    elif len(pass_side) >= 2:
        (x1, p1), (x2, p2) = pass_side[0], pass_side[1]
    else:
        return (xf + xp) / 2
    y1, y2 = _log_push(p1), _log_push(p2)
    if y1 == y2:
        return (xf + xp) / 2
    x = x1 + (math.log(target) - y1) * (x2 - x1) / (y2 - y1)
    if not math.isfinite(x):
        return (xf + xp) / 2
    return min(max(x, xf + resolution / 2), xp - resolution / 2)


def find_margin(probe: Callable[[float], Probe], seeds: list[float], target: float = PUSH_OUT,
                resolution: float = RESOLUTION_PS) -> SearchResult:
    """The smallest margin (to `resolution`) at which the probe still passes."""
    prober = _Prober(probe, target, MAX_RUNS)
    (xf, _), (xp, _) = _bracket(prober, seeds)
    prober.limit = min(MAX_RUNS, len(prober.trace) + run_limit(xp - xf, resolution))
    try:
        while xp - xf > resolution:
            x = _estimate(prober.trace, xf, xp, target, resolution)
            passed = prober(x).passes(target)
            xf, xp = (xf, x) if passed else (x, xp)
            # an estimate close to the crossing closes the bracket with one run on its other side
            partner = x - resolution if passed else x + resolution
            if xp - xf > resolution and xf < partner < xp:
                passed = prober(partner).passes(target)
                xf, xp = (xf, partner) if passed else (partner, xp)
    except SearchError as exc:
        raise SearchError(f"{exc}; bracket [{xf:.4g}, {xp:.4g}] ps") from exc
    return SearchResult(xp, (xf, xp), len(prober.trace), prober.limit, prober.trace)
