"""Liberty writer and reader."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import aging, kit, pulse_width
from .errors import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "build" / "cells"
LIB_DIR = ROOT / "build" / "lib"


def library_name(corner: str) -> str:
    return f"scant_margin_{corner}"


def lib_path(corner: str, out_dir: Path = LIB_DIR) -> Path:
    return out_dir / corner / f"{library_name(corner)}.lib"


def _num(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return ", ".join(_num(v) for v in values)


def _table(kind: str, template: str, x1, x2, values, indent: str) -> list[str]:
    values = np.asarray(values, dtype=float)
    if values.shape != (len(x1), len(x2)):
        raise LibertyError(f"E601 table {kind} is {values.shape}, index {len(x1)} x {len(x2)}")
    if not np.isfinite(values).all():
        raise LibertyError(f"E602 table {kind} holds a value that is not finite")
    rows = ", \\\n".join(f'{indent}    "{_row(r)}"' for r in values)
    return [f"{indent}{kind} ({template}) {{",
            f'{indent}  index_1 ("{_row(x1)}");',
            f'{indent}  index_2 ("{_row(x2)}");',
            f"{indent}  values ( \\", rows, f"{indent}  );", f"{indent}}}"]


def _pulse_table(kind: str, template: str, x1, values, indent: str) -> list[str]:
    """A one-variable table over index_1 (min_pulse_width over the clock slew)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(x1),):
        raise LibertyError(f"E622 table {kind} of min_pulse_width is {values.shape}, index {len(x1)}")
    if not np.isfinite(values).all():
        raise LibertyError(f"E622 table {kind} of min_pulse_width holds a value that is not finite")
    return [f"{indent}{kind} ({template}) {{", f'{indent}  index_1 ("{_row(x1)}");',
            f"{indent}  values ( \\", f'{indent}    "{_row(values)}" \\', f"{indent}  );", f"{indent}}}"]


def _pulse_key(cell: str, group: dict) -> tuple:
    return (cell, group["pin"], group["related_pin"], "min_pulse_width", group["when"])


def _common_header(cells: list[dict]) -> kit.Header:
    """The shipped header of the cells' groups; the values written must agree between groups."""
    headers = [kit.read_header(kit.cell_spec(c["cell"]).group) for c in cells]
    first = headers[0]
    for h in headers[1:]:
        if h.pct != first.pct or h.units != first.units or h.driver_name != first.driver_name \
                or not np.array_equal(h.driver.times, first.driver.times):
            raise LibertyError(f"E603 shipped headers {first.path.name} and {h.path.name} disagree "
                               "on thresholds, units or driver waveform")
    return first


def template_definitions(cells: list[dict], names: set) -> dict:
    """Each template used, from the shipped header of the cell's own group; a name defined
    differently by two groups is an error."""
    out: dict = {}
    for c in cells:
        header = kit.read_header(kit.cell_spec(c["cell"]).group)
        for name in names:
            t = header.templates.get(name)
            if t is None:
                continue
            if name in out and not _same_template(out[name], t):
                raise LibertyError(f"E610 template {name} differs between shipped headers")
            out[name] = t
    missing = sorted(n for n in names if n not in out)
    if missing:
        raise LibertyError(f"E604 templates {missing} are in no shipped header of the cells written")
    return out


def _same_template(a: dict, b: dict) -> bool:
    return a.keys() == b.keys() and all(
        np.array_equal(a[k], b[k]) if k.startswith("index") else a[k] == b[k] for k in a)


