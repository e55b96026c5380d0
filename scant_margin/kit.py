"""The kit and the cell configuration."""
from __future__ import annotations

import functools
import gzip
import itertools
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import ConfigError, KitError, TableError

ROOT = Path(__file__).resolve().parent.parent
CELLS_TOML = ROOT / "config" / "cells.toml"
HEADER_KEYS_PCT = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
HEADER_KEYS_UNIT = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                    "pulling_resistance_unit")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def expand(path: str) -> Path:
    """A configured path with $PDK_ROOT / $FLOW_HOME; an unset variable is an error."""
    for var in re.findall(r"\$(\w+)", path):
        if var not in os.environ:
            raise ConfigError(f"E111 '{path}' names ${var}, which is not set")
    return Path(os.path.expandvars(path))


@functools.lru_cache(maxsize=None)
def load_cells(path: Path = CELLS_TOML) -> dict:
    try:
        with open(path, "rb") as fh:
            cfg = tomllib.load(fh)
    except FileNotFoundError as exc:
        raise ConfigError(f"E112 cell file {path} is missing") from exc
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"E113 cell file {path} is garbled: {exc}") from exc
    for key in ("kit", "groups", "cell"):
        if key not in cfg:
            raise ConfigError(f"E114 cell file {path} lacks [{key}]")
    return cfg


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    side: dict = field(default_factory=dict)
    timing_type: str = "combinational"


_WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!*+()]))")


def _python_expression(expression: str, pins: tuple) -> str:
    """A Liberty boolean expression of pins (! * + and brackets) as Python's not, and, or."""
    words, at = [], 0
    while at < len(expression.rstrip()):
        found = _WHEN_TOKEN.match(expression, at)
        if found is None:
            raise TableError(f"E641 when '{expression}' is not a Liberty expression of pins {pins}")
        name, symbol = found.groups()
        if name is not None and name not in pins:
            raise TableError(f"E641 when '{expression}' names {name}, not one of {pins}")
        words.append(name if name is not None else {"!": " not ", "*": " and ", "+": " or "}.get(symbol, symbol))
        at = found.end()
    return " ".join(words)


def holds(expression: str, levels: dict) -> bool:
    """Whether a Liberty boolean expression holds with its pins at `levels` (1 or 0 each)."""
    pins = tuple(levels)
    try:
        return bool(eval(_python_expression(expression, pins), {"__builtins__": {}},
                         {p: bool(v) for p, v in levels.items()}))
    except SyntaxError as exc:
        raise TableError(f"E641 when '{expression}' is not a Liberty expression of pins {pins}") from exc


def when_states(when: str, pins: tuple) -> list[dict]:
    """Every level of `pins` (1 or 0 each) for which a Liberty when expression holds; an empty one
    holds for all of them."""
    states = [dict(zip(pins, bits)) for bits in itertools.product((1, 0), repeat=len(pins))]
    if not when.strip():
        return states
    return [levels for levels in states if holds(when, levels)]


@dataclass(frozen=True)
class Constraint:
    """Setup and hold of a data pin against its clock (Liberty setup_rising / hold_rising)."""

    pin: str
    related_pin: str
    timing_types: tuple
    whens: tuple = ()  # the when states of the other inputs in which the check is searched, each on its own


@dataclass(frozen=True)
class Clocked:
    """What a flop's decks need: its clock and data pins, storage nets and the captured output."""

    clock: str
    clock_edge: str  # "rise" or "fall": the active edge
    data: str
    storage: dict  # slave nets -> "Q" / "!Q" of the output's old value (.ic: one capture a run)
    master: dict  # master nets -> "Q" / "!Q" of the output's value (.nodeset for leakage states)
    output_inverts: bool  # the output shows the complement of the captured data
    state: tuple  # Liberty ff group's state names
    next_state: str


def selected(clocked: Clocked, levels: dict) -> int:
    """The level a flop stores with its inputs at `levels`: its next_state."""
    return int(holds(clocked.next_state, levels))


@dataclass(frozen=True)
class ClockGate:
    """What an integrated clock gate's decks need: its pins, its latch's state and the statetable."""

    clock: str
    enable: str
    test: str
    output: str
    state: str  # the latch's internal node (Liberty internal pin)
    storage: dict  # latch nets -> "IQ" / "!IQ" (.ic: the latched value at the run's start)
    statetable: tuple  # rows "CLK ENA SE : IQ : IQ'" of the Liberty statetable
    kind: str  # clock_gating_integrated_cell

    def enables(self) -> tuple:
        return (self.enable, self.test)


