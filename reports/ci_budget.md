# CI budget on two cores

## Run of 14b747f: points between index points on the refined grid

From commit a34f9bc the CI flow runs its five cells on the grid of `config/refinement.toml` as written by
`tavis refine config/release.toml --share 0.8`, and runs every cell at its three configured corners at
the points between index points, which `tavis heldout config/ci.toml` judges (method, section 4.1).
`.ci/run` on a clean clone of commit 14b747f with an empty HOME exited 0 in 34 min 47 s under
`taskset -c 0,1` with the pyenv python3 3.11.7, and a second clean clone under `env -i` with Debian's
python3 3.13.5 on cores 2 and 3 at the same time in 34 min 7 s. Nothing else ran on the machine. The
limit is 45 min on two cores (specification: 60 min). The parts are listed in the following table (the
first clone's figures).

| part | time |
|---|---:|
| pytest, 1,232 tests and two expected failures | 12 min 43 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 1,018.1 s (16 min 58 s) for 78,748 transients |
| Python environment, round trip, subset, extraction, `tavis include-check`, `tavis heldout`, `tavis scale`, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml`, histograms | the rest, about 5 min together, not timed apart |

`tavis budget config/ci.toml` in that run printed the following costs per supply.

| supply (V) | decks | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 167 | 15607 | 378.4 | 25.2 | 351.7 | 0.0225 | 39 |
| 1.65 | 78 | 8502 | 193.6 | 12.0 | 180.9 | 0.0213 | 39 |
| 1.62 | 133 | 9553 | 256.6 | 20.2 | 235.1 | 0.0246 | 39 |
| 1.45 | 142 | 9609 | 259.0 | 21.4 | 236.3 | 0.0246 | 39 |
| 1.25 | 146 | 9762 | 260.2 | 22.1 | 236.8 | 0.0243 | 39 |
| 1.10 | 152 | 9819 | 264.9 | 22.6 | 240.8 | 0.0245 | 39 |
| 1.00 | 195 | 15896 | 393.4 | 30.4 | 361.2 | 0.0227 | 39 |

The pass between index points ran 6,074 transients at tt_025C_1v80 and at tt_000C_1v65 and 6,078 at
tt_025C_1v00 (two listed points), 18,226 in all, in 381 deck seconds. The run of commit 62619b9 on the
grid before this refinement characterised 45,750 transients in 557.2 s. On the day of commit 2c8d6f4,
whose machine ran a transient in 0.044 to 0.048 s against 0.021 to 0.025 s here, this run's
characterisation would take about 34 min and `.ci/run`, with that day's 15 min of pytest and 6 min of
the rest, about 55 min, past the 45 min limit and within the specification's 60 min. That is an
estimate from the deck seconds and was not run.

`tavis heldout config/ci.toml` found the held-out corner tt_000C_1v65 at 38 % of the bound on its index
points (buf_8 A rise_transition at 5 ns and 0.5 fF, +1.91 %, as before). Between index points it found
tt_025C_1v80 at 80 % (inv_1 A cell_fall at 0.863 ns and 0.92 fF, a grid-cell centre, 1.6 ps below the
direct 29.3 ps, where the bound is 2 ps), tt_025C_1v00 at 68 % (mux2i_1 A0 fall_transition at 0.374 ns
and 0.82 fF, +3.38 %) and tt_000C_1v65 at 62 % (inv_1 A fall_transition at 0.863 ns and 0.125 pF,
+3.12 %). signoff ended `SIGNOFF PASS ci`: liberty 57 of 57, reference, logic 15 of 15, arcs 294 of
294, the fault caught, and a kit median of 5.52 % (extracted bound 10 %). The lock check was not
applicable in those clones, because no shared folder lies beside them.

## Run of 62619b9: mux2i_1 at the 24 anchors, with shared side states

From commit 27c672c mux2i_1 is one of CI's anchor cells, so all five cells are characterised at the 24
anchors and tt_000C_1v65 is written with all five. `.ci/run` on a clean clone of commit 62619b9 with an
empty HOME exited 0 in 21 min 19 s under `taskset -c 0,1` with the pyenv python3 3.11.7, while `tavis
build config/dense.toml --workers 6` ran on the other six cores. The limit is 45 min on two cores
(specification: 60 min). The parts are listed in the following table.

| part | time |
|---|---|
| pytest, 1,166 tests and two expected failures | 8 min 24 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 557.2 s |
| `tavis scale config/ci.toml --vdd 1.30 --temp 50 --budget 10` | 2.1 s for the five anchor cells |
| round trip, subset, Python environment, extraction, `tavis include-check`, `tavis heldout`, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` and `tavis histograms` | the rest, about 3 min together, not timed apart |

The characterisation ran 45,750 transients at 0.020 to 0.022 s each, against 30,255 at 0.045 to 0.048 s in
the run of 2c8d6f4 below, so mux2i_1 at the anchors and the pass of shared side states added 15,495, half
as many again. The machine ran each transient in less than half the time of that day, and at that day's
rate the characterisation would take about 1,075 s and the whole run about 40 min, which was not run.
`tavis budget config/ci.toml` printed the following costs per supply.

| supply (V) | decks | from cache | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 107 | 0 | 7203 | 177.6 | 16.9 | 159.5 | 0.0221 | 39 |
| 1.65 | 33 | 0 | 1842 | 45.1 | 5.0 | 39.8 | 0.0216 | 39 |
| 1.62 | 113 | 0 | 7217 | 172.9 | 16.6 | 155.1 | 0.0215 | 39 |
| 1.45 | 123 | 0 | 7254 | 174.5 | 18.0 | 155.2 | 0.0214 | 39 |
| 1.25 | 127 | 0 | 7381 | 177.9 | 19.1 | 157.4 | 0.0213 | 39 |
| 1.10 | 134 | 0 | 7409 | 171.8 | 18.8 | 151.7 | 0.0205 | 39 |
| 1.00 | 138 | 0 | 7444 | 173.2 | 19.6 | 152.2 | 0.0204 | 39 |

The held-out check compared 3,076 points at tt_000C_1v65, mux2i_1's among them, and found its worst at
38 % of the bound (buf_8 A rise_transition at 5 ns and 0.5 fF, +1.91 %), as before mux2i_1 joined.
signoff ended `SIGNOFF PASS ci` with liberty 57 of 57, logic 15 of 15, arcs 294 of 294, the reference
check passed at a kit median of 5.66 %, the lock check passed, and the fault caught.

## Run of 2c8d6f4: interruption, progress within a round, faster rendering and tests of every command

`.ci/run` on a clean clone of commit 2c8d6f4 with an empty HOME exited 0 in 35 min 9 s under
`taskset -c 0,1`, with the pyenv python3 3.11.7. A second clean clone ran `.ci/run` at the same time under
`env -i` with Debian's python3 3.13.5 on cores 2 and 3, and exited 0 in 34 min 58 s, while a benchmark
used cores 4 and 5, so neither time is that of a run alone. The limit is 45 min on two cores
(specification: 60 min). The parts are listed in the following table (the first clone's figures).

| part | time |
|---|---|
| pytest, 1,036 tests and two expected failures | 14 min 57 s (14 min 4 s under Python 3.13.5) |
| `tavis build config/ci.toml --workers 2` (characterisation) | 803.4 s (831.1 s under Python 3.13.5) |
| `tavis scale config/ci.toml --vdd 1.30 --temp 50 --budget 10` | 4.9 s for the four anchor cells |
| round trip, subset, Python environment, extraction, `tavis include-check`, `tavis heldout`, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` and `tavis histograms` | the rest, about 6 min together, not timed apart |

pytest grew by 66 tests and about 5 min since the run of 55b9f31 below, most of it in the interrupted and
killed builds of mux2i_1 (about 2.5 min), the recordings of every command (about 2 min) and the anchor
decks with and without held-out corners. `tavis budget config/ci.toml` printed the following costs per
supply.

| supply (V) | decks | from cache | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 92 | 0 | 5235 | 274.1 | 26.9 | 245.8 | 0.0469 | 39 |
| 1.65 | 26 | 0 | 1167 | 63.1 | 6.6 | 56.1 | 0.0481 | 39 |
| 1.62 | 87 | 0 | 4573 | 228.9 | 24.8 | 202.8 | 0.0444 | 39 |
| 1.45 | 90 | 0 | 4596 | 235.7 | 25.2 | 209.1 | 0.0455 | 39 |
| 1.25 | 92 | 0 | 4686 | 248.0 | 26.0 | 220.5 | 0.0470 | 39 |
| 1.10 | 98 | 0 | 4684 | 241.8 | 29.1 | 211.0 | 0.0451 | 39 |
| 1.00 | 113 | 0 | 5314 | 284.0 | 34.6 | 247.5 | 0.0466 | 39 |

The held-out check found its worst point at 38 % of the bound (buf_8 A rise_transition at 5 ns and
0.5 fF, +1.91 %), as with the slew model since commit fadd64b, and the k-factor baseline's at 3143 %.
signoff ended `SIGNOFF OPEN` with arcs 259 of 259, logic 14 of 14, the reference check passed at a kit
median of 5.66 %, and the fault caught. Its only open item is mux2i_1 at tt_000C_1v65.

## Run of 55b9f31: four cells at the 24 anchors and the scaled held-out corner

From commit 55b9f31 the CI flow characterises nor3_2, inv_1, nand2_1 and buf_8 at all 24 anchors and
directly at tt_000C_1v65 (for comparison only), with mux2i_1 at the two mode corners, and then writes
tt_000C_1v65 by scaling, checks it against its direct run, times one scaled corner, and lets signoff plant
the scaler's axes-swapped fault. `.ci/run` on a clean clone of that commit, with an empty HOME and under
`taskset -c 0,1`, exited 0 in 27 min 60 s, while other work ran on the remaining cores. The limit is
45 min on two cores (specification: 60 min). Its parts are listed in the following table.

| part | time |
|---|---|
| pytest, 970 tests and two expected failures | 9 min 39 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 11 min 27 s (686.8 s) |
| `tavis scale config/ci.toml --vdd 1.30 --temp 50 --budget 10` | 6.2 s for the four anchor cells |
| signoff's fault run (the scaler's axes swapped, caught by arcs) | 22 s |
| round trip, subset, Python environment, extraction, `tavis include-check`, `tavis heldout`, `tavis budget`, `tavis map`, `tavis pending`, the rest of `signoff run signoff/ci.toml` and `tavis histograms` | the rest, about 6 min together, not timed apart |

`tavis budget config/ci.toml` in that run printed the following costs per supply.

| supply (V) | decks | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 85 | 5235 | 240.1 | 19.4 | 219.7 | 0.0420 | 39 |
| 1.65 | 24 | 1167 | 52.7 | 5.6 | 46.8 | 0.0401 | 39 |
| 1.62 | 80 | 4573 | 196.9 | 18.7 | 177.2 | 0.0387 | 39 |
| 1.45 | 85 | 4596 | 193.0 | 19.2 | 172.8 | 0.0376 | 39 |
| 1.25 | 91 | 4686 | 199.8 | 20.5 | 178.1 | 0.0380 | 39 |
| 1.10 | 96 | 4684 | 201.9 | 21.3 | 179.4 | 0.0383 | 39 |
| 1.00 | 110 | 5314 | 217.8 | 25.0 | 191.5 | 0.0360 | 39 |

The held-out check found its worst point at 32 % of the bound (buf_8 A rise_transition at 5 ns and
0.5 fF, +1.61 %), and the k-factor baseline's at 3143 %. signoff ended `SIGNOFF OPEN` with arcs 259 of
259, logic 14 of 14, the fault caught, and the reference check passed at a kit median of 5.66 %
(extracted bound 10 %); its only open item is mux2i_1 at tt_000C_1v65, which has no anchors in CI.

## Run of 90db55a: three cells at the 24 anchors

From commit 90db55a the CI flow characterises nor3_2, inv_1 and nand2_1 at all 24 anchors (1.00, 1.10,
1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75 and 125 C) on the refined grid, with buf_8 and mux2i_1 at the
two mode corners. `.ci/run` on a clean clone of that commit, with an empty HOME and under
`taskset -c 0,1`, exited 0 in 21 min 51 s, while the release flow ran on the other six cores. The limit is
45 min on two cores (specification: 60 min). Its parts are listed in the following table.

| part | time |
|---|---:|
| pytest, 771 tests and two expected failures | 8 min 32 s |
| `tavis roundtrip tt_025C_1v80 ff_n40C_1v95_ccsnoise --workers 2` | 3 min 1 s (the ccsnoise corner, beside the tt corner's 52 s) |
| `tavis build config/ci.toml --workers 2` (characterisation) | 7 min 21 s |
| Python environment, subset, extraction, `tavis include-check`, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | the rest, about 3 min together, not timed apart |

`tavis budget config/ci.toml` in that run printed the following costs per supply.

| supply (V) | decks | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 72 | 4686 | 159.1 | 17.2 | 141.0 | 0.0301 | 39 |
| 1.62 | 61 | 3826 | 115.4 | 14.9 | 99.6 | 0.0260 | 31 |
| 1.45 | 66 | 3840 | 114.2 | 15.6 | 97.7 | 0.0254 | 31 |
| 1.25 | 72 | 3930 | 123.1 | 18.4 | 103.7 | 0.0264 | 31 |
| 1.10 | 76 | 3934 | 130.4 | 19.5 | 109.8 | 0.0279 | 31 |
| 1.00 | 96 | 4756 | 180.6 | 25.3 | 153.9 | 0.0324 | 39 |

Over all corners the table corners took 1,264 transients (63.0 deck seconds), the table sweeps 22,792
(654.7 s), retries 600 (53.3 s) and capacitance 316 (51.7 s). The 822.7 deck seconds ran in 440.8 s on
two workers, 93 % of their time. The largest worker used 39 MB against 1 GB. signoff ended `SIGNOFF OPEN`
with arcs 196 of 196, logic 10 of 10 and the reference check passed at a kit median of 5.66 % (extracted
bound 10 %); its only open item is the held-out corner tt_000C_1v65, which waits for the scaler.

## Earlier runs

The first runs before the anchors are kept for their figures. The run of commit 0d29f00 (`.ci/run` on a
clean clone with an empty HOME, under `taskset -c 0,1`) took 12 min 40 s, with a characterisation of 5 min
34 s for five cells at the two mode corners and a largest worker of 80 MB.

### Run of e393b68

The round trip of tt_025C_1v80 and ff_n40C_1v95_ccsnoise and the subset check were added to `make check`
in commit e393b68. `.ci/run` on a clean clone of that commit, with an empty HOME and under
`taskset -c 0,1`, took 17 min 30 s. Its parts are listed in the following table.

| part | time |
|---|---:|
| pytest, 555 tests and one expected failure | 7 min 28 s |
| `tavis roundtrip tt_025C_1v80 ff_n40C_1v95_ccsnoise --workers 2` | 3 min 17 s (the ccsnoise corner, run beside the tt corner's 40 s) |
| `tavis subset tt_025C_1v80` | a few seconds |
| `tavis build config/ci.toml --workers 2` (characterisation) | 5 min 46 s |
| Python environment, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | the rest, about 1 min |

### Run of 1b1b645

Commit 1b1b645 moved characterisation to extracted netlists and added their tests and planted fault.
`.ci/run` on a clean clone of that commit, with an empty HOME and under `taskset -c 0,1`, took 23 min
56 s. Other jobs ran on the machine at the same time without being kept off those two cores, so the
times are upper figures. Its parts are listed in the following table.

| part | time |
|---|---:|
| pytest, 586 tests and one expected failure | 12 min 6 s |
| `tavis roundtrip tt_025C_1v80 ff_n40C_1v95_ccsnoise --workers 2` | about 4 min |
| `signoff extract signoff/ci.toml` | a few seconds |
| `tavis build config/ci.toml --workers 2` (characterisation) | 7 min 1 s |
| Python environment, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | the rest, about 1 min |

`tavis budget` fitted a model load of 8.7 s a deck at both supplies, and signoff's arcs check passed
196 of 196 items with a kit median of 5.58 % (extracted bound 10 %).

### Run of c2b6e4c

Commit 93cc2cf gave every deck the reduced model include and added `tavis include-check` to the flow.
`.ci/run` on a clean clone of c2b6e4c, with an empty HOME and under `taskset -c 0,1`, took 17 min 29 s
while the release flow ran on the other six cores. Its parts are listed in the following table.

| part | time |
|---|---:|
| pytest, 647 tests and one expected failure | 8 min 27 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 2 min 10 s |
| round trip, subset, extraction, `tavis include-check` (mux2i_1 at 1.80 V, nor3_2 at 1.00 V), Python environment, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | about 7 min together, not timed apart |

`tavis budget` measured 10.2 s of model load over 34 decks at 1.80 V and 12.3 s over 40 decks at
1.00 V, against 101.8 s and 109.5 s of transients. signoff's arcs check passed 196 of 196 items with a
kit median of 5.58 % (extracted bound 10 %), and the written 1.00 V library equals the committed sample
byte for byte.
