"""The derate step: lines judged before the SDC is written."""
import json
from pathlib import Path

import pytest

from scant_margin import derate, derate_judge, derate_writer, liberty
from scant_margin.derate_writer import DerateWriteError

SAMPLES = Path(__file__).resolve().parent.parent / "liberty" / "samples"
CORNER = "dv50_vw500"
FRESH = "dv0_vw500"
CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]


def record(klass="inverter", kind="cell_delay", early_late="late", edge="rise", corner=CORNER) -> dict:
    return {"class": klass, "kind": kind, "early_late": early_late, "edge": edge, "corner": corner}


# ---------------------------------------------------------------- the pending list names each line left out


def test_pending_key_names_class_kind_analysis_edge_and_corner():
    key = derate_writer.pending_key(record("positive-edge flop", "cell_check", "early", "fall"))
    print(key)
    assert key == "scant-margin:derate:positive-edge-flop/cell_check/early/fall/dv50_vw500"


@pytest.mark.parametrize("rows, missing", [
    ([("scant-margin:derate:inverter/cell_delay/*", "r")], []),
    ([("scant-margin:derate:inverter/*", "r")], []),
    ([("scant-margin:derate:nand2/*", "r")], ["inverter"]),
    ([("scant-margin:derate:inverter/cell_delay/late/rise/dv25_vw600", "r")], ["inverter"]),
    ([], ["inverter"]),
], ids=["kind", "class", "other-class", "other-corner", "empty"])
def test_a_line_left_out_needs_a_row(rows, missing):
    found = derate_writer.unlisted([record()], rows)
    print(found)
    assert [k.split(":")[2].split("/")[0] for k in found] == missing


# ---------------------------------------------------------------- the written SDC


def libraries(tmp_path: Path) -> Path:
    """A library folder with the committed dv50_vw500 sample and a fresh dv0_vw500 library made from it,
    every delay 1.2 times smaller and every check 1 ps apart."""
    lib_dir = tmp_path / "lib"
    aged = liberty.lib_path(CORNER, lib_dir)
    aged.parent.mkdir(parents=True)
    aged.write_text((SAMPLES / aged.name).read_text())
    fresh = liberty.lib_path(FRESH, lib_dir)
    fresh.parent.mkdir(parents=True)
    text, out, table = aged.read_text().replace(f"scant_margin_{CORNER}", f"scant_margin_{FRESH}"), [], None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_constraint", "fall_constraint")):
            table = stripped.split()[0]
        if stripped.startswith('"') and table is not None and not stripped.startswith('"index'):
            body = stripped.split('"')[1]
            values = [float(v) for v in body.split(",")]
            if table in ("cell_rise", "cell_fall"):
                values = [v / 1.2 for v in values]
            elif table in ("rise_constraint", "fall_constraint"):
                values = [v - 1.0 for v in values]
            line = line.replace(body, ", ".join(f"{v:.6g}" for v in values))
        out.append(line)
    fresh.write_text("\n".join(out) + "\n")
    return lib_dir


def fake_judge(missing: set):
    """A judge whose rows pass but for the lines named in `missing` ((class, early_late, edge))."""
    def judge(path, corner, lib_dir, entries="ci", runs=None):
        rows = []
        for line in derate.read_sdc(path).lines:
            error = 9.0 if (line.cell_class, line.early_late, line.edge) in missing else 0.5
            rows.append({"corner": corner, "class": line.cell_class, "kind": line.kind, "early_late": line.early_late,
                         "edge": line.edge, "factor": line.factor, "cell": line.cells[0], "related_pin": "A",
                         "pin": "Y", "timing_type": "combinational", "when": "", "table": "cell_fall", "i": 0,
                         "j": 0, "slew_ps": 5.0, "index_2": 0.72, "index_2_unit": "fF", "derated_ps": 100.0,
                         "direct_ps": 100.0 - error, "error_ps": error, "error_pct": error, "bound_ps": 5.0,
                         "source": "ngspice"})
        return rows
    return judge


