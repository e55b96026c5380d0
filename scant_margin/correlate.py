"""Test design through Yosys and OpenSTA"""
from __future__ import annotations

import csv
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import aging, derate, derate_writer, kit, liberty
from .errors import LibertyError, ScantError

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = Path(__file__).resolve().parent
DESIGN_DIR = ROOT / "tests" / "cases" / "design_ci"
OUT_DIR = ROOT / "build" / "correlate"
MAP_SCRIPT = PACKAGE / "yosys" / "map_design.ys"
PATHS_TCL = PACKAGE / "sta" / "worst_paths.tcl"
RUNS = ("aged", "derated", "nominal")
CHECKS = ("setup", "hold")
PATH_DELAY = {"setup": "max", "hold": "min"}
CHECK_ROW = {"setup": "library setup time", "hold": "library hold time"}
# The SDCs of the designs group register-to-register paths under this name
PATH_GROUP = "reg2reg"
PATH_COUNT = 10
ANALYSES = ("early", "late")
TIMEOUT_S = 300
# Yosys's abc hangs on this machine where TERM is unset or dumb and TMPDIR is long
YOSYS_ENV = {"TMPDIR": "/tmp", "TERM": "xterm"}
UNITS = ("time 1ps", "capacitance 1fF")
PATH_FIELDS = ("corner", "run", "check", "rank", "startpoint", "endpoint", "path_group", "launch_pin",
               "launch_edge", "capture_pin", "capture_edge", "capture_slew_ps", "stages", "arrival_ps",
               "required_ps", "slack_ps", "check_ps")
STAGE_FIELDS = ("rank", "stage", "instance", "cell", "from_pin", "from_edge", "from_slew_ps", "to_pin", "to_edge",
                "delay_ps", "slew_ps", "load_ff", "arrival_ps")


class CorrelateError(ScantError):
    """E970-E979: the test design through Yosys and OpenSTA."""


# ---------------------------------------------------------------- results


@dataclass(frozen=True)
class Stage:
    """One cell arc of a timed path as OpenSTA reports it (ps, fF)."""

    instance: str
    cell: str
    from_pin: str
    from_edge: str  # "rise" | "fall"
    from_slew_ps: float
    to_pin: str
    to_edge: str
    delay_ps: float
    slew_ps: float
    load_ff: float
    arrival_ps: float


@dataclass(frozen=True)
class TimedPath:
    """One path of a check: its ends, times and stages (ps). check_ps is the capture register's setup or
    hold time as OpenSTA applies it, so that arrival plus setup time is the path's delay D."""

    check: str  # "setup" | "hold"
    rank: int
    startpoint: str
    endpoint: str
    path_group: str
    launch_pin: str
    launch_edge: str
    capture_pin: str
    capture_edge: str
    capture_slew_ps: float
    arrival_ps: float
    required_ps: float
    slack_ps: float
    check_ps: float
    stages: tuple[Stage, ...]


@dataclass(frozen=True)
class StaRun:
    """One OpenSTA run of a design at a grid point and the files it wrote."""

    name: str  # "aged" | "derated" | "nominal"
    corner: str
    libraries: tuple[Path, ...]
    netlist: Path
    sdc: Path
    derate_sdc: Path | None
    setup: tuple[TimedPath, ...]
    hold: tuple[TimedPath, ...]
    files: dict = field(default_factory=dict)

    def paths(self, check: str) -> tuple[TimedPath, ...]:
        return {"setup": self.setup, "hold": self.hold}[check]


@dataclass(frozen=True)
class CornerTiming:
    """The runs of a design at one grid point. A run that did not run names, in not_timed, the pending
    rows that are its reasons: a cell's row where a library lacks a cell of the design, the rows of the
    -cell_delay lines that the SDC lacks for the derated run."""

    corner: str
    cells: tuple[str, ...]
    runs: dict
    not_timed: dict
    check_lines_missing: tuple[str, ...]
    notes: tuple[str, ...]

    @property
    def timed(self) -> bool:
        return "aged" in self.runs

    @property
    def derate_timed(self) -> bool:
        return "derated" in self.runs


# ---------------------------------------------------------------- inputs


def nominal_corner() -> str:
    """The kit's own grid point: no shift, the whole nominal supply."""
    supply = aging.load_grid()["supply"]
    return aging.corner_name(0, round(1000.0 * supply["nominal_vdd_v"], 6))


def design_files(design_dir: Path) -> tuple[str, Path, Path]:
    """A design folder's top (the folder's name), its Verilog and its SDC."""
    design_dir = Path(design_dir)
    top = design_dir.name
    verilog, sdc = design_dir / f"{top}.v", design_dir / f"{top}.sdc"
    for path in (verilog, sdc):
        if not path.is_file():
            raise CorrelateError(f"E971 design {top}: {path} is missing")
    return top, verilog, sdc


