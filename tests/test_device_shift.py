"""The sign of the ageing shift, anchored outside the product."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np
import pytest

from scant_margin import aging, characterise, kit, netlist, run

DVTH_MV = 33.0
SHIFT_LIMIT_MV = 1.0
FORM_LIMIT = 0.01  # the two aged forms agree within 1%
VGS_FROM, VGS_TO, VGS_STEP = 0.2, 0.7, 0.005  # |Vgs| sweep, V
VDS = (0.05, 0.7)  # |Vds|, V
POLARITY = {"nmos_rvt": 1, "pmos_rvt": -1}
# A kit device line as the ASAP7 netlist writes it: M name, W= of two 27 nm fins.
KIT_LINE = "{name} {drain} {gate} 0 0 {model} L=2e-08 W=5.4e-08 nfin=2"

CELL = "INVx1_ASAP7_75t_R"
CORNER = "dv50_vw500"
ENTRIES = ((5.0, 0.72), (40.0, 5.76), (320.0, 46.08))  # (input slew ps, load fF)


# ---------------------------------------------------------------- forms written by the test


def fresh_device(line: str) -> str:
    """A kit device line as a fresh OSDI instance: N for M, no W= (nfin sets the width), no shift."""
    words = line.partition("$")[0].split()
    params = [w for w in words[6:] if not w.lower().startswith("w=")]
    return " ".join(["N" + words[0][1:]] + words[1:6] + params)


def gate_source(name: str, gate: str, inner: str, model: str, dvth_mv: float) -> str:
    """A series gate source that lowers |Vgs| by dvth: nmos gate sees Vg - dvth, pmos Vg + dvth."""
    dv = f"{dvth_mv / 1000.0:.6g}"
    if POLARITY[model] > 0:
        return f"vbti_{name} {gate} {inner} {dv}"
    return f"vbti_{name} {inner} {gate} {dv}"


def gate_source_device(line: str, dvth_mv: float) -> list[str]:
    """A kit device line, fresh, with its gate driven through a series source of dvth."""
    words = line.partition("$")[0].split()
    name, gate, model = words[0], words[2], words[5]
    inner = f"{gate}_bti"
    device = fresh_device(" ".join(words[:2] + [inner] + words[3:]))
    return [gate_source(name, gate, inner, model, dvth_mv), device]


def gate_source_subckts(cell: str, dvth_mv: float) -> str:
    """The kit's subcircuits of a cell with every device aged by a series gate source."""
    out = []
    for block in kit.cell_subckts(cell):
        for line in block:
            out.extend(gate_source_device(line, dvth_mv) if line[:1].upper() == "M" else [line])
        out.append("")
    return "\n".join(out)


# ---------------------------------------------------------------- device sweeps