@dataclass(frozen=True)
class CellSpec:
    name: str
    group: str
    cell_class: str
    inputs: tuple
    outputs: tuple
    function: dict
    arcs: tuple
    constraints: tuple = ()
    clocked: Clocked | None = None
    options: str = ""  # added to .options of the cell's arc and pin-capacitance decks
    clock_gate: ClockGate | None = None

    @property
    def is_latch(self) -> bool:
        return self.cell_class == "latch"

    @property
    def is_clock_gate(self) -> bool:
        return self.clock_gate is not None

    @property
    def clock_pin(self) -> str | None:
        """The clock input of a flop, a latch or a clock gate; None for a combinational cell."""
        if self.clocked is not None:
            return self.clocked.clock
        return self.clock_gate.clock if self.clock_gate is not None else None


def cell_spec(name: str, cfg: dict | None = None) -> CellSpec:
    cfg = cfg or load_cells()
    if name not in cfg["cell"]:
        raise ConfigError(f"E115 cell '{name}' is not in config/cells.toml")
    c = cfg["cell"][name]
    try:
        arcs = tuple(Arc(a["related_pin"], a["pin"], a["timing_sense"], dict(a.get("side", {})),
                         a.get("timing_type", "combinational")) for a in c["arcs"])
        constraints = tuple(Constraint(k["pin"], k["related_pin"], tuple(k["timing_types"]), tuple(k.get("when", ())))
                            for k in c.get("constraints", []))
        clocked = None
        if "clocked" in c:
            k = c["clocked"]
            if k["clock_edge"] not in ("rise", "fall"):
                raise ConfigError(f"E116 cell '{name}': clock_edge '{k['clock_edge']}' is not rise or fall")
            clocked = Clocked(k["clock"], k["clock_edge"], k["data"], dict(k["storage"]),
                              dict(k["master"]), bool(k["output_inverts"]), tuple(k["state"]),
                              k["next_state"])
        gate = clock_gate(name, c["clock_gate"], c) if "clock_gate" in c else None
        if gate is None:
            check_clock_edges(name, arcs, constraints, clocked, c["cell_class"] == "latch")
        return CellSpec(name, c["group"], c["cell_class"], tuple(c["inputs"]), tuple(c["outputs"]),
                        dict(c["function"]), arcs, constraints, clocked, check_options(name, c.get("options", "")),
                        gate)
    except KeyError as exc:
        raise ConfigError(f"E116 cell '{name}' in config/cells.toml lacks {exc}") from exc


STORAGE_LEVELS = ("IQ", "!IQ")


def clock_gate(name: str, k: dict, c: dict) -> ClockGate:
    """A clock gate's description: its pins among the cell's, storage levels IQ or !IQ, and setup and
    hold of each enable against the clock's rising edge (a latch_posedge gate closes at the rise)."""
    gate = ClockGate(k["clock"], k["enable"], k["test"], k["output"], k["state"], dict(k["storage"]),
                     tuple(k["statetable"]), k["kind"])
    if "clocked" in c:
        raise ConfigError(f"E127 cell '{name}' has both a [clocked] and a [clock_gate] description")
    pins = (gate.clock, gate.enable, gate.test)
    if sorted(pins) != sorted(c["inputs"]) or [gate.output] != list(c["outputs"]):
        raise ConfigError(f"E127 cell '{name}': clock gate pins {pins} -> {gate.output} are not the cell's "
                          f"inputs {c['inputs']} and outputs {c['outputs']}")
    bad = sorted(v for v in gate.storage.values() if v not in STORAGE_LEVELS)
    if bad or not gate.storage:
        raise ConfigError(f"E127 cell '{name}': clock gate storage levels {bad} are not IQ or !IQ")
    for con in c.get("constraints", []):
        if con["pin"] not in gate.enables() or con["related_pin"] != gate.clock \
                or sorted(con["timing_types"]) != ["hold_rising", "setup_rising"]:
            raise ConfigError(f"E127 cell '{name}': clock gate constraint {con} is not setup_rising and "
                              f"hold_rising of {gate.enable} or {gate.test} against {gate.clock}")
    return gate


