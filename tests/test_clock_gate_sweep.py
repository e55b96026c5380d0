"""Second simulation of the clock gate's checks at an aged, drooped grid point."""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
import pytest

from scant_margin import characterise, clock_gate as cg, constraints, kit, probes, run
from test_constraint_sweep_aged import (CORNER, START_PS, Flop, crossing, edge, make_flop, margins_between,
                                        own_build, pwl, swept_crossing)

GATE = "ICGx1_ASAP7_75t_R"
ENABLE_SLEW_PS = 320.0
CLOCK_SLEW_PS = 5.0
PUSH_OUT = 0.10  # CLK-to-GCLK at most 1.10 times the relaxed one
HIGH = 0.90  # an enabled cycle's GCLK keeps 90% of the window, once reached, until CLK falls
RUNT = 0.10  # a disabled cycle's GCLK stays below 10% of the window
AGREE_PS = 1.0
STEP_PS = 0.2  # the product's probe this much tighter than its answer fails, this much looser passes
SWEEP_STEP_PS = 0.1
SWEEP_HALF_PS = 0.6
RELAXED_MARGIN_PS = 1000.0
# The test's own deck: CLK high for 400 ps (the product's 500 ps), the run 300 ps past the CLK fall, a
# largest time step of 2.5 ps (5 ps)
HIGH_PS = 400.0
TAIL_PS = 300.0
MAX_STEP_PS = 2.5

__all__ = ["own_build"]  # the fixture of the DFFHQNx1 test: netlists, runs and cache of the module's own


@dataclass(frozen=True)
class Entry:
    """One clock-gate entry: the check and the enable edge, ENA's with SE low."""

    timing_type: str
    enable_rising: bool

    @property
    def name(self) -> str:
        return f"ENA {self.timing_type} {'rise' if self.enable_rising else 'fall'}_constraint"

    @property
    def is_setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def enabled(self) -> bool:
        return self.enable_rising == self.is_setup

    def enable_after_clock(self, margin_ps: float) -> float:
        return -margin_ps if self.is_setup else margin_ps


ENTRIES = [Entry(t, r) for t in ("setup_rising", "hold_rising") for r in (True, False)]
# Seed each search near its answer in an earlier run of this test: seeds steer a search, no more
SEEDS_PS = dict(zip(ENTRIES, (60.0, 50.0, -40.0, -30.0)))


@pytest.fixture(scope="module")
def gate(own_build) -> Flop:
    return make_flop(GATE, own_build / "runs")


# ---------------------------------------------------------------- the test's own deck


def gate_deck(gate: Flop, entry: Entry, margin_ps: float | None, test_level: int = 0) -> run.Job:
    """CLK rises once and falls HIGH_PS later; ENA's threshold `margin_ps` on the relaxed side of the
    rise's (None: ENA held at its level before the edge); SE at `test_level`. The run writes GCLK."""
    pct, supplies = gate.header.pct, gate.rails
    clock_level = gate.level(pct["input_threshold_pct_rise"])
    fall_level = gate.level(pct["input_threshold_pct_fall"])
    enable_key = "rise" if entry.enable_rising else "fall"
    enable_level = gate.level(pct[f"input_threshold_pct_{enable_key}"])
    rise_times, rise_volts = edge(gate, CLOCK_SLEW_PS, True)
    fall_times, fall_volts = edge(gate, CLOCK_SLEW_PS, False)
    enable_times, enable_volts = edge(gate, ENABLE_SLEW_PS, entry.enable_rising)
    to_rise = crossing(rise_times, rise_volts, clock_level)
    to_fall = crossing(fall_times, fall_volts, fall_level)
    to_enable = crossing(enable_times, enable_volts, enable_level)
    after = 0.0 if margin_ps is None else entry.enable_after_clock(margin_ps)
    rise_at = START_PS + max(to_rise, to_enable - after)
    fall_at = rise_at + HIGH_PS
    clock_times = np.concatenate([rise_times + rise_at - to_rise, fall_times + fall_at - to_fall])
    clock_volts = np.concatenate([rise_volts, fall_volts])
    enable_times = enable_times + rise_at + after - to_enable
    start = supplies.vss if entry.enable_rising else supplies.vdd
    enable = f"pwl({pwl(enable_times, enable_volts)})" if margin_ps is not None else f"{start:.6g}"
    ports = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "ENA": "ena", "SE": "se", "GCLK": "out"}
    assert set(gate.ports) == set(ports), gate.ports
    end = fall_at + TAIL_PS
    text = f"""* second simulation {GATE} {entry.name}, margin {margin_ps} ps, SE {test_level}, corner {CORNER}
.include "{gate.point.models}"
.include "{gate.point.netlist}"
.temp {gate.point.temp_c:g}
* the product probe's reltol, and no convergence aid: rshunt to node 0, below Vss, would set the answer
.options klu reltol=3e-3
vdd vdd 0 {supplies.vdd:.6g}
vss vss 0 {supplies.vss:.6g}
vse se 0 {supplies.vdd if test_level else supplies.vss:.6g}
vclk clk 0 pwl({pwl(clock_times, clock_volts)})
vena ena 0 {enable}
xdut {' '.join(ports[p] for p in gate.ports)} {GATE}
cload out 0 {gate.load_ff:g}f
.tran {MAX_STEP_PS:g}p {end:.4f}p
.control
run
wrdata gclk.txt v(out)
.endc
.end
"""
    return run.Job("second_simulation", text, (), files=("gclk.txt",)), rise_at, fall_at


