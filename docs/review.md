# Design review: what shows each finding

The project's review table. For each finding of the design review of the first plan (R1–R14), of the
review of the changed plan (R15–R19), of the review of the plan for the correlation (R20–R24), of the
review of the changed order and the convergence aid (R25–R29), of the probe at that review (R30), each
case of the second review of the plan (S1–S4) and each issue filed since whose finding changed the design (I33, I34, I38), the test or run that shows it handled, or "not built yet"
with the issue that builds it. A test named here was run in the run named with it.

## First review (R1–R14)

| # | finding, in short | shown by |
|---|---|---|
| R1 | a flipped shift sign passes everything | `tests/test_device_shift.py`: aged nmos_rvt and pmos_rvt (nfin 2) written by `netlist.py` against fresh, \|Id\| below fresh at \|Vds\| 0.05 and 0.7 V, shift read at constant current 33.00–33.10 mV, agreement with a series gate source written in the test within 0.01%; INVx1 at dv50_vw500 against series gate sources within 0.004% (figures printed by that test's run on commit bea5898). signoff fault `shift_sign_flipped` (patch `tests/faults/shift_sign_flipped.patch`, command: the device test) caught in the clean-clone CI runs of commits bea5898, 90991f1 and 9af0bc0 (signoff `faults` 2 of 2). `check_tables.py` sense check: `tests/test_check_tables.py`. |
| R2 | `write_path_spice` measures at pct × Vdd | not built yet: `correlate.py` (pending `scant-margin:build:correlation`). The trip points of every deck written so far are Vss + pct·(Vdd − Vss): `tests/test_aging.py` (50% at dv50_vw500 is 0.35 V, not 0.30 V) and `tests/test_window.py`. |
| R3 | the test design needs cells the CI sample lacks | `tests/cases/design_ci/` is built only from INVx1, NAND2xp5 and DFFHQNx1 (chains of 2 to 12 kept stages, a one-inverter hold path, two functions left to ABC); `time-design` maps it with every grid point's library (Yosys `dfflibmap -liberty`, ABC on the library's combinational cells in genlib form, since ABC refuses a Liberty file of fewer than three cell classes) and OpenSTA times it with no warning (`tests/test_correlate.py`: the mapping uses only the library's cells, a library lacking a cell is refused naming it, OpenSTA's arrival of a DFFHQNx1 → INVx1 path equals the tables interpolated in the test, 77.0132 ps at dv0_vw700 and 255.186 ps at dv50_vw500). At the commit that added it all 25 grid points were timed (`time-design` on the CI build of commit 978a6fb's tree, 38 s on six cores). `design/`, which needs SDFHx1 in the libraries, is not built yet. |
| R4 | the late probe never captures; constraint tables are not monotone | capture from `q_final`, the output's last value (`decks/constraint_probe.sp`): the run ends once the output has settled within 10% of the window from its new rail, else at its stop time, and clock-to-Q is read only on a captured run: `tests/test_constraint_probe.py` (a probe where QN never switches reads "not captured" and runs to its stop time; one that captures ends once settled; a broken probe is an error). Constraint tables carry no monotony test (`check_tables.py` reads delay and slew tables only). |
| R5 | a 12-run bisection cannot reach 0.1 ps over the aged brackets | `search.py`: the search probes its first seed, predicts the crossing from the captured probes' log push-out (from one probe with the neighbour's slope), aims each probe half a resolution past it, and closes the bracket to 0.1 ps within 3 + ceil(log2(bracket/0.1 ps)) runs, at most 16, bisecting where the prediction stalls; an unfinished search is E530 with its bracket: `tests/test_search.py` (both sides of the limit, seeds above and below, a wrong or missing slope, a known crossing hit within 0.1 ps). In the clean-clone CI run of commit 892c3d8 (2 cores) DFFHQNx1's 1,764 entries at nine fit points took 4.15 probes an entry and 14 at most, every search finished (reports/runs.md). |
| R6 | relative tests on constraints that cross zero | constraint refinement at 1 ps absolute (`constraints.REFINE_CONSTRAINT_PS`); the fit accepts a constraint entry at 0.5 ps absolute (`tests/test_fit.py`: a value near zero just past 0.5 ps fails where a relative test would pass); `check_constraints.py` judges in ps and the report gives setup and hold in ps (`tests/test_check_constraints.py`, `tests/test_report.py`); the leakage check and the sense check divide by no constraint. |
| R7 | a late derate from the highest table ratio | Factors are per class and OpenSTA key from the written tables over a stated slew and load range (`derate.factors`), and every line is judged before it is written by `derate-judge` (derated fresh against the aged library's tables at a fit point and direct ngspice runs of the aged cell at a held-out point, 5% or 2 ps); a line that misses is left out of that SDC and listed (`scant_margin/derate_writer.py`, `tests/test_derate_writer.py`: a line whose judged rows miss is left out and the rest written). Over the stated range of 5–80 ps and 0.72–5.76 fF the inverter and NAND2 lines stand at the dv0 and dv12p5 points and are left out at every point of 25 mV and above, where the ratio spreads by up to 18.8% and 20.2% (the derates step on a build of the CI sample beside commit 8833c38 (the libraries of the clean-clone CI run of 7ac9a9f's tree), 2026-12-21; reports/derates.md). The path judgement on derated STA is not built yet (issue 21). |
| R8 | `-rise` keyed by the input edge | `derate.delay_key` keys a delay line by the arc's input edge and a clock-to-Q arc by its active clock edge (`tests/test_derate.py`: INVx1's `cell_fall` is keyed rise). The hand check: one INVx1 in OpenSTA over the committed dv0_vw500 library with the factors of the committed dv50_vw500 library over it (`tests/test_derate.py::test_opensta_derates_the_written_inverter_by_its_input_edge`, run at the commit that built the derates): OpenSTA's falling output 49.2559 ps equals the fresh `cell_fall` at 20 ps and 2.88 fF times the `-rise` late factor 1.51374, and its rising output 58.9289 ps the fresh `cell_rise` times the `-fall` factor 1.515319; a second test on a library whose rise and fall ratios differ by 8% shows the same. |
| R9 | bisection makes DFFHQNx1 cost 2,870 runs a point | seeds from the nearest point built (scaled by the relaxed clock-to-Q, moved onto the previous entry) with its slope, one relaxed setup probe for every data slew, a start state as `.nodeset` so no probe pays for gmin stepping, the shipped 7 × 7 constraint index in CI: about 880 runs a grid point and 4.24 constraint runs an entry in the clean-clone CI run of commit 892c3d8 on 2 cores (reports/runs.md). That run took 49 min 46 s against the 45-minute budget; the clean-clone CI run of commit 32d1a70 on 2 cores took 35 min 33 s (3.65 to 4.96 probes an entry), which meets it (reports/runs.md). |
| R10 | fault builds re-characterise everything | each fault's build calls the CLI for one cell at one corner (`signoff/ci.toml`, fault `vss_rise_dropped`: INVx1 at dv50_vw500, then the library of that corner is reassembled from per-cell results); signoff's `faults` took 48 s for both faults in the clean-clone CI run of commit 9af0bc0 on 2 cores; `tests/test_window.py` shows the move (15.68 ps with the Vss rise, 8.15 ps without, at 5 ps and 0.72 fF). |
| R11 | the cache key misses a changed include | `run.cache_key` hashes the deck, every included file's content, `.spiceinit`, the OSDI model and the ngspice version: `tests/test_run.py` (a one-byte change of an included file, also under a restored mtime, changes the key). |
| R12 | per-point refinement gives different indexes | one index per table, the union over the fit points built (`build/index/CELL.json`); `check_tables.py` refuses tables whose index differs between points (`tests/test_check_tables.py`), and so does `fit.py` (`tests/test_fit.py`: the same shape on another index at one fit point fails). |
| R13 | CharLib's environment | not built yet: `second_opinion.py` (pending `scant-margin:build:second-opinion`). |
| R14 | derates above 2.0 over the nominal library | The SDC of dvD_vwW applies over dv0_vwW (`derate.fresh_corner`; its header names that library); a line above 2.0 is left out before it is written (`tests/test_derate_writer.py`), and the derates step has OpenSTA read every SDC it writes over its fresh library and fails on any warning (`derate_writer.read_with_opensta`; a derate of 2.5 is refused with OpenSTA's warning, `tests/test_derate_writer.py`). In the derates step on a build of the CI sample beside commit 8833c38 (the libraries of the clean-clone CI run of 7ac9a9f's tree), 2026-12-21 OpenSTA read all 25 SDCs with no warning; the greatest factor written is 1.428385 (positive-edge flop late -rise at dv50_vw550). |