def _tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise CorrelateError(f"E970 {name} is not on PATH: the design cannot be mapped or timed")
    return found


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def _parsed(path: Path):
    """A written library, parsed; a missing or garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise CorrelateError(f"E971 library {path} is missing")
    try:
        return liberty.read_library(path)
    except LibertyError as exc:
        raise CorrelateError(f"E971 library {path} cannot be read: {exc}") from exc


def library_cells(path: Path) -> tuple[str, ...]:
    """The cells of a written library."""
    try:
        return tuple(liberty.cell_names(_parsed(path), Path(path)))
    except LibertyError as exc:
        raise CorrelateError(f"E971 library {path} cannot be read: {exc}") from exc


def pending_cell_key(cell: str, corner: str) -> str:
    """The row of a cell left out of a grid point's library."""
    return f"ci:liberty:{cell}/{corner}/present"


def pending_line_key(cell_class: str, kind: str, early_late: str, edge: str, corner: str) -> str:
    """The row of a derate line left out of a grid point's SDC, as the derates step names it."""
    return derate_writer.pending_key({"class": cell_class, "kind": kind, "early_late": early_late, "edge": edge,
                                      "corner": corner})


# ---------------------------------------------------------------- the genlib of a library


FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!*&+|()]))")
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def _genlib_function(text: str, inputs: set, where: str) -> str:
    """A Liberty function as genlib writes it: pins, !, * and + with parentheses; anything else is refused."""
    out, position = [], 0
    stripped = text.strip()
    while position < len(stripped):
        match = FUNCTION_TOKEN.match(stripped, position)
        if match is None:
            raise CorrelateError(f"E971 {where}: function '{text}' holds '{stripped[position:].strip()[:1]}', "
                                 "which the genlib form of this tool does not take")
        name, operator = match.groups()
        if name is not None:
            if name not in inputs:
                raise CorrelateError(f"E971 {where}: function '{text}' names {name}, no input pin of the cell")
            if out and (out[-1] not in "!*+("):
                raise CorrelateError(f"E971 {where}: function '{text}' joins two operands without an operator")
            out.append(name)
        else:
            out.append({"&": "*", "|": "+"}.get(operator, operator))
        position = match.end()
    if not out:
        raise CorrelateError(f"E971 {where}: function is empty")
    return "".join(f" {t} " if t in "*+" else t for t in out)


def _number(value, what: str, where: str) -> float:
    try:
        number = float(_unquote(value))
    except (TypeError, ValueError) as exc:
        raise CorrelateError(f"E971 {where}: {what} '{value}' is not a number") from exc
    if not math.isfinite(number) or number < 0:
        raise CorrelateError(f"E971 {where}: {what} {number} is not a finite number at or above zero")
    return number


def genlib_text(path: Path) -> str:
    """The combinational cells of a written library in genlib form: name, area, function, each input's
    phase and capacitance, the output's max_capacitance; unit delays, so that ABC maps for depth and area."""
    path = Path(path)
    library = _parsed(path)
    lines = [f"# Combinational cells of {path.name} for ABC (written by scant_margin/correlate.py)"]
    for cell in library.get_groups("cell"):
        if not cell.args:
            raise CorrelateError(f"E971 library {path}: a cell group has no name")
        name = _unquote(cell.args[0])
        where = f"library {path} cell {name}"
        if any(cell.get_groups(g) for g in SEQUENTIAL_GROUPS) or cell["clock_gating_integrated_cell"] is not None:
            continue
        if cell["dont_use"] is not None and _unquote(cell["dont_use"]) == "true":
            continue
        pins = {_unquote(p.args[0]): p for p in cell.get_groups("pin") if p.args}
        inputs = {n for n, p in pins.items() if p["direction"] is not None and _unquote(p["direction"]) == "input"}
        outputs = [n for n, p in pins.items() if p["direction"] is not None and _unquote(p["direction"]) == "output"]
        if len(outputs) != 1 or pins[outputs[0]]["function"] is None:
            raise CorrelateError(f"E971 {where}: a combinational cell needs one output pin with a function, "
                                 f"not {outputs}")
        output = pins[outputs[0]]
        if cell["area"] is None or output["max_capacitance"] is None:
            raise CorrelateError(f"E971 {where} states no area or no max_capacitance on {outputs[0]}")
        area = _number(cell["area"], "area", where)
        max_load = _number(output["max_capacitance"], "max_capacitance", where)
        function = _genlib_function(_unquote(output["function"]), inputs, where)
        lines.append(f"GATE {name} {area:.10g} {outputs[0]}={function};")

        # Take each input's phase from its timing sense
        senses = {}
        for timing in output.get_groups("timing"):
            if timing["related_pin"] is not None and timing["timing_sense"] is not None:
                senses[_unquote(timing["related_pin"])] = _unquote(timing["timing_sense"])
        for pin in sorted(inputs):
            if pins[pin]["capacitance"] is None:
                raise CorrelateError(f"E971 {where} pin {pin} states no capacitance")
            load = _number(pins[pin]["capacitance"], "capacitance", f"{where} pin {pin}")
            phase = {"negative_unate": "INV", "positive_unate": "NONINV"}.get(senses.get(pin), "UNKNOWN")
            lines.append(f"PIN {pin} {phase} {load:.10g} {max_load:.10g} 1 0 1 0")
    if len(lines) == 1:
        raise CorrelateError(f"E971 library {path} holds no combinational cell for ABC to map to")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the mapped netlist