def waveform(result: dict) -> tuple[np.ndarray, np.ndarray]:
    rows = np.loadtxt(result["file:gclk.txt"].splitlines())
    return rows[:, 0] * 1e12, rows[:, 1]


def judged(gate: Flop, entry: Entry, result: dict, rise_at: float, fall_at: float,
           relaxed_ps: float | None) -> tuple[bool, float]:
    """Whether a run passes its cycle's rule, with its CLK-to-GCLK (enabled) or GCLK's peak over the
    window (disabled)."""
    supplies = gate.rails
    times, volts = waveform(result)
    if not entry.enabled:
        peak = (volts.max() - supplies.vss) / supplies.window
        return peak < RUNT, peak
    mid, high = gate.level(gate.header.pct["output_threshold_pct_rise"]), gate.level(100 * HIGH)
    above = np.nonzero(volts >= high)[0]
    if len(above) == 0:
        return False, float("nan")
    crossed = np.nonzero((volts[:-1] < mid) & (volts[1:] >= mid))[0][0]
    t_mid = np.interp(mid, volts[crossed:crossed + 2], times[crossed:crossed + 2])
    delay = t_mid - rise_at
    held = times[above[0]:] < fall_at
    whole = bool(np.all(volts[above[0]:][held] >= high))
    return whole and (relaxed_ps is None or delay <= (1 + PUSH_OUT) * relaxed_ps), delay


@pytest.fixture(scope="module")
def relaxed(gate) -> dict:
    """The test's own relaxed CLK-to-GCLK (ps): ENA rising 1 ns before the clock for setup, ENA held
    high for hold."""
    values = {}
    for entry in ENTRIES:
        enabled = Entry(entry.timing_type, entry.is_setup)
        job, rise_at, fall_at = gate_deck(gate, enabled, RELAXED_MARGIN_PS if entry.is_setup else None)
        ok, delay = judged(gate, enabled, run.run_single(job, gate.runs_dir), rise_at, fall_at, None)
        assert ok, f"relaxed run of {entry.name} did not pass GCLK"
        values[entry] = delay
        print(f"\nrelaxed {entry.name}: CLK-to-GCLK {delay:.2f} ps")
    return values


def sweep(gate: Flop, entry: Entry, margins, relaxed_ps: float, test_level: int = 0) -> list:
    """(margin, passes, delay or peak) of a plain sweep, every deck run in parallel."""
    decks = [gate_deck(gate, entry, m, test_level) for m in margins]
    results = run.run_jobs([d[0] for d in decks], runs_dir=gate.runs_dir)
    return [(m, *judged(gate, entry, r, d[1], d[2], relaxed_ps)) for m, d, r in zip(margins, decks, results)]


# ---------------------------------------------------------------- the product's search


def probe_setup(gate: Flop, entry: Entry) -> probes.ProbeSetup:
    return probes.ProbeSetup(gate.spec, "GCLK", entry.timing_type, entry.enable_rising, ENABLE_SLEW_PS,
                             CLOCK_SLEW_PS, gate.load_ff, "ENA")


@pytest.fixture(scope="module")
def searched(gate) -> dict:
    def one(entry):
        return constraints.search_entry(probe_setup(gate, entry), gate.point, gate.header, [SEEDS_PS[entry]])

    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(ENTRIES)) as pool:
        found = dict(zip(ENTRIES, pool.map(one, ENTRIES)))
    for entry, result in found.items():
        print(f"\nsearched {entry.name}: {result.margin_ps:.3f} ps in {result.runs} runs")
    print(f"searches took {time.perf_counter() - t0:.1f} s")
    return found


