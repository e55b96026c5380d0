"""A cell's index and its results at a grid point: build/index and build/cells."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import aging, characterise, clock_gate, constraints, kit, probes, pulse_width
from .errors import TableError


def refine_cell(cell: str, corners: list[str], refine_constraints: bool = True) -> dict:
    """Refine every arc's and constraint's index over the given fit points; store the index in
    build/index/CELL.json and the constraint tables searched on it in build/index/CELL.CORNER.json.
    Without `refine_constraints` the constraint tables keep the shipped index."""
    fit = {p.name for p in aging.fit_points()}
    outside = [c for c in corners if c not in fit]
    if outside:
        raise TableError(f"E508 index refinement takes fit points only; {outside} are not")
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    points = [characterise.point_for(cell, c) for c in corners]
    result = {}
    for arc in spec.arcs:
        idx = gate_arc_index(spec, points, header) if spec.is_clock_gate else \
            characterise.refine_arc(cell, arc, points, header)
        result[f"{arc.related_pin}->{arc.pin}"] = idx.__dict__
    if refine_constraints:
        result.update(constraints.refine_constraints(cell, corners, points, header))
    else:
        result.update(constraints.shipped_constraint_index(cell, corners))
    path = characterise.index_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    characterise.write_json(path, result)
    return result


def gate_arc_index(spec: kit.CellSpec, points: list, header: kit.Header) -> characterise.ArcIndex:
    """The refined index of a clock gate's CLK->GCLK tables, over every state of every group."""
    arc = spec.arcs[0]
    shipped = kit.shipped_cell(spec.name).index[(arc.related_pin, arc.pin)]
    x1, x2, misses = characterise.refine_index(shipped[0], shipped[1], clock_gate.refine_simulator(spec, header),
                                               points, characterise.REFINE_PCT, characterise.REFINE_PS)
    return characterise.ArcIndex(x1, x2, [p.corner for p in points], misses)


def characterise_cell(cell: str, corner: str, pulse_width_tables: bool = True) -> Path:
    """All tables, pin capacitances and leakage of a cell at a grid point: build/cells/CORNER/CELL.json.
    Without `pulse_width_tables` a flop's or latch's min_pulse_width tables are not searched."""
    spec = kit.cell_spec(cell)
    header = kit.read_header(spec.group)
    index = characterise.read_index(cell)
    point = characterise.point_for(cell, corner)
    arcs = clock_gate.arc_results(spec, point, header, index) if spec.is_clock_gate else []
    for arc in (a for a in spec.arcs if not spec.is_clock_gate):
        x1, x2, misses = characterise.indexed(index, f"{arc.related_pin}->{arc.pin}", cell)
        tables = characterise.arc_tables(cell, arc, point, header, x1, x2)
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "timing_type": arc.timing_type, "index_1": x1, "index_2": x2, "misses": misses,
                     "tables": {k: v.tolist() for k, v in tables.items()}})
    shipped = kit.shipped_cell(cell)
    first = index[f"{spec.arcs[0].related_pin}->{spec.arcs[0].pin}"]
    cap_slew = float(np.median(first["index_1"]))
    leak, leak_left_out = characterise.leakage(spec, point)
    result = {
        "leakage": leak, "leakage_left_out": leak_left_out,
        "cell": cell, "corner": corner, "vdd": point.rails.vdd, "vss": point.rails.vss,
        "area": shipped.area, "cell_class": spec.cell_class, "function": spec.function,
        "inputs": list(spec.inputs), "outputs": list(spec.outputs),
        "pin_cap_slew_ps": cap_slew, "pins": characterise.pin_caps(spec, point, header, cap_slew,
                                                      first["index_2"][0]),
        "arcs": arcs,
        "constraints": constraints.constraints_at(spec, point, header, index),
    }
    if spec.is_latch:
        result["latch"] = latch_group(spec.clocked)
    elif spec.clocked is not None:
        result["ff"] = ff_group(spec.clocked)
    elif spec.is_clock_gate:
        result["clock_gate"] = gate_group(spec.clock_gate)
    if spec.clocked is not None and pulse_width_tables:
        result["pulse_width"] = pulse_width.pulse_width_at(spec, point, header, probes.on_progress)
    elif spec.is_clock_gate and pulse_width_tables:
        result["pulse_width"] = clock_gate.pulse_width_at(spec, point, header, probes.on_progress)
    path = characterise.CELLS_DIR / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    characterise.write_json(path, result)
    return path


def ff_group(clocked: kit.Clocked) -> dict:
    """The Liberty ff group of a flop: clocked_on is the clock, or its complement for a falling edge."""
    return {"state": list(clocked.state),
            "clocked_on": clocked.clock if clocked.clock_edge == "rise" else f"!{clocked.clock}",
            "next_state": clocked.next_state, "clock": clocked.clock}


def latch_group(clocked: kit.Clocked) -> dict:
    """The Liberty latch group: enable is the clock, or its complement for a latch that opens on the
    falling edge."""
    return {"state": list(clocked.state),
            "enable": clocked.clock if clocked.clock_edge == "rise" else f"!{clocked.clock}",
            "data_in": clocked.next_state, "clock": clocked.clock}


def gate_group(gate: kit.ClockGate) -> dict:
    """A clock gate's Liberty description: its kind, statetable and the role of each pin."""
    return {"kind": gate.kind, "clock": gate.clock, "enable": gate.enable, "test": gate.test, "output": gate.output,
            "state": gate.state, "statetable": list(gate.statetable)}