INSTANCE_RE = re.compile(r"^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$", re.S)
DECLARATIONS = ("input", "output", "inout", "wire", "assign")
MISSING_MODULE_RE = re.compile(r"Module `\\?([^']+)' referenced in module `[^']*' in cell `[^']*' is not part of "
                               r"the design")
UNMAPPED_FLOP_RE = re.compile(r"\(type (\$\w+)\) cannot be legalized")


def netlist_cells(path: Path, top: str) -> dict[str, int]:
    """The cell instances of a written netlist by type; the netlist must hold one module, the top, made of
    declarations, assignments and instances only."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CorrelateError(f"E973 mapped netlist {path} cannot be read: {exc}") from exc
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)", text)
    if modules != [top] or text.count("endmodule") != 1:
        raise CorrelateError(f"E973 mapped netlist {path} holds modules {modules}, not {top} alone")
    body = text.split("endmodule")[0]
    body = body[body.index(";") + 1:]
    counts: dict[str, int] = {}
    for statement in (s.strip() for s in body.split(";")):
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE_RE.match(statement)
        if match is None:
            raise CorrelateError(f"E973 mapped netlist {path} holds '{' '.join(statement.split())[:80]}', "
                                 "which no cell of the library implements")
        cell = match.group(1).lstrip("\\")
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def stat_cells(output: str, where: str) -> dict[str, int]:
    """The cells of Yosys's last statistics, by type."""
    if "Printing statistics." not in output:
        raise CorrelateError(f"E972 {where}: Yosys printed no statistics")
    lines = output.split("Printing statistics.")[-1].splitlines()
    total = next((k for k, line in enumerate(lines) if re.match(r"^\s+\d+\s+(?:\S+\s+)?cells$", line)), None)
    if total is None:
        raise CorrelateError(f"E972 {where}: Yosys's statistics hold no cell count")
    counts = {}
    for line in lines[total + 1:]:
        match = re.match(r"^\s+(\d+)\s+(?:\S+\s+)?(\S+)$", line)
        if match is None or line.strip().startswith(("Chip area", "Area for")):
            break
        counts[match.group(2)] = int(match.group(1))
    if sum(counts.values()) != int(lines[total].split()[0]):
        raise CorrelateError(f"E972 {where}: Yosys's statistics list {sum(counts.values())} cells of "
                             f"{lines[total].split()[0]}")
    return counts


def _write_atomic(path: Path, text: str) -> None:
    """Write under a temporary name, then rename, so that a reader never sees a partial file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    with os.fdopen(handle, "w") as fh:
        fh.write(text)
    Path(temporary).replace(path)


def map_with(library: Path, design_dir: Path, folder: Path) -> Path:
    """Map a design with one written library into a folder; the netlist uses the library's cells only."""
    top, verilog, _ = design_files(design_dir)
    library, folder = Path(library).resolve(), Path(folder)
    cells = set(library_cells(library))
    yosys = _tool("yosys")
    folder.mkdir(parents=True, exist_ok=True)

    # Fill the script
    with tempfile.TemporaryDirectory(prefix="map_", dir=folder) as work:
        work = Path(work)
        genlib, mapped = work / f"{library.stem}.genlib", work / f"{top}.mapped.v"
        genlib.write_text(genlib_text(library))
        for value in (library, verilog, genlib, mapped):
            if re.search(r"\s", str(value)):
                raise CorrelateError(f"E971 path '{value}' holds a space, which a Yosys script cannot take")
        script = work / f"{top}.map.ys"
        script.write_text(Template(MAP_SCRIPT.read_text()).substitute(
            liberty=library, design=Path(verilog).resolve(), top=top, genlib=genlib, mapped=mapped))

        # Map the design
        try:
            proc = subprocess.run([yosys, "-s", str(script)], capture_output=True, text=True, timeout=TIMEOUT_S,
                                  env=dict(os.environ, **YOSYS_ENV))
        except subprocess.TimeoutExpired as exc:
            raise CorrelateError(f"E972 Yosys did not map {top} with {library} within {TIMEOUT_S} s") from exc
        output = proc.stdout + proc.stderr
        _write_atomic(folder / f"{top}.yosys.log", output)
        missing = sorted(set(MISSING_MODULE_RE.findall(output)))
        if missing:
            raise CorrelateError(f"E973 library {library} lacks {', '.join(missing)}, which {top} instantiates "
                                 f"(Yosys, {folder / f'{top}.yosys.log'})")
        unmapped = sorted(set(UNMAPPED_FLOP_RE.findall(output)))
        if unmapped:
            raise CorrelateError(f"E973 library {library} lacks a register cell for the {', '.join(unmapped)} of "
                                 f"{top}: dfflibmap maps none (Yosys, {folder / f'{top}.yosys.log'})")
        warnings = [line for line in output.splitlines() if line.startswith(("Warning", "ERROR"))]
        if proc.returncode != 0 or warnings or not mapped.is_file():
            raise CorrelateError(f"E972 Yosys mapped {top} with {library} with exit {proc.returncode}"
                                 + (f" and {warnings[:3]}" if warnings else "") + f":\n{output[-1500:]}")

        # Check the cells against the library
        found, listed = netlist_cells(mapped, top), stat_cells(output, f"Yosys mapping {top} with {library}")
        foreign = sorted((set(found) | set(listed)) - cells)
        if foreign:
            raise CorrelateError(f"E973 {top} mapped with {library} uses {', '.join(foreign)}, which the library "
                                 "lacks")
        if found != listed:
            raise CorrelateError(f"E973 {top} mapped with {library}: the netlist holds {found}, Yosys's "
                                 f"statistics {listed}")

        # Keep the netlist, the genlib and the script as they would run from the folder
        _write_atomic(folder / genlib.name, genlib.read_text())
        _write_atomic(folder / script.name, Template(MAP_SCRIPT.read_text()).substitute(
            liberty=library, design=Path(verilog).resolve(), top=top, genlib=folder.resolve() / genlib.name,
            mapped=folder.resolve() / mapped.name))
        _write_atomic(folder / mapped.name, mapped.read_text())
    return folder / mapped.name


