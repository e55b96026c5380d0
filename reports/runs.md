# Runs per cell and grid point, seconds per run, CI wall time

Figures are read from the output of the runs named with them. For each cell and grid point the
`scant-margin` steps print the ngspice runs asked, simulated and read from the cache, the mean wall
seconds of a simulated run (several run at once, one ngspice thread each, so a run's wall time includes
its share of the machine), the probes a constraint entry took and the constraint runs simulated an
entry (probes, relaxed runs and start states). "2 cores" is `taskset -c 0,1`; the machine has 8.

## CI on 2 cores

Run: `.ci/run` on a clean clone of commit 55686d8 with an empty HOME, `taskset -c 0,1`, 2026-12-22. In its
first minute a test run used all eight cores for 44 s; otherwise the machine was idle. The run took 36 min
43 s in all (2,203 s by the script's own clock) and exited 0. The last line of signoff was
`SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`. The held-out gate judged 320 entries, left no
cell out, and found a worst error of +1.303 ps. The tests took 5 min 48 s (1,443 passed, 3 listed misses).
DFFHQNx1's tables at the nine fit points took 85.3, 96.0, 99.3, 99.9, 112.7, 147.3, 110.1, 137.1 and
123.6 s (1,011 s). Signoff's logic, arcs and faults took 22, 88 and 29 s.

Run: `.ci/run` on a clean clone of commit a4d6da9 with an empty HOME, `taskset -c 0,1`, 2026-12-22. During
its first 20 minutes, scripts outside the repository ran ngspice on cores 2 to 7. The run took 36 min 5 s
in all (2,165 s by the script's own clock) and exited 0. The last line of signoff was
`SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`. The held-out gate judged 320 entries, left no
cell out, and found a worst error of +1.303 ps. The tests took 5 min 2 s (1,443 passed, 3 listed misses).
DFFHQNx1's tables at the nine fit points took 102.2, 114.9, 119.2, 132.7, 145.5, 116.5, 102.1, 124.8 and
116.8 s (1,075 s). A setup check's cycle holds the data at its stored level until the probe's edge.
Signoff's logic, arcs and faults took 21, 83 and 28 s.

Run: `.ci/run` on a clean clone of commit 70b3831 with an empty HOME, `taskset -c 0,1`, 2026-12-22, while
two test runs used cores 2 to 7 for about 4 minutes: 38 min 52 s in all (2,332 s by the script's own clock),
exit 0, last line of signoff `SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`. DFFHQNx1 is in every
held-out library. The tests took 5 min 48 s (1,438 passed, 3 listed misses). DFFHQNx1's tables at the nine
fit points took 100.4, 120.2, 116.2, 108.3, 122.6, 147.2, 136.4, 143.5 and 107.2 s (1,102 s). Each data
edge of the clock cycle now comes before the clock's fall, and the measured edge's 50% point lies 932 ps
(5 ps slews) to 2,874 ps (320 ps slews) into the cycle. Signoff's logic, arcs and faults took 25, 92 and 33 s.

Run: `.ci/run` on a clean clone of commit 4d834c4 with an empty HOME, `taskset -c 0,1`, 2026-12-22, with
the machine otherwise idle but for a run of one test file on two other cores for a few seconds: 29 min 45 s
in all (1,786 s by the script's own clock), exit 0, last line of signoff `SIGNOFF OPEN ci (not signed off):
6 passed; open: liberty; not applicable: spec, goals`. The five open liberty items are DFFHQNx1's presence
at the held-out points where the held-out gate left it out (`signoff/pending`). The tests took 5 min 3 s
(1,434 passed, 7 listed misses). DFFHQNx1's tables at the nine fit points took 91.7, 88.8, 93.3, 87.4,
88.9, 88.7, 78.0, 90.4 and 95.3 s (803 s), the clock resting exactly 700 ps before each measured edge.
Signoff's logic, arcs and faults took 19, 71 and 30 s.

Run: `.ci/run` on a clean clone of commit 13072c0 with an empty HOME, `taskset -c 0,1`, 2026-12-22, with
the machine otherwise idle: 29 min 23 s in all (1,763 s by the script's own clock), exit 0, last line of
signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable: spec, goals`. The
seven open liberty items are DFFHQNx1's presence at the held-out points where the held-out gate left it
out (`signoff/pending`). The tests took 6 min 3 s (1,433 passed, 7 listed misses). DFFHQNx1's tables at
the nine fit points took 86.3, 81.2, 82.2, 79.6, 81.0, 77.2, 79.9, 86.6 and 83.0 s (737 s), 3.69 to 5.08
probes an entry, against 1,221 s in the run of 2cef8b5 below: each entry's clock cycle finds the
operating point once, and its probes start from the cycle's node voltages. Signoff's logic, arcs and
faults took 19, 68 and 28 s.

Run: `.ci/run` on a clean clone of commit 2cef8b5 with an empty HOME, `taskset -c 0,1`, 2026-12-21, with
the machine otherwise idle: 52 min 46 s in all (3,166 s by the script's own clock), exit 0, last line of
signoff `SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`. It builds before it runs the tests,
which took 9 min 54 s (1,365 passed, 4 listed misses) against 10 min 14 s for 120 fewer tests run first
in the run of 978a6fb below. DFFHQNx1's tables at the nine fit points took 143.4, 138.8, 136.1, 129.5,
130.4, 132.3, 117.6, 162.5 and 130.4 s (1,221 s), signoff's logic, arcs and faults 56, 199 and 59 s.
`time-design` mapped and timed design_ci at all 25 grid points, and `guardband` wrote the report
committed as `reports/guardband.md`.

Run: `.ci/run` on a clean clone of commit 978a6fb with an empty HOME, `taskset -c 0,1`, 2026-12-21, with
the machine otherwise idle: 53 min 5 s in all (3,185 s by the script's own clock), exit 0, last line of
signoff `SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`. The tests took 10 min 14 s (1,245
passed, 4 listed misses), DFFHQNx1's tables at the nine fit points (146.5, 150.8, 151.5, 127.4, 130.5,
135.1, 129.5, 169.3 and 136.8 s in the order dv0_vw700 to dv50_vw500, 1,277 s in all), and signoff's logic, arcs and faults 48, 192 and
57 s. The derates step wrote and judged the 25 SDCs of the CI sample (142 lines left out,
`reports/derates.md`) between check-constraints and signoff.

Run: `.ci/run` on a clean clone of commit 8833c38 with an empty HOME, `taskset -c 0,1`, 2026-12-21,
while a helper's path reruns (three ngspice workers) and a run of the tests (five processes) used the
other cores: 53 min 17 s in all (3,197 s by the script's own clock), exit 0, last line of signoff
`SIGNOFF PASS ci: 7 passed; not applicable: spec, goals`, the first CI run whose libraries hold every
cell at every grid point. The tests took 10 min 59 s (1,083 passed, 4 listed misses). DFFHQNx1's tables at the nine fit points took 1,362 s (162.6, 150.6, 162.2,
132.8, 141.0, 125.2, 137.6, 194.0 and 155.9 s in the order dv0_vw700 to dv50_vw500), against 1,274 s
in the run of 7ac9a9f below, whose decks are the same; signoff's logic, arcs and faults took 72, 220 and 54 s.

Run: `.ci/run` on a clean clone of commit 7ac9a9f with an empty HOME, `taskset -c 0,1`, 2026-12-21,
while the derate step and helpers' tests ran on the six other cores: 47 min 57 s in all (2,877 s by the
script's own clock), exit 1: signoff's `rebuilt` check failed on all three committed samples, built
before the clocked decks took node 0 at Vss and rshunt 1e14 (commit ef8f40b); every other check passed
(liberty 325 of 325, arcs 1,208 of 1,208, faults 2 of 2). The samples were renewed from that run's
libraries. The tests took 8 min 34 s (1,083 passed, 4 listed misses), DFFHQNx1's clock-to-Q index
2,061 runs at 0.400 s a run, and its tables at the nine fit points 1,274 s (133.6, 165.3, 141.4, 120.1,
126.3, 136.2, 129.9, 180.5 and 140.9 s in the order dv0_vw700 to dv50_vw500, 5.01 to 3.73 probes an
entry). The held-out gate judged 322 entries at DFFHQNx1's bound of 1.591 ps, worst +1.276 ps at
dv25_vw550, and left no library without the flop. That run is past the architecture's 45 minutes, and
`scant-margin:budget:ci-2-cores` is listed again.

The last CI run of the day, on a clean clone of commit d3783fd with an empty HOME on all eight cores of
an otherwise idle machine, took 11 min 58 s (718 s by the script's own clock), exit 0, with the same
last line of signoff as the runs below.

Run: `.ci/run` on a clean clone of commit 32d1a70 with an empty HOME (the later commits of this day change
the scan flop's seeds, the pin-capacitance retries of clocked cells and the taking back of a point's own
tables from a build before, none of which a CI run from a clean clone asks for, and reports and
documents), `taskset -c 0,1`, 2026-12-21, while `make release` ran its eight ngspice workers on all
eight cores, these two among them: 35 min 33 s in all (2,133 s by the script's own clock), exit 0, last
line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable: spec,
goals`. That meets the architecture's 45-minute budget, and `scant-margin:budget:ci-2-cores` leaves
`signoff/pending`. The tests took 6 min 3 s (1,007 passed, 2 listed misses), DFFHQNx1's constraint
tables at the nine fit points 16 min 20 s (980 s: 119.7, 102.4, 118.5, 113.5, 151.2, 88.2, 103.2, 94.9
and 88.4 s in the order dv0_vw700 to dv50_vw500, 4.96 to 3.65 probes an entry, 0.198 to 0.337 s a
run), and signoff's logic, arcs and faults 43, 156 and 54 s. Its probes run at abstol 1e-10, which
moves DFFHQNx1's searches within their resolution and not its run time (section "SDFHx1's cost"). The
held-out gate left DFFHQNx1 out at dv50_vw550 (+2.042 ps at setup_rising fall_constraint[0][6]) and
passed elsewhere.

Run: `.ci/run` on a clean clone of commit c5e321d with an empty HOME, `taskset -c 0,1`, 2026-12-21, while
SDFHx1's build ran on the six other cores: 28 min 44 s in all (1,724 s by the script's own clock), exit
0, last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable:
spec, goals`. The tests took 4 min 56 s (995 passed, 2 listed misses), DFFHQNx1's constraint tables at
the nine fit points 12 min 50 s (770 s: 89.6, 97.1, 103.0, 88.8, 75.6, 78.0, 78.4, 75.9 and 83.8 s in
the order dv0_vw700 to dv50_vw500, 4.96 to 3.66 probes an entry, 0.164 to 0.216 s a run), and signoff's
logic, arcs and faults 34, 112 and 29 s. The constraint tables took 770 s against 1,309 s in the run of
58a2225 below at about the same probes an entry, so the machine's load made most of that difference. The held-out gate left DFFHQNx1 out at dv50_vw550 and passed elsewhere, as in the runs below.

Run: `.ci/run` on a clean clone of commit 58a2225 with an empty HOME, `taskset -c 0,1`, 2026-12-21, while
the release build of ICGx1 ran on the six other cores: 45 min 36 s in all (2,736 s by the script's own
clock), exit 0, last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not
applicable: spec, goals`. The tests took 6 min 20 s (911 passed, 1 listed miss; the clock gate's unit
tests, its second simulations at dv50_vw500 and the clock-gated bank among them), DFFHQNx1's constraint
tables at the nine fit points 21 min 49 s (1,308.9 s), and signoff's logic, arcs and faults 47, 164 and
55 s. The held-out gate left DFFHQNx1 out at dv50_vw550 (+2.037 ps) and passed elsewhere, worst
+1.390 ps, as in the runs below. The later commits of this day change the clock gate's pulse-width rule
and retries, which CI does not build, and documents.

Run: `.ci/run` on a clean clone of commit 736fa29 with an empty HOME, `taskset -c 0,1`, 2026-12-21:
50 min 46 s in all (3,046 s by the script's own clock), exit 0, last line of signoff `SIGNOFF OPEN ci
(not signed off): 6 passed; open: liberty; not applicable: spec, goals`. For its first 7 minutes a
`fit-forms` run used the six other cores; the machine was otherwise idle. The tests took 10 min 42 s
(839 passed, 1 listed miss), DFFHQNx1's clock-to-Q tables and their index 3 min 56 s, its constraint
tables at the nine fit points 21 min 19 s (1,279 s), and signoff 5 min 53 s (arcs 216 s, faults 65 s).
The held-out gate left DFFHQNx1 out at dv50_vw550 (+2.037 ps) and passed elsewhere, worst +1.390 ps, as
in the runs below. The only later commit, 0be5365, changes reports, docs, signoff/pending and one
comment of scant_margin/fit.py.

Run: `.ci/run` on a clean clone of commit f395812 (the code of every later commit of this day; those
change reports, README and signoff/pending only) with an empty HOME, `taskset -c 6,7`, 2026-12-20,
while the release build ran on cores 0 to 5: 52 min 4 s in all (3,124 s by the script's own clock),
exit 0, last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not
applicable: spec, goals`; the tests took 7 min 3 s (818 tests). The held-out gate left DFFHQNx1 out at
dv50_vw550 (+2.037 ps) and its worst elsewhere was +1.390 ps, as in the run of 585cee0 below.

Run: `.ci/run` on a clean clone of commit 585cee0 with an empty HOME, `taskset -c 6,7`, 2026-12-20, while
the release build ran on the six other cores: 46 min 11 s in all (2,771 s by the script's own clock),
exit 0, last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable:
spec, goals`. The tests took 7 min 36 s (818 tests, the latches' among them, two processes),
DFFHQNx1's clock-to-Q tables and their index 1,008 runs at 0.342 s a run (2 ps steps since commit
8d90b0c), its constraint tables at the nine fit points 21 min 50 s (1,310 s: 178.3, 162.8, 147.3,
135.5, 132.1, 139.1, 134.4, 124.2 and 156.0 s in the order dv0_vw700 to dv50_vw500). The held-out gate
left DFFHQNx1 out at dv50_vw550 (+2.037 ps at setup_rising fall_constraint[0][6]); its worst elsewhere
was +1.390 ps (dv37p5_vw550). No run of this commit was made on an otherwise idle machine.

Run: `.ci/run` on a clean clone of commit 5fc535d with an empty HOME, `taskset -c 2,3`, 2026-12-20, while
a release build ran on four other cores and a helper's latch runs on two: 49 min 3 s in all (2,943 s by
the script's own clock), last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open:
liberty; not applicable: spec, goals`. For about 20 s during DFFHQNx1's first grid point the build's
processes were allowed cores 0, 1, 4 and 5 as well, by a mistaken affinity change; they were put back
on cores 2 and 3. Commit 5fc535d ends a constraint probe once its output has settled within 10% of the
window from its new rail (else at its stop time, as before), steps it by at most 5 ps (1/200 of the run
before, 1 to 5 ps), seeds a row of the first grid point from the line through its two entries before,
and runs the tests under pytest-xdist. DFFHQNx1's constraint tables at the nine fit points took
22 min 7 s (1,327 s) against 25 min 59 s in the run of 71e071c below:

| grid point | seconds | probes an entry (at most) | constraint runs simulated an entry | seconds a run |
|---|---|---|---|---|
| dv0_vw700 (no other point built) | 154.7 | 4.96 (11) | 5.05 | 0.282 |
| dv0_vw600 | 146.1 | 4.37 (10) | 4.46 | 0.289 |
| dv0_vw500 | 153.8 | 4.12 (9) | 4.21 | 0.323 |
| dv25_vw700 | 139.6 | 3.97 (8) | 4.06 | 0.299 |
| dv25_vw600 | 115.2 | 3.89 (10) | 3.98 | 0.250 |
| dv25_vw500 | 140.3 | 3.68 (8) | 3.77 | 0.324 |
| dv50_vw700 | 143.9 | 4.03 (9) | 4.12 | 0.303 |
| dv50_vw600 | 165.5 | 3.76 (10) | 3.85 | 0.370 |
| dv50_vw500 | 167.5 | 3.64 (6) | 3.73 | 0.396 |

The tests took 5 min 33 s (613 tests, two processes), DFFHQNx1's clock-to-Q tables and their index
5 min 7 s (1,008 runs at 0.540 s). The held-out gate judged 320 entries: DFFHQNx1 is left out at
dv50_vw550 (+2.044 ps at setup_rising fall_constraint[0][6]) and passes elsewhere, worst +1.397 ps
(dv37p5_vw550). The whole run was no shorter than the run of 71e071c on an idle machine, so the budget
row stays. Commit 8d90b0c then steps clock-to-Q runs by at most 2 ps (1 ps before).

Side by side on 2 cores each (DFFHQNx1 at dv0_vw700, dv0_vw600 and dv0_vw500 on the shipped index, three
clones run at once on cores 2 to 7, 2026-12-20), the first two grid points took:

| build | dv0_vw700 | dv0_vw600 | seconds a run | tables |
|---|---|---|---|---|
| commit 99d2e3b | 307.5 s, 6.34 probes an entry | 210.3 s, 4.30 | 0.458, 0.437 | |
| the probe ending once settled | 261.6 s, 6.34 | 193.5 s, 4.30 | 0.387, 0.395 | the same as 99d2e3b to the last digit |
| that and a 5 ps step | 222.5 s, 6.49 | 180.7 s, 4.37 | 0.316, 0.355 | within 0.24 ps of 99d2e3b at dv0_vw700 |
| those and the first point's seeds (5fc535d) | 147.7 s, 4.96 | 159.6 s, 4.37 | 0.270, 0.315 | |

Run: `.ci/run` on a clean clone of commit 71e071c with an empty HOME, `taskset -c 0,1`, nothing else
running on the machine, 2026-12-20: 49 min 11 s in all (2,951 s by the script's own clock), exit 0,
last line of signoff `SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable: spec,
goals`. That is past the architecture's 45-minute budget and within the specification's 60 minutes;
`scant-margin:budget:ci-2-cores` stays listed. The tests took 5 min 37 s (604 tests), DFFHQNx1's
clock-to-Q tables and their index 4 min 26 s, its constraint tables at the nine fit points 25 min 59 s,
and signoff 3 min 23 s after the direct searches at the held-out points had written their results;
the rest went to the venv, INVx1 and NAND2xp5, the fits, the libraries and those direct searches.

The run before it, on a clean clone of commit 47dc98f with an empty HOME, `taskset -c 0,1`, 2026-12-20:
45 min 14 s in all (2,714 s by the script's own clock), last line of signoff
`SIGNOFF OPEN ci (not signed off): 6 passed; open: liberty; not applicable: spec, goals`. The release
builds ran on cores 2 to 7 of the machine for nearly all of that time. That is 14 s past the
architecture's 45-minute budget and within the specification's 60 minutes;
`scant-margin:budget:ci-2-cores` stays listed. The tests took 5 min 3 s (604 tests; the second
simulations of the pulse widths and of DFFLQNx2's checks are new), DFFHQNx1's clock-to-Q tables and
their index 5 min 10 s, and its constraint tables at the nine fit points 23 min 16 s, at 3.58 to 6.34
probes an entry (dv0_vw700, the first point, has no other point to seed from). The run of commit
db4a043 before it took 52 min 38 s (3,158 s) with the release build's constraint runs on the other
cores.

The run of commit 892c3d8 below is kept for its breakdown by step.

Run: `.ci/run` on a clean clone of commit 892c3d8 with an empty HOME, `taskset -c 0,1`, 2026-12-20:
49 min 46 s in all (2985 s by the script's own clock), with other builds on cores 2 to 7 for most of
that time.

| step | wall time |
|---|---|
| venv and the tests (466 tests) | 3 min 40 s, the tests 1 min 59 s |
| INVx1 and NAND2xp5 at the nine fit points (3,024 runs of refinement, 0.06–0.08 s a run) | 2 min |
| DFFHQNx1 clock-to-Q tables and their index over the nine fit points (1,008 runs, 0.475 s a run) | 4 min 29 s |
| DFFHQNx1 constraint tables at the nine fit points (shipped 7 × 7 index) | 28 min 56 s |
| fits, the 25 libraries and the direct searches at the sixteen held-out points (320 entries) | 5 min 45 s |
| signoff run signoff/ci.toml | 7 min 40 s |

DFFHQNx1's constraint tables, 196 entries a grid point, in the order the build takes the points:

| grid point | seconds | probes an entry (at most) | constraint runs simulated an entry |
|---|---|---|---|
| dv0_vw700 (no other point built) | 288.2 | 6.62 (14) | 6.71 |
| dv0_vw600 | 167.9 | 4.30 (10) | 4.39 |
| dv0_vw500 | 201.0 | 3.98 (9) | 4.07 |
| dv25_vw700 | 186.9 | 3.89 (8) | 3.98 |
| dv25_vw600 | 180.7 | 3.80 (10) | 3.89 |
| dv25_vw500 | 163.8 | 3.61 (8) | 3.70 |
| dv50_vw700 | 165.2 | 3.87 (9) | 3.96 |
| dv50_vw600 | 186.4 | 3.66 (10) | 3.76 |
| dv50_vw500 | 196.3 | 3.58 (6) | 3.67 |

Over the nine points that is 4.15 probes an entry and 4.24 constraint runs simulated an entry (7,654 in
all), 0.35–0.49 s a run. The direct searches at held-out points took 3.18 probes an entry (7 at most).
A grid point seeds each search from the same entry at the nearest point built, moved onto its own
previous entry by the step there scaled by the ratio of the relaxed clock-to-Q, with that entry's log
push-out slope; the first point has no such seed. After this run, commit 3cc55fc seeds a row's first
entry at the first point from the row above, and commit 5bb35ff runs a cell's leakage states and its
two checks side by side.

The same build on 8 cores (commit 461e6bf, INVx1 and NAND2xp5 read from the cache): 15 min 40 s.

## Before: two points in CI, 7.5 runs an entry

Run: `.ci/run` on a clean clone of commit 9af0bc0, 2 cores: 28 min 6 s in all with DFFHQNx1 at two fit
points on its refined index (setup_rising 10 × 9, hold_rising 10 × 8), 796 constraint entries searched
over the two points at 7.50 runs an entry on average (probes and the relaxed run), 18 at most,
0.482 s a run. Nine points at that rate were estimated at 98 minutes on 2 cores.

## Release builds

`make release` ran from a cold run cache in a clone beside the repository on all eight cores,
2026-12-21, in four attempts, each reading from the cache what the attempts before had simulated. It
was stopped in its fourth attempt for lack of session time, after SDFHx1 had been built at two of its
nine fit points, so this day has no release verdict and no cold release time; reports/accuracy.md keeps
the verdict of commit 178456d.

| attempt | commit | wall time | what it ran |
|---|---|---|---|
| 1 | a678a91 (0f74000 pulled in during the flops' step) | 33 min 45 s | INVx1, INVx2, NAND2xp5 and NAND2x1 at the nine fit points; DFFHQNx1's and DFFLQNx2's constraint index refined over them (49,356 and 55,958 runs asked, 14,790 and 17,623 simulated at 0.237 and 0.252 s a run, 3.75 and 4.11 probes an entry); it stopped in the flops' step, where the leakage template of commit 0f74000, pulled in while it ran, met the code it had loaded |
| 2 | 5ae06ca | 9 min 19 s | its processes killed: a NAND2x1 leakage state with no operating point ran under the sparse solver of commit 0f74000 for minutes (commit 32d1a70 takes that retry out) |
| 3 | 32d1a70 | 1 h 9 min | the combinational cells from the cache but for their leakage states that ngspice stops (NAND2x1's took 4 min), the flops at the nine fit points with their pulse widths (20 min), the clock-to-Q index of DHLx1, DLLx1, ICGx1 and SDFHx1 (14 min), those four at dv0_vw700 and dv0_vw600 (section "SDFHx1's cost") and DHLx1, DLLx1 and ICGx1 at dv0_vw500; it stopped on SDFHx1's pin-capacitance deck there |
| 4 | 64e701c | 18 min | its processes killed in the flops' step, for lack of session time |

A build that is run again re-searches a grid point whose seeds have changed: the flops' pulse entries at
dv0_vw700, seeded from the nine points that attempt 3 had built, were searched anew in attempt 4 (185
runs simulated where attempt 3 had simulated 278), since a cell's result at a point was not taken back
as it was. Since commit 09fde4f a point's own constraint tables and pulse-width groups are taken back where
they were searched under the same fingerprint (ICGx1's pulse widths, searched by their own code, are
not); no release has run with it yet. From the attempts' steps, a cold release of all ten cells would take about 35 minutes for
the combinational cells and the flops' refinement, 20 for the flops' points, 14 for the latches',
clock gate's and scan flop's clock-to-Q index, 95 to 125 for those four at the nine fit points, and the
fits, libraries, direct searches at the sixteen held-out points and signoff after that: past the
architecture's 3 hours on 8 cores.

ICGx1 was added to the release build of commit 8051998 in a second clone beside the repository on
cores 2 to 7 (`SCANT_WORKERS=6`), 2026-12-21, its runs from a cold cache. Three attempts stopped: one at
dv0_vw500 on a pulse that ngspice stopped at reltol 3e-3 (the retry at its own reltol came with commit
4ee750f), and two on pulse searches that ran out of runs at dv25_vw600 and dv25_vw500 (the waveform rule
of commit a872ebc and the pass-or-fail reading of commit 1d9c224). The figures below are those of the
attempts that finished; a point's 1,600 to 1,800 runs "from the cache" are runs shared within the point
(relaxed runs), and dv25_vw500 read most of its probes from the stopped attempt. Signoff's release run
then found the enabled low pulse, as then defined (GCLK following the pulse), 2 ps short of where the
latch still fails to take IQ high; commit fd20918 defines it as that capture, and its groups were
searched again alone, with commit c5dd556, after a high pulse at dv50_vw600 that ngspice stopped at both
reltols had stopped the first such search (that commit runs such a deck once more at a largest step of 0.5 ps).
Signoff's run of commit 63f9a14 found the disabled low pulse short at eight points. Commit db2acc0 starts
each low pulse after a CLK rise and asks the disabled one to end with IQ settled low, and the groups were
searched again alone with it, the rest of the build following with commit 178456d on all eight cores.

| step | runs | wall time |
|---|---|---|
| CLK->GCLK index, refined over the nine fit points (commit e24a7dc) | 3,087 simulated at 0.664 s a run; no interval missed | 6 min 10 s |
| dv0_vw700, dv0_vw600, dv0_vw500, dv25_vw700, dv25_vw600 (commit a872ebc) | 392 constraint entries a point at 5.3 to 6.1 probes an entry, 21 pulse entries at about 10 runs an entry; 0.55 to 0.82 s a run | 199, 276, 322, 340 and 240 s |
| dv25_vw500, dv50_vw700, dv50_vw600, dv50_vw500 (commit 1d9c224) | as above; 0.72 to 1.09 s a run | 87, 381, 344 and 457 s |
| min_pulse_width of ICGx1 searched again at the nine fit points (commit c5dd556, a script outside the repository that calls `clock_gate.pulse_width_at` and replaces the groups in each result) | 49 searches a point, each of the three states of the enabled `when` searched | about 105 s a point searched anew; the first seven points' runs were read from the cache of the attempt before |
| fit of ICGx1 and its check-tables (commit c5dd556) | 805 entries | 56 s |
| libraries of all nine cells at the 25 grid points, ICGx1 judged by direct searches at each held-out point (the other cells' read from the cache) | | 8 min 25 s |
| check-constraints over the libraries written | 2,634 entries | 2 min 40 s |
| `signoff run signoff/release.toml` (commit 63f9a14) | liberty, logic 197 s and arcs 465 s, on cores 2 to 7 | 7 min 47 s |
| min_pulse_width of ICGx1 searched again at the nine fit points (commit db2acc0, the same script, two points at a time on all eight cores) | 63 searches a point (the enabled states after one history each, the disabled state after two), 4,135 runs in all, 21.9 an entry | 87 to 125 s a point, 9 min 9 s for the nine |
| check-tables, fit of ICGx1, libraries of all nine cells at the 25 grid points with ICGx1 judged at each held-out point, and check-constraints (commit 178456d, all eight cores) | 2,634 entries judged | 13 min 22 s |
| `signoff run signoff/release.toml` (commit 178456d) | logic 154 s and arcs 405 s, on all eight cores | 6 min 48 s |

The release build of commit 8051998 ran the steps of `make release` in another order, in a clone
beside the repository on cores 2 to 7 (`SCANT_WORKERS=6`), 2026-12-20 and 21, from a cold run cache:
the latches first, then the flops, then the four combinational cells. Other work ran on cores 0 and 1
throughout. Its verdict and figures are in reports/accuracy.md.

| step | runs | wall time |
|---|---|---|
| DHLx1 and DLLx1 at the nine fit points, shipped 7 × 7 constraint index, pulse widths | 2,646 a latch for the arc indexes; 5.4 to 6.3 probes a constraint entry; 48 to 108 s a latch and point | 27 min 10 s |
| DFFHQNx1 and DFFLQNx2, refined index over the nine fit points, then each point | 49,272 and 55,948 asked for the refinement, 14,748 and 17,618 simulated at 0.361 and 0.369 s a run | 54 min 34 s |
| INVx1, NAND2xp5, INVx2 and NAND2x1 at the nine fit points | 1,008, 2,016, 1,008 and 2,268 runs of refinement, 0.06 to 0.11 s a run; NAND2x1's failing leakage states | 8 min 53 s |
| fits, the 25 libraries with the direct searches at the sixteen held-out points, check-constraints | 2,003 entries judged, 1,766 of the libraries written (part of the searches read from the cache of a first fit of the same build) | 17 min 44 s |
| signoff run signoff/release.toml | | 5 min 2 s |

The characterisation from a cold cache took 1 h 30 min 37 s on six cores, and the steps after it
22 min 46 s, 1 h 53 min in all.

The release build (`make release`) of commit feeb210 ran on this machine on 2026-12-20 in a clone beside
the repository, on cores 0 to 7 and from 19:21 on cores 0 to 5 (a CI run took the other two), every
flop run read from the run cache that the builds below had filled; its verdict and figures are in
reports/accuracy.md. The flops' refinement under the probes of commit 585cee0 (ending once settled,
5 ps steps, the first point's rows seeded from their two entries before, clock-to-Q at 2 ps) ran in a
`make release` of commit 585cee0 on 6 cores, stopped in the latches' refinement:

| cell | refined index | runs asked | simulated | probes an entry | wall time |
|---|---|---|---|---|---|
| DFFHQNx1 | setup_rising 9 × 10, hold_rising 10 × 9, 3,600 entries | 49,272 | 11,198 at 0.329 s (the rest from a stopped run of commit 8d90b0c and the cache) | 3.74 (11 at most) | 1,010 s |
| DFFLQNx2 | setup_falling 10 × 11, hold_falling 10 × 10, 3,960 entries | 55,948 | 17,456 at 0.331 s; 4.19 constraint runs simulated an entry | 4.11 (11 at most) | 1,282 s |

The latches' refinement ran for 43 minutes on 6 cores in that run and was stopped: DHLx1's hold tables
had passed every fit point twice and its setup_falling tables were being searched again at each point
on an index grown to 156 entries a kind. The release build of commit feeb210 takes the latches on the
shipped 7 × 7 constraint index (`scant-margin:release:latch-constraint-index` in signoff/pending); their
first round of that refinement had searched the same tables, so dv0_vw700 came from the cache. At the
other eight fit points each latch took 41 to 87 s on 6 to 8 cores, 458 to 965 runs simulated at about
0.5 s a run, 5.4 to 6.3 probes a constraint entry (13 at most), and its 14 pulse-width entries 8.4 to
9.1 runs an entry.

The release build (`make release`) of commit bdc830c on cores 2 to 7 of this machine, 2026-12-20, took
36 min 23 s (2,183 s) in all, every ngspice run but NAND2x1's failing leakage states read from the run cache of the
builds below; its verdict and figures are in reports/accuracy.md. The runs themselves were simulated by
these builds of the same day, each in a clone beside the repository, with their decks as in bdc830c:

| build | what it simulated | runs | wall time |
|---|---|---|---|
| `make release-dff`, commit 684def7, 4 to 5 cores (other builds on the rest) | DFFHQNx1's refinement over the nine fit points: refined index setup_rising 9 × 10, hold_rising 10 × 9, 3,600 constraint entries at 3.76 probes and 3.83 constraint runs simulated an entry | 49,412 asked, 14,800 simulated, 0.476 s a run | 1,736 s for the refinement, 32 min in all |
| `build` of INVx2 and NAND2x1 at the nine fit points, commit 2befefc, 3 cores | both arc indexes (7 × 7), tables, pin capacitance and leakage | 1,008 and 2,268 asked for the refinement, 0.097 and 0.138 s a run | NAND2x1's failing leakage runs took up to 337 s each |
| `build` of DFFLQNx2 at the nine fit points, commit 2befefc, 6 cores shared with others | refined index setup_falling 10 × 11, hold_falling 10 × 10, 3,960 constraint entries at 4.12 probes and 3.83 constraint runs simulated an entry | 56,016 asked, 15,485 simulated, 0.456 s a run | 1,519 s for the refinement |
| the pulse-width tables of both flops, commits fb49086 to f846cd2 | 28 entries a flop and fit point (7 clock slews, high and low pulse, when D and !D) at 6.4 to 10.4 runs an entry, 14 at most; the direct searches at the sixteen held-out points | 134 to 296 simulated a flop and point, 0.41 to 0.46 s a run | about 30 s a flop and point on 8 cores |

A first `make release` at commit fb49086 (2,567 s on 8 cores) stopped in the libraries step on a
DFFLQNx2 pulse-width start state with no operating point at dv50_vw550; the retry at ngspice's own
reltol (commit 4129ef1), the settled-output rule of a pulse (dc589af) and the probe retry (f846cd2)
followed, and signoff's release run of the build of f846cd2 passed all 2,662 arcs items before the
whole recipe ran again at bdc830c.

| earlier build | DFFHQNx1 refinement over the nine fit points | wall time |
|---|---|---|
| `make release-dff`, commit 5191bc7, 8 cores | 26,139 runs asked, 19,951 simulated, 0.643 s a run; 3,600 entries at 7.02 runs an entry | 51 min 52 s |
| `make release-dff`, commit 8a6f17e, 8 cores (INVx1, NAND2xp5 and the flop's hold runs from the cache) | refined index setup_rising 9 × 10, hold_rising 10 × 9 | 44 min 32 s |

## SDFHx1's cost

SDFHx1 has twelve constraint tables (three pins, two checks, two when states each) against DFFHQNx1's
two, 1,176 constraint entries a grid point on the shipped 7 × 7 index where DFFHQNx1 takes 196, and 28
pulse-width entries of four states each.

Its first build at one grid point, dv0_vw600 alone in the repository's own build on cores 2 to 7
(`SCANT_WORKERS=6`), 2026-12-21, with the code of commits e8ab57f to 85e8dc0, took about 35 minutes in
three attempts (two stopped on runs that ngspice stopped): 5.25 probes a constraint entry (13 at most)
and 35.25 runs a pulse-width entry (57 at most), 2.20 s a pulse-width run. At that rate its nine fit
points would take over five hours. The commits of that day then cut its cost without changing what an
entry is:

| change | measured on | effect |
|---|---|---|
| probes at abstol 1e-10 A (ngspice's 1e-12) | 24 probes of SDFHx1 at dv0_vw700, every check and data edge, one after another on one core (2026-12-21) | 11,549 Newton iterations and 3.8 s against 20,270 and 6.6 s; clock-to-Q moved by 0.0017 ps at most. A third of the probes had spent most of their iterations on pA currents. DFFHQNx1's probes spend none (454 and 467 iterations on one probe), and its 196 entries at dv50_vw500 moved by 0.151 ps at most, median 0.007 ps; that point's whole build on one core took 282 s against 289 s |
| a pulse entry searches one state and probes the other three once at its width, searching only those that fail there | SDFHx1 at dv0_vw700 and dv0_vw600 | 12.11 and 10.29 runs an entry against 35.25 |
| a check's second state seeded from the first, moved by the two states' difference at the nearest point built, where both store the same level (D and SI) | the tables of the release build above at dv0_vw600, each entry's seed set against its value | 0.17 to 0.56 ps off at the median for D and SI, against 0.64 to 0.79 ps for the seeds from the nearest point alone; for SE, whose two states store opposite levels, 2.0 to 2.7 ps against 0.84 to 1.0 ps, so SE keeps the seeds of the nearest point (commit ef941c4, after the release build below had started with the seed on every pin) |
| a deck that ngspice stopped is not simulated again in the same process | | a start state that stops at its first rshunt (1.3 s a run at dv50_vw700) was run again for every probe of its entry |

Sharing the relaxed runs and start states among the checks of one related slew was not done: in every
build of this day the constraint runs simulated an entry exceed its probes by 0.09 to 0.13 runs (DFFHQNx1 in
CI, SDFHx1 at each point), so those runs are 2 to 3% of a point's. The start-up, parse and operating
point of an SDFHx1 probe took 0.02 to 0.03 s of its 0.37 s (one probe at dv0_vw700, `rusage`), and of a
DFFHQNx1 probe 0.02 s of 0.11 to 0.16 s, so batching probes in one process was not pursued.

With the code of commit a678a91, SDFHx1 at dv0_vw700 alone (`scant-margin build --cells
SDFHx1_ASAP7_75t_R --corners ... --constraint-index shipped`, its clock-to-Q index from the cache) took
338.9 s on all eight cores (`SCANT_WORKERS=8`, nothing else running): 7,098 runs simulated at 0.305 s a
run, 5.57 probes a constraint entry (16 at most; no other point to seed from), 12.11 runs a pulse-width
entry. Its two leakage states `!CLK * D * SE * !SI` (QN high and low) found no operating point and were
left out (W706).

In the `make release` of commit 32d1a70 above (its third attempt, on all eight cores with a CI run on two
of them), the four cells built on the shipped constraint index took at the first two fit points:

| cell | dv0_vw700 (no other point built) | dv0_vw600 |
|---|---|---|
| DHLx1 | 59.5 s; 6.20 probes an entry (13 at most); 14 pulse entries at 8.43 runs | 48.5 s; 5.70 (11); 6.00 |
| DLLx1 | 52.5 s; 6.11 (11); 9.07 | 50.7 s; 5.88 (10); 6.43 |
| ICGx1 | 163.4 s; 392 entries at 6.04 (13); 21 pulse entries at 21.76 runs | 199.5 s; 6.00 (12); 23.29 |
| SDFHx1 | 545.2 s; 7,166 runs simulated at 0.356 s; 5.57 (16); 12.11 (17 at most) | 343.6 s; 5,262 at 0.335 s; 3.99 (10); 10.29 (15) |

A grid point of the four took 13.7 and 10.7 minutes, SDFHx1 five to nine of them. At dv0_vw500 ICGx1
took 170.2 s, and the build then stopped on SDFHx1's CLK pin-capacitance deck with D, SE and SI low,
which ngspice stopped on a timestep too small at rshunt 1e11 (commit 64e701c runs such a deck again at
1e12, where it runs). SDFHx1's leakage states `!CLK * D * SE * !SI` found no operating point at
dv0_vw700 (W706) and `!CLK * !D * SE * !SI` stopped at dv0_vw600 (W709), QN high and low each.

SDFHx1 alone, with the code of commit aa2d815, then took the next fit points in the release build's
clone (`scant-margin build --cells SDFHx1_ASAP7_75t_R --corners ... --refine-over none
--constraint-index shipped` on all eight cores, nothing else running, 2026-12-21), each seeded from the
points built before it:

| grid point | wall time | runs simulated, seconds a run | probes a constraint entry (at most) | runs a pulse-width entry (at most) |
|---|---|---|---|---|
| dv0_vw500 | 341.1 s | 5,044 at 0.353 s | 3.82 (10) | 10.57 (16) |
| dv25_vw700 | 349.3 s | 4,833 at 0.302 s | 3.64 (9) | 10.18 (15) |
| dv25_vw600 | 934.0 s | 4,938 at 0.327 s | 3.73 (10) | 9.86 (17) |

At dv25_vw600 most of the time went to leakage states that ngspice could not settle. That build was
stopped in dv25_vw500 for lack of session time, so SDFHx1 stands at five of its nine fit points and is
neither fitted nor judged at a held-out point. Its leakage states left out at those points: none at
dv0_vw500; six at dv25_vw700 (W709); at dv25_vw600 one without an operating point (W706), two that
stopped (W709) and five whose two accountings disagree past 1.35 (W702).

## INVx1 and NAND2xp5 alone

Run: `.ci/run` on a clean clone of commit bea5898 with an empty HOME, 8 cores: 141 s in all.

| cell | step | runs | seconds a run |
|---|---|---|---|
| INVx1 | index refinement over dv0_vw700 and dv50_vw500 | 224 (2 × 98 table entries, 28 midpoint checks) | 0.114 |
| INVx1 | one grid point | 101 (98 table entries, 1 pin capacitance, 2 leakage states) | 0.053 |
| NAND2xp5 | index refinement over dv0_vw700 and dv50_vw500 | 448 (2 × 196, 56 midpoint checks) | 0.128 |
| NAND2xp5 | one grid point | 202 (196 table entries, 2 pin capacitances, 4 leakage states) | 0.090 |
