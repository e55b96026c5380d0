# scant-margin

scant-margin writes ASAP7 (R flavour, TT, 25 °C) Liberty models that carry BTI ageing (a threshold
shift, `dvth`) and supply droop (the window `vwin` = Vdd − Vss, with Vdd dropped and Vss raised)
together, and proves every table against ngspice. Every number in its Liberty files comes from the
project's own ngspice runs on the kit's transistor netlists (`asap7sc7p5t_28_R.sp`) and models
(`7nm_TT.pm` through `bsimcmg.osdi`); header values (units, thresholds, index grids, driver waveform)
are read from the shipped ASAP7 Liberty header of each cell's group.

## The two commands

    make         # the main job: sets up build/venv, builds the CI sample and writes its Liberty
    make test    # the tests: sets up build/venv and runs pytest

`make` builds the CI sample: INVx1, NAND2xp5 and DFFHQNx1 characterised at the nine fit points
(shift 0, 25, 50 mV × window 700, 600, 500 mV), fitted entry by entry, and written from the fit alone
at the sixteen held-out points. It writes one library per grid point,
`build/lib/CORNER/scant_margin_CORNER.lib`. At a held-out point a cell with constraint tables is judged
against direct searches before its library is renamed into place, and a cell that misses its bound (2 ps less the aid move of its kind) is left
out of that library and listed; `check-constraints` then judges every library written and prints its
worst error. In CI the flop's setup and hold tables keep the shipped 7 × 7 index and its clock pin has
no pulse-width tables, because refining and searching them at nine points costs more than the CI budget
(`reports/runs.md`).

Beside each library `make` writes `build/lib/CORNER/scant_margin_CORNER.sdc`, the timing derates of
that grid point (below), judged line by line before it is written.

Both commands need `python3` (3.11), `ngspice`, and the kits at `$PDK_ROOT` (asap7) and `$FLOW_HOME`
(the shipped ASAP7 Liberty); `.ci/run` checks for them.

Long steps print their progress as they run: each constraint table as its rows finish, each held-out
grid point's direct searches, and for each cell and grid point the ngspice runs asked, simulated and
read from the cache, the probes a constraint entry took and the constraint runs simulated an entry.

## The release build

    make release

builds every cell built so far at every grid point: INVx1, INVx2, NAND2xp5 and NAND2x1 by the method
above, the flops DFFHQNx1 and DFFLQNx2 with their constraint index refined over the nine fit points, the
latches DHLx1 and DLLx1, the clock gate ICGx1 and the scan flop SDFHx1 on the shipped 7 × 7 constraint
index (their refinement is still to run, `signoff/pending`), and the minimum pulse width of every clock
pin. It then runs `check-constraints` on all sixteen held-out points and `signoff run signoff/release.toml` whole. It runs outside CI, on all cores;
`reports/accuracy.md` and `reports/runs.md` give its last verdict, figures and wall time.

## Timing derates

The SDC of grid point dvD_vwW applies over the fresh library of its own window, dv0_vwW, with one
`set_timing_derate` line per cell class, analysis and edge, on the library cells of the class:

| class | cells of the first release |
|---|---|
| inverter | INVx1, INVx2 |
| nand2 | NAND2xp5, NAND2x1 |
| positive-edge flop | DFFHQNx1 |
| negative-edge flop | DFFLQNx2 |
| latch | DHLx1, DLLx1 |
| clock gate | ICGx1 |
| scan flop | SDFHx1 |

A `-cell_delay` line derates delay only, and slews stay those of the fresh library. OpenSTA keys it by
the arc's input edge, so `-rise` scales an inverter's falling output, and a clock-to-Q arc by its
active clock edge. The late factor is the greatest aged-over-fresh ratio of the same table entry over
the stated range and every cell of the class, the early factor the least. A `-cell_check` line is
keyed by the constrained pin's edge; OpenSTA applies the late factor to setup checks and the early one
to hold checks. Its factor, at most 2.0, is the one that brings the derated fresh check closest to the
aged one in ps, and a class whose checks it leaves more than 2 ps away has no check line. Factors come
from the written tables, never from a design's paths. The stated range, written into the SDC's header,
is input slews of 5 to 80 ps and loads of 0.72 to 5.76 fF in `make` and `make release`
(`--slews`, `--loads`; by default the whole index of each table).