def map_design(corner: str, design_dir: Path = DESIGN_DIR, out_dir: Path = OUT_DIR,
               lib_dir: Path = liberty.LIB_DIR) -> Path:
    """Map a design with the library of a grid point: out_dir/CORNER/TOP.mapped.v."""
    aging.grid_point(corner)
    return map_with(liberty.lib_path(corner, lib_dir), design_dir, Path(out_dir) / corner)


# ---------------------------------------------------------------- OpenSTA's report


NUMBER_RE = re.compile(r"-?\d+\.\d+")
CLOCK_EDGE_RE = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
PIN_RE = re.compile(r"^(\S+) \((.+)\)$")
EDGE = {"^": "rise", "v": "fall"}
KNOWN_ROWS = ("clock network delay (propagated)", "clock network delay (ideal)", "clock reconvergence pessimism",
              "clock uncertainty", "input external delay", "output external delay", "data arrival time",
              "data required time", "library setup time", "library hold time", "slack (MET)", "slack (VIOLATED)")
COLUMNS = ("Cap", "Slew", "Delay", "Time")


@dataclass(frozen=True)
class _Row:
    values: dict
    edge: str | None
    text: str


def _columns(header: str, where: str) -> dict[str, int]:
    words = header.split()
    if words != [*COLUMNS, "Description"]:
        raise CorrelateError(f"E975 {where}: header '{header.strip()}' is not {' '.join(COLUMNS)} Description")
    return {name: header.index(name) + len(name) for name in COLUMNS}


def _row(line: str, ends: dict, where: str) -> _Row:
    """A report line: its numbers by column (matched on the column's right edge), its edge and its text."""
    split = ends["Time"]
    values = {}
    for match in NUMBER_RE.finditer(line[:split]):
        column = next((name for name, end in ends.items() if end == match.end()), None)
        if column is None or column in values:
            raise CorrelateError(f"E975 {where}: '{line.strip()}' holds {match.group()} under no column")
        values[column] = float(match.group())
    if NUMBER_RE.sub("", line[:split]).strip():
        raise CorrelateError(f"E975 {where}: '{line.strip()}' is not a row of numbers and a description")
    rest = line[split:]
    match = re.match(r"^ ([\^v]) (.+)$", rest)
    if match:
        return _Row(values, EDGE[match.group(1)], match.group(2).strip())
    return _Row(values, None, rest.strip())


