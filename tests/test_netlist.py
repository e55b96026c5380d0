"""Aged device lines."""
from pathlib import Path

import pytest

from scant_margin import kit, netlist
from scant_margin.errors import KitError

CASES = Path(__file__).resolve().parent / "cases"


def _continued_pmos_line() -> str:
    # Take the pmos, written over two lines in the case netlist: the kit reader joins them
    return kit.cell_devices("CELLx1", CASES / "kit_good.sp")[1]


def test_aged_device_is_an_osdi_instance_without_w():
    aged = netlist.age_device(_continued_pmos_line(), 50.0)
    words = aged.split()
    assert words[:6] == ["N1", "Yp", "A", "VDD", "VDD", "pmos_rvt"]
    assert not any(w.upper().startswith("W=") for w in words)
    assert "L=2e-08" in words and "nfin=3" in words
    assert words[-1] == "DELVTRAND=-0.05"


def test_shift_raises_vth_so_delvtrand_is_negative_for_both_types():
    for model in ("nmos_rvt", "pmos_rvt"):
        aged = netlist.age_device(f"M0 d g s b {model} L=2e-08 nfin=2", 37.5)
        assert aged.split()[-1] == "DELVTRAND=-0.0375"


def test_device_already_carrying_delvtrand_fails():
    with pytest.raises(KitError, match="E232"):
        netlist.age_device("M0 d g s b nmos_rvt L=2e-08 nfin=3 delvtrand=0.01", 50.0)


@pytest.mark.parametrize("line", ["r1 a b 10", "xpara Yp Y PARAx1", "M0 d g s"])
def test_non_device_line_fails(line):
    with pytest.raises(KitError, match="E230"):
        netlist.age_device(line, 50.0)


def test_unknown_model_fails():
    with pytest.raises(KitError, match="E231"):
        netlist.age_device("M0 d g s b nokit_nmos L=2e-08 nfin=3", 50.0)


def test_negative_shift_fails():
    with pytest.raises(ValueError, match="E233"):
        netlist.aged_subckts("CELLx1", -12.5, CASES / "kit_good.sp")


def test_aged_cell_keeps_its_parasitic_subcircuit_and_ages_every_device():
    text = netlist.aged_subckts("CELLx1", 25.0, CASES / "kit_good.sp")
    assert text.index(".subckt PARAx1") < text.index(".subckt CELLx1")
    assert text.count("DELVTRAND=-0.025") == 2
    assert "\nM" not in text


def test_netlists_written_by_many_threads_at_once_all_land(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    write = lambda _: netlist.write_cell_netlist("DFFHQNx1_ASAP7_75t_R", "dv0_vw500", out_dir=tmp_path)
    with ThreadPoolExecutor(max_workers=8) as pool:
        paths = list(pool.map(write, range(32)))
    assert len(set(paths)) == 1 and paths[0].exists()
    assert not list(tmp_path.glob("**/*.tmp"))


def test_a_netlist_that_holds_its_text_is_not_written_again(tmp_path):
    path = netlist.write_cell_netlist("INVx1_ASAP7_75t_R", "dv50_vw500", out_dir=tmp_path)
    stamp = path.stat().st_ctime_ns
    assert netlist.write_cell_netlist("INVx1_ASAP7_75t_R", "dv50_vw500", out_dir=tmp_path) == path
    assert path.stat().st_ctime_ns == stamp
