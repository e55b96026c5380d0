"""Joint and additive guardbands"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from io import StringIO
from pathlib import Path

import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import aging
from .errors import ConfigError, ScantError
from .report import BULK_DIR, REPORT_DIR, check_run_text, save_figure, shown

PATH_COLUMNS = ("endpoint", "data_arrival_ps", "setup_ps", "slack_ps")
PAPER = "*Joint impact of BTI aging and IR-drop on timing guardbands*"
# Take the paper's figures as it states them, each with the place that states it: printed, never gated
PAPER_FIGURES = (
    ("underestimate from taking ageing and IR-drop apart, as the paper sums up its evaluation", 15.0, 25.0,
     "abstract and section II"),
    ("underestimate from leaving out ageing's amplification of the IR-drop's delay (its Fig. 12(a), the "
     "IR-Aging-1 case that this release models)", 30.0, 49.0, "section VII"),
)
NOT_TIMED = "not timed"


class GuardbandError(ScantError):
    """E98x: the guardband report."""


@dataclass(frozen=True)
class NotTimed:
    """A grid point at which a source formed no D, and why."""

    reason: str

    def __post_init__(self):
        if not isinstance(self.reason, str) or not self.reason.strip() or "\n" in self.reason:
            raise GuardbandError(f"E985 a corner not timed needs its reason on one non-empty line, "
                                 f"not {self.reason!r}")


@dataclass(frozen=True)
class Row:
    """The guardbands at one shift and window; a figure that needs a corner not timed is None."""

    dvth_mv: float
    lifetime: str
    vwin_mv: float
    joint_ps: float | None
    additive_ps: float | None
    difference_ps: float | None
    underestimate: float | None  # a fraction of the joint guardband
    not_timed: dict  # corner: reason, for each corner the row needs and the source did not time

    @property
    def corner(self) -> str:
        return aging.corner_name(self.dvth_mv, self.vwin_mv)


# ---------------------------------------------------------------- the critical path delay


def read_paths(path: Path) -> pd.DataFrame:
    """Timed paths as the STA step writes them (CSV; leading '#' lines are its header), every field as text."""
    try:
        lines = Path(path).read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as exc:
        raise GuardbandError(f"E988 timed paths {path} cannot be read: {exc}") from exc
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise GuardbandError(f"E980 timed paths {path} hold no path")
    try:
        return pd.read_csv(StringIO("".join(lines)), dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as exc:
        raise GuardbandError(f"E988 timed paths {path} are garbled: {exc}") from exc


def _ps(value, column: str, where: str) -> float:
    """One finite number of a path's column; text is read as the CSV states it."""
    if isinstance(value, bool) or value is None:
        raise GuardbandError(f"E982 {where}: {column} {value!r} is not a number")
    try:
        number = float(value.strip()) if isinstance(value, str) else float(value)
    except (TypeError, ValueError) as exc:
        raise GuardbandError(f"E982 {where}: {column} {value!r} is not a number") from exc
    if not math.isfinite(number):
        raise GuardbandError(f"E982 {where}: {column} {value!r} is not a finite number")
    return number


def critical_path(paths, where: str = "timed paths") -> tuple[str, float]:
    """The endpoint of least setup slack and its D, the data arrival plus the capture register's setup.
    Equal least slacks are broken by the greater D, then by the endpoint's name in sorted order."""
    frame = paths if isinstance(paths, pd.DataFrame) else pd.DataFrame(list(paths))
    if frame.empty:
        raise GuardbandError(f"E980 {where} hold no path")
    missing = [c for c in PATH_COLUMNS if c not in frame.columns]
    if missing:
        raise GuardbandError(f"E981 {where} lack the column(s) {', '.join(missing)}; "
                             f"they need {', '.join(PATH_COLUMNS)}")

    # Read each path
    found = []
    for number, record in enumerate(frame[list(PATH_COLUMNS)].to_dict("records"), start=1):
        place = f"{where}, path {number}"
        endpoint = record["endpoint"]
        if not isinstance(endpoint, str) or not endpoint.strip():
            raise GuardbandError(f"E982 {place}: endpoint {endpoint!r} is not a pin name")
        arrival = _ps(record["data_arrival_ps"], "data_arrival_ps", place)
        setup = _ps(record["setup_ps"], "setup_ps", place)
        slack = _ps(record["slack_ps"], "slack_ps", place)
        found.append((slack, -(arrival + setup), endpoint.strip()))

    # Take the least slack
    slack, negative_delay, endpoint = min(found)
    return endpoint, -negative_delay