The `derates` step writes each line into a candidate SDC and judges it with `derate-judge` before the
SDC is written: at a fit point against the aged library's own tables, at a held-out point against direct
ngspice runs of the aged cell, within 5% or 2 ps for a delay and 2 ps for a check. `make` judges each
table's four corners, its centre, the entries of highest and lowest aged-minus-fresh change at the
neighbouring fit points and the entries of least and greatest ratio; `make release` judges every entry
of the stated range. A line that misses is left out of that SDC and must stand on `signoff/pending` as
`scant-margin:derate:CLASS/KIND/ANALYSIS/EDGE/CORNER` (a `*` may cover several), or the step fails.
OpenSTA then reads every SDC written over its fresh library, and a warning fails the step.
`derate-judge --sdc FILE --corner CORNER` runs the judge alone on a written SDC and exits non-zero on
any miss; `derate-report --run TEXT` writes `reports/derates.md`.

## The test design and the guardband

`tests/cases/design_ci/` is a design of our own built only from the CI sample's cells: DFFHQNx1 launch
and capture registers joined by kept NAND2xp5/INVx1 chains of 2 to 12 stages, a register-to-register
path through one inverter that sets the worst hold, and two small functions left to ABC. At each grid
point `time-design` maps it with that point's library and times it three ways with OpenSTA:

| run | libraries and constraints |
|---|---|
| aged-library STA | the library of dvD_vwW, `design_ci.sdc` |
| derated STA | the fresh library of the window, dv0_vwW, with the SDC of dvD_vwW |
| fresh nominal STA | dv0_vw700 |

Yosys maps the registers with `dfflibmap -liberty` and the logic with ABC on the same library's
combinational cells, which `correlate.py` writes in genlib form: ABC's own Liberty reader refuses a
library of fewer than three cell classes, and the CI sample has two. The mapped netlist may use only the
library's cells, and OpenSTA must read everything with no warning. A grid point whose library lacks a
cell of the design is not timed, and its notes name that cell's row of `signoff/pending`; a point whose
SDC lacks a `-cell_delay` line that the design's classes need is not derate-timed, and its notes name
those lines' rows. The ten worst setup paths and the worst hold paths of each run, with their stages,
are written under `build/correlate/CORNER/`.