## Review of the changed plan (R15–R19)

| # | finding, in short | shown by |
|---|---|---|
| R15 | DFFHQNx1 at two fit points in CI: no fit, no flop at a held-out corner | CI characterises DFFHQNx1 at the nine fit points on the shipped constraint index, fits it and writes it into every held-out library where its constraint tables meet 2 ps against direct searches: 15 of 16 in the clean-clone CI run of commit 892c3d8, the gate's worst +1.40 ps; dv50_vw550 misses by +2.03 ps and stands on signoff/pending. |
| R16 | an enabled clock-gate probe passed on a clipped GCLK | An enabled cycle of ICGx1 (setup with a rising enable, hold with a falling one) passes only if GCLK reaches 90% of the window with CLK-to-GCLK pushed out by at most 10% and does not fall back through 90% before CLK's fall (`scant_margin/clock_gate.py`, `decks/clock_gate_probe.sp`). `tests/test_clock_gate.py` (run at commit 0693bcc): a result whose GCLK falls back through 90% 1 ps before CLK falls fails and 1 ps after passes, a push-out of 10.1% fails and 9.9% passes, and a GCLK that never reaches 90% fails. No simulated clipped gated clock was found to plant: a scan of ENA hold_rising fall_constraint at dv50_vw500 over 80 margins on the failing side of each of three slew pairs (5/5, 5/320 and 320/320 ps enable/clock slew; a script outside the repository, run at commit e24a7dc on 2026-12-21) found no GCLK that reached 90% and fell back before CLK fell; at 320 ps enable and 5 ps clock slew CLK-to-GCLK grows past the 10% push-out (44.3 ps near the answer, 296 ps 44 ps past it) and then GCLK does not rise at all. |
| R17 | thresholds at pct·Vdd and a writer that swaps rise and fall constraints go unseen | `tests/test_constraint_sweep_aged.py` at commit af16918: at dv50_vw500, 320 ps data slew, 5 ps clock slew, both data edges, one setup_rising and one hold_rising entry, a sweep whose decks, edges and thresholds are written in the test agrees with the search within 0.16 ps, and the same sweep with the data threshold at pct·Vdd lands 36–41 ps away (figures in reports/accuracy.md). The test first found the relaxed setup run 9.58 ps off (its data held from the operating point); a setup's relaxed run is now the probe deck with the data 1 ns ahead. `tests/test_check_constraints.py` and `tests/test_libraries_step.py`: check-constraints reads the Liberty file as written, a copy with `rise_constraint` and `fall_constraint` swapped fails, an entry moved 2.1 ps fails and 1.9 ps passes, a search that raises fails, and the libraries step renames a held-out library only after its judgement, leaving a failing cell out. For the negative-edge flop, `tests/test_constraint_sweep_falling.py` (DFFLQNx2, dv50_vw500, 320 ps data slew, 5 ps clock slew, both data edges; run at fb49086): setup_falling 124.13 and 167.06 ps, hold_falling −84.19 and −136.02 ps, each within 0.13 ps of the test's own sweep, which moves 36–41 ps with a data threshold at pct·Vdd. Pulse width: row S4. The latches (`tests/test_latch_sweep.py`, merged at commit 585cee0, run by the helper that wrote it at commit ca2a1b3): at dv50_vw500, 320 ps data slew, 5 ps clock slew, both data edges, one setup and one hold entry of each latch, a sweep in 0.1 ps steps with the test's own deck, edges and thresholds agrees with the search within 0.22 ps on all eight entries (DHLx1 setup +0.100/+0.150, hold +0.067/−0.057 ps; DLLx1 setup +0.050/+0.216, hold −0.048/+0.202 ps, data rising/falling); with the data threshold at pct·Vdd every one of the eight moves past 1 ps; a probe 0.2 ps tighter than the searched value fails and 0.2 ps looser passes at all eight. Those figures were taken with the probes' step of 1/200 of the run; commit 585cee0 steps them by at most 5 ps and the same tests pass there. |
| R18 | probe counts, a form rejected on held-out values, a corner silently without its path gate | the fit forms are compared by leave-one-out error over the nine fit points only (`scant-margin fit-forms`, `tests/test_forms.py`); the constraint fallback in 1/(vwin − 0.25 V) was taken on that measure from the fit points of the build of commit 84582a7 (reports/accuracy.md); at commit 8051998 `fit-forms --tables constraints` compared thirteen forms over the four clocked cells of a release build, over all nine points and over the five between two others; the form it ranked first (the law alone, vt at most 0.25 V) left 32 (cell, corner) pairs out of the held-out libraries of the release build of commit 8051998 against 8, so the form in use was kept and the held-out results were used once, to refuse it (reports/accuracy.md, "Constraints at the slowest clock slew"); a cell left out of a library stands on signoff/pending by name with its error. The path gate is not built yet (pending `scant-margin:build:correlation`). |
| R19 | derates per library cell, not per cell class | One line per class (`derate.CLASSES`: inverter, nand2, positive-edge flop, negative-edge flop, latch, clock gate, scan flop), analysis and edge on every library cell of the class; the factor bounds every cell of the class (`tests/test_derate.py`: the greatest and least ratio over two cells of a class in both orders; an SDC line leaving out a cell of its class, or naming a class with no cell in the library, fails). |