# ngspice options a cell may add to its decks, each with a positive value
CELL_OPTIONS = ("rshunt", "gmin", "reltol", "abstol", "vntol", "chgtol")
CLOCK_ARC_TYPE = {"rise": "rising_edge", "fall": "falling_edge"}
CONSTRAINT_SUFFIX = {"rise": "_rising", "fall": "_falling"}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def check_options(name: str, options) -> str:
    """A cell's deck options: words NAME=VALUE, each name an ngspice option of CELL_OPTIONS, each value
    a positive number."""
    if not isinstance(options, str):
        raise ConfigError(f"E123 cell '{name}': options {options!r} is not a string")
    for word in options.split():
        option, _, value = word.partition("=")
        if option.lower() not in CELL_OPTIONS:
            raise ConfigError(f"E123 cell '{name}': option '{word}' is not NAME=VALUE with NAME one of "
                              f"{', '.join(CELL_OPTIONS)}")
        try:
            number = float(value)
        except ValueError:
            number = float("nan")
        if not number > 0 or number == float("inf"):
            raise ConfigError(f"E123 cell '{name}': option '{word}' has no positive value")
    return " ".join(options.split())


def check_clock_edges(name: str, arcs: tuple, constraints: tuple, clocked: Clocked | None,
                      latch: bool = False) -> None:
    """A clocked cell's clock arcs and constraints take its clock edge: rising_edge and *_rising for
    'rise', falling_edge and *_falling for 'fall'. A latch's clock edge opens it, and its constraints
    take the closing edge, the other one."""
    clock_arcs = [a for a in arcs if a.timing_type in CLOCK_ARC_TYPE.values()]
    if clocked is None:
        if clock_arcs or constraints:
            raise ConfigError(f"E124 cell '{name}' has a clock arc or a constraint but no [clocked] description")
        return
    for arc in arcs:
        if arc.related_pin == clocked.clock and arc.timing_type != CLOCK_ARC_TYPE[clocked.clock_edge]:
            raise ConfigError(f"E125 cell '{name}': arc {arc.related_pin}->{arc.pin} has timing_type "
                              f"'{arc.timing_type}', but the cell's clock_edge '{clocked.clock_edge}' "
                              f"takes {CLOCK_ARC_TYPE[clocked.clock_edge]}")
    check_edge = OTHER_EDGE[clocked.clock_edge] if latch else clocked.clock_edge
    for con in constraints:
        for timing_type in con.timing_types:
            if not (timing_type.startswith(("setup_", "hold_"))
                    and timing_type.endswith(CONSTRAINT_SUFFIX[check_edge])):
                raise ConfigError(f"E126 cell '{name}': constraint {con.pin}<-{con.related_pin} timing_type "
                                  f"'{timing_type}' is not setup or hold ending in "
                                  f"'{CONSTRAINT_SUFFIX[check_edge]}', as the {'latch' if latch else 'cell'}'s "
                                  f"clock_edge '{clocked.clock_edge}' takes")


def kit_path(key: str, cfg: dict | None = None) -> Path:
    cfg = cfg or load_cells()
    path = expand(cfg["kit"][key])
    if not path.exists():
        raise KitError(f"E201 kit file {path} ({key}) is missing")
    return path


# ---------------------------------------------------------------- transistor netlist


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@functools.lru_cache(maxsize=4)
def read_subckts(netlist: Path) -> dict[str, list[str]]:
    """Every .subckt of a SPICE file, by name (as written), with continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except OSError as exc:
        raise KitError(f"E202 cannot read netlist {netlist}: {exc}") from exc
    subckts: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in _join_continuations(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if current is not None:
                raise KitError(f"E203 netlist {netlist}: .subckt inside .subckt at '{line[:60]}'")
            parts = line.split()
            if len(parts) < 2:
                raise KitError(f"E204 netlist {netlist}: .subckt without a name")
            current = [line]
            subckts[parts[1]] = current
        elif head == ".ends":
            if current is None:
                raise KitError(f"E205 netlist {netlist}: .ends without .subckt")
            current.append(line)
            current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise KitError(f"E206 netlist {netlist}: last .subckt has no .ends")
    if not subckts:
        raise KitError(f"E207 netlist {netlist} holds no .subckt")
    return subckts


def cell_subckts(cell: str, netlist: Path | None = None) -> list[list[str]]:
    """The cell's .subckt and every .subckt it instantiates, callees first."""
    subckts = read_subckts(netlist or kit_path("netlist"))
    lower = {k.lower(): k for k in subckts}
    if cell.lower() not in lower:
        raise KitError(f"E208 cell {cell} is not in netlist {netlist or kit_path('netlist')}")
    order: list[str] = []

    def visit(name: str) -> None:
        key = lower.get(name.lower())
        if key is None:
            raise KitError(f"E209 subcircuit {name} used by {cell} is not in the netlist")
        if key in order:
            return
        for line in subckts[key][1:-1]:
            if line[:1].lower() == "x":
                visit(_instance_subckt(line))
        order.append(key)

    visit(cell)
    return [subckts[k] for k in order]


