## DFFHQNx1 constraints at held-out points, build by build

The release build of commit 730bb10 missed the 2 ps bound on 66 of the 320 judged setup and hold
entries of DFFHQNx1, worst −7.92 ps at `setup_rising` `fall_constraint[9][0]` of dv12p5_vw500, every
large miss optimistic and in the deep windows. Its fit-point tables were searched with the flop decks
at rshunt 1e12 and its direct searches at rshunt 1e11. The builds below were made on this machine on
2026-12-20 with `make release-dff`, each in a clone of the repository beside it on 8 cores, and judged
by `scant-margin check-constraints` on the same 320 entries (7 a table less repeats, 20 a grid point).

| build | what changed | past 2 ps | past 1 ps | median \|error\| | worst |
|---|---|---|---|---|---|
| commit 730bb10 | fit-point tables at rshunt 1e12, direct searches at 1e11 | 66 | not recorded | 1.43 ps (setup), 0.40 ps (hold) | −7.92 ps, dv12p5_vw500 setup `fall_constraint[9][0]` |
| commit 5191bc7 (51 min 52 s) | one constraint fingerprint throughout, rshunt 1e11 | 2 | 12 | 0.095 ps | +2.20 ps, dv50_vw550 setup `rise_constraint[8][0]` |
| commit 8a6f17e (44 min 32 s) | a setup's relaxed run from the probe deck with the data 1 ns ahead | 1 | 9 | 0.090 ps | +2.06 ps, dv50_vw550 setup `fall_constraint[0][9]` |
| commit 84582a7 (4 min 51 s, fit-point runs read from the cache of the build before) | constraint fallback in the window coordinate 1/(vwin − 0.25 V) | 1 | 3 | 0.095 ps | +2.04 ps, dv50_vw550 setup `fall_constraint[0][9]` |
| commit bdc830c (`make release`, 36 min 23 s on 6 cores, runs from the cache of the builds of reports/runs.md) | searches seeded from the nearest point built with the neighbour's slope, a row's first entry from the row above | 0 | 3 | 0.10 ps | +1.986 ps, dv50_vw550 setup `fall_constraint[0][9]` |
| commit feeb210 (`make release`, flop runs from the cache of the stopped release run of commit 585cee0) | probes end once settled and step by at most 5 ps; clock-to-Q at 2 ps; the first point's rows seeded from their two entries before | 1 | 7 | 0.115 ps (setup), 0.100 ps (hold) | +2.012 ps, dv50_vw550 setup `fall_constraint[0][9]` |

The old misses went with the deck option. With one fingerprint the 66 misses fall to 2, and both
remaining ones sit at dv50_vw550, the steepest part of the surface. No build searched both the tables
and the judges at rshunt 1e12, so how the option moves each entry is not isolated. rshunt ties every
node to ground, and the flop's floating pmos stack nets N_M16_s and N_M17_s sit at 0.023 V after the
operating point at dv50_vw500, below its Vss of 0.1 V, so those nets are set by the option.
`check-constraints` now refuses a comparison across fingerprints (E557), and the fit refuses fit points
of different fingerprints (E549).

The relaxed run was a definition error that the second simulation of `tests/test_constraint_sweep_aged.py`
found at dv50_vw500. Clock-to-Q with the data held from the operating point was 161.94 ps. One nanosecond
after a rising data edge, as in every setup probe, it was 170.41 ps (170.04 ps after 4 ns), because the
same floating nets keep the data edge's history. The 10% push-out was therefore taken from the wrong
reference, and the setup entry missed the test's own sweep by 9.58 ps. A setup's relaxed run is now the
probe deck with the data 1 ns ahead. The sweep then agrees with the search within 0.16 ps on all four
entries (table below), and the first of the two old misses goes to +1.49 ps.

The fit forms were compared by leave-one-out error over the nine fit points only, with
`scant-margin fit-forms --cells DFFHQNx1_ASAP7_75t_R` on the fit points of the build of commit 84582a7
(the step at commit ae621b4). Over the 3,240 constraint values, the law with a fallback in the window
coordinate 1/(vwin − 0.25 V) has the least error. Its worst error ties with the lattice forms in that
coordinate, and its median error is lower.

| constraint form | worst \|error\| | 99th percentile | median |
|---|---|---|---|
| alpha-power law, piecewise-cubic fallback in 1/(vwin − 0.25 V) (taken) | 26.6 ps | 14.3 ps | 1.18 ps |
| piecewise-cubic in 1/(vwin − 0.25 V) | 26.6 ps | 14.3 ps | 1.68 ps |
| alpha-power law, piecewise-cubic fallback in vwin (the form before) | 29.3 ps | 24.4 ps | 2.99 ps |
| alpha-power law alone | 364.7 ps | 7.1 ps | 0.61 ps |

Leave-one-out on a 3 × 3 lattice predicts an edge point by extrapolation, which is why these errors are
much larger than the held-out ones. The new form reduces the entries past 1 ps from 9 to 3. It does not
reach the last miss. Along the window at dvth 50 mV, that entry (data slew 5 ps, clock slew 320 ps) is
−72.07, −109.08 and −153.48 ps at 700, 600 and 500 mV. The direct search at 550 mV gives −132.47 ps,
below the chord of the last interval (−131.28 ps). Every form compared predicts −130.3 to −131.1 ps there.

A 0.5 ps sweep of the probe deck at commit 040038a, run by a script outside the repository, shows
monotone push-out curves at 600, 550 and 500 mV, crossing 10% at −109.1, −132.5 and −153.5 ps. The
miss is therefore the surface, not the search. At 500 mV the push-out falls only 0.5% a ps near the
crossing, so the entry's value moves quickly with the window. The nine fit points cannot carry this
entry within 2 ps at dv50_vw550 by a margin worth counting. In the build of commit 84582a7 DFFHQNx1
stayed out of that library with +2.04 ps. The seeded searches of the build of commit bdc830c resolve
the same entries to other values within the search's 0.1 ps, and the entry then misses by +1.986 ps,
0.014 ps inside the bound, so DFFHQNx1 is in every library of that build. That pass is narrower than
the search's resolution. A fit window at 550 mV would carry the entry, but adding fit points changes
the grid of the specification.

Second simulation at dv50_vw500 (320 ps data slew, 5 ps clock slew), `tests/test_constraint_sweep_aged.py`
at commit af16918: the test's own decks, edges and thresholds against the search.

| entry | swept | searched | apart | sweep with the data threshold at pct·Vdd |
|---|---|---|---|---|
| `setup_rising` `rise_constraint` | 182.00 ps | 182.10 ps | −0.10 ps | 218.25 ps (+36.2 ps) |
| `setup_rising` `fall_constraint` | 151.25 ps | 151.22 ps | +0.03 ps | 110.75 ps (−40.5 ps) |
| `hold_rising` `rise_constraint` | −143.00 ps | −143.16 ps | +0.16 ps | −179.25 ps (−36.1 ps) |
| `hold_rising` `fall_constraint` | −75.50 ps | −75.56 ps | +0.06 ps | −35.00 ps (+40.6 ps) |
