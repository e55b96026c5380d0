"""Yosys maps a latch design onto the latches of a library that scant-margin writes."""
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import flop_case
import latch_case as case
import pytest
import test_liberty

from scant_margin import liberty

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "dv50_vw500"
GATES = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def library(tmp_path, latches: list) -> Path:
    """The inverter and the NAND gate, and the latches given, from synthetic results."""
    cells = tmp_path / "cells"
    results = [test_liberty._result(g, CORNER) for g in GATES] + [case.latch_result(CORNER, c) for c in latches]
    for result in results:
        flop_case.store(cells, result)
    return liberty.write_library(CORNER, [r["cell"] for r in results], cells_dir=cells, out_dir=tmp_path / "lib")


def mapped(tmp_path, top: str, lib: Path, logic: bool = True) -> tuple[int, str, dict]:
    """Yosys's exit code, its output and the cell counts of its closing stat; without `logic` the
    script maps the latches alone (no abc)."""
    # Fail, not skip, where Yosys is missing
    assert shutil.which("yosys"), "Yosys is not on PATH"
    script = tmp_path / f"{top}.ys"
    text = Template((CASES / "latch_map.ys").read_text()).substitute(design=CASES / f"{top}.v", top=top, liberty=lib)
    script.write_text(text if logic else re.sub(r"^abc .*\n", "", text, flags=re.M))
    proc = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True, timeout=300)
    output = proc.stdout + proc.stderr
    for line in output.splitlines():
        if re.match(r"(Warning|ERROR)", line) or "mapped" in line and "cells to" in line:
            print(line)
    counts = {}
    if "Printing statistics." in output:
        stat = output.split("Printing statistics.")[-1]
        counts = {name: int(n) for n, name in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(\S+_ASAP7_75t_R)$", stat, re.M)}
    print(f"{top}: exit {proc.returncode}, cells {counts}")
    return proc.returncode, output, counts


@pytest.mark.parametrize("top, cell, inferred", [("latch_high", case.HIGH, "$_DLATCH_P_"),
                                                 ("latch_low", case.LOW, "$_DLATCH_N_")])
def test_latch_design_maps_to_its_latch(tmp_path, top, cell, inferred):
    code, output, counts = mapped(tmp_path, top, library(tmp_path, [case.HIGH, case.LOW]))
    assert code == 0, output[-2000:]
    assert f"mapped 1 {inferred} cells to \\{cell} cells." in output
    assert counts == {cell: 1}


def test_library_without_the_latch_maps_no_latch(tmp_path):
    code, output, counts = mapped(tmp_path, "latch_high", library(tmp_path, []))
    assert code != 0 and "D latches are not supported" in output
    assert case.HIGH not in output and not counts


def test_positive_latch_with_only_the_negative_one_takes_an_inverted_enable(tmp_path):
    # Map the latch alone: ABC refuses a library of two gate classes once there is logic to map
    code, output, counts = mapped(tmp_path, "latch_high", library(tmp_path, [case.LOW]), logic=False)
    assert code == 0, output[-2000:]
    assert f"mapped 1 $_DLATCH_N_ cells to \\{case.LOW} cells." in output
    assert case.HIGH not in output and counts == {case.LOW: 1}
    assert re.search(r"^\s+1\s+\S*\s+\$_NOT_$", output.split("Printing statistics.")[-1], re.M)
