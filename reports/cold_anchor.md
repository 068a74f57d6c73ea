# Cost of a cold anchor

The characterisation of a corner that the cache does not hold was measured before and after the changes
that cut its cost, on the eight release cells (inv_1, nand2_1, buf_8, nor3_2, mux2i_1, a222oi_1, or4_1 and
xor2_4) at 1.00 V. "Before" is commit f58688d and "after" is commit 597c0db, each in a tree of its own with
the netlists of `signoff extract signoff/tavis.toml` in place. Every run removed `build/cache` and
`build/runs` first and ran `tavis build CONFIG --workers 4 --quiet`, pinned to cores 4 to 7, while other
jobs used cores 0 to 3.

## 1. Time

The runs were paired A B A B by a benchmark harness of this machine that times each run as a whole process.
The figures are listed in the following table (medians, with the range of the pairs).

| corners | pairs | after (A), wall s | before (B), wall s | A/B wall | A/B CPU |
|---|---:|---:|---:|---:|---:|
| 1.00 V at -40 C | 2 | 98.3 | 822.3 | 0.119 (0.116 to 0.123) | 0.259 |
| 1.00 V at -40 C and 125 C | 1 | 165.3 | 991.8 | 0.167 | 0.331 |

The two corners that were measured at 1,006 s when the work was planned took 991.8 s before and 165.3 s
after, 6.0 times faster against the goal of three. The CI characterisation (`tavis build config/ci.toml
--workers 2`, five cells at 1.80 V and 1.00 V, 25 C, cores 2 and 3, three pairs) took 82.6 s after against
110.5 s before (A/B wall 0.731, 0.659 to 0.804), because the mode corners had little retry and
capacitance cost to lose.

## 2. Passes

`tavis budget` prints the transients and deck seconds of each pass per corner. The before figures were
summed in the same way from the deck names of the before build's corner records. The single runs of
the two corners gave the following figures (842.3 s before and 144.3 s after, characterisation only).

| corner | pass | before, transients | before, deck s | after, transients | after, deck s |
|---|---|---:|---:|---:|---:|
| -40 C | table corners | 600 | 45.6 | 600 | 45.0 |
| -40 C | table sweep | 3780 | 193.2 | 3780 | 157.6 |
| -40 C | retries | 1714 | 176.0 | 788 | 62.8 |
| -40 C | capacitance | 150 | 794.8 | 150 | 24.7 |
| 125 C | table corners | 600 | 46.1 | 600 | 28.4 |
| 125 C | table sweep | 3870 | 220.0 | 3870 | 167.9 |
| 125 C | retries | 1300 | 122.5 | 350 | 19.1 |
| 125 C | capacitance | 150 | 72.1 | 150 | 23.6 |

The attempts per point (every arc transient over the points of the table corners and sweep) fell from
1.391 to 1.180 at -40 C and from 1.291 to 1.078 at 125 C. The release build of the eight cells at the two
mode corners (`tavis build config/release.toml --workers 4`, cores 4 to 7) needed 1.313 attempts a point
at 1.80 V, 25 C before and 1.054 after, and 1.311 and 1.129 at 1.00 V, 25 C. It took 392.9 s before and
169.7 s after. Most of the remaining retries are the table corners of the first corner of each
supply, which start from the generic window.

The share of worker time used (deck seconds over four workers times the characterisation's wall time)
rose from 49.6 % (1,670 deck seconds in 842.3 s) to 91.7 % (529 in 144.3 s). The build of the two mode
corners used 68.2 % before (1,073 in 392.9 s) and 91.1 % after (618 in 169.7 s). Decks are now no larger than the batch's points and estimated
time points divided by the workers and start costliest first, so no deck of a222oi_1 runs alone at the end.

## 3. Capacitance

The capacitance step is now the coarser of a 200th of the output slew and a 40th of the shorter of the
ramp and that slew, where it was a 40th of the shorter. The capacitance pass at 1.00 V, -40 C fell from
794.8 to 24.7 deck seconds. `python reports/capacitance_step.py config/release.toml CELL VDD TEMP` runs each
capacitance point of a cell again at a tenth of its step. The largest differences are listed in the
following table.

| cell | corner | points | largest difference from a tenth of the step |
|---|---|---:|---:|
| nand2_1 | 1.80 V, 25 C | 4 | 0.132 % |
| nand2_1 | 1.00 V, -40 C | 4 | 0.103 % |
| xor2_4 | 1.80 V, 25 C | 8 | 0.155 % |
| xor2_4 | 1.00 V, -40 C | 8 | 0.198 % |

`tests/test_capacitance.py::test_step_from_the_output_edge_against_a_tenth_of_it` holds nand2_1 to 0.5 %
at both supplies on every run. Against the before builds, `tavis difference` gave a largest capacitance
change of 0.099 % at the mode corners over every pin of the eight cells, which hold the CI sample's five
(limit 0.5 %), and 0.067 % at 1.00 V, -40 C and 0.079 % at 125 C. A 20th of the output slew, tried first, put
xor2_4 A rise at -40 C 1.7 % low, so the finer rule was kept for slow outputs.

## 4. Tables

`tavis difference` compared every table of the after libraries with the before ones. The largest changes
were 0.78 % (or4_1 C cell_rise at -40 C, 10 ps and 1.32 fF, where the two builds planned different steps)
and 0.51 % in slew at 1.00 V, -40 C and 125 C, and 0.51 % (mux2i_1 S cell_rise at 1.00 V) and 0.59 %
(a222oi_1 A1 fall_transition at 1.00 V) at the mode corners, within the characteriser's 1 % bound. The case of that point is the open row
`project:open:kept-step-rule`.

## 5. Include check

The include check now compares each cell's reduced include with the full section once per model section
and reuses the verdict at the other corners, all cells in one pass. On the release configuration (eight
cells at the two mode corners, four workers on cores 4 to 7, single runs) it took 117.0 s after against
774.9 s before.

## 6. Anchors

All 24 anchors of the eight cells (1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75 and 125 C)
were characterised cold at commit 597c0db on four workers (cores 0 to 3) in 1,741 s. The deck seconds of
each corner lay between 249 and 323, 6,683 in all, so a cold anchor costs about the same at every supply
now that each step follows its own edge. The cells' shares were 3,250 s (a222oi_1), 1,531 (xor2_4), 604
(mux2i_1), 544 (or4_1), 327 (nor3_2), 271 (buf_8), 109 (nand2_1) and 47 (inv_1). At the 91.7 % share of
worker time of section 2, the 24 anchors take 6,683 / (8 x 0.917) = 911 s on eight cores, about 15 min.
The round trip of the 18 shipped corners, the include check and signoff added about 7 min in the runs
of this work, so the release flow was projected at about 22 min on eight cores, within 45 min. The
release flow with the 24 anchors on the refined grid (12 % more transients, 8,329 deck seconds) was then run in full
at commit 90db55a on six cores beside a CI run, and took 33 min 23 s, of which 1,556 s were the
characterisation (`reports/anchor_tables.md`).