`guardband` writes `reports/guardband.md`. For the critical path delay D (the data arrival plus the
capture register's setup time at the endpoint of least setup slack) it sets, for each shift and window,
the joint guardband D(dvth, W) − D(0, 700) beside the additive one, [D(dvth, 700) − D(0, 700)] +
[D(0, W) − D(0, 700)], and the share of the joint one that adding misses, from aged-library STA and
from derated STA where the SDC's lines stand. The paper's own figures are printed beside ours and
never judged.

## Sign-off

The project needs the machine's `signoff` command: it is the project's sign-off, and it re-simulates
what the project built. Run it from the project's root:

    signoff run signoff/ci.toml

Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on
`signoff/pending`, the one list of unmet figures and unbuilt parts, which CI prints; no release is cut
while it holds a row. The locked specification (`signoff/*.limits.toml`) is copied from the shared lock
and compared by `signoff run` itself.

## Steps

`python -m scant_margin <step>` (the `scant-margin` command once installed), each with `--help`:

| step | what it does |
|---|---|
| `netlists` | aged netlists `build/netlists/CORNER/CELL.sp` (N devices, `DELVTRAND = −dvth`) |
| `refine` | each arc's index: shipped points plus confirmed midpoints, union over the fit points given; `--constraint-index shipped` keeps the constraint tables on the shipped index |
| `characterise` | delay and slew tables, pin capacitance, leakage, and for a flop, latch or clock gate its clock arcs, setup and hold (or clock-gate) tables and the `min_pulse_width` tables of its clock pin (`--pulse-width no` leaves those out): `build/cells/CORNER/CELL.json` |
| `check-tables` | load monotony, and sense in shift and window, of every delay and slew table |
| `liberty` | one Liberty file per grid point, assembled from per-cell results |
| `build` | all of the above |
| `fit` | every table entry fitted over the nine fit points; results at the held-out points |
| `libraries` | the library of every grid point from the cells that have a result there; at a held-out point each cell with constraint tables is judged by direct searches from the file before it is renamed into place, and a cell past its bound is left out and recorded |
| `check-constraints` | the gate: direct searches of setup, hold and pulse-width entries at held-out points against the libraries as written (2 ps less the aid move of the cell's kind); it refuses fit-point tables searched under another constraint fingerprint |
| `aid-study` | searched margins at dv50_vw500 under each rung of the aid ladder and under an aid a hundred times weaker: `config/aid_moves.toml` and the aid section of `reports/accuracy.md` |
| `fit-forms` | leave-one-out error of each fit form over the nine fit points, the measure by which forms are compared; it ranks the forms over all nine points and over the five that lie between two others, as the held-out points do (`--tables constraints` or `delays` takes one class) |
| `derates` | the SDC of timing derates of each grid point over its fresh library of the same window, each line judged before it is written |
| `derate-judge` | the judge of a written SDC at one grid point; exits non-zero on any miss |
| `derate-report` | `reports/derates.md` from the derate step's records, histograms under `build/report` |
| `time-design` | map the test design with each grid point's library and time it by OpenSTA: aged-library, derated and fresh nominal STA (`build/correlate/CORNER`) |
| `guardband` | `reports/guardband.md`: the joint and additive guardbands of the test design from aged-library and derated STA |
| `report` | error histograms per arc class, `reports/accuracy.md` (with the worst error per cell and class), `reports/accuracy.csv` and the per-cell `reports/accuracy-cells.csv` |
| `device-test` | the device test of the shift's sign (`tests/test_device_shift.py`) |
| `pending-check` | fails if a row of `signoff/pending` covers an accuracy gate |

A flop's setup and hold are the data-to-clock times, between 50% points, at which clock-to-Q is pushed
out by 10% over a relaxed run, with the output loaded by the smallest load of the clock-to-Q index
(0.72 fF for DFFHQNx1) and the flop in the state that one clock cycle leaves. Each entry's probes run
this sequence, with the clock's edges at the entry's clock slew and the data's at its data slew (shown
for a rising-edge flop; DFFLQNx2's clock has its levels swapped):

1. From the operating point, with the clock low and the data at the level that leaves the output at its
   old value, a first clock rise starting at 10 ps stores that level.
2. For a hold check the data moves to its pre-edge level while the clock is high, 100 ps after the
   clock's rise ends, as data launched by that rise does. For a setup check the data keeps the level the
   first rise stored until the probe's own edge.
3. The clock falls 100 ps after the hold's data edge, or a setup's first rise, ends and stays low for
   700 ps before the measured rise begins.
4. The measured rise comes with the probe's data edge before it (setup) or after it (hold).

No data edge of the cycle is under way while the clock moves.

The relaxed run follows the same sequence at the driver's shortest data slew, with the data edge 300 ps
before the clock for a setup check and no data edge for a hold check. The flop's floating pmos-stack
nets keep what the cycle leaves them through the whole probe, so each entry's cycle runs once and
writes every net every 50 ps, from the end of the hold's data edge or of the setup's clock fall on, and
each probe continues from the last of those states at least 10 ps before its first edge. The other
inputs of SDFHx1 stay at the levels of the check's `when` state throughout. A setup or hold search stays
within the margins whose data edge begins after the cycle's first state.

A flop's minimum pulse width is the narrowest clock pulse, measured between the trip points of its two
edges, at which the flop still captures the new value with clock-to-Q pushed out by at most 10% over a
1 ns pulse, its output settled within 10% of the window from the new rail when the run ends. The high pulse is written as `rise_constraint` and the low pulse as `fall_constraint`, over
the clock slew of the shipped `mpw_constraint_template_7x7`, one group for each `when` state of D.
At wide clock slews such a pulse is a runt that does not reach the rail, so those widths lie well below
the shipped ones (`docs/review.md`, case S4).

A latch (DHLx1 is transparent while CLK is high, DLLx1 while it is low) has the opening edge's arc CLK
to Q (`rising_edge` or `falling_edge`, D settled long before, the old value held by `.ic` on the
latch's loop), the transparent arc D to Q (`combinational`, `positive_unate`, CLK held at its open
level), and setup and hold referred to the closing edge (`setup_falling`/`hold_falling` for DHLx1,
`setup_rising`/`hold_rising` for DLLx1). Setup is the data time before closing at which D-to-Q is pushed
out by 10% over its transparent value, with Q within 10% of the window from the new rail by 10% past
the transparent D-to-settled time and still there when the run ends; hold is the data time after
closing at which Q's excursion toward the other rail stays within 10% of the window until the run ends.
The latch is open from the operating point for at least 500 ps before it closes, so neither value
depends on the pulse before the closing edge. Its Liberty group is `latch (IQ, IQN)` with
`enable : "CLK"` (or `"!CLK"`) and `data_in : "D"`; its minimum pulse width is that of the transparent
pulse only (`rise_constraint` for DHLx1, `fall_constraint` for DLLx1), the one the shipped cells list;
its D pin takes the larger capacitance of the closed and the transparent latch. Yosys maps a latch
onto DHLx1 or DLLx1 with `dfflibmap -liberty` (`tests/test_latch_mapping.py`).

The integrated clock gate ICGx1 (`clock_gating_integrated_cell : latch_posedge_precontrol`) holds
IQ = ENA + SE in a latch that is open while CLK is low, and GCLK = CLK & IQ. Its Liberty cell states the
`statetable ("CLK ENA SE", "IQ")`, the internal pin IQ, GCLK's `state_function : "CLK & IQ"`, and each
pin's `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` or `clock_gate_out_pin`.
GCLK's groups related to CLK are those the shipped cell lists:

| group | tables | states taken |
|---|---|---|
| `combinational_fall`, when `(ENA) + (!ENA * SE)` | `cell_fall`, `fall_transition` | the slowest of its three states |
| `combinational_fall`, when `(!ENA * !SE)` | `cell_fall`, `fall_transition` | IQ latched high at the CLK rise, ENA and SE low, measured at the CLK fall |
| `combinational`, no `when` | all four | the slowest state in which GCLK makes the edge |

ENA and SE each take `setup_rising` and `hold_rising` against CLK in the state where they alone decide
IQ (`when : "!SE"` for ENA, `"!ENA"` for SE), and a group without `when` that states, entry by entry,
the worse of the two states. In the other state the enable does not reach GCLK, so it has no check there
and the group without `when` equals the searched one. `rise_constraint` is the enable's rising edge and
`fall_constraint` its falling edge. Each probe places the enable edge against a CLK rise that is followed
by 500 ps of CLK high, and is judged over that whole high phase:

- In an enabled cycle (setup with a rising enable, hold with a falling one) GCLK must reach 90% of the
  window with CLK-to-GCLK pushed out by at most 10% over its relaxed value, and stay above 90% until
  CLK falls, so a clipped gated clock fails.
- In a disabled cycle (setup with a falling enable, hold with a rising one) GCLK's peak must stay
  below 10% of the window, so a runt pulse fails.

CLK's `min_pulse_width` in the state `(ENA) + (!ENA * SE)` is, for a high pulse (`rise_constraint`),
the narrowest pulse that GCLK follows up to 90% of the window, and for a low pulse (`fall_constraint`)
the narrowest CLK-low phase in which the open latch takes IQ from low to high, so that GCLK rises with
CLK's next rise to 90% of the window; either way GCLK's rise is pushed out by at most 10% over a 1 ns
pulse's. The entry is the widest of the three states of that `when`. In the state
`(!ENA * !SE)` it is the narrowest low pulse, from IQ high with ENA and SE low, after which GCLK falls
below 10% of the window and stays there through the next 500 ps of CLK high, and IQ ends within 10% of
the window from Vss, so a latch still deciding fails. GCLK is judged from its waveform, from its lowest
point once below 10% on: at a wide clock slew it is still falling when CLK passes its trip point
again, and that tail is no second pulse. A low pulse follows a CLK rise that latched the other IQ: CLK
rises with the enables low (the enabled state) or with ENA or SE alone high (the disabled state, the
wider of the two), the enables move to the state 250 ps after that rise and CLK falls 250 ps after
them. A latch's floating nodes keep what that rise left them, which `.ic` does not give. Yosys reads the library, and a design
instantiates the clock gate, since Yosys does not infer one; OpenSTA reads it with no warning and times
the clock-gating checks on ENA (`tests/test_icg_bank.py`, `tests/cases/icg_bank/`).

The mux-scan flop SDFHx1 stores SE ? SI : D at the rising clock edge (`ff (IQ, IQN)`, `next_state :
"(D * !SE) + (SE * SI)"`). D, SI and SE each take `setup_rising` and `hold_rising` in the two `when`
states of the other inputs that the shipped cell lists, each searched on its own, and a group without
`when` that is, entry by entry, the worse of the two:

| pin | states | what the flop must store |
|---|---|---|
| D | `(!SE * SI)`, `(!SE * !SI)` | D's new level (setup) or its old one (hold) |
| SI | `(D * SE)`, `(!D * SE)` | SI's new level (setup) or its old one (hold) |
| SE | `(D * !SI)`, `(!D * SI)` | the input that SE's new level selects (setup) or that its old level selected (hold) |

SE is a select pin: D and SI sit at opposite levels in both of its states, so a probe in which the flop
stores the other input fails. The probes follow the flop's push-out rule. Its two `min_pulse_width`
groups are the states in which the selected input is high and low, four states each, and each entry
is the widest of its four: one state is searched, the other three are probed once at its width, and
only a state that fails there is searched too. A check's second `when` state starts its searches from
the first state's table at the same grid point. The CLK to QN arc is taken with SE and SI low. SE and SI take a second
capacitance state in which they move what the flop stores, and the larger of the two is written.

A setup or hold probe ends once its output has settled within 10% of the window from its new rail,
else at a stop time taken from the relaxed value, and steps by at most 5 ps; clock-to-Q runs step by
at most 2 ps. Probes run at reltol 3e-3 and abstol 1e-10 A (`scant_margin/probes.py` gives the runs
that chose them). A probe that ngspice stops runs again at abstol 1e-9, with Gear integration, up the
aid ladder below and last at a largest step of 1 ps, a flop's probe from the same state of its cycle
and the others, like a flop's cycle, without their start state's `.nodeset` first; one that stops every
way stops the build with its deck kept in `build/runs/failed`.

### Convergence aids

A latch leaves nets that float between two off devices, and ngspice's operating point needs a
convergence aid there: `rshunt`, a resistor from every node to node 0. Such an aid pulls a floating net
toward node 0, so the decks of a cell that stores a state (flops, latches, the clock gate) take node 0 at
Vss. Every bulk ties to VSS or VDD, so the circuit is the same, with its inputs, trip points and load
referred to Vss, and the aid pulls toward a rail instead of below it. Leakage decks keep node 0 at
ground and take no rshunt.

The aid must not set an answer. Each deck names its aid in a comment line, each searched constraint and
pulse-width entry records the aids that its runs took (`aids` beside `slopes` in
`build/cells/CORNER/CELL.json`), and the ladder runs from the weakest aid up:

| rung | rshunt | with it |
|---|---|---|
| 1 | 1e14 | |
| 2 | 1e14 | abstol 1e-9 |
| 3 | 1e13 | |
| 4 | 1e12 | |
| 5 | 1e11 | |
| last retry of a probe | 1e14 | a largest step of 1 ps |

`scant-margin aid-study` searches, at dv50_vw500, eight setup and hold entries of each clocked kind and
one `min_pulse_width` entry with every deck at one rung, then with the same aid a hundred times weaker,
and writes the largest move per kind and rung to `config/aid_moves.toml` and a section of
`reports/accuracy.md`. `check-constraints` and the `libraries` step judge a cell at 2 ps less the largest
move of its kind at the rungs that its tables and direct searches took; a cell whose study is missing, or
was made under another constraint fingerprint, or that took a rung the study did not measure, stops the
judgement with an error.

Runs are cached in `build/cache`, keyed by the deck text and the content hash of every file it
includes, the `.spiceinit`, the OSDI model and the ngspice version. A build run again takes back a grid
point's own constraint tables and pulse-width groups (but ICGx1's) where they were searched under the
same fingerprint, so that it does not search them again from new seeds. `SCANT_WORKERS` sets the number of
parallel ngspice runs (default: the number of cores); each run uses one thread.

## Layout

`scant_margin/` (the package, decks in `scant_margin/decks/`), `config/grid.toml` (lattice, fit set,
droop split, ageing law), `config/cells.toml` (cells, pins, arcs, and a cell's own ngspice `options` where its decks need them), `signoff/` (configuration, locked
limits, pending list), `liberty/samples/` (committed Liberty samples, compared with a rebuild by
signoff), `tests/` (pytest; `tests/cases/` own inputs, `tests/faults/` deliberate-bug patches),
`reports/`, `docs/review.md` (the design review and the test or run that shows each finding).

The package's imports run one way, and no module takes another's private name
(`tests/test_layout.py`):

| layer | modules |
|---|---|
| command line | `cli` |
| judges and writers | `cells` (a cell's index and results), `check_constraints`, `pulse_width_judge`, `liberty`, `fit`, `report`, `check_tables`, `pending`, `aid_study`, `derate` (factors and the SDC), `derate_judge`, `derate_writer` (the derate step), `correlate` (the test design through Yosys and OpenSTA), `guardband` |
| constraint tables | `constraints` (each entry searched by its cell's kind of probe) |
| clocked probes | `flop`, `latch`, `clock_gate`, `pulse_width` |
| shared probe parts | `probes` |
| arc tables | `characterise` (decks, arcs, pin capacitance, leakage) |
| runs | `run`, `measure`, `search` |
| kit and grid | `kit`, `aging`, `netlist`, `forms`, `errors` |