def test_a_line_that_misses_is_left_out_and_the_rest_written(tmp_path, monkeypatch):
    lib_dir = libraries(tmp_path)
    monkeypatch.setattr(derate_judge, "judge_sdc", fake_judge({("inverter", "late", "rise")}))
    left_out, notes = derate_writer.write_judged_sdc(CORNER, CELLS, lib_dir=lib_dir, out_dir=tmp_path / "out")
    print("\n".join(notes))
    written = derate.read_sdc(derate.sdc_path(CORNER, lib_dir))
    kept = {(l.cell_class, l.kind, l.early_late, l.edge) for l in written.lines}
    out = {(r["class"], r["kind"], r["early_late"], r["edge"]) for r in left_out}
    assert ("inverter", "cell_delay", "late", "rise") in out and ("inverter", "cell_delay", "late", "rise") not in kept
    assert ("inverter", "cell_delay", "early", "rise") in kept and ("nand2", "cell_delay", "late", "rise") in kept
    missed = next(r for r in left_out if (r["class"], r["early_late"], r["edge"]) == ("inverter", "late", "rise"))
    assert missed["error_ps"] == 9.0
    saved = json.loads((tmp_path / "out" / f"{CORNER}.json").read_text())
    assert saved["written"] and len(saved["lines"]) == len(written.lines)
    assert not list((tmp_path / "out").glob("*.candidate.sdc"))


def test_a_corner_without_its_fresh_library_writes_no_sdc(tmp_path, monkeypatch):
    lib_dir = libraries(tmp_path)
    liberty.lib_path(FRESH, lib_dir).unlink()
    left_out, notes = derate_writer.write_judged_sdc(CORNER, CELLS, lib_dir=lib_dir, out_dir=tmp_path / "out")
    print(notes)
    assert left_out == [] and notes[0].startswith("W965") and not derate.sdc_path(CORNER, lib_dir).exists()
    assert json.loads((tmp_path / "out" / f"{CORNER}.json").read_text())["written"] is False


def test_a_factor_above_two_is_left_out(tmp_path, monkeypatch):
    lib_dir = libraries(tmp_path)
    real = derate.factors

    def doubled(*args, **kwargs):
        found = real(*args, **kwargs)
        lines = tuple(l if (l.cell_class, l.early_late, l.edge) != ("nand2", "late", "fall")
                      else derate.DerateLine(l.kind, l.early_late, l.edge, 2.0001, l.cell_class, l.cells)
                      for l in found.lines)
        return derate.Factors(lines, found.check_misses, found.ratios, found.checks)
    monkeypatch.setattr(derate, "factors", doubled)
    monkeypatch.setattr(derate_judge, "judge_sdc", fake_judge(set()))
    left_out, _ = derate_writer.write_judged_sdc(CORNER, CELLS, lib_dir=lib_dir, out_dir=tmp_path / "out")
    reasons = {(r["class"], r["early_late"], r["edge"]): r["reason"] for r in left_out}
    print(reasons)
    assert "OpenSTA warning 469" in reasons[("nand2", "late", "fall")]


def test_opensta_refuses_an_sdc_it_warns_on(tmp_path):
    lib_dir = libraries(tmp_path)
    fresh = liberty.lib_path(FRESH, lib_dir)
    sdc = tmp_path / "bad.sdc"
    sdc.write_text("set_timing_derate -cell_delay -late -rise 2.5 "
                   f"[get_lib_cells {{scant_margin_{FRESH}/INVx1_ASAP7_75t_R}}]\n")
    with pytest.raises(DerateWriteError, match="E964"):
        derate_writer.read_with_opensta(sdc, fresh)


def test_opensta_reads_a_good_sdc(tmp_path):
    lib_dir = libraries(tmp_path)
    fresh = liberty.lib_path(FRESH, lib_dir)
    sdc = tmp_path / "good.sdc"
    sdc.write_text("set_timing_derate -cell_delay -late -rise 1.25 "
                   f"[get_lib_cells {{scant_margin_{FRESH}/INVx1_ASAP7_75t_R}}]\n")
    print(derate_writer.read_with_opensta(sdc, fresh))


def test_opensta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(derate_writer.shutil, "which", lambda name: None)
    with pytest.raises(DerateWriteError, match="E963"):
        derate_writer.read_with_opensta(tmp_path / "x.sdc", tmp_path / "x.lib")