## Review of the plan for the correlation (R20–R24)

| # | finding, in short | shown by |
|---|---|---|
| R20 | a path gate and an early-derate fault that could never fail | The table judge is apart from the writer: `scant-margin derate-judge --sdc FILE --corner CORNER` judges a written SDC and exits non-zero on any miss, leaving nothing out (`scant_margin/derate_judge.py`; `tests/test_derate_judge.py`: the SDC as written passes and with its late line moved 6% below fails, −6.00% at INVx1 on dv12p5_vw600); the derates step calls it and turns a miss into a left-out line that `signoff/pending` must name (E962). The path judge and the fault come with issue 21. |
| R21 | a corner without a design's cell listed its path gate by name | The rows of `signoff/pending` name the model that misses, never a gate, and `scant-margin pending-check` fails CI on a row that covers an accuracy gate (`tests/test_pending.py`). A grid point that `time-design` cannot time names the cell's own row (`ci:liberty:CELL/CORNER/present`), and one it cannot derate-time names the missing lines' rows (`scant-margin:derate:...`), and the guardband report carries those rows as its reasons (`tests/test_correlate.py`, `tests/test_guardband.py`). The path reruns come with issue 21. |
| R22 | no derate brings DFFHQNx1's checks within 2 ps | A check line's factor, at most 2.0, minimises the largest error in ps and is left out past 2 ps (`derate.check_factor`, `tests/test_derate.py`: the case of R22, −0.84 ps fresh against −9.82 ps aged, misses by more than 8 ps). In the derates step of `make` at commit 02f2a4a (eight cores, 2026-12-22) DFFHQNx1's check lines are left out at all fifteen points of 25 mV and above (26 lines, worst 8.62 ps) and stand at every dv0 and dv12p5 point; derate-timing counts delay lines only (issue 20). |
| R23 | ICGx1's `(!ENA * !SE)` groups cannot be measured with the enables settled low | GCLK's `combinational_fall` in that state starts from IQ latched high with CLK high and ENA and SE low (`.ic` on the latch's nets), and is measured at the CLK fall. Its low `min_pulse_width` is the narrowest CLK-low phase after which GCLK falls below 10% of the window and stays there through the next 500 ps of CLK high, judged from GCLK's waveform from its lowest point on, and IQ ends within 10% of the window from Vss. The pulse follows a CLK rise that latched IQ high with ENA or SE alone high (the wider of the two), ENA and SE falling 250 ps after that rise and CLK falling 250 ps after them (`scant_margin/clock_gate.py`, `decks/clock_gate_arc.sp`, `decks/clock_gate_pulse.sp`). `tests/test_clock_gate_sweep.py` (commit 1d9c224) at dv0_vw700, 5 ps clock slew: the deck's GCLK starts at 0.700 V and falls 13.24 ps after CLK at 0.72 fF (shipped 12.61 ps), shown and not gated. The same test at commit 178456d gives the low pulse width as 19.64 ps after ENA's history (shipped 20.14 ps), and at dv50_vw500 the searched width (66.14 ps) keeps GCLK low and IQ settled through a 5 ns high phase after either history. Signoff's release run of commit 63f9a14 had found that pulse about 2 ps short at eight aged or drooped points, when the probe set IQ by `.ic` with CLK high and watched no more than GCLK. Its release run of commit 178456d passes all 4,861 arcs items, these included (reports/accuracy.md). |
| R24 | CI's fixed entry list missed the worst derated entry | `make` judges each table on the fixed list of section 8 plus its entries of least and greatest aged-over-fresh ratio in the written tables (`derate_judge.listed_entries`; `tests/test_derate_judge.py`, both orders); `make release` judges every entry of the stated range (`--entries all`). |

## Review of the changed order and the convergence aid (R25–R29), and the probe at it (R30)

| # | finding, in short | shown by |
|---|---|---|
| R25 | the aid rule judged SDFHx1 only after the derates and paths were built on the clocked tables | The aid study ran first, on every clocked kind, SDFHx1 on D, SE and SI among them (`scant-margin aid-study` at commit ef8f40b, 62 entries at dv50_vw500, 3 min 34 s on eight cores; `config/aid_moves.toml` and the section "Convergence aids" of reports/accuracy.md). Before the mend, DFFHQNx1's setup `fall_constraint` at 320 ps data and 5 ps clock slew was 151.27 ps at rshunt 1e11 and 135.02 ps at 1e14 (a script outside the repository at commit b92c3d5). The mend, node 0 of every stored-state deck at Vss and an aid ladder that starts at rshunt 1e14, landed before any derate or path step: at the first rung the largest move against an aid a hundred times weaker is 0.147 ps for the flops, 0.074 ps for the latches, 0.081 ps for the clock gate and 0.152 ps for the scan flop. `tests/test_aids.py` (run on the tree of commit ef8f40b) searches one entry of each kind under the first rung and under the weaker aid (DFFHQNx1 135.044 against 134.993 ps). SDFHx1's D and SE entries there find no operating point at rshunt 1e14 and stay listed (`scant-margin:aids:SDFHx1_ASAP7_75t_R`). The mend moved DFFHQNx1's CI tables at dv50_vw500 by up to 24.3 ps (setup `fall_constraint`, median 12.8 ps) and its clock-to-Q by up to 2.4% (`make libs` on the working tree that became commit ef8f40b, in a copy beside the project, against `make` on commit b92c3d5, both on this machine). |
| R26 | the classes that only `design/` holds are never path-judged | not built yet: the derate step (issue 19) and `design/`'s correlation after SDFHx1's release. |
| R27 | the 550 mV window in the fit set | The fit set is unchanged (`config/grid.toml`). In `make` at commit 02f2a4a (eight cores, 2026-12-22) the held-out gate keeps DFFHQNx1 at every held-out point, dv12p5_vw550 to dv50_vw550 included (`build/check_constraints/results.csv`: 320 entries written, no cell left out); the release build's latch pairs in that window are measured again by the next release. |
| R28 | a release that judges every check entry costs two hours | not built yet: the derate judge (issue 19). |
| R29 | the retry ladder changed the aid per run while the fingerprint hashed the first rung only | Every rung is an `Aid` of one ladder (`characterise.AID_LADDER`, `STEP_AID`), named in each deck (`* convergence aid:`), hashed into the constraint fingerprint (`probes.add_tools`) and recorded per searched entry (`aids` beside `slopes` in each cell result). The study measures every rung (`characterise.rungs()`); `check-constraints` and the `libraries` step judge a cell at 2 ps less the largest move of its kind at the rungs its fit-point tables and direct searches took, and stop with an error where a rung was not measured, a table records no aid, or the study was made under another fingerprint (`tests/test_aids.py`: a row 0.0001 ps past its bound fails and one at it passes, E561, E805 to E809). In that build DFFHQNx1 ran at rshunt 1e14 throughout but for half its dv50_vw600 entries, whose start state took rshunt 1e13, so its bound is 2 − 0.409 = 1.591 ps. |
| R30 | ICGx1's holds sit where the gate's latch nearly flips | not built yet: issue 28 (the stored-net rule of the clock gate's holds). |

## Second review (S1–S4)

Cases found by reading the plan; each is entered here in the project's words with what was done.

| # | case | status |
|---|---|---|
| S1 | ICGx1 clock-gate setup with falling enable (and hold with rising enable): the relaxed run has no GCLK edge to push out, and a runt GCLK pulse that returns low reads as a pass. | A disabled cycle of ICGx1 takes GCLK's peak over the run, through the whole 500 ps CLK-high phase and past the CLK fall, as its measure and passes only below 10% of the window; it needs no relaxed edge (`scant_margin/clock_gate.py`). `tests/test_clock_gate.py` (commit 0693bcc): a peak at 30% and one at 10.01% of the window fail, 9.99% passes. `tests/test_clock_gate_sweep.py` (commits 0693bcc and 1d9c224) at dv50_vw500, 320 ps enable slew, 5 ps clock slew: a plain sweep written in the test (its own edges and thresholds at Vss + pct·(Vdd − Vss), its own 400 ps high phase, GCLK's waveform judged in the test) agrees with the search within 0.37 ps on all four ENA checks (setup_rising rise_constraint 280.06 ps, fall_constraint 258.37 ps, hold_rising rise_constraint −247.42 ps, fall_constraint −212.60 ps); the product's probe 0.2 ps tighter fails and 0.2 ps looser passes on each; runts found by bisection on the failing side, GCLK peaking at 34.1% (setup, falling ENA) and 24.6% (hold, rising ENA) of the window, are judged failing. With SE high, ENA placed 200 ps late leaves GCLK whole (peak 112.5% of the window), so in that state ENA has no check and the group without `when` is the `!SE` group. |
| S2 | Latches: clock-to-Q push-out measured from the opening edge gives a setup that grows with the deck's pulse width and no hold. | DHLx1 and DLLx1 take setup and hold at the closing edge (`setup_falling`/`hold_falling` for DHLx1, `setup_rising`/`hold_rising` for DLLx1) with probe decks of their own (`decks/latch_setup_probe.sp`, `decks/latch_hold_probe.sp`): the latch is open from the operating point for at least 500 ps and closes once. Setup: D-to-Q pushed out by at most 10% over the transparent value (the same deck with the data 1000 ps ahead), Q within 10% of the window from the new rail by 10% past the transparent D-to-settled time, and still there at the end of the run; the settling condition is added because at dv50_vw500 with a 320 ps data edge Q sits near its trip point for 1 to 2.5 ns while crossing 50% with a 2 to 5% push-out, and without it a run 1 ns longer moved a value by 1.1 ps. Hold: Q's excursion toward the other rail from the closing edge to the end of the run stays within 10% of the window (an overshoot past its own rail, 7.1% for DLLx1 at dv50_vw500, is not a disturbance of the stored value). `tests/test_latch_probe.py`: doubling the open time before the closing edge moves no value by more than 0.04 ps (DHLx1 at dv0_vw700, DLLx1 at dv50_vw500, setup and hold), the pass limits just either side of 10%, missing or garbled outputs and a clock that never closes fail (E573 to E576). `tests/test_latch_sweep.py`: the second simulation of R17 for both latches. |
| S3 | Derate factors chosen and judged on the same paths can be optimistic on any other design. | Factors are chosen from the written tables over a stated slew and load range, never from a design's paths (`derate.factors` reads only the two libraries), and judged against direct ngspice runs of table entries; the path judgement of the derated SDC on design_ci, whose paths take no part in the choice, comes with issue 21. |
| S4 | Minimum pulse width is a named arc class that nothing measures. | The flops DFFHQNx1 and DFFLQNx2 get `min_pulse_width` groups on CLK, one for each `when` state of D that the shipped cell lists, with `rise_constraint` (high pulse) and `fall_constraint` (low pulse) over the clock slew: the narrowest pulse, between the trip points of its two edges, at which the flop still captures, its output settled within 10% of the window from the new rail when the run ends (past the capture edge by at least three times the wide pulse's clock-to-Q), with clock-to-Q pushed out by at most 10% over a 1 ns pulse, by the seeded search (`scant_margin/pulse_width.py`, `decks/pulse_width.sp`). The first release build read capture at the output's trip point and so took a QN left hovering at mid-rail (0.349 V against a 0.35 V trip, DFFHQNx1 at dv0_vw500) as captured; signoff's release arcs item found the cell failing at 5% above nine such table values, and the settled band fixed it (all 2,662 arcs items passed afterwards, reports/accuracy.md). `tests/test_pulse_width_sweep.py` and `tests/test_pulse_width_sweep_falling.py` (dv50_vw500, 5 ps clock slew; run at commit bdc830c): the search and a plain sweep written in the test agree within 0.18 ps on DFFHQNx1's high and low pulse when D (127.16 and 78.96 ps) and on DFFLQNx2's high and low pulse when D and when !D (66.48, 172.57, 67.44, 167.01 ps); 0.2 ps narrower fails and 0.2 ps wider passes on each; the other pulse level's sweep finds no crossing there; DFFLQNx2 described as a rising-edge flop misses the sweep by 1.58 ps or stops with E626. `tests/test_pulse_width.py`: edges at Vss + pct·(Vdd − Vss) (a threshold at pct·Vdd and a swapped pulse level are caught), a wrong or unsettled captured value fails, a missing measure is an error, fit and prediction of a one-row table, the Liberty round trip, and the judge's entries. Fitted and judged at the held-out points like setup and hold. A pulse narrower than its slew is a runt that does not reach the rail, and the flop may still capture it, so from 80 ps clock slew up the widths lie well below the shipped ones: the definition counts such a pulse when the flop captures it within the push-out bound. The latches and the clock gate have their tables in the release build. SDFHx1's two groups each hold four states that store the same level, and each entry is the widest of the four (`pulse_width.widest_entry`; `tests/test_scan_flop.py` gives the states unequal widths in both orders and refuses a when whose states store both levels); they were built at dv0_vw600 alone, so the scan flop keeps the pending row `scant-margin:arc-classes:min-pulse-width`. |

## Issues filed since

| # | finding, in short | shown by |
|---|---|---|
| I33 | flop setup and hold probes started from an operating point | Probes continue a clock cycle (README). `tests/test_flop_cycle_sweep.py`: sweeps lie 13.00 ps from dv50_vw500's old sample (tree of d3218a2) and 0.03 to 0.80 ps from the samples of `make` at commit fb3023f, where the flop stores the kept level at each figure; no held-out point loses DFFHQNx1. |
| I38 | a setup's probe cycle pulsed D before the measured edge | D keeps its stored level (README). `tests/test_flop_cycle_sweep.py`, dv37p5_vw550 setup_rising rise_constraint: +6.22 and +4.23 ps before (commit f5b5be4), -0.52 and -1.23 ps from `make` at fb3023f's samples. |
| I34 | the path bound already fails where measured | `signoff/pending`, row `scant-margin:build:correlation`: OpenSTA's gate stages run slower than ngspice's; the path reruns of design_ci are not built. |
