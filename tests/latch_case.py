"""A latch's results for tests of the Liberty writer, OpenSTA and Yosys."""
import numpy as np

from scant_margin import cells, characterise, kit, pulse_width

HIGH = "DHLx1_ASAP7_75t_R"
LOW = "DLLx1_ASAP7_75t_R"
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
SYNTHETIC = "synthetic-tables"  # the fingerprint of the made-up setup and hold tables


def _table(x1, x2, base: float) -> list:
    """A table that rises with slew and load, as a built one does (ps)."""
    return (base + 0.3 * np.asarray(x1)[:, None] + 3.0 * np.asarray(x2)[None, :]).tolist()


def latch_result(corner: str, cell: str = HIGH) -> dict:
    """A full result of a latch as build/cells holds it, on the shipped index of every table; setup and
    hold at the closing edge with tables that differ entry by entry."""
    spec, shipped = kit.cell_spec(cell), kit.shipped_cell(cell)
    arcs = []
    for k, arc in enumerate(spec.arcs):
        x1, x2 = (list(map(float, v)) for v in shipped.index[(arc.related_pin, arc.pin)])
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                     "timing_type": arc.timing_type, "index_1": x1, "index_2": x2, "misses": [],
                     "tables": {kind: _table(x1, x2, 10.0 + 5.0 * k + n)
                                for n, kind in enumerate(kit.TABLE_KINDS)}})
    checks = []
    for n, timing_type in enumerate(spec.constraints[0].timing_types):
        c1, c2 = (list(map(float, v)) for v in shipped.constraint_index[("D", "CLK", timing_type)])
        checks.append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "index_1": c1,
                       "index_2": c2, "misses": [],
                       "tables": {kind: _table(c1, c2, 3.0 * n - m) for m, kind in
                                  enumerate(("rise_constraint", "fall_constraint"))},
                       "constraint_fingerprint": SYNTHETIC})
    pulses = []
    for g in pulse_width.shipped_groups(cell):
        pulses.append({"pin": g.pin, "related_pin": g.related_pin, "timing_type": pulse_width.TIMING_TYPE,
                       "when": g.when, "sdf_cond": g.sdf_cond, "index_1": SLEWS,
                       "tables": {kind: [20.0 + 0.3 * s + (2.0 if g.when == "!D" else 0.0) for s in SLEWS]
                                  for kind in g.kinds}})
    leakage = [{"when": characterise.when_text(s), "value": 100.0 + k}
               for k, s in enumerate(characterise.states(spec)) if characterise.leakage_start(spec, s) is not None]
    return {"cell": cell, "corner": corner, "vdd": 0.6, "vss": 0.1, "area": shipped.area,
            "cell_class": spec.cell_class, "function": spec.function, "inputs": list(spec.inputs),
            "outputs": list(spec.outputs), "pin_cap_slew_ps": 40.0,
            "pins": {p: {"rise_capacitance": 0.45, "fall_capacitance": 0.44, "capacitance": 0.45}
                     for p in spec.inputs},
            "leakage": leakage, "leakage_left_out": [], "arcs": arcs, "constraints": checks,
            "pulse_width": pulses, "latch": cells.latch_group(spec.clocked)}