def _path(block: list[str], check: str, rank: int, where: str) -> TimedPath:
    """One path of a full report with slew, cap and input pins."""
    head = {}
    for line in block[:4]:
        key, _, value = line.partition(": ")
        head[key] = value.strip()
    for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        if key not in head:
            raise CorrelateError(f"E975 {where}: path {rank} has no '{key}' line")
    if head["Path Type"] != PATH_DELAY[check]:
        raise CorrelateError(f"E975 {where}: path {rank} is of type {head['Path Type']}, not {PATH_DELAY[check]}")
    header = next((k for k, line in enumerate(block) if line.strip().endswith("Description")), None)
    if header is None or not block[header + 1].startswith("---"):
        raise CorrelateError(f"E975 {where}: path {rank} has no column header")
    ends = _columns(block[header], where)

    # Read the rows in their three parts
    parts, part = [[], [], []], 0
    for line in block[header + 2:]:
        if not line.strip():
            continue
        if line.startswith("---"):
            part = 2
            continue
        row = _row(line, ends, f"{where} path {rank}")
        pin = PIN_RE.match(row.text) if row.edge else None
        known = row.text in KNOWN_ROWS or CLOCK_EDGE_RE.match(row.text) or pin
        if not known:
            raise CorrelateError(f"E975 {where} path {rank}: '{line.strip()}' is a row this tool does not read")
        parts[part].append((row, pin))
        if part == 0 and row.text == "data arrival time":
            part = 1
    arrival_rows, required_rows, summary = parts

    def single(rows, text, column="Time"):
        found = [r for r, _ in rows if r.text == text]
        if len(found) != 1 or column not in found[0].values:
            raise CorrelateError(f"E975 {where} path {rank}: {len(found)} '{text}' rows with a {column} value")
        return found[0].values[column]

    arrival = single(arrival_rows, "data arrival time")
    required = single(required_rows, "data required time")
    slack = [r for r, _ in summary if r.text.startswith("slack (")]
    if len(slack) != 1 or "Time" not in slack[0].values:
        raise CorrelateError(f"E975 {where} path {rank}: no slack row")
    margin = single(required_rows, CHECK_ROW[check], "Delay")
    check_ps = -margin if check == "setup" else margin

    # Pair the pins of one instance into stages
    points = [(row, pin) for row, pin in arrival_rows if pin is not None]
    if len(points) < 2:
        raise CorrelateError(f"E975 {where} path {rank}: {len(points)} pins on the data path")
    stages, k = [], 0
    while k < len(points) - 1:
        (first, first_pin), (second, second_pin) = points[k], points[k + 1]
        a, b = first_pin.group(1).rpartition("/"), second_pin.group(1).rpartition("/")
        if a[0] and a[0] == b[0]:
            for row, name in ((first, "Slew"), (second, "Slew"), (second, "Delay"), (second, "Cap"),
                              (second, "Time")):
                if name not in row.values:
                    raise CorrelateError(f"E975 {where} path {rank}: {row.text} has no {name} value")
            stages.append(Stage(a[0], second_pin.group(2), first_pin.group(1), first.edge, first.values["Slew"],
                                second_pin.group(1), second.edge, second.values["Delay"], second.values["Slew"],
                                second.values["Cap"], second.values["Time"]))
            k += 2
        else:
            k += 1
    launch, capture = points[0], points[-1]
    if "Slew" not in capture[0].values:
        raise CorrelateError(f"E975 {where} path {rank}: endpoint {capture[1].group(1)} has no slew")
    if not stages or stages[0].from_pin != launch[1].group(1):
        raise CorrelateError(f"E975 {where} path {rank}: the data path does not begin with a cell arc")
    if abs(capture[0].values.get("Time", math.nan) - arrival) > 1e-3:
        raise CorrelateError(f"E975 {where} path {rank}: endpoint at {capture[0].values.get('Time')} ps, data "
                             f"arrival {arrival} ps")
    return TimedPath(check, rank, head["Startpoint"].split(" (")[0], head["Endpoint"].split(" (")[0],
                     head["Path Group"], launch[1].group(1), launch[0].edge, capture[1].group(1), capture[0].edge,
                     capture[0].values["Slew"], arrival, required, slack[0].values["Time"], check_ps, tuple(stages))


def parse_report(text: str, where: str) -> dict[str, tuple[TimedPath, ...]]:
    """The setup and hold paths of a worst_paths.tcl run."""
    for unit in UNITS:
        if not re.search(rf"^\s*{unit}$", text, re.M):
            raise CorrelateError(f"E975 {where}: OpenSTA does not report '{unit}'")
    markers = {check: f"scant-margin: {check} paths\n" for check in CHECKS}
    for marker in markers.values():
        if text.count(marker) != 1:
            raise CorrelateError(f"E975 {where}: the report holds {text.count(marker)} '{marker.strip()}' sections")
    out = {}
    for check, marker in markers.items():
        section = text.split(marker)[1].split("scant-margin: ")[0]
        blocks = [b for b in re.split(r"^(?=Startpoint: )", section, flags=re.M) if b.strip()]
        if not blocks or not blocks[0].startswith("Startpoint: "):
            raise CorrelateError(f"E975 {where}: the {check} section holds no path: "
                                 f"'{section.strip()[:80]}'")
        out[check] = tuple(_path(b.splitlines(), check, k, where) for k, b in enumerate(blocks, 1))
    return out


def _tcl_list(paths) -> str:
    for path in paths:
        if re.search(r"[\s{}\\]", str(path)):
            raise CorrelateError(f"E971 path '{path}' holds a space, a brace or a backslash")
    return " ".join(f"{{{p}}}" for p in paths)


