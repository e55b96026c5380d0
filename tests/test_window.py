"""The Vss rise of the window deck."""
import re

from scant_margin import characterise, kit, run

CELL = "INVx1_ASAP7_75t_R"


def _fall_delay_ps(text: str) -> float:
    return run.run_jobs([run.Job("arc", text, ("cell_delay", "transition"))])[0]["cell_delay"] * 1e12


def _deck(corner: str) -> str:
    spec = kit.cell_spec(CELL)
    point = characterise.point_for(CELL, corner)
    return characterise.arc_deck(CELL, spec.arcs[0], point, kit.read_header(spec.group),
                                 True, 5.0, 0.72).text


def test_window_deck_raises_vss_at_dv50_vw500():
    text = _deck("dv50_vw500")
    assert re.search(r"^vss vss 0 0\.1$", text, re.MULTILINE), "the deck does not raise Vss to 0.1 V"
    assert re.search(r"^vdd vdd 0 0\.6$", text, re.MULTILINE)


def test_dropping_the_vss_rise_moves_the_delay_past_the_bound():
    with_rise = _deck("dv50_vw500")
    # Hold the cell's Vss source at 0 V in the same deck: the fault the test guards against
    without_rise = re.sub(r"^vss vss 0 \S+$", "vss vss 0 0", with_rise, flags=re.MULTILINE)
    assert without_rise != with_rise
    d_with, d_without = _fall_delay_ps(with_rise), _fall_delay_ps(without_rise)
    move = abs(d_with - d_without)

    # Require a move past the specification's 5% and 2 ps
    assert move > 2.0 and move > 0.05 * d_with, (d_with, d_without)
    assert d_without < d_with  # a wider effective window is faster
