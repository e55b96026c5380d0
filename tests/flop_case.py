"""A flop's results for tests of the constraint judge."""
import functools
import json

import numpy as np

from scant_margin import aging, aid_study, cells, characterise, check_constraints, constraints, kit, search

FLOP = "DFFHQNx1_ASAP7_75t_R"
HELD_OUT = "dv37p5_vw550"  # its neighbouring fit points are dv0_vw500 and dv50_vw500
OFFSET_PS = {("setup_rising", True): 20.0, ("setup_rising", False): 35.0,
             ("hold_rising", True): -8.0, ("hold_rising", False): -15.0}
HIGHEST, LOWEST = (1, 5), (5, 1)  # the entries of highest and lowest aged-minus-fresh change
# Every stored entry searched at the aid ladder's first rung, where the aid study moved each kind by 0.5 ps
AID = characterise.AID_LADDER[0]
AID_MOVE_PS = 0.5
BOUND_PS = check_constraints.LIMIT_PS - AID_MOVE_PS  # the bound a judged cell is held to


def truth(timing_type: str, data_rising: bool, data_slew: float, clock_slew: float) -> float:
    """The constraint (ps) that the fake direct search finds at the held-out point; all entries differ.
    A check of the falling clock edge takes the offset of the rising one."""
    offset = OFFSET_PS[(timing_type.replace("_falling", "_rising"), data_rising)]
    return offset + 0.07 * data_slew - 0.031 * clock_slew + 0.0013 * data_slew * clock_slew


def truth_table(timing_type: str, kind: str, x1, x2) -> list:
    return [[truth(timing_type, kind == "rise_constraint", d, c) for c in x2] for d in x1]


def entry_aids(x1, x2) -> list:
    """The aids of a stored table's entries: each searched at the first rung alone."""
    return [[[AID.name] for _ in x2] for _ in x1]


def use_aid_study(monkeypatch, folder, cell_names) -> None:
    """Judge at an aid study written in `folder` as 'scant-margin aid-study' writes it: one row a cell,
    its kind moved AID_MOVE_PS at the first rung. aid_move binds config/aid_moves.toml as its default
    when the module loads, so patching MOVES_FILE would not reach check_point: bind the study there."""
    rows = [{"kind": aid_study.aid_kind(kit.cell_spec(cell)), "cell": cell,
             "entry": "D setup rise_constraint, data slew 320 ps, clock slew 5 ps", "rung": AID.name,
             "in_use_ps": 100.0, "weaker_ps": 100.0 + AID_MOVE_PS, "move_ps": AID_MOVE_PS, "error": ""}
            for cell in cell_names]
    path = aid_study.write_moves(rows, "the test's own", folder / "aid_moves.toml")
    monkeypatch.setattr(aid_study, "aid_move", functools.partial(aid_study.aid_move, path=path))


def change(dvth_mv: float, shape: tuple) -> np.ndarray:
    """Aged-minus-fresh change at a fit point: unique highest and lowest entries."""
    pattern = np.ones(shape)
    pattern[HIGHEST], pattern[LOWEST] = 3.0, -2.0
    return dvth_mv / 50.0 * pattern