def critical_delay(paths, where: str = "timed paths") -> float:
    """D of a design at one grid point, from its setup paths (see critical_path)."""
    return critical_path(paths, where)[1]


# ---------------------------------------------------------------- the guardbands


def _two_figures(value: float) -> str:
    return f"{float(f'{value:.2g}'):g}"


def lifetime_of(dvth_mv: float, grid: dict | None = None) -> str:
    """The lifetime a shift stands for by the power law, in days below one year and in years above."""
    years = aging.lifetime_years(dvth_mv, grid)
    if years < 1.0:
        days = _two_figures(years * aging.DAYS_PER_YEAR)
        return f"{days} day" if days == "1" else f"{days} days"
    count = _two_figures(years)
    return f"{count} year" if count == "1" else f"{count} years"


def _lattice(values, full: list[float], what: str) -> list[float]:
    """A reduced lattice is a part of the grid's own; any other value is refused."""
    chosen = [float(v) for v in values]
    stray = [v for v in chosen if v not in full]
    if stray or not chosen or len(set(chosen)) != len(chosen):
        raise GuardbandError(f"E986 {what} {chosen} must be distinct values of the grid's lattice {full}")
    return chosen


def _check_delays(delays: dict, grid: dict, source: str) -> None:
    if not isinstance(delays, dict):
        raise GuardbandError(f"E984 {source}: D must be given per corner, not as {type(delays).__name__}")
    for corner, value in delays.items():
        try:
            aging.grid_point(corner, grid)
        except ConfigError as exc:
            raise GuardbandError(f"E984 {source}: {exc}") from exc
        if isinstance(value, NotTimed):
            continue
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise GuardbandError(f"E984 {source}: D at {corner} is {value!r}, not a finite number of ps")
        if not value > 0:
            raise GuardbandError(f"E984 {source}: D at {corner} is {value} ps; a critical path delay is positive")


def guardbands(delays: dict, shifts=None, windows=None, grid: dict | None = None,
               source: str = "the delays given") -> list[Row]:
    """Joint, additive, their difference and the underestimate at each shift above 0 and each window, the
    windows at nominal included, against D at dv0 and the nominal window. Each corner the rows need must
    be given, as a D in ps or as NotTimed; the figures that need one not timed are None."""
    grid = grid or aging.load_grid()
    nominal = grid["supply"]["nominal_vdd_v"] * 1000.0
    lattice_shifts = [float(v) for v in grid["dvth_mv"] if float(v) > 0]
    lattice_windows = [float(v) for v in grid["vwin_mv"]]
    shifts = _lattice(lattice_shifts if shifts is None else shifts, lattice_shifts, "shifts above 0")
    windows = _lattice(lattice_windows if windows is None else windows, lattice_windows, "windows")
    _check_delays(delays, grid, source)

    # Name the corners of each row
    reference = aging.corner_name(0, nominal)
    needs = {}
    for shift in shifts:
        for window in sorted(windows, reverse=True):
            joint = (aging.corner_name(shift, window), reference)
            additive = (aging.corner_name(shift, nominal), reference, aging.corner_name(0, window))
            needs[(shift, window)] = (joint, additive)

    # Refuse a corner not given
    order = [p.name for p in aging.grid_points(grid)]
    wanted = {c for joint, additive in needs.values() for c in joint + additive}
    missing = sorted(wanted - set(delays), key=order.index)
    if missing:
        raise GuardbandError(f"E983 {source}: no D is given at {', '.join(missing)}, which the guardband rows "
                             "need; give each as a D in ps or as not timed with its reason")

    # Form each row
    rows = []
    for (shift, window), (joint_corners, additive_corners) in needs.items():
        not_timed = {c: delays[c].reason for c in dict.fromkeys(joint_corners + additive_corners)
                     if isinstance(delays[c], NotTimed)}
        joint = additive = difference = underestimate = None
        if not any(c in not_timed for c in joint_corners):
            aged_window, fresh_nominal = (delays[c] for c in joint_corners)
            joint = aged_window - fresh_nominal
        if not any(c in not_timed for c in additive_corners):
            aged_nominal, fresh_nominal, fresh_window = (delays[c] for c in additive_corners)
            additive = (aged_nominal - fresh_nominal) + (fresh_window - fresh_nominal)
        if joint is not None and additive is not None:
            difference = joint - additive
            underestimate = difference / joint if joint != 0 else None
        rows.append(Row(shift, lifetime_of(shift, grid), window, joint, additive, difference, underestimate,
                        not_timed))
    return rows