def run_sta(libraries, netlist: Path, top: str, sdc: Path, derate_sdc: Path | None = None,
            log: Path | None = None) -> dict[str, tuple[TimedPath, ...]]:
    """OpenSTA's worst register-to-register setup and hold paths of a mapped design; any warning, error
    or unread line fails."""
    libraries = tuple(Path(p) for p in libraries)
    for path in (*libraries, netlist, sdc) + ((derate_sdc,) if derate_sdc else ()):
        if not Path(path).is_file():
            raise CorrelateError(f"E971 {path} is missing: OpenSTA cannot time {top}")
    sta = _tool("sta")
    env = dict(os.environ, LIBERTY=_tcl_list(libraries), NETLIST=str(netlist), TOP=top, SDC=str(sdc),
               DERATE_SDC=str(derate_sdc or ""), GROUP=PATH_GROUP, PATHS=str(PATH_COUNT))
    where = f"OpenSTA on {netlist} over {', '.join(str(p) for p in libraries)}" + \
        (f" with {derate_sdc}" if derate_sdc else "")
    try:
        proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(PATHS_TCL)], env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise CorrelateError(f"E974 {where} did not finish within {TIMEOUT_S} s") from exc
    text = proc.stdout
    if log is not None:
        _write_atomic(Path(log), text)
    flagged = [line for line in text.splitlines() if re.match(r"^(Warning|Error)\b", line)]
    read = (f"scant-margin: read derates {Path(derate_sdc).name}" in text) if derate_sdc else \
        ("scant-margin: read derates" not in text)
    if proc.returncode != 0 or flagged or "scant-margin: done" not in text or not read:
        raise CorrelateError(f"E974 {where} ended with exit {proc.returncode}"
                             + (f" and {flagged[:3]}" if flagged else "") + f":\n{text[-1500:]}")
    return parse_report(text, where)


# ---------------------------------------------------------------- CSV of paths


def _text(value) -> str:
    return f"{value:.4f}" if isinstance(value, float) else str(value)


def write_paths(paths, corner: str, run: str, path_csv: Path) -> tuple[Path, Path]:
    """A run's paths of one check as CSV, and their stages beside them (PATH.stages.csv)."""
    path_csv = Path(path_csv)
    stages_csv = path_csv.with_name(path_csv.name.replace(".csv", ".stages.csv"))
    path_rows = [dict(vars(p), corner=corner, run=run, stages=len(p.stages)) for p in paths]
    stage_rows = [dict(vars(s), rank=p.rank, stage=n) for p in paths for n, s in enumerate(p.stages, 1)]
    for target, fields, rows in ((path_csv, PATH_FIELDS, path_rows), (stages_csv, STAGE_FIELDS, stage_rows)):
        lines = [",".join(fields)] + [",".join(_csv_cell(_text(row[k])) for k in fields) for row in rows]
        _write_atomic(target, "\n".join(lines) + "\n")
    return path_csv, stages_csv


def _csv_cell(text: str) -> str:
    if any(c in text for c in ',"\n'):
        return '"' + text.replace('"', '""') + '"'
    return text


def _float(row: dict, key: str, where: str) -> float:
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError) as exc:
        raise CorrelateError(f"E977 {where}: '{row.get(key)}' in column {key} is not a number") from exc
    if not math.isfinite(value):
        raise CorrelateError(f"E977 {where}: {key} {value} is not finite")
    return value


def _rows(path: Path, fields: tuple) -> list[dict]:
    try:
        with open(path, newline="") as fh:
            reader = csv.DictReader(fh)
            rows = list(reader)
            header = tuple(reader.fieldnames or ())
    except FileNotFoundError as exc:
        raise CorrelateError(f"E977 {path} is missing") from exc
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise CorrelateError(f"E977 {path} cannot be read: {exc}") from exc
    if header != fields:
        raise CorrelateError(f"E977 {path}: columns {header} are not {fields}")
    for number, row in enumerate(rows, 2):
        if None in row or any(v is None for v in row.values()):
            raise CorrelateError(f"E977 {path} line {number} does not hold {len(fields)} values")
    return rows


def read_paths(path_csv: Path) -> tuple[TimedPath, ...]:
    """The paths of one check written by write_paths, with their stages."""
    path_csv = Path(path_csv)
    stages_csv = path_csv.with_name(path_csv.name.replace(".csv", ".stages.csv"))
    rows = _rows(path_csv, PATH_FIELDS)
    if not rows:
        raise CorrelateError(f"E977 {path_csv} holds no path")

    # Read the stages of each path in order
    stages: dict[int, list[Stage]] = {}
    for number, row in enumerate(_rows(stages_csv, STAGE_FIELDS), 2):
        where = f"{stages_csv} line {number}"
        rank, stage = int(_float(row, "rank", where)), int(_float(row, "stage", where))
        if row["from_edge"] not in EDGE.values() or row["to_edge"] not in EDGE.values():
            raise CorrelateError(f"E977 {where}: edges {row['from_edge']}, {row['to_edge']} are not rise or fall")
        if stage != len(stages.setdefault(rank, [])) + 1:
            raise CorrelateError(f"E977 {where}: stage {stage} of path {rank} is out of order")
        stages[rank].append(Stage(row["instance"], row["cell"], row["from_pin"], row["from_edge"],
                                  _float(row, "from_slew_ps", where), row["to_pin"], row["to_edge"],
                                  _float(row, "delay_ps", where), _float(row, "slew_ps", where),
                                  _float(row, "load_ff", where), _float(row, "arrival_ps", where)))

    # Join each path to its stages
    paths = []
    for number, row in enumerate(rows, 2):
        where = f"{path_csv} line {number}"
        rank = int(_float(row, "rank", where))
        if rank != len(paths) + 1 or row["check"] not in CHECKS:
            raise CorrelateError(f"E977 {where}: path {rank} of check '{row['check']}' is out of order")
        found = tuple(stages.pop(rank, ()))
        if len(found) != int(_float(row, "stages", where)):
            raise CorrelateError(f"E977 {where}: path {rank} states {row['stages']} stages, {stages_csv} "
                                 f"holds {len(found)}")
        paths.append(TimedPath(row["check"], rank, row["startpoint"], row["endpoint"], row["path_group"],
                               row["launch_pin"], row["launch_edge"], row["capture_pin"], row["capture_edge"],
                               _float(row, "capture_slew_ps", where), _float(row, "arrival_ps", where),
                               _float(row, "required_ps", where), _float(row, "slack_ps", where),
                               _float(row, "check_ps", where), found))
    if stages:
        raise CorrelateError(f"E977 {stages_csv} holds stages of paths {sorted(stages)}, which {path_csv} lacks")
    return tuple(paths)