def flop_result(corner: str, predicted: bool, cell: str = FLOP) -> dict:
    """A full result of a flop as build/cells holds it, with the shipped index of every table."""
    spec, shipped = kit.cell_spec(cell), kit.shipped_cell(cell)
    x1, x2 = (list(map(float, v)) for v in shipped.index[("CLK", "QN")])
    delay = (10.0 + 0.3 * np.asarray(x1)[:, None] + 3.0 * np.asarray(x2)[None, :]).tolist()
    arcs = [{"related_pin": "CLK", "pin": "QN", "timing_sense": "non_unate", "timing_type": spec.arcs[0].timing_type,
             "index_1": x1, "index_2": x2, "misses": [],
             "tables": {"cell_rise": delay, "rise_transition": delay, "cell_fall": delay, "fall_transition": delay}}]
    dvth = aging.grid_point(corner).dvth_mv
    constraint_groups = []
    for timing_type in spec.constraints[0].timing_types:
        c1, c2 = (list(map(float, v)) for v in shipped.constraint_index[("D", "CLK", timing_type)])
        tables = {}
        for kind in ("rise_constraint", "fall_constraint"):
            table = np.array(truth_table(timing_type, kind, c1, c2))
            tables[kind] = (table if predicted else table + change(dvth, table.shape)).tolist()
        constraint_groups.append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "index_1": c1,
                                  "index_2": c2, "misses": [], "tables": tables,
                                  "aids": {kind: entry_aids(c1, c2) for kind in tables},
                                  "constraint_fingerprint": constraints.constraint_fingerprint(cell)})
    clocked = spec.clocked
    result = {"cell": cell, "corner": corner, "vdd": 0.6, "vss": 0.1, "area": shipped.area,
              "cell_class": spec.cell_class, "function": spec.function, "inputs": list(spec.inputs),
              "outputs": list(spec.outputs), "pin_cap_slew_ps": 40.0,
              "pins": {p: {"rise_capacitance": 0.5, "fall_capacitance": 0.52, "capacitance": 0.52}
                       for p in spec.inputs},
              "leakage": [{"when": "!CLK&!D", "value": 30.0}, {"when": "CLK&D", "value": 40.0}],
              "arcs": arcs, "constraints": constraint_groups,
              "ff": cells.ff_group(clocked)}
    if predicted:
        result["predicted"] = True
    return result


def inverter_result(corner: str) -> dict:
    """An inverter's result beside the flop (no constraint tables)."""
    cell = "INVx1_ASAP7_75t_R"
    spec, shipped = kit.cell_spec(cell), kit.shipped_cell(cell)
    arcs = []
    for arc in spec.arcs:
        x1, x2 = (list(map(float, v)) for v in shipped.index[(arc.related_pin, arc.pin)])
        delay = (8.0 + 0.3 * np.asarray(x1)[:, None] + 3.0 * np.asarray(x2)[None, :]).tolist()
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "index_1": x1, "index_2": x2, "misses": [],
                     "tables": {"cell_rise": delay, "rise_transition": delay, "cell_fall": delay,
                                "fall_transition": delay}})
    return {"cell": cell, "corner": corner, "vdd": 0.6, "vss": 0.1, "area": shipped.area,
            "cell_class": spec.cell_class, "function": spec.function, "inputs": list(spec.inputs),
            "outputs": list(spec.outputs), "pin_cap_slew_ps": 40.0,
            "pins": {p: {"rise_capacitance": 0.5, "fall_capacitance": 0.52, "capacitance": 0.52}
                     for p in spec.inputs},
            "leakage": [{"when": "!A", "value": 30.0}, {"when": "A", "value": 40.0}], "arcs": arcs}


def store(cells_dir, result: dict) -> None:
    path = cells_dir / result["corner"] / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


def store_fit_points(cells_dir) -> None:
    for point in aging.fit_points():
        store(cells_dir, flop_result(point.name, predicted=False))


def fake_search(calls: list, fail: Exception | None = None, fail_at: tuple | None = None):
    """constraints.search_entry without ngspice: the truth at every entry, or `fail` raised (at the
    entry `fail_at` = (timing_type, data_rising, data slew, clock slew) alone when given)."""
    def search_entry(ps, point, header, seeds, slope=None):
        entry = (ps.timing_type, ps.data_rising, ps.data_slew_ps, ps.clock_slew_ps)
        calls.append(entry)
        if fail is not None and fail_at in (None, entry):
            raise fail
        margin = truth(ps.timing_type, ps.data_rising, ps.data_slew_ps, ps.clock_slew_ps)
        return search.SearchResult(margin_ps=margin, bracket=(margin - 0.1, margin), runs=5, limit=12)
    return search_entry
