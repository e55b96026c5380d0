"""Kit readers."""
from pathlib import Path

import numpy as np
import pytest

from scant_margin import kit
from scant_margin.errors import KitError

CASES = Path(__file__).resolve().parent / "cases"


def test_cell_subcircuits_come_callees_first():
    blocks = kit.cell_subckts("CELLx1", CASES / "kit_good.sp")
    assert [b[0].split()[1] for b in blocks] == ["PARAx1", "CELLx1"]
    assert kit.cell_ports("CELLx1", CASES / "kit_good.sp") == ["VSS", "VDD", "A", "Y"]


def test_continuation_line_is_joined_to_its_device():
    devices = kit.cell_devices("CELLx1", CASES / "kit_good.sp")
    assert len(devices) == 2
    assert devices[1].startswith("M1 Yp A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3")
    assert not any(line.startswith("+") for b in kit.read_subckts(CASES / "kit_good.sp").values() for line in b)


@pytest.mark.parametrize("name, code", [("kit_no_ends.sp", "E206"), ("kit_ends_without_subckt.sp", "E205"),
                                        ("kit_missing.sp", "E202")])
def test_garbled_or_missing_netlist_fails(name, code):
    with pytest.raises(KitError, match=code):
        kit.read_subckts(CASES / name)


def test_cell_absent_from_netlist_fails():
    with pytest.raises(KitError, match="E208"):
        kit.cell_subckts("NOCELLx1", CASES / "kit_good.sp")


# Rows are not proportional to their slews, so scaling one row in place of interpolating shows.
WAVE = kit.DriverWaveform(slews=np.array([10.0, 20.0, 40.0]), voltages=np.array([0.0, 0.5, 1.0]),
                          times=np.array([[0.0, 4.0, 12.0], [0.0, 10.0, 20.0], [0.0, 30.0, 44.0]]))


def test_driver_waveform_between_rows_is_interpolated():
    assert WAVE.times_at(15.0) == pytest.approx([0.0, 7.0, 16.0])


def test_driver_waveform_on_a_row_is_that_row():
    assert WAVE.times_at(20.0) == pytest.approx([0.0, 10.0, 20.0])


def test_driver_waveform_in_last_interval():
    assert WAVE.times_at(30.0) == pytest.approx([0.0, 20.0, 32.0])


def test_driver_waveform_beyond_last_row_extends_last_interval():
    assert WAVE.times_at(60.0) == pytest.approx([0.0, 50.0, 68.0])


@pytest.mark.parametrize("slew_ps", [0.0, -5.0])
def test_non_positive_slew_fails(slew_ps):
    with pytest.raises(ValueError):
        WAVE.times_at(slew_ps)


def test_shipped_invbuf_header_thresholds_are_liberty_defaults():
    pct = kit.read_header("INVBUF").pct
    for edge in ("rise", "fall"):
        assert pct[f"slew_lower_threshold_pct_{edge}"] == 10.0
        assert pct[f"slew_upper_threshold_pct_{edge}"] == 90.0
        assert pct[f"input_threshold_pct_{edge}"] == 50.0
        assert pct[f"output_threshold_pct_{edge}"] == 50.0
    assert pct["slew_derate_from_library"] == 1.0


def test_shipped_driver_waveform_runs_from_zero_to_full_swing():
    driver = kit.read_header("INVBUF").driver
    assert driver.voltages[0] == 0.0 and driver.voltages[-1] == 1.0
    assert driver.times.shape == (len(driver.slews), len(driver.voltages))


def test_garbled_liberty_header_fails():
    with pytest.raises(KitError, match="E212"):
        kit.parse_library(CASES / "liberty_garbled.lib")


def test_missing_liberty_header_fails(tmp_path):
    with pytest.raises(KitError, match="E211"):
        kit.parse_library(tmp_path / "absent.lib")
