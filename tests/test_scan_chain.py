"""Scan checks of a flop chain."""
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from test_icg_bank import case_library, interpolate, parsed, run_opensta

CASE = Path(__file__).resolve().parent / "cases" / "scan_chain"
FLOP = "SDFHx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
CHECKED = "chain_1"
NUMBER = r"-?\d+\.\d+"
LIBRARY = "scant_margin_dv0_vw600.lib"
# The checked pin of each mode and the states that its SE level leaves
MODES = {"Functional": ("D", ("(!SE * SI)", "(!SE * !SI)")),
         "Shift": ("SI", ("(D * SE)", "(!D * SE)"))}
MARKER = re.compile(r"^(?:Functional|Shift) mode (?:setup|hold) at (?:D|SI)$", re.M)


@pytest.fixture(scope="module")
def library() -> Path:
    """The library of SDFHx1, DFFHQNx1 and INVx1 that scant-margin wrote at one grid point (tests/cases/scan_chain)."""
    return case_library(CASE, LIBRARY)


@pytest.fixture(scope="module")
def opensta(library) -> subprocess.CompletedProcess:
    return run_opensta(CASE, "scan_checks.tcl", library)


@pytest.fixture(scope="module")
def report(opensta) -> str:
    """OpenSTA's output, once it has run through."""
    assert opensta.returncode == 0, f"OpenSTA exit {opensta.returncode}:\n{opensta.stdout[-2000:]}"
    return opensta.stdout


def section(report: str, mode: str, check: str, pin: str) -> str:
    """The report of one check in one mode, up to the next marker."""
    marker = f"{mode} mode {check} at {pin}\n"
    assert marker in report, f"no section {marker.strip()!r} in the OpenSTA output:\n{report[-2000:]}"
    text = report.split(marker, 1)[1]
    after = MARKER.search(text)
    return text[:after.start()] if after else text


def state(when) -> str:
    """A when expression without quotes, brackets or spaces, empty where there is none."""
    return "" if when is None else re.sub(r"[\"()\s]", "", str(when))


def table(library: Path, pin_name: str, timing_type: str, edge: str,
          when: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The table of one state of a pin, as (constrained pin transitions, CLK transitions, values)."""
    lib = parsed(library)
    pin = lib.get_group("cell", FLOP).get_group("pin", pin_name)
    arcs = [t for t in pin.get_groups("timing")
            if str(t["timing_type"]) == timing_type and state(t["when"]) == state(when)]
    assert len(arcs) == 1, f"{len(arcs)} {timing_type} groups when {when} on {FLOP}/{pin_name}"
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


def assert_between_index_points(name: str, slew: float, index: np.ndarray) -> None:
    """The slew lies inside the index and on none of its points, so the table is interpolated."""
    assert index[0] < slew < index[-1], f"{name} slew {slew} ps lies outside the index {list(index)}"
    assert np.min(np.abs(index - slew)) > 0.0005, f"{name} slew {slew} ps lies on an index point {list(index)}"


def test_yosys_resolves_the_scan_chain(tmp_path, library):
    # Fail, not skip, where Yosys is missing
    assert shutil.which("yosys"), "Yosys is not on PATH"
    script = tmp_path / "map.ys"
    script.write_text(Template((CASE / "map.ys").read_text()).substitute(liberty=library,
                                                                        design=CASE / "scan_chain.v"))
    proc = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True, timeout=300)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output[-2000:]
    stat = output.split("Printing statistics.")[-1]
    counts = {name: int(n) for n, name in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(\S+_ASAP7_75t_R)$", stat, re.M)}
    print(f"Yosys: exit {proc.returncode}, cells {counts}")
    assert counts == {FLOP: 3, INVERTER: 1}


def test_opensta_reads_the_library_without_warning(opensta):
    read = opensta.stdout.split("Reading library ")[-1].split("Library read\n")[0]
    warnings = [line for line in read.splitlines() if line.startswith("Warning")]
    for line in warnings:
        print(line)
    assert not warnings
    assert opensta.returncode == 0 and "Library read\n" in opensta.stdout, opensta.stdout[-2000:]


def test_opensta_drops_the_groups_without_when(report):
    # One setup and one hold group without when on each of D and SI
    dropped = re.search(r"^Dropped (\d+) check groups without when$", report, re.M)
    assert dropped, report[-2000:]
    print(f"OpenSTA: dropped {dropped[1]} groups without when at {CHECKED}")
    assert int(dropped[1]) == 4


@pytest.mark.parametrize("mode, pin", [("Functional", "SI"), ("Shift", "D")])
def test_case_analysis_leaves_no_check_at_the_other_pin(report, mode, pin):
    # Every group left at the pin has a when that the SE level makes false
    text = section(report, mode, "setup", pin)
    print(f"{mode} mode setup at {pin}: {text.strip()}")
    assert text.strip() == "No paths found."


@pytest.mark.parametrize("mode", list(MODES))
@pytest.mark.parametrize("check, path_type", [("setup", "max"), ("hold", "min")])
def test_check_ends_at_the_checked_pin(report, mode, check, path_type):
    pin = MODES[mode][0]
    text = section(report, mode, check, pin)
    print(f"{mode} mode {check}: " + " | ".join(line.strip() for line in text.splitlines() if "Endpoint" in line))
    assert re.search(rf"^Endpoint: {CHECKED} \(rising edge-triggered flip-flop clocked by clk\)$", text, re.M)
    assert f"Path Type: {path_type}\n" in text
    assert re.search(rf"[\^v] {CHECKED}/{pin} \({FLOP}\)$", text, re.M)
    assert f"library {check} time" in text


@pytest.mark.parametrize("mode", list(MODES))
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_library_time_is_the_worse_interpolated_state(report, library, mode, check):
    pin, states = MODES[mode]
    text = section(report, mode, check, pin)
    # Read the slews at the checked pin and CLK and the library time
    data = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+{NUMBER} ([\^v]) {CHECKED}/{pin} \({FLOP}\)$", text, re.M)
    clock = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+{NUMBER} \^ {CHECKED}/CLK \({FLOP}\)$", text, re.M)
    time = re.search(rf"^\s+({NUMBER})\s+{NUMBER}\s+library {check} time$", text, re.M)
    assert data and clock and time, text
    data_slew, clock_slew = float(data[1]), float(clock[1])
    edge = "rise" if data[2] == "^" else "fall"
    # Required time subtracts setup and adds hold
    reported = -float(time[1]) if check == "setup" else float(time[1])
    # The other pin of the pair is not constant, so both states of the SE level may hold and OpenSTA
    # reports the worse, the larger time for setup as for hold.
    values = {}
    for when in states:
        data_index, clock_index, table_values = table(library, pin, f"{check}_rising", edge, when)
        assert_between_index_points(pin, data_slew, data_index)
        assert_between_index_points("CLK", clock_slew, clock_index)
        values[when] = interpolate(data_slew, clock_slew, data_index, clock_index, table_values)
    expected = max(values.values())
    print(f"{mode} mode {check}: {pin} {edge} slew {data_slew} ps, CLK rise slew {clock_slew} ps, "
          f"OpenSTA {reported:.3f} ps, table {expected:.3f} ps ("
          + ", ".join(f"{when} {value:.3f} ps" for when, value in values.items()) + ")")
    assert reported == pytest.approx(expected, abs=0.01)