def header_lines(corner: str, header: kit.Header, templates: dict) -> list[str]:
    point = aging.grid_point(corner)
    sup = aging.supplies(point.vwin_mv)
    op_name = f"PVT_{_num(sup.vdd).replace('.', 'P')}V_{_num(header.nom_temperature)}C"
    lines = [
        f"library ({library_name(corner)}) {{",
        f'  comment : "scant-margin grid point {corner}: every device aged by {point.dvth_mv:g} mV '
        f'(BTI), window {point.vwin_mv:g} mV (Vdd {_num(sup.vdd)} V, Vss {_num(sup.vss)} V)";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,ff);",
    ]
    lines += [f'  {k} : "{v}";' for k, v in header.units.items()]
    lines += [f"  voltage_map (VDD, {_num(sup.vdd)});", f"  voltage_map (VSS, {_num(sup.vss)});",
              f"  default_max_transition : {_num(header.default_max_transition)};",
              "  default_fanout_load : 1;", "  default_output_pin_cap : 0;"]
    lines += [f"  {k} : {_num(v)};" for k, v in header.pct.items()]
    lines += ["  nom_process : 1;", f"  nom_temperature : {_num(header.nom_temperature)};",
              f"  nom_voltage : {_num(sup.vdd)};",
              f"  operating_conditions ({op_name}) {{", "    process : 1;",
              f"    temperature : {_num(header.nom_temperature)};", f"    voltage : {_num(sup.vdd)};",
              "  }", f"  default_operating_conditions : {op_name};"]
    for name in sorted(set(templates) | {header.driver_name}):
        t = templates.get(name) or header.templates.get(name)
        if t is None:
            raise LibertyError(f"E604 template {name} is not in the shipped header {header.path.name}")
        lines.append(f"  lu_table_template ({name}) {{")
        for key in ("variable_1", "variable_2"):
            if key in t:
                lines.append(f"    {key} : {t[key]};")
        for key in ("index_1", "index_2"):
            if key in t:
                lines.append(f'    {key} ("{_row(t[key])}");')
        lines.append("  }")
    d = header.driver
    lines += [f"  normalized_driver_waveform ({header.driver_name}) {{",
              f'    index_1 ("{_row(d.slews)}");', f'    index_2 ("{_row(d.voltages)}");',
              "    values ( \\", ", \\\n".join(f'      "{_row(r)}"' for r in d.times), "    );", "  }"]
    return lines