def run_csv(corner: str, run: str, check: str, out_dir: Path = OUT_DIR) -> Path:
    """The CSV of one run's paths of one check at a grid point."""
    if run not in RUNS or check not in CHECKS:
        raise CorrelateError(f"E977 run '{run}' or check '{check}' is not one of {RUNS} and {CHECKS}")
    return Path(out_dir) / corner / f"{run}.{check}.csv"


def read_run(corner: str, run: str, check: str, out_dir: Path = OUT_DIR) -> tuple[TimedPath, ...]:
    """The paths of one run and check at a grid point, as time_corner wrote them."""
    return read_paths(run_csv(corner, run, check, out_dir))


# ---------------------------------------------------------------- derate lines the design needs


def _class(cell: str) -> str:
    try:
        return derate.cell_class(cell)
    except ScantError as exc:
        raise CorrelateError(f"E976 {cell} has no derate class: {exc}") from exc


def needed_lines(fresh_lib: Path, cells) -> tuple[set, set]:
    """The -cell_delay lines (class, early/late, OpenSTA key) that timing the cells over a fresh library
    needs, early and late for every key of their delay tables; and the -cell_check lines their setup
    (late) and hold (early) tables take."""
    fresh_lib = Path(fresh_lib)
    parsed = _parsed(fresh_lib)
    delays, checks = set(), set()
    try:
        for cell in cells:
            klass = _class(cell)
            for group in liberty.delay_groups(parsed, cell, fresh_lib):
                for table in derate.DELAY_TABLES:
                    if table in group["tables"]:
                        edge = derate.delay_key(group["timing_type"], group["timing_sense"], table)
                        delays |= {(klass, analysis, edge) for analysis in ANALYSES}
            for group in liberty.constraint_groups(parsed, cell, fresh_lib):
                if group["timing_type"] not in derate.CHECK_KINDS:
                    continue
                analysis = derate.CHECK_ANALYSIS[derate.CHECK_KINDS[group["timing_type"]]]
                checks |= {(klass, analysis, derate.check_key(t)) for t in group["tables"]}
    except (LibertyError, derate.DerateError) as exc:
        raise CorrelateError(f"E976 the delay and check tables of {fresh_lib} cannot be keyed: {exc}") from exc
    return delays, checks


def missing_lines(corner: str, cells, lib_dir: Path = liberty.LIB_DIR) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """The pending rows of the -cell_delay and of the -cell_check lines that a grid point's SDC lacks for
    the cells; the SDC is read against the fresh library of its window."""
    fresh_lib = liberty.lib_path(derate.fresh_corner(corner), lib_dir)
    sdc_path = derate.sdc_path(corner, lib_dir)
    try:
        sdc = derate.applies_over(sdc_path, fresh_lib)
    except (derate.DerateError, LibertyError) as exc:
        raise CorrelateError(f"E976 the SDC of {corner} cannot be read over {fresh_lib}: {exc}") from exc
    if sdc.corner != corner:
        raise CorrelateError(f"E976 {sdc_path} is the SDC of {sdc.corner}, not of {corner}")
    delays, checks = needed_lines(fresh_lib, cells)
    held = {(line.kind, line.cell_class, line.early_late, line.edge) for line in sdc.lines}
    delay_keys = [pending_line_key(k, "cell_delay", a, e, corner) for k, a, e in sorted(delays)
                  if ("cell_delay", k, a, e) not in held]
    check_keys = [pending_line_key(k, "cell_check", a, e, corner) for k, a, e in sorted(checks)
                  if ("cell_check", k, a, e) not in held]
    return tuple(delay_keys), tuple(check_keys)


# ---------------------------------------------------------------- a grid point


def design_cells(design_dir: Path = DESIGN_DIR, out_dir: Path = OUT_DIR, lib_dir: Path = liberty.LIB_DIR
                 ) -> tuple[str, ...]:
    """The cells a design needs: those of its mapping with the nominal library, the kit's own grid point."""
    netlist = map_design(nominal_corner(), design_dir, out_dir, lib_dir)
    return tuple(sorted(netlist_cells(netlist, design_files(design_dir)[0])))


