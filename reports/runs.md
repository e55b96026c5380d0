# Runs per cell and grid point, seconds per run, CI wall time

Figures are read from the output of the runs named with them: the `scant-margin` steps print, for each
cell and step, the ngspice runs asked, those simulated and those read from the cache, and the mean
wall seconds of a simulated run (several run at once, one ngspice thread each, so a run's wall time
includes its share of the machine). "2 cores" is `taskset -c 0,1`; the machine has 8.

## INVx1 and NAND2xp5 (issue 'The method on its first cells')

Run: `.ci/run` on a clean clone of commit bea5898 with an empty HOME, 8 cores: 141 s in all.

| cell | step | runs | seconds a run |
|---|---|---|---|
| INVx1 | index refinement over dv0_vw700 and dv50_vw500 | 224 (2 × 98 table entries, 28 midpoint checks) | 0.114 |
| INVx1 | one grid point | 101 (98 table entries, 1 pin capacitance, 2 leakage states) | 0.053 |
| NAND2xp5 | index refinement over dv0_vw700 and dv50_vw500 | 448 (2 × 196, 56 midpoint checks) | 0.128 |
| NAND2xp5 | one grid point | 202 (196 table entries, 2 pin capacitances, 4 leakage states) | 0.090 |

## DFFHQNx1 (issue 'DFFHQNx1: clock-to-Q, setup and hold tables')

Run: `.ci/run` on a clean clone of commit 90991f1, 2 cores: 28 min 36 s in all (1716 s by the
script's own clock); signoff's last line `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty`.

| what | figure |
|---|---|
| index refinement of DFFHQNx1 over dv0_vw700 and dv50_vw500 | 6,658 runs asked, 5,794 simulated, 1,478 s; 0.501 s a run (2 at once) |
| refined constraint index (union of the two points) | setup_rising 11 × 11, hold_rising 10 × 8 (shipped 7 × 7); clock-to-Q 7 × 7 |
| one grid point after refinement | 215–217 runs asked, 39–41 simulated (clock-to-Q, pin capacitance, leakage) |
| seconds a run, dv0_vw700 / dv50_vw500 | 0.587 / 0.667 (2 at once) |

Runs per constraint entry, from `make release-dff` on commit 6e1b245 (its first step rebuilds
DFFHQNx1 at dv0_vw700 and dv50_vw500 on 6 cores): 800 entries searched over the two points
(table entries and midpoint checks), 6.24 runs an entry on average (its probes and its relaxed
run), 12 at most; 5,184 runs asked, 4,393 simulated, 0.504 s a run (6 at once).

Run: `.ci/run` on a clean clone of commit 9af0bc0, 2 cores (probes at reltol 3e-3, the search's
doubling bounded apart from its closing): 28 min 6 s in all (1686 s by the script's own clock).

| what | figure |
|---|---|
| INVx1, index refinement over the nine fit points | 1,008 runs, 0.054 s a run (2 at once) |
| NAND2xp5, index refinement over the nine fit points | 2,016 runs, 0.077 s a run (2 at once) |
| DFFHQNx1, index refinement over dv0_vw700 and dv50_vw500 | 6,164 runs asked, 5,380 simulated, 1,308.6 s; 0.482 s a run (2 at once) |
| DFFHQNx1 constraint entries searched (table entries and midpoint checks, both points) | 796; 7.50 runs an entry on average, 18 at most |
| refined constraint index in that run | setup_rising 10 × 9, hold_rising 10 × 8 |
| signoff's last line | `SIGNOFF FAIL ci (not signed off): 5 passed; failed: rebuilt; open: liberty` (the [[rebuilt]] glob took all 25 built libraries against 3 samples; mended in the next commit) |

Estimate for the nine fit points of issue 'The grid and the fit': the two points took 1,308.6 s of
refinement on 2 cores, about 654 s a point, so nine take about 5,900 s (98 min) at that rate.
Against the 45-minute CI budget that is over by about 53 min (and past the 60 minutes the
specification allows). The step that costs it is the constraint search: about 400 entries a grid
point on the refined index, at about 7.5 runs an entry, 0.3–0.5 s a run. DFFHQNx1 is therefore built
at two fit points in CI and at nine by `make release-dff` (listed as
`scant-margin:budget:DFFHQNx1-fit-points`).

## Last clean-clone runs

Run: `.ci/run` on a clean clone of commit 2b7dadf, 2 cores: 28 min 44 s
(1723 s by the script's own clock). DFFHQNx1 refinement over its two points: 6,192 runs asked, 5,404
simulated, 0.493 s a run; 800 constraint entries searched, 7.50 runs an entry on average, 18 at most.
signoff: arcs 871 of 871, logic 52 of 52, reference and faults (2 of 2) pass, liberty open on the
listed rows; `rebuilt` failed on the two samples holding DFFHQNx1, whose refined constraint index had
moved with the flop decks' rshunt (1e12 to 1e11), so the samples were renewed from that run's build.