def product_probe(gate: Flop, entry: Entry, margin_ps: float):
    ps = probe_setup(gate, entry)
    relaxed_ps, _ = cg.relaxed_clock_to_gclk(ps, gate.point, gate.header)
    job = cg.probe_deck(ps, gate.point, gate.header, margin_ps, relaxed_ps)
    return cg.read_probe(run.run_single(job, gate.runs_dir), ps, gate.point, relaxed_ps, job)


# ---------------------------------------------------------------- the comparison


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_search_agrees_with_a_plain_sweep(gate, searched, relaxed, entry):
    answer = searched[entry].margin_ps
    centre = round(answer / SWEEP_STEP_PS) * SWEEP_STEP_PS
    margins = margins_between(centre - SWEEP_HALF_PS, centre + SWEEP_HALF_PS, SWEEP_STEP_PS)
    table = sweep(gate, entry, margins, relaxed[entry])
    swept = swept_crossing(table)

    # Widen the sweep to the agreement bound before failing
    if swept is None:
        margins = margins_between(centre - AGREE_PS, centre + AGREE_PS, SWEEP_STEP_PS)
        table = sweep(gate, entry, margins, relaxed[entry])
        swept = swept_crossing(table)
    assert swept is not None, f"{entry.name}: no crossing within {AGREE_PS} ps of {answer:.3f} ps: {table}"
    print(f"\n{entry.name} at {CORNER}: {len(margins)} runs, swept {swept:.2f} ps, searched {answer:.3f} ps, "
          f"difference {swept - answer:+.3f} ps")
    assert abs(swept - answer) <= AGREE_PS, table


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name.replace(" ", "-"))
def test_product_probe_either_side_of_the_answer(gate, searched, entry):
    answer = searched[entry].margin_ps
    tighter, looser = (product_probe(gate, entry, answer + d) for d in (-STEP_PS, STEP_PS))
    target = PUSH_OUT if entry.enabled else RUNT
    print(f"\n{entry.name}: {STEP_PS} ps tighter {tighter}, {STEP_PS} ps looser {looser}")
    assert not tighter.passes(target)
    assert looser.passes(target)


@pytest.mark.parametrize("entry", [e for e in ENTRIES if not e.enabled], ids=lambda e: e.name.replace(" ", "-"))
def test_runt_of_thirty_percent_fails(gate, searched, entry):
    # Bisect for a margin on the failing side whose GCLK peaks at 20-45% of the window in the product's
    # own deck (second review, case 1): the peak climbs from a few % to past 100% within 0.2 ps there
    answer = searched[entry].margin_ps
    low, high = answer - 2.0, answer
    probe = product_probe(gate, entry, low)
    assert probe.push_out > 0.45, probe
    peaks = []
    for _ in range(14):
        middle = (low + high) / 2
        probe = product_probe(gate, entry, middle)
        peaks.append((round(middle, 4), round(probe.push_out, 3)))
        if 0.20 <= probe.push_out <= 0.45:
            break
        low, high = (middle, high) if probe.push_out > 0.45 else (low, middle)
    print(f"\n{entry.name}: peaks {peaks}")
    assert 0.20 <= probe.push_out <= 0.45, peaks
    print(f"runt at {middle:.4f} ps: {probe}")
    assert not probe.passes(RUNT)


def test_with_se_high_ena_does_not_reach_the_gated_clock(gate, relaxed):
    # ENA far on the failing side of each check leaves GCLK whole with SE high: no check in that state
    for entry in ENTRIES:
        table = sweep(gate, entry, [-200.0], relaxed[entry], test_level=1)
        times, volts = waveform(run.run_single(gate_deck(gate, entry, -200.0, 1)[0], gate.runs_dir))
        peak = (volts.max() - gate.rails.vss) / gate.rails.window
        print(f"\n{entry.name} 200 ps late with SE high: enabled rule {table[0][1]}, GCLK peak {peak:.1%}")
        assert peak > HIGH
        if entry.enabled:
            assert table[0][1]