def _instance_subckt(line: str) -> str:
    words = line.split("$")[0].split()
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise KitError(f"E210 instance line without a subcircuit: '{line[:60]}'")
    return plain[-1]


def cell_ports(cell: str, netlist: Path | None = None) -> list[str]:
    """Port order of the cell's .subckt line (ASAP7: VSS VDD inputs outputs)."""
    return cell_subckts(cell, netlist)[-1][0].split()[2:]


def cell_devices(cell: str, netlist: Path | None = None) -> list[str]:
    """The transistor lines of the cell (name starting with M), over all its subcircuits."""
    return [line for block in cell_subckts(cell, netlist) for line in block[1:-1]
            if line[:1].upper() == "M"]


# ---------------------------------------------------------------- shipped Liberty header


@functools.lru_cache(maxsize=None)
def parse_library(path: Path):
    from liberty.parser import parse_liberty

    try:
        opener = gzip.open if str(path).endswith(".gz") else open
        with opener(path, "rt") as fh:
            text = fh.read()
    except OSError as exc:
        raise KitError(f"E211 cannot read shipped Liberty {path}: {exc}") from exc
    try:
        return parse_liberty(text)
    except Exception as exc:  # the parser raises its own types on a garbled file
        raise KitError(f"E212 shipped Liberty {path} is garbled: {exc}") from exc


def library_path(group: str, cfg: dict | None = None) -> Path:
    cfg = cfg or load_cells()
    if group not in cfg["groups"]:
        raise ConfigError(f"E117 cell group '{group}' has no shipped library in config/cells.toml")
    path = kit_path("liberty_dir", cfg) / cfg["groups"][group]
    if not path.exists():
        raise KitError(f"E213 shipped Liberty {path} is missing")
    return path


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def _floats(values) -> np.ndarray:
    """An index or values attribute of liberty-parser as a float array (rows for 2-D)."""
    rows = []
    for item in values if isinstance(values, list) else [values]:
        text = _unquote(item)
        try:
            rows.append([float(x) for x in text.replace("\\", " ").split(",") if x.strip()])
        except ValueError as exc:
            raise KitError(f"E214 shipped Liberty value '{text[:40]}' is not a list of numbers") from exc
    return np.array(rows)


@dataclass(frozen=True)
class DriverWaveform:
    """Liberty normalized_driver_waveform: time (ps) to reach each normalized voltage, per slew."""

    slews: np.ndarray  # index_1, ps
    voltages: np.ndarray  # index_2, share of the swing
    times: np.ndarray  # values[slew][voltage], ps

    def times_at(self, slew_ps: float) -> np.ndarray:
        """Times for a slew, linearly interpolated between index_1 rows (and beyond the last one)."""
        s = self.slews
        if slew_ps <= 0:
            raise ValueError(f"E215 slew {slew_ps} ps is not positive")
        i = int(np.clip(np.searchsorted(s, slew_ps) - 1, 0, len(s) - 2))
        w = (slew_ps - s[i]) / (s[i + 1] - s[i])
        return self.times[i] + w * (self.times[i + 1] - self.times[i])


@dataclass(frozen=True)
class Header:
    """The shipped header values that scant-margin writes and measures by."""

    path: Path
    pct: dict
    units: dict
    capacitive_load_unit: tuple
    nom_temperature: float
    default_max_transition: float
    driver: DriverWaveform
    driver_name: str
    templates: dict  # name -> {variable_1, variable_2, index_1, index_2}
    raw_waveform_template: dict


def _template(group) -> dict:
    out = {}
    for key in ("variable_1", "variable_2", "variable_3"):
        if group[key] is not None:
            out[key] = _unquote(group[key])
    for key in ("index_1", "index_2"):
        if group[key] is not None:
            out[key] = _floats(group[key])[0]
    return out