def _clear(folder: Path, run: str) -> None:
    """Remove a run's files of an earlier call, so that no reader takes them for this one's."""
    for check in CHECKS:
        for name in (f"{run}.{check}.csv", f"{run}.{check}.stages.csv"):
            (folder / name).unlink(missing_ok=True)
    (folder / f"{run}.sta.log").unlink(missing_ok=True)


def time_corner(corner: str, out_dir: Path = OUT_DIR, design_dir: Path = DESIGN_DIR,
                lib_dir: Path = liberty.LIB_DIR) -> CornerTiming:
    """Map a design at a grid point and time it three ways: aged-library STA (the grid point's library),
    derated STA (the fresh library of its window with the grid point's SDC, where the SDC holds every
    -cell_delay line that the design's classes need) and fresh nominal STA; write each run's paths."""
    aging.grid_point(corner)
    top, _, sdc = design_files(design_dir)
    folder = Path(out_dir) / corner
    fresh, nominal = derate.fresh_corner(corner), nominal_corner()
    libraries = {"aged": liberty.lib_path(corner, lib_dir), "derated": liberty.lib_path(fresh, lib_dir),
                 "nominal": liberty.lib_path(nominal, lib_dir)}
    points = {"aged": corner, "derated": fresh, "nominal": nominal}
    for path in libraries.values():
        if not path.is_file():
            raise CorrelateError(f"E971 library {path} is missing: {top} cannot be timed at {corner}")

    # Take the design's cells from the nominal mapping
    cells = design_cells(design_dir, out_dir, lib_dir)
    not_timed, notes, check_keys = {}, [], ()
    for run, path in libraries.items():
        held = set(library_cells(path))
        lacking = [pending_cell_key(c, points[run]) for c in cells if c not in held]
        if lacking:
            not_timed[run] = tuple(lacking)
    if "aged" in not_timed:
        # Time nothing at a grid point whose library lacks a cell of the design
        for run in ("derated", "nominal"):
            not_timed[run] = tuple(dict.fromkeys(not_timed.get(run, ()) + not_timed["aged"]))
        notes.append(f"{top} is not timed at {corner}: {', '.join(not_timed['aged'])}")
    elif "derated" not in not_timed:
        delay_keys, check_keys = missing_lines(corner, cells, lib_dir)
        if delay_keys:
            not_timed["derated"] = delay_keys
        if check_keys:
            notes.append(f"the SDC of {corner} lacks the check lines {', '.join(check_keys)}")
    if "derated" in not_timed and "aged" not in not_timed:
        notes.append(f"{top} is not derate-timed at {corner}: {', '.join(not_timed['derated'])}")

    # Map the design and run each timing
    runs = {}
    netlist = None if "aged" in not_timed else map_design(corner, design_dir, out_dir, lib_dir)
    for run in RUNS:
        _clear(folder, run)
        if run in not_timed:
            continue
        derate_sdc = derate.sdc_path(corner, lib_dir) if run == "derated" else None
        log = folder / f"{run}.sta.log"
        found = run_sta([libraries[run]], netlist, top, sdc, derate_sdc, log)
        files = {"log": log}
        for check in CHECKS:
            files[check], files[f"{check} stages"] = write_paths(found[check], corner, run,
                                                                 run_csv(corner, run, check, out_dir))
        runs[run] = StaRun(run, corner, (libraries[run],), netlist, sdc, derate_sdc, found["setup"], found["hold"],
                           files)
    timing = CornerTiming(corner, cells, runs, not_timed, check_keys, tuple(notes))
    write_timing(timing, folder / "timing.json")
    return timing


def write_timing(timing: CornerTiming, path: Path) -> Path:
    """A grid point's timing as JSON: the runs that ran, and the rows that say why the others did not."""
    data = {"corner": timing.corner, "cells": list(timing.cells), "timed": timing.timed,
            "derate_timed": timing.derate_timed, "not_timed": {k: list(v) for k, v in timing.not_timed.items()},
            "check_lines_missing": list(timing.check_lines_missing), "notes": list(timing.notes),
            "runs": {name: {"libraries": [str(p) for p in run.libraries], "netlist": str(run.netlist),
                            "sdc": str(run.sdc), "derate_sdc": str(run.derate_sdc) if run.derate_sdc else None,
                            "files": {k: str(v) for k, v in run.files.items()}}
                     for name, run in timing.runs.items()}}
    _write_atomic(Path(path), json.dumps(data, indent=1) + "\n")
    return Path(path)


def read_timing(corner: str, out_dir: Path = OUT_DIR) -> dict:
    """A grid point's timing as time_corner wrote it."""
    path = Path(out_dir) / corner / "timing.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise CorrelateError(f"E977 {path} is missing: {corner} has not been timed") from exc
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise CorrelateError(f"E977 {path} is garbled: {exc}") from exc
    for key in ("corner", "cells", "timed", "derate_timed", "not_timed", "check_lines_missing", "notes", "runs"):
        if key not in data:
            raise CorrelateError(f"E977 {path} lacks '{key}'")
    if data["corner"] != corner:
        raise CorrelateError(f"E977 {path} is the timing of {data['corner']}, not of {corner}")
    return data