def test_disabled_state_gclk_falls_and_is_shown_beside_the_shipped_entries(own_build):
    # Start from IQ latched high with CLK high, ENA and SE low (design review R23): GCLK must start high and fall
    spec, header = kit.cell_spec(GATE), kit.read_header("SEQ")
    point = characterise.point_for(GATE, "dv0_vw700")
    job = cg.arc_deck(spec, point, header, {"ENA": 0, "SE": 0}, False, 5.0, 0.72)
    job = run.Job(job.deck, job.text.replace("\n.endc", "\nmeas tran gclk_start find v(out) at=5p\n.endc"),
                  job.measures + ("gclk_start",))
    result = run.run_single(job, own_build / "runs")
    sup = point.supplies
    print(f"\nGCLK starts at {result['gclk_start']:.4f} V and falls {result['cell_delay'] * 1e12:.2f} ps after CLK")
    assert result["gclk_start"] > sup.level(90.0) and result["cell_delay"] > 0

    # Show both entries of the state beside the shipped cell's at the first index point (not gated)
    pulse = cg.pulse_search_entry(cg.pulse_setup(spec, "(!ENA * !SE)", False, 5.0), point, header, [])
    cell = kit.parse_library(kit.library_path("SEQ")).get_group("cell", GATE)
    fall = next(t for t in cell.get_group("pin", "GCLK").get_groups("timing")
                if t["when"] is not None and "!ENA * !SE" in str(t["when"]))
    width = next(t for t in cell.get_group("pin", "CLK").get_groups("timing")
                 if t["when"] is not None and "!ENA * !SE" in str(t["when"]))
    shipped_fall = float(fall.get_group("cell_fall").get_array("values")[0][0])
    shipped_width = float(width.get_group("fall_constraint").get_array("values")[0][0])
    print(f"dv0_vw700, 5 ps clock slew: cell_fall (!ENA * !SE) at 0.72 fF {result['cell_delay'] * 1e12:.2f} ps "
          f"(shipped {shipped_fall:.2f} ps); low min_pulse_width {pulse.margin_ps:.2f} ps (shipped {shipped_width:.2f} ps)")
    assert pulse.margin_ps > 0


def test_enabled_pulse_widths_agree_over_the_states_of_their_when(gate):
    # In all three states of (ENA) + (!ENA * SE) the open latch takes IQ high: the product writes the widest
    # of the three, and they differ by no more than the search's resolution
    found = {}
    for high in (True, False):
        for levels in ({"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}, {"ENA": 0, "SE": 1}):
            setup = cg.pulse_setup(gate.spec, "(ENA) + (!ENA * SE)", high, CLOCK_SLEW_PS, levels)
            found[(high, tuple(levels.values()))] = cg.pulse_search_entry(setup, gate.point, gate.header, []).margin_ps
    print("\n" + "\n".join(f"{'high' if h else 'low'} pulse, ENA {s[0]} SE {s[1]}: {w:.2f} ps"
                           for (h, s), w in found.items()))
    for high in (True, False):
        widths = [w for (h, _), w in found.items() if h == high]
        assert max(widths) - min(widths) <= 0.2, widths


def test_disabled_low_pulse_holds_through_a_long_high_phase(gate, monkeypatch):
    # A latch still deciding after the pulse may raise GCLK after the 500 ps the search watches: at the
    # searched width GCLK stays low, and IQ has settled low, through a 5 ns CLK-high phase after each history
    spec = gate.spec
    found = cg.widest_pulse(spec, "(!ENA * !SE)", False, CLOCK_SLEW_PS, gate.point, gate.header, [])
    monkeypatch.setattr(cg, "NEXT_HIGH_PS", 5000.0)
    for before in cg.histories(spec.clock_gate, {"ENA": 0, "SE": 0}, False):
        setup = cg.pulse_setup(spec, "(!ENA * !SE)", False, CLOCK_SLEW_PS, before=before)
        job = cg.pulse_deck(setup, gate.point, gate.header, found.margin_ps, None)
        result = run.run_single(job)
        # Read the product's deck at its own levels, referred to Vss
        sup = gate.point.supplies
        peak = cg.peak_after_fall(result[f"file:{cg.WAVEFORM}"], sup, job.deck, cg.pulse_start(job))
        iq = (result["iq_end"] - sup.vss) / sup.window
        print(f"\n{CORNER}, {CLOCK_SLEW_PS:g} ps, after {before}: {found.margin_ps:.2f} ps wide, GCLK's peak after its "
              f"fall {peak:.1%}, IQ at 5 ns {iq:.1%}")
        assert peak < RUNT and iq < RUNT