@functools.lru_cache(maxsize=None)
def read_header(group: str) -> Header:
    """Units, thresholds, slew derate, templates and the normalized driver waveform, read from the shipped
    library of a cell group: none of them is retyped from the kit."""
    path = library_path(group)
    lib = parse_library(path)
    pct = {}
    for key in HEADER_KEYS_PCT:
        if lib[key] is None:
            raise KitError(f"E216 shipped Liberty {path} lacks {key}")
        pct[key] = float(lib[key])
    units = {}
    for key in HEADER_KEYS_UNIT:
        if lib[key] is None:
            raise KitError(f"E216 shipped Liberty {path} lacks {key}")
        units[key] = _unquote(lib[key])
    cap = lib["capacitive_load_unit"]
    if cap is None:
        raise KitError(f"E216 shipped Liberty {path} lacks capacitive_load_unit")
    if units["time_unit"] != "1ps" or [float(cap[0]), _unquote(cap[1])] != [1.0, "ff"]:
        raise KitError(f"E217 shipped Liberty {path}: units {units['time_unit']}, {cap} "
                       "are not the ps and fF that the decks are written in")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            templates[_unquote(g.args[0])] = _template(g)
    driver_group = None
    for g in lib.get_groups("normalized_driver_waveform"):
        if g["driver_waveform_name"] is None:  # the library's default waveform
            driver_group = g
    if driver_group is None:
        raise KitError(f"E218 shipped Liberty {path} has no default normalized_driver_waveform")
    template_name = _unquote(driver_group.args[0])
    slews = _floats(driver_group["index_1"])[0]
    volts = _floats(driver_group["index_2"])[0]
    times = _floats(driver_group["values"])
    if times.shape != (len(slews), len(volts)):
        raise KitError(f"E219 shipped Liberty {path}: driver waveform values are {times.shape}, "
                       f"not {len(slews)} x {len(volts)}")
    return Header(
        path=path, pct=pct, units=units, capacitive_load_unit=(1.0, "ff"),
        nom_temperature=float(lib["nom_temperature"]),
        default_max_transition=float(lib["default_max_transition"]),
        driver=DriverWaveform(slews, volts, times), driver_name=template_name,
        templates=templates, raw_waveform_template=templates.get(template_name, {}),
    )


def nominal_temperature(group: str) -> float:
    """The shipped library's nom_temperature (25 C for ASAP7 TT): every deck runs at it."""
    return read_header(group).nom_temperature


@dataclass(frozen=True)
class ShippedCell:
    """What the project takes from a shipped cell: its area and the index grids of its tables."""

    area: float
    template: dict  # (related_pin, pin) -> template name of its delay tables
    index: dict  # (related_pin, pin) -> (index_1, index_2)
    constraint_template: dict = field(default_factory=dict)  # (pin, related, type) -> template
    constraint_index: dict = field(default_factory=dict)  # (pin, related, type) -> (index_1, index_2)


@functools.lru_cache(maxsize=None)
def shipped_cell(cell: str) -> ShippedCell:
    spec = cell_spec(cell)
    path = library_path(spec.group)
    lib = parse_library(path)
    try:
        group = lib.get_group("cell", cell)
    except Exception as exc:
        raise KitError(f"E220 shipped Liberty {path} has no cell {cell}") from exc
    if group is None:
        raise KitError(f"E220 shipped Liberty {path} has no cell {cell}")
    index, template, c_index, c_template = {}, {}, {}, {}
    for pin in group.get_groups("pin"):
        pin_name = _unquote(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = _unquote(timing["related_pin"])
            ttype = _unquote(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            for table in timing.groups:
                if table.group_name in TABLE_KINDS:
                    key = (related, pin_name)
                    index[key] = (_floats(table["index_1"])[0], _floats(table["index_2"])[0])
                    template[key] = _unquote(table.args[0])
                elif table.group_name in ("rise_constraint", "fall_constraint") and table["index_2"] is not None:
                    key = (pin_name, related, ttype)
                    c_index[key] = (_floats(table["index_1"])[0], _floats(table["index_2"])[0])
                    c_template[key] = _unquote(table.args[0])
    if group["area"] is None:
        raise KitError(f"E221 shipped cell {cell} in {path} has no area")
    return ShippedCell(area=float(group["area"]), template=template, index=index,
                       constraint_template=c_template, constraint_index=c_index)
