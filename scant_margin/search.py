"""Constraint search."""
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
# Log push-out falls by 0.08 to 0.5 a ps near the crossing (DFFHQNx1 at dv50_vw500, slews 5 to 320 ps);
# a search with no slope of its neighbour's starts from 0.2 a ps.
START_SLOPE = -0.2
# A step predicted from one probe and a slope goes at most this far: the slope holds near the crossing only
MAX_PREDICTED_STEP_PS = 20.0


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
    bracket_runs: int = 0  # of `runs`, those spent before a bracket was found
    slope: float | None = None  # d(log push-out)/d(margin) near the crossing, per ps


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


def _g(probe: Probe, target: float) -> float | None:
    """Distance from the target in log push-out (it falls about linearly as the margin grows);
    None for a probe that did not capture."""
    if not probe.captured or probe.push_out is None:
        return None
    return math.log(max(probe.push_out, 1e-6)) - math.log(target)


def _secant(points: list) -> tuple[float, float] | None:
    """(root, slope) of the line through the two captured points nearest the crossing, or None."""
    near = sorted(points, key=lambda p: abs(p[1]))[:2]
    if len(near) < 2 or near[0][0] == near[1][0]:
        return None
    (x1, g1), (x2, g2) = near
    slope = (g2 - g1) / (x2 - x1)
    if not math.isfinite(slope) or slope >= 0:
        return None
    return x1 - g1 / slope, slope


def _captured(trace: list, target: float) -> list:
    return [(x, _g(p, target)) for x, p in trace if _g(p, target) is not None]


def _bracket(prober: _Prober, seeds: list[float], slope: float | None, resolution: float,
             limits: tuple[float, float]) -> tuple:
    """(x, probe) of a failing and a passing point. The first seed is probed first; from a captured
    probe the crossing is predicted by the slope (the neighbour's, else the start slope) and aimed at
    just past it; a probe that did not capture, or a prediction that went the wrong way, doubles. No
    probe lies outside `limits`, the least and greatest margin the probe can run: a step past one
    probes the limit itself, and one past a limit already probed ends the search."""
    target = prober.target
    low, high = limits
    seeds = [s for s in seeds if s is not None and math.isfinite(s)] or [0.0]
    spread = (max(seeds) - min(seeds)) if len(seeds) > 1 else 0.0
    step = max(FIRST_STEP_PS, spread, FIRST_STEP_SHARE * max(abs(s) for s in seeds))
    x = seeds[0]
    for _ in range(2 + MAX_DOUBLINGS):
        # Keep the probe within the limits
        x = min(max(x, low), high)
        if any(x == xt for xt, _ in prober.trace):
            raise SearchError(f"E534 no bracket within the probe's margins [{low:.4g}, {high:.4g}] ps from "
                              f"seeds {seeds}")
        prober(x)
        fails = [(xt, p) for xt, p in prober.trace if not p.passes(target)]
        passes = [(xt, p) for xt, p in prober.trace if p.passes(target)]
        # Stop at the first probe on the other side: every move goes toward it
        if fails and passes:
            return max(fails, key=lambda t: t[0]), min(passes, key=lambda t: t[0])

        # Predict the crossing from the captured probes, else step by doubling
        need_pass = not passes
        known = _captured(prober.trace, target)
        if len(known) == 1:
            xk, gk = known[0]
            root = xk - gk / (slope if slope is not None and slope < 0 else START_SLOPE)
        else:
            line = _secant(known)
            root = None if line is None else line[0]
        edge = max(fails)[0] if need_pass else min(passes)[0]
        aim = None if root is None else root + (resolution / 2 if need_pass else -resolution / 2)
        if aim is None or (need_pass and aim <= edge) or (not need_pass and aim >= edge) \
                or abs(aim - edge) > MAX_PREDICTED_STEP_PS:
            aim = edge + step if need_pass else edge - step
            step *= 2
        x = aim
    raise SearchError(f"E533 no bracket within {MAX_DOUBLINGS} doublings from seeds {seeds}")


def find_margin(probe: Callable[[float], Probe], seeds: list[float], target: float = PUSH_OUT,
                resolution: float = RESOLUTION_PS, slope: float | None = None,
                limits: tuple[float, float] = (-math.inf, math.inf)) -> SearchResult:
    """The smallest margin (to `resolution`) at which the probe still passes, within `limits`.

    The closing takes the crossing that the captured probes nearest to it predict: an end within a
    resolution of it is closed by one probe a resolution away, else the farther end moves to half a
    resolution past it; two moves of one end in a row, or no prediction, bisect."""
    prober = _Prober(probe, target, 2 + MAX_DOUBLINGS)
    (xf, _), (xp, _) = _bracket(prober, seeds, slope, resolution, limits)
    bracket_runs = len(prober.trace)
    prober.limit = bracket_runs + min(MAX_RUNS, run_limit(xp - xf, resolution))
    same_side = 0  # probes in a row that moved the same end
    last = None
    try:
        while xp - xf > resolution * (1 + 1e-9):
            inside = [(x, g) for x, g in _captured(prober.trace, target) if xf <= x <= xp]
            line = _secant(inside)
            if xp - xf <= 2 * resolution * (1 + 1e-9):
                x = xp - resolution  # either outcome leaves a bracket of one resolution
            elif same_side >= 2 or line is None:
                x = (xf + xp) / 2  # a step-shaped push-out stalls the secant: bisect
                same_side = 0
            else:
                # Close from an end within a resolution of the crossing, else move the farther end
                # to half a resolution past it
                root = line[0]
                if xp - root < resolution:
                    x = xp - resolution
                elif root - xf < resolution:
                    x = xf + resolution
                elif xp - root > root - xf:
                    x = root + resolution / 2
                else:
                    x = root - resolution / 2
            x = min(max(x, xf + resolution / 2), xp - resolution / 2)
            outcome = prober(x)
            moved = "pass" if outcome.passes(target) else "fail"
            same_side = same_side + 1 if moved == last else 1
            last = moved
            if moved == "pass":
                xp = x
            else:
                xf = x
    except SearchError as exc:
        raise SearchError(f"{exc}; bracket [{xf:.4g}, {xp:.4g}] ps") from exc
    line = _secant(_captured(prober.trace, target))
    return SearchResult(xp, (xf, xp), len(prober.trace), prober.limit, prober.trace, bracket_runs,
                        line[1] if line else None)