def summary(rows: list[Row], nominal_mv: float) -> dict:
    """Average and largest underestimate over the rows below the nominal window, where a droop acts."""
    drooped = [r for r in rows if r.vwin_mv < nominal_mv and r.underestimate is not None]
    if not drooped:
        return {"count": 0, "average": None, "largest": None, "at": ""}
    largest = max(drooped, key=lambda r: (r.underestimate, -r.dvth_mv, r.vwin_mv))
    return {"count": len(drooped), "average": sum(r.underestimate for r in drooped) / len(drooped),
            "largest": largest.underestimate, "at": largest.corner}


# ---------------------------------------------------------------- the report


def _ps_text(value: float | None) -> str:
    return NOT_TIMED if value is None else f"{value:.2f}"


def _pct_text(value: float | None) -> str:
    return "—" if value is None else f"{100 * value:+.1f}%"


def _row_note(row: Row) -> str:
    if row.not_timed:
        return f"{NOT_TIMED} at {', '.join(row.not_timed)}"
    if row.underestimate is None:
        return "joint is 0, no underestimate"
    return ""


def _delay_table(delays: dict, grid: dict) -> list[str]:
    """D per grid point: shifts down, windows across."""
    windows = [float(v) for v in grid["vwin_mv"]]
    lines = ["| shift (mV) | lifetime | " + " | ".join(f"D at {w:g} mV (ps)" for w in windows) + " |",
             "|---|---|" + "---|" * len(windows)]
    for shift in (float(v) for v in grid["dvth_mv"]):
        cells = []
        for window in windows:
            value = delays.get(aging.corner_name(shift, window))
            cells.append("—" if value is None else NOT_TIMED if isinstance(value, NotTimed) else f"{value:.2f}")
        lifetime = lifetime_of(shift, grid) if shift > 0 else "fresh"
        lines.append(f"| {shift:g} | {lifetime} | {' | '.join(cells)} |")
    return lines