def device_deck(model: str) -> str:
    """Aged (product writer), fresh and gate-source devices on one gate and one drain node."""
    p = POLARITY[model]
    aged = netlist.age_device(KIT_LINE.format(name="M1", drain="d_aged", gate="g", model=model), DVTH_MV)
    fresh = fresh_device(KIT_LINE.format(name="M2", drain="d_fresh", gate="g", model=model))
    shifted = gate_source_device(KIT_LINE.format(name="M3", drain="d_gate", gate="g", model=model),
                                 DVTH_MV)
    sweep = f"dc vg {p * VGS_FROM:g} {p * VGS_TO:g} {p * VGS_STEP:g}"
    lines = [
        f"* {model} nfin 2: aged by DELVTRAND, fresh, aged by a {DVTH_MV:g} mV series gate source",
        f'.include "{kit.kit_path("models")}"',
        "vg g 0 0",
        f"vd d 0 {p * VDS[0]:g}",
        "vid_aged d d_aged 0", "vid_fresh d d_fresh 0", "vid_gate d d_gate 0",
        aged, fresh, *shifted,
        ".control",
        "set wr_singlescale",
    ]
    for k, vds in enumerate(VDS):
        lines += [f"alter vd dc={p * vds:g}", sweep,
                  f"wrdata id_vds{k}.txt i(vid_aged) i(vid_fresh) i(vid_gate)"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_ngspice(folder: Path, deck: str) -> str:
    """One ngspice run in its own folder, one thread, the kit's BSIM-CMG loaded as OSDI."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.kit_path('osdi')}\n")
    (folder / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "error" not in output.lower(), f"ngspice failed in {folder}:\n{output}"
    return output


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory) -> dict:
    """(model, |Vds|) -> |Vgs| and |Id| of the aged, fresh and gate-source devices (V, A)."""
    out = {}
    for model in POLARITY:
        folder = tmp_path_factory.mktemp(model)
        run_ngspice(folder, device_deck(model))
        for k, vds in enumerate(VDS):
            data = np.loadtxt(folder / f"id_vds{k}.txt")
            n_points = round((VGS_TO - VGS_FROM) / VGS_STEP) + 1
            assert data.shape == (n_points, 4), f"{model} at |Vds| {vds} V: sweep has {data.shape} values"
            out[model, vds] = dict(vgs=np.abs(data[:, 0]), aged=np.abs(data[:, 1]),
                                   fresh=np.abs(data[:, 2]), gate=np.abs(data[:, 3]))
    return out


# ---------------------------------------------------------------- the shift at constant current


def shift_at_constant_current(vgs, id_fresh, id_aged) -> tuple[np.ndarray, np.ndarray]:
    """dVth (mV) at each |Id| of the fresh curve that the aged curve also reaches: extra |Vgs| needed.

    The aged curve's |Vgs| is interpolated linearly in log|Id|; returns (fresh |Vgs|, shift mV).
    """
    log_aged = np.log(id_aged)
    assert np.all(np.diff(log_aged) > 0), "aged |Id| does not rise with |Vgs| over the sweep"
    log_fresh = np.log(id_fresh)
    inside = (log_fresh >= log_aged[0]) & (log_fresh <= log_aged[-1])
    vgs_aged = np.interp(log_fresh[inside], log_aged, vgs)
    return vgs[inside], (vgs_aged - vgs[inside]) * 1000.0


def check_shift(vgs_levels, shift_mv, what: str) -> None:
    """The shift read at every current level lies within 33 mV +/- 1 mV, over several levels."""
    assert len(shift_mv) >= 5, f"{what}: only {len(shift_mv)} current levels lie on both curves"
    worst = int(np.argmax(np.abs(shift_mv - DVTH_MV)))
    assert abs(shift_mv[worst] - DVTH_MV) <= SHIFT_LIMIT_MV, (
        f"{what}: shift at constant current is {shift_mv[worst]:.2f} mV at fresh |Vgs| "
        f"{vgs_levels[worst]:.3f} V, not {DVTH_MV:g} +/- {SHIFT_LIMIT_MV:g} mV")


def synthetic_curve(vgs, vth):
    """A smooth |Id| (A) from subthreshold to strong inversion: n = 1.3, kT/q at 25 C."""
    n_vt = 1.3 * 0.025693
    return 1e-5 * np.log1p(np.exp((vgs - vth) / (2 * n_vt))) ** 2


def test_constant_current_read_finds_a_known_33_mv_offset():
    vgs = np.arange(VGS_FROM, VGS_TO + VGS_STEP / 2, VGS_STEP)
    levels, shift = shift_at_constant_current(vgs, synthetic_curve(vgs, 0.25),
                                              synthetic_curve(vgs, 0.25 + DVTH_MV / 1000.0))
    check_shift(levels, shift, "synthetic 33 mV pair")
    # Linear interpolation in log|Id| over 5 mV steps reads a pure offset to well under the limit.
    assert np.max(np.abs(shift - DVTH_MV)) < 0.05, f"synthetic 33 mV pair read as {shift}"


def test_constant_current_check_rejects_a_34p5_mv_offset():
    vgs = np.arange(VGS_FROM, VGS_TO + VGS_STEP / 2, VGS_STEP)
    levels, shift = shift_at_constant_current(vgs, synthetic_curve(vgs, 0.25),
                                              synthetic_curve(vgs, 0.25 + 0.0345))
    with pytest.raises(AssertionError, match="shift at constant current is 34.5"):
        check_shift(levels, shift, "synthetic 34.5 mV pair")


# ---------------------------------------------------------------- devices


@pytest.mark.parametrize("vds", VDS)
@pytest.mark.parametrize("model", POLARITY)
def test_aged_current_lies_below_fresh(sweeps, model, vds):
    s = sweeps[model, vds]
    above = np.nonzero(s["aged"] >= s["fresh"])[0]
    k = above[0] if len(above) else 0
    assert not len(above), (
        f"aged |Id| is not below fresh |Id|: {model} at |Vds| {vds:g} V, |Vgs| {s['vgs'][k]:.3f} V: "
        f"aged {s['aged'][k]:.4g} A, fresh {s['fresh'][k]:.4g} A ({len(above)} of {len(s['vgs'])} points)")


@pytest.mark.parametrize("vds", VDS)
@pytest.mark.parametrize("model", POLARITY)
def test_shift_at_constant_current_is_33_mv(sweeps, model, vds):
    s = sweeps[model, vds]
    levels, shift = shift_at_constant_current(s["vgs"], s["fresh"], s["aged"])
    check_shift(levels, shift, f"{model} at |Vds| {vds:g} V")


@pytest.mark.parametrize("vds", VDS)
@pytest.mark.parametrize("model", POLARITY)
def test_delvtrand_and_gate_source_agree(sweeps, model, vds):
    # Fail where the two aged forms disagree: the test never switches form
    s = sweeps[model, vds]
    miss = np.abs(s["aged"] - s["gate"]) / s["gate"]
    k = int(np.argmax(miss))
    assert miss[k] <= FORM_LIMIT, (
        f"aged forms disagree: {model} at |Vds| {vds:g} V, |Vgs| {s['vgs'][k]:.3f} V: DELVTRAND "
        f"{s['aged'][k]:.4g} A, series gate source {s['gate'][k]:.4g} A ({100 * miss[k]:.2f}%)")


# ---------------------------------------------------------------- INVx1 at dv50_vw500


def arc_jobs(point: characterise.Point) -> list[run.Job]:
    spec = kit.cell_spec(CELL)
    header = kit.read_header(spec.group)
    return [characterise.arc_deck(CELL, spec.arcs[0], point, header, in_rising, slew, load)
            for in_rising in (True, False) for slew, load in ENTRIES]


def test_inverter_aged_forms_agree(tmp_path):
    point_a = characterise.point_for(CELL, CORNER)
    path_b = tmp_path / f"{CELL}_gate_source.sp"
    dvth = aging.grid_point(CORNER).dvth_mv
    path_b.write_text(f"* {CELL}: fresh devices, each gate behind a {dvth:g} mV source lowering |Vgs|\n"
                      + gate_source_subckts(CELL, dvth))
    point_b = characterise.Point(CORNER, point_a.supplies, path_b, kit.kit_path("models"))
    jobs_a, jobs_b = arc_jobs(point_a), arc_jobs(point_b)
    # Run in worker folders under tmp_path, so a concurrent build's workers are not shared
    results = run.run_jobs(jobs_a + jobs_b, runs_dir=tmp_path / "runs")
    res_a, res_b = results[:len(jobs_a)], results[len(jobs_a):]
    misses = []
    labels = [(edge, slew, load) for edge in ("rise", "fall") for slew, load in ENTRIES]
    for (edge, slew, load), a, b in zip(labels, res_a, res_b):
        for measure in ("cell_delay", "transition"):
            rel = abs(a[measure] - b[measure]) / abs(b[measure])
            if rel > FORM_LIMIT:
                misses.append(f"input {edge}, {slew:g} ps, {load:g} fF, {measure}: DELVTRAND "
                              f"{a[measure] * 1e12:.3f} ps, gate source {b[measure] * 1e12:.3f} ps "
                              f"({100 * rel:.2f}%)")
    assert not misses, "INVx1 aged forms disagree at dv50_vw500:\n" + "\n".join(misses)