def cell_lines(c: dict, templates: dict) -> list[str]:
    name = c["cell"]
    lines = [f"  cell ({name}) {{", f"    area : {_num(c['area'])};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    if "ff" in c:
        ff = c["ff"]
        lines += [f"    ff ({', '.join(ff['state'])}) {{", f'      clocked_on : "{ff["clocked_on"]}";',
                  f'      next_state : "{ff["next_state"]}";', "    }"]
    if "latch" in c:
        lines += latch_lines(c["latch"], name)
    gate = c.get("clock_gate")
    if gate is not None:
        lines = lines[:2] + [f"    clock_gating_integrated_cell : {gate['kind']};"] + lines[2:]
        lines += statetable_lines(gate, name)
    leak = c["leakage"]
    if leak:  # states left out (undetermined) are listed by the build, not written
        lines.append(f"    cell_leakage_power : {_num(np.mean([s['value'] for s in leak]))};")
    for s in leak:
        lines += ["    leakage_power () {", f"      value : {_num(s['value'])};",
                  f'      when : "{s["when"]}";', "      related_pg_pin : VDD;", "    }"]
    clock = c.get("ff", c.get("latch", gate or {})).get("clock")
    roles = gate_roles(gate)
    for pin in c["inputs"]:
        caps = c["pins"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == clock:
            lines.append("      clock : true;")
        if pin in roles:
            lines.append(f"      {roles[pin]} : true;")
        lines += ["      related_ground_pin : VSS;", "      related_power_pin : VDD;",
                  f"      capacitance : {_num(caps['capacitance'])};",
                  f"      rise_capacitance : {_num(caps['rise_capacitance'])};",
                  f"      fall_capacitance : {_num(caps['fall_capacitance'])};"]
        # Leave out a table still missing its refinement bound at the cap: the build lists it (W701)
        for k in with_worst_states([k for k in c.get("constraints", []) if k["pin"] == pin and not k.get("misses")]):
            template = templates[(name, k["pin"], k["related_pin"], k["timing_type"])]
            lines += ["      timing () {", f'        related_pin : "{k["related_pin"]}";']
            lines += when_lines(k, "        ")
            lines.append(f"        timing_type : {k['timing_type']};")
            for kind in ("rise_constraint", "fall_constraint"):
                lines += _table(kind, template, k["index_1"], k["index_2"], k["tables"][kind], "        ")
            lines.append("      }")
        for p in (p for p in c.get("pulse_width", []) if p["pin"] == pin):
            lines += ["      timing () {", f'        related_pin : "{p["related_pin"]}";',
                      "        timing_type : min_pulse_width;", f'        when : "{p["when"]}";',
                      f'        sdf_cond : "{p["sdf_cond"]}";']
            # Write the kinds the group holds: a latch's shipped groups list its transparent pulse alone
            for kind in (k for k in ("rise_constraint", "fall_constraint") if k in p["tables"]):
                lines += _pulse_table(kind, templates[_pulse_key(name, p)], p["index_1"], p["tables"][kind],
                                      "        ")
            lines.append("      }")
        lines.append("    }")
    for pin in c["outputs"]:
        arcs = [a for a in c["arcs"] if a["pin"] == pin]
        max_cap = max(a["index_2"][-1] for a in arcs)
        arcs = [a for a in arcs if not a.get("misses")]
        lines += [f"    pin ({pin}) {{", "      direction : output;"]
        if pin in roles:
            lines += [f"      {roles[pin]} : true;", f'      state_function : "{c["function"][pin]}";']
        else:
            lines.append(f'      function : "{c["function"][pin]}";')
        lines += ["      related_ground_pin : VSS;", "      related_power_pin : VDD;",
                  f"      max_capacitance : {_num(max_cap)};"]
        for a in arcs:
            template = templates[(name, a["related_pin"], pin)]
            lines += ["      timing () {", f'        related_pin : "{a["related_pin"]}";']
            lines += when_lines(a, "        ")
            lines += [f"        timing_sense : {a['timing_sense']};",
                      f"        timing_type : {a.get('timing_type', 'combinational')};"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in a["tables"]:
                    lines += _table(kind, template, a["index_1"], a["index_2"], a["tables"][kind],
                                    "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def when_lines(group: dict, indent: str) -> list[str]:
    """The when state and sdf_cond of a timing group that states them (a clock gate's)."""
    if not group.get("when"):
        return []
    return [f'{indent}when : "{group["when"]}";', f'{indent}sdf_cond : "{group["sdf_cond"]}";']


def gate_roles(gate: dict | None) -> dict:
    """Each pin of a clock gate with its Liberty attribute."""
    if gate is None:
        return {}
    return {gate["clock"]: "clock_gate_clock_pin", gate["enable"]: "clock_gate_enable_pin",
            gate["test"]: "clock_gate_test_pin", gate["output"]: "clock_gate_out_pin"}


def worst_of_states(groups: list[dict]) -> dict:
    """The group without when of checks searched per when state: each entry the largest (the
    latest setup, the longest hold) over the states. A state that is not searched has no check: in
    it the enable does not reach the gated clock."""
    first = groups[0]
    out = {k: v for k, v in first.items() if k not in ("when", "sdf_cond", "tables")}
    out["tables"] = {}
    for kind in first["tables"]:
        tables = [np.asarray(g["tables"][kind], dtype=float) for g in groups]
        if len({t.shape for t in tables}) != 1 or any(g["index_1"] != first["index_1"] or g["index_2"] != first["index_2"]
                                                      for g in groups):
            raise LibertyError(f"E631 the when states of {first['timing_type']} of {first['pin']} differ in index")
        out["tables"][kind] = np.max(np.stack(tables), axis=0).tolist()
    return out


def with_worst_states(groups: list[dict]) -> list[dict]:
    """The constraint groups of a pin, each set of when states of one check followed by its group
    without when."""
    out = []
    for group in groups:
        out.append(group)
        same = [g for g in groups if g.get("when") and (g["related_pin"], g["timing_type"])
                == (group["related_pin"], group["timing_type"])]
        if group.get("when") and group is same[-1]:
            out.append(worst_of_states(same))
    return out


def statetable_lines(gate: dict, cell: str) -> list[str]:
    """A clock gate's statetable over its inputs and latch state, and the latch's internal pin."""
    rows = gate.get("statetable")
    if not isinstance(rows, list) or not rows or not all(isinstance(r, str) and r.count(":") == 2 for r in rows):
        raise LibertyError(f"E632 the statetable of {cell}'s result is garbled: {str(rows)[:80]}")
    inputs = f"{gate['clock']} {gate['enable']} {gate['test']}"
    table = ", \\\n".join(f"{'               ' if k else ''}{r}" for k, r in enumerate(rows))
    return [f'    statetable ("{inputs}", "{gate["state"]}") {{', f'      table : "{table}";', "    }",
            f"    pin ({gate['state']}) {{", "      direction : internal;", f'      internal_node : "{gate["state"]}";',
            "    }"]


def latch_lines(latch, cell: str) -> list[str]:
    """The latch group of a cell result: two state names, enable and data_in, each a word."""
    ok = isinstance(latch, dict) and isinstance(latch.get("state"), list) and len(latch["state"]) == 2 \
        and all(isinstance(latch.get(k), str) and latch[k].lstrip("!").isidentifier()
                for k in ("enable", "data_in", "clock")) \
        and all(isinstance(n, str) and n.isidentifier() for n in latch["state"])
    if not ok:
        raise LibertyError(f"E630 the latch group of {cell}'s result is garbled: {str(latch)[:80]}")
    return [f"    latch ({', '.join(latch['state'])}) {{", f'      enable : "{latch["enable"]}";',
            f'      data_in : "{latch["data_in"]}";', "    }"]


def read_cell_result(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise LibertyError(f"E605 cell result {path} cannot be read: {exc}") from exc
    except json.JSONDecodeError as exc:
        raise LibertyError(f"E606 cell result {path} is garbled: {exc}") from exc
    for key in ("cell", "corner", "area", "pins", "leakage", "arcs", "inputs", "outputs", "function"):
        if key not in data:
            raise LibertyError(f"E607 cell result {path} lacks '{key}'")
    return data


def library_text(corner: str, cells: list[str], cells_dir: Path = CELLS_DIR) -> str:
    """The library of a grid point from build/cells/CORNER/CELL.json."""
    if not cells:
        raise LibertyError(f"E608 no cells to write at {corner}")
    results = [read_cell_result(cells_dir / corner / f"{c}.json") for c in cells]
    for r in results:
        if r["corner"] != corner:
            raise LibertyError(f"E609 result of {r['cell']} is for {r['corner']}, not {corner}")
    header = _common_header(results)
    templates = {}
    for r in results:
        shipped = kit.shipped_cell(r["cell"])
        for a in r["arcs"]:
            templates[(r["cell"], a["related_pin"], a["pin"])] = shipped.template[(a["related_pin"], a["pin"])]
        for k in r.get("constraints", []):
            key = (k["pin"], k["related_pin"], k["timing_type"])
            templates[(r["cell"],) + key] = shipped.constraint_template[key]
        for p in r.get("pulse_width", []):
            templates[_pulse_key(r["cell"], p)] = pulse_width.template_name(r["cell"], p["when"])
    lines = [f"/* scant-margin Liberty for grid point {corner}. Generated by scant_margin/liberty.py",
             "   from the project's own ngspice runs (build/cells); do not edit. */"]
    lines += header_lines(corner, header, template_definitions(results, set(templates.values())))
    for r in results:
        lines += cell_lines(r, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def temporary_path(corner: str, out_dir: Path = LIB_DIR) -> Path:
    """Where a library waits to be judged; signoff reads only names ending in .lib."""
    return lib_path(corner, out_dir).with_suffix(".lib.tmp")


def write_temporary(corner: str, cells: list[str], cells_dir: Path = CELLS_DIR,
                    out_dir: Path = LIB_DIR) -> Path:
    """The library of a grid point under its temporary name."""
    text = library_text(corner, cells, cells_dir)
    tmp = temporary_path(corner, out_dir)
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    return tmp


def install(corner: str, out_dir: Path = LIB_DIR) -> Path:
    """Rename the temporary library of a grid point into place."""
    path = lib_path(corner, out_dir)
    temporary_path(corner, out_dir).replace(path)
    return path


def write_library(corner: str, cells: list[str], cells_dir: Path = CELLS_DIR,
                  out_dir: Path = LIB_DIR) -> Path:
    """Assemble build/lib/CORNER/scant_margin_CORNER.lib from build/cells/CORNER/CELL.json."""
    write_temporary(corner, cells, cells_dir, out_dir)
    return install(corner, out_dir)


# ---------------------------------------------------------------- reader of constraint tables


CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


def read_library(path: Path):
    """A written Liberty file, parsed."""
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyError(f"E611 Liberty file {path} cannot be read: {exc}") from exc
    try:
        library = parse_liberty(text)
    except Exception as exc:  # the parser raises its own types on a garbled file
        raise LibertyError(f"E612 Liberty file {path} is garbled: {exc}") from exc
    if library.group_name != "library":
        raise LibertyError(f"E612 Liberty file {path} is garbled: its top group is "
                           f"{library.group_name}, not library")
    return library


def _unquote(value) -> str:
    return str(value).strip().strip('"')


def _name(group, path: Path) -> str:
    if not group.args:
        raise LibertyError(f"E612 Liberty file {path} is garbled: a {group.group_name} group has no name")
    return _unquote(group.args[0])


def cell_names(library, path: Path) -> list[str]:
    return [_name(c, path) for c in library.get_groups("cell")]


def _numbers(value, what: str, path: Path) -> list[list[float]]:
    """Rows of numbers of an index or values attribute."""
    rows = []
    for item in value if isinstance(value, list) else [value]:
        text = _unquote(item)
        try:
            row = [float(t) for t in text.split(",")]
        except ValueError as exc:
            raise LibertyError(f"E615 {what} in {path}: '{text[:40]}' is not a list of numbers") from exc
        if not all(math.isfinite(v) for v in row):
            raise LibertyError(f"E615 {what} in {path} holds a value that is not finite")
        rows.append(row)
    return rows


def _constraint_table(table, what: str, path: Path) -> tuple[list, list, list]:
    """(index_1, index_2, values) of one constraint table, the values matching the index."""
    for key in ("index_1", "index_2", "values"):
        if table[key] is None:
            raise LibertyError(f"E616 {what} in {path} states no {key}")
    index = []
    for key in ("index_1", "index_2"):
        rows = _numbers(table[key], f"{what} {key}", path)
        if len(rows) != 1:
            raise LibertyError(f"E615 {what} {key} in {path} is {len(rows)} lists, not one")
        index.append(rows[0])
    values = _numbers(table["values"], f"{what} values", path)
    shape = [len(r) for r in values]
    if len(values) != len(index[0]) or any(n != len(index[1]) for n in shape):
        raise LibertyError(f"E614 {what} in {path}: values of {len(values)} rows of {shape} entries "
                           f"do not match index_1 of {len(index[0])} and index_2 of {len(index[1])}")
    return index[0], index[1], values


def constraint_groups(library, cell: str, path: Path) -> list[dict]:
    """The constraint timing groups of a cell as the file states them (ps)."""
    found = [c for c in library.get_groups("cell") if _name(c, path) == cell]
    if not found:
        raise LibertyError(f"E613 Liberty file {path} has no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"E619 Liberty file {path} states cell {cell} {len(found)} times")
    out, seen = [], set()
    for pin in found[0].get_groups("pin"):
        pin_name = _name(pin, path)
        for timing in pin.get_groups("timing"):
            tables = {kind: timing.get_groups(kind) for kind in CONSTRAINT_KINDS}
            if not any(tables.values()) or _is_pulse_width(timing):
                continue
            where = f"{cell} pin {pin_name}"
            for key in ("related_pin", "timing_type"):
                if timing[key] is None:
                    raise LibertyError(f"E617 a constraint timing group of {where} in {path} states no {key}")
            related, timing_type = _unquote(timing["related_pin"]), _unquote(timing["timing_type"])
            when = _unquote(timing["when"]) if timing["when"] is not None else ""
            where = f"{where} {timing_type} related to {related}" + (f" when {when}" if when else "")
            if (pin_name, related, timing_type, when) in seen:
                raise LibertyError(f"E619 Liberty file {path} states {where} twice")
            seen.add((pin_name, related, timing_type, when))
            group = {"pin": pin_name, "related_pin": related, "timing_type": timing_type, "when": when, "tables": {}}
            for kind, groups in tables.items():
                if len(groups) > 1:
                    raise LibertyError(f"E619 {where} in {path} states {kind} {len(groups)} times")
                if not groups:
                    continue
                x1, x2, values = _constraint_table(groups[0], f"{where} {kind}", path)
                if "index_1" in group and (group["index_1"], group["index_2"]) != (x1, x2):
                    raise LibertyError(f"E618 {where} in {path}: rise_constraint and fall_constraint "
                                       "state different indexes")
                group.update(index_1=x1, index_2=x2)
                group["tables"][kind] = values
            out.append(group)
    return out


def read_constraints(path: Path, cell: str) -> list[dict]:
    """A cell's constraint timing groups from a Liberty file: pin, related_pin, timing_type,
    index_1, index_2 and the rise_constraint and fall_constraint values it states (ps)."""
    return constraint_groups(read_library(path), cell, path)


def _is_pulse_width(timing) -> bool:
    return timing["timing_type"] is not None and _unquote(timing["timing_type"]) == "min_pulse_width"


def pulse_width_groups(library, cell: str, path: Path) -> list[dict]:
    """The min_pulse_width timing groups of a cell as the file states them: pin, related_pin, when,
    sdf_cond, index_1 and the rise_constraint (high pulse) and fall_constraint (low pulse) values (ps),
    each where the group states it (at least one of them)."""
    found = [c for c in library.get_groups("cell") if _name(c, path) == cell]
    if not found:
        raise LibertyError(f"E613 Liberty file {path} has no cell {cell}")
    out, seen = [], set()
    for pin in found[0].get_groups("pin"):
        pin_name = _name(pin, path)
        for timing in (t for t in pin.get_groups("timing") if _is_pulse_width(t)):
            where = f"{cell} pin {pin_name} min_pulse_width"
            for key in ("related_pin", "when"):
                if timing[key] is None:
                    raise LibertyError(f"E621 a min_pulse_width group of {cell} pin {pin_name} in {path} states no {key}")
            related, when = _unquote(timing["related_pin"]), _unquote(timing["when"])
            where = f"{where} when {when} related to {related}"
            if (pin_name, related, when) in seen:
                raise LibertyError(f"E621 Liberty file {path} states {where} twice")
            seen.add((pin_name, related, when))
            group = {"pin": pin_name, "related_pin": related, "when": when,
                     "sdf_cond": _unquote(timing["sdf_cond"]) if timing["sdf_cond"] is not None else None,
                     "tables": {}}
            found = {kind: timing.get_groups(kind) for kind in CONSTRAINT_KINDS}
            if not any(found.values()):
                raise LibertyError(f"E621 {where} in {path} states neither rise_constraint nor fall_constraint")
            for kind, tables in found.items():
                if not tables:
                    continue
                if len(tables) != 1:
                    raise LibertyError(f"E621 {where} in {path} states {kind} {len(tables)} times, not once")
                table = tables[0]
                if table["index_2"] is not None or table["index_1"] is None or table["values"] is None:
                    raise LibertyError(f"E621 {where} {kind} in {path} is not a table over index_1 alone")
                index = _numbers(table["index_1"], f"{where} {kind} index_1", path)
                values = _numbers(table["values"], f"{where} {kind} values", path)
                if len(index) != 1 or len(values) != 1 or len(values[0]) != len(index[0]):
                    raise LibertyError(f"E621 {where} {kind} in {path}: values {[len(v) for v in values]} do not "
                                       f"match index_1 of {[len(i) for i in index]} entries")
                if "index_1" in group and group["index_1"] != index[0]:
                    raise LibertyError(f"E621 {where} in {path}: rise_constraint and fall_constraint state "
                                       "different indexes")
                group["index_1"] = index[0]
                group["tables"][kind] = values[0]
            out.append(group)
    return out


def read_pulse_widths(path: Path, cell: str) -> list[dict]:
    """A cell's min_pulse_width groups from a Liberty file."""
    return pulse_width_groups(read_library(path), cell, path)


# ---------------------------------------------------------------- reader of delay tables


DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def delay_groups(library, cell: str, path: Path) -> list[dict]:
    """The timing groups of a cell's output pins as the file states them: pin, related_pin,
    timing_type, timing_sense, when, index_1, index_2 and the cell_rise, rise_transition, cell_fall
    and fall_transition tables it holds (ps)."""
    found = [c for c in library.get_groups("cell") if _name(c, path) == cell]
    if not found:
        raise LibertyError(f"E613 Liberty file {path} has no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"E619 Liberty file {path} states cell {cell} {len(found)} times")
    out, seen = [], set()
    for pin in found[0].get_groups("pin"):
        if pin["direction"] is None or _unquote(pin["direction"]) != "output":
            continue
        pin_name = _name(pin, path)
        for timing in pin.get_groups("timing"):
            where = f"{cell} pin {pin_name}"
            for key in ("related_pin", "timing_sense"):
                if timing[key] is None:
                    raise LibertyError(f"E633 a timing group of {where} in {path} states no {key}")
            related, sense = _unquote(timing["related_pin"]), _unquote(timing["timing_sense"])
            # Take Liberty's own default where a group states no timing_type
            timing_type = _unquote(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
            when = _unquote(timing["when"]) if timing["when"] is not None else ""
            where = f"{where} {timing_type} related to {related}" + (f" when {when}" if when else "")
            key = (pin_name, related, timing_type, when)
            if key in seen:
                raise LibertyError(f"E619 Liberty file {path} states {where} twice")
            seen.add(key)
            group = {"pin": pin_name, "related_pin": related, "timing_type": timing_type,
                     "timing_sense": sense, "when": when, "tables": {}}
            for kind in DELAY_KINDS:
                tables = timing.get_groups(kind)
                if len(tables) > 1:
                    raise LibertyError(f"E619 {where} in {path} states {kind} {len(tables)} times")
                if not tables:
                    continue
                x1, x2, values = _constraint_table(tables[0], f"{where} {kind}", path)
                if "index_1" in group and (group["index_1"], group["index_2"]) != (x1, x2):
                    raise LibertyError(f"E634 {where} in {path}: its tables state different indexes")
                group.update(index_1=x1, index_2=x2)
                group["tables"][kind] = values
            if not group["tables"]:
                raise LibertyError(f"E635 {where} in {path} states none of {', '.join(DELAY_KINDS)}")
            out.append(group)
    return out


def read_delays(path: Path, cell: str) -> list[dict]:
    """A cell's delay and slew timing groups from a Liberty file."""
    return delay_groups(read_library(path), cell, path)
