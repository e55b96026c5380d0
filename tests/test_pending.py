"""The pending list reader."""
import pytest

from scant_margin import pending
from scant_margin.errors import ConfigError

GOOD = """# rows not built yet, each with its reason
ci:liberty:dv0_vw650/present   held-out libraries come from the fit, which is not built yet

release:cells:DFFHQNx1_ASAP7_75t_R  constraint search not built yet
"""


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    rows = pending.read_rows(_write(tmp_path, GOOD))
    assert rows == [("ci:liberty:dv0_vw650/present",
                     "held-out libraries come from the fit, which is not built yet"),
                    ("release:cells:DFFHQNx1_ASAP7_75t_R", "constraint search not built yet")]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(ConfigError, match="E131"):
        pending.read_rows(_write(tmp_path, GOOD + "ci:liberty:dv0_vw600/present\n"))


def test_key_without_colon_fails(tmp_path):
    with pytest.raises(ConfigError, match="E132"):
        pending.read_rows(_write(tmp_path, GOOD + "liberty_dv0_vw600 not built yet\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(ConfigError, match="E130"):
        pending.read_rows(tmp_path / "pending")


@pytest.mark.parametrize("key", ["ci:arcs:INVx1_ASAP7_75t_R/dv50_vw500/delay/A-Y/fall", "ci:reference",
                                 "ci:*", "ci:held-out:dv12p5_vw650", "release:paths"])
def test_accuracy_gate_keys_are_gates(key):
    assert pending.covers_gate(key)


@pytest.mark.parametrize("key", ["ci:liberty:dv0_vw650/present", "ci:cells:DFFHQNx1_ASAP7_75t_R"])
def test_unbuilt_part_keys_are_not_gates(key):
    assert not pending.covers_gate(key)


def test_gate_rows_names_only_the_gates(tmp_path):
    rows = pending.read_rows(_write(tmp_path, GOOD + "ci:reference  kit median not met yet\n"))
    assert pending.gate_rows(rows) == ["ci:reference"]


def test_leakage_and_capacitance_items_of_arcs_are_not_gates():
    assert not pending.covers_gate("ci:arcs:DFFHQNx1_ASAP7_75t_R/dv50_vw500/leakage/!CLK&D&QN")
    assert not pending.covers_gate("ci:arcs:INVx1_ASAP7_75t_R/dv0_vw700/capacitance/A")


def test_delay_slew_and_wildcard_items_of_arcs_are_gates():
    assert pending.covers_gate("ci:arcs:INVx1_ASAP7_75t_R/dv50_vw500/delay/A-Y/fall")
    assert pending.covers_gate("ci:arcs:INVx1_ASAP7_75t_R/dv50_vw500/slew/A-Y/rise")
    assert pending.covers_gate("ci:arcs:INVx1_ASAP7_75t_R/*")
    assert pending.covers_gate("ci:arcs:*/dv50_vw500/*")
