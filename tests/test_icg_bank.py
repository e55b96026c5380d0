"""Clock gate checks of a flop bank."""
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path
from string import Template

import numpy as np
import pytest
from liberty.parser import parse_liberty

CASE = Path(__file__).resolve().parent / "cases" / "icg_bank"
GATE = "ICGx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
NUMBER = r"-?\d+\.\d+"
LIBRARY = "scant_margin_dv0_vw600.lib"
WHEN = "!SE"  # the state that SE held low leaves


def case_library(case: Path, name: str) -> Path:
    """A library that scant-margin wrote for a test case; the test fails where it is missing."""
    path = case / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def run_opensta(case: Path, script: str, library: Path) -> subprocess.CompletedProcess:
    """OpenSTA run on a test case's script, both streams in order."""
    # Fail, not skip, where OpenSTA is missing
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    print(f"OpenSTA: {library}")
    env = dict(os.environ, LIBERTY_FILE=str(library), DESIGN_DIR=str(case))
    return subprocess.run(["sta", "-no_init", "-exit", str(case / script)], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)


@pytest.fixture(scope="module")
def library() -> Path:
    """The library of ICGx1 and DFFHQNx1 that scant-margin wrote at one grid point (tests/cases/icg_bank)."""
    return case_library(CASE, LIBRARY)


@pytest.fixture(scope="module")
def opensta(library) -> subprocess.CompletedProcess:
    return run_opensta(CASE, "clock_gating.tcl", library)


@pytest.fixture(scope="module")
def report(opensta) -> str:
    """OpenSTA's output, once it has run through."""
    assert opensta.returncode == 0, f"OpenSTA exit {opensta.returncode}:\n{opensta.stdout[-2000:]}"
    return opensta.stdout


def section(report: str, check: str) -> str:
    """The report of one check, setup or hold."""
    return report.split(f"Clock gating {check}\n")[1].split("Clock gating ")[0]


@lru_cache
def parsed(library: Path):
    """The library, parsed once."""
    print(f"Parsing {library}")
    return parse_liberty(library.read_text())


def table(library: Path, timing_type: str, edge: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The ENA table of the state that SE held low leaves, as (ENA transitions, CLK transitions, values)."""
    lib = parsed(library)
    pin = lib.get_group("cell", GATE).get_group("pin", "ENA")
    arcs = [t for t in pin.get_groups("timing")
            if str(t["timing_type"]) == timing_type and str(t["when"]).strip('"') == WHEN]
    assert len(arcs) == 1, f"{len(arcs)} {timing_type} groups when {WHEN} on {GATE}/ENA"
    group = arcs[0].get_group(f"{edge}_constraint")
    template = lib.get_group("lu_table_template", str(group.args[0]))
    first, second = group.get_array("index_1")[0], group.get_array("index_2")[0]
    values = group.get_array("values")
    # Orient the table by the template's variables
    variables = (str(template["variable_1"]), str(template["variable_2"]))
    if variables == ("related_pin_transition", "constrained_pin_transition"):
        return second, first, values.T
    assert variables == ("constrained_pin_transition", "related_pin_transition"), variables
    return first, second, values


def interpolate(x: float, y: float, xs: np.ndarray, ys: np.ndarray, values: np.ndarray) -> float:
    """Bilinear value at (x, y), extrapolating from the end segments."""
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def test_yosys_resolves_the_clock_gate(tmp_path, library):
    # Fail, not skip, where Yosys is missing
    assert shutil.which("yosys"), "Yosys is not on PATH"
    script = tmp_path / "map.ys"
    script.write_text(Template((CASE / "map.ys").read_text()).substitute(liberty=library, design=CASE / "icg_bank.v"))
    proc = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True, timeout=300)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output[-2000:]
    stat = output.split("Printing statistics.")[-1]
    counts = {name: int(n) for n, name in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(\S+_ASAP7_75t_R)$", stat, re.M)}
    print(f"Yosys: exit {proc.returncode}, cells {counts}")
    assert counts == {GATE: 1, FLOP: 5}


def test_opensta_reads_the_library_without_warning(opensta):
    read = opensta.stdout.split("Reading library ")[-1].split("Library read\n")[0]
    warnings = [line for line in read.splitlines() if line.startswith("Warning")]
    for line in warnings:
        print(line)
    assert not warnings
    assert opensta.returncode == 0 and "Library read\n" in opensta.stdout, opensta.stdout[-2000:]


@pytest.mark.parametrize("check, path_type", [("setup", "max"), ("hold", "min")])
def test_clock_gating_check_ends_at_enable(report, check, path_type):
    text = section(report, check)
    print(f"{check}: " + " | ".join(line.strip() for line in text.splitlines() if "Endpoint" in line))
    assert re.search(r"^Endpoint: clock_gate \(rising clock gating-check end-point clocked by clk\)$", text, re.M)
    assert f"Path Type: {path_type}\n" in text
    assert re.search(rf"[\^v] clock_gate/ENA \({GATE}\)$", text, re.M)
    assert f"library {check} time" in text


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_library_time_is_the_interpolated_table(report, library, check):
    text = section(report, check)
    # Read the slews at ENA and CLK and the library time
    enable = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+{NUMBER} ([\^v]) clock_gate/ENA \({GATE}\)$", text, re.M)
    clock = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+{NUMBER} \^ clock_gate/CLK \({GATE}\)$", text, re.M)
    time = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+library {check} time$", text, re.M)
    assert enable and clock and time, text
    enable_slew, clock_slew = float(enable[1]), float(clock[1])
    edge = "rise" if enable[2] == "^" else "fall"
    # Required time subtracts setup and adds hold
    reported = -float(time[1]) if check == "setup" else float(time[1])
    expected = interpolate(enable_slew, clock_slew, *table(library, f"{check}_rising", edge))
    print(f"{check}: ENA {edge} slew {enable_slew} ps, CLK rise slew {clock_slew} ps, "
          f"OpenSTA {reported:.3f} ps, table {expected:.3f} ps")
    assert reported == pytest.approx(expected, abs=0.01)