def source_markdown(source: str, delays, rows: list[Row], read: str, grid: dict) -> list[str]:
    lines = [f"## {source}", "", f"Read: {read}.", ""]
    if isinstance(delays, NotTimed):
        return lines + [f"No D was formed from {source}, because {delays.reason}", ""]
    lines += [*_delay_table(delays, grid), "",
              "| shift (mV) | lifetime | window (mV) | joint (ps) | additive (ps) | difference (ps) "
              "| underestimate | note |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.dvth_mv:g} | {row.lifetime} | {row.vwin_mv:g} | {_ps_text(row.joint_ps)} | "
                     f"{_ps_text(row.additive_ps)} | {_ps_text(row.difference_ps)} | "
                     f"{_pct_text(row.underestimate)} | {_row_note(row)} |")
    order = [p.name for p in aging.grid_points(grid)]
    reasons = {c: r for row in rows for c, r in row.not_timed.items()}
    if reasons:
        reasons = {c: reasons[c] for c in sorted(reasons, key=order.index)}
        lines += ["", "These grid points were not timed:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in reasons.items()]
    return lines + [""]


def markdown(sources: dict, results: dict, run: str, inputs: dict, design: str, plot: str, grid: dict) -> str:
    nominal = grid["supply"]["nominal_vdd_v"] * 1000.0
    law = grid["lifetime"]
    read = "; ".join(f"{source}: {inputs[source]}" for source in sources)
    lines = [f"Generated by scant_margin/guardband.py from {read}. Do not edit it by hand.", "",
             f"# Timing guardbands of {design}", "", f"Run: {run}.", "",
             f"This report sets the joint guardband of {design} beside the additive one at each grid point. "
             "D is the critical path delay, the data arrival plus the capture register's setup time at the "
             "endpoint of least setup slack, taken the same way at every grid point. For a shift dvth and a "
             f"window W, the joint guardband is D(dvth, W) − D(0, {nominal:g}). The additive guardband is the "
             f"ageing part D(dvth, {nominal:g}) − D(0, {nominal:g}) plus the droop part D(0, W) − "
             f"D(0, {nominal:g}). The underestimate is (joint − additive) / joint, so a positive figure is the "
             "share of the joint guardband that you miss when you add the two parts. A shift stands for the "
             f"lifetime given by the power law dvth = {law['anchor_mv']:g} mV · (t / {law['anchor_years']:g} "
             f"year)^(1/{law['time_exponent_inverse']:g}) of {PAPER}, section IV-B.", "",
             f"The average and the largest underestimate are taken over the rows below {nominal:g} mV, where a "
             f"droop acts. At {nominal:g} mV the two guardbands are equal by their definition.", "",
             "| source | rows formed | average underestimate | largest underestimate |", "|---|---|---|---|"]
    for source in sources:
        if isinstance(sources[source], NotTimed):
            lines.append(f"| {source} | 0 | no D | no D |")
            continue
        figures = summary(results[source], nominal)
        largest = "—" if figures["largest"] is None else f"{_pct_text(figures['largest'])} at {figures['at']}"
        lines.append(f"| {source} | {figures['count']} | {_pct_text(figures['average'])} | {largest} |")
    lines += ["", "The paper reports the figures below for a 45 nm processor. They are printed "
              "beside ours for comparison, and no check is made against them.", "",
              "| the paper's figure | average | largest | where the paper states it |", "|---|---|---|---|"]
    lines += [f"| {what} | {average:g}% | {largest:g}% | {where} |" for what, average, largest, where in PAPER_FIGURES]
    lines += ["", f"A plot of the joint against the additive guardband over the grid is written to {plot}, "
              "not committed.", ""]
    for source in sources:
        lines += source_markdown(source, sources[source], results.get(source, []), inputs[source], grid)
    return "\n".join(lines)


def _write_text(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def draw(results: dict, path: Path, caption: str, nominal_mv: float) -> Path | None:
    """Joint against additive guardband, one marker per source, the line of equal guardbands drawn."""
    points = {source: [(r.additive_ps, r.joint_ps) for r in rows
                       if r.joint_ps is not None and r.additive_ps is not None and r.vwin_mv < nominal_mv]
              for source, rows in results.items()}
    if not any(points.values()):
        path.unlink(missing_ok=True)
        return None
    fig = Figure(figsize=(6.4, 4.8))
    FigureCanvasAgg(fig)
    ax = fig.subplots()
    for (source, pairs), marker in zip(points.items(), "osD^v"):
        if pairs:
            ax.plot([a for a, _ in pairs], [j for _, j in pairs], marker=marker, linestyle="none", fillstyle="none",
                    label=f"{source} ({len(pairs)})")
    every = [v for pairs in points.values() for pair in pairs for v in pair]
    low, high = min(0.0, *every), max(every)
    ax.plot([low, high], [low, high], color="grey", linewidth=0.8, label="joint = additive")
    ax.set_xlabel("additive guardband, ps")
    ax.set_ylabel("joint guardband, ps")
    ax.set_title(f"joint against additive below {nominal_mv:g} mV")
    ax.legend()
    return save_figure(fig, path, caption)


def write_guardband_report(sources: dict, run: str, report_dir: Path | None = None, bulk_dir: Path | None = None,
                           *, design: str, inputs: dict, grid: dict | None = None) -> list[Path]:
    """reports/guardband.md and its plot from D per grid point of each source (a source with no D at all is
    given as NotTimed). inputs names, per source, what was read to form its D."""
    report_dir, bulk_dir = Path(report_dir or REPORT_DIR), Path(bulk_dir or BULK_DIR)
    run = check_run_text(run)
    grid = grid or aging.load_grid()

    # Check the sources and what each read
    if not isinstance(sources, dict) or not sources:
        raise GuardbandError("E987 the guardband report needs at least one source of D")
    for name, text in [("design", design), *((f"source {s!r}", s) for s in sources)]:
        if not isinstance(text, str) or not text.strip() or "\n" in text:
            raise GuardbandError(f"E987 the {name} must be named on one non-empty line, not {text!r}")
    unnamed = [s for s in sources if not isinstance(inputs.get(s), str) or not inputs[s].strip()]
    if unnamed:
        raise GuardbandError(f"E987 the inputs read are not named for {', '.join(unnamed)}")

    # Form each source's rows
    results = {s: guardbands(d, grid=grid, source=s) for s, d in sources.items() if not isinstance(d, NotTimed)}

    # Write the report, then the plot
    nominal = grid["supply"]["nominal_vdd_v"] * 1000.0
    plot = bulk_dir / "guardband.png"
    text = markdown(sources, results, run, inputs, design, shown(plot), grid)
    written = [_write_text(report_dir / "guardband.md", text)]
    caption = (f"generated by scant_margin/guardband.py from "
               f"{'; '.join(f'{s}: {inputs[s]}' for s in sources)}; {run}")
    drawn = draw(results, plot, caption, nominal)
    return written + ([drawn] if drawn else [])
