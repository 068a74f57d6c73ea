# CI budget on two cores

Run: `.ci/run` on a clean clone of commit 0d29f00 with an empty HOME, under `taskset -c 0,1`, so that the
run had two cores. The whole run took 12 min 40 s, against 45 min for CI on two cores (specification:
60 min). Its parts are listed in the following table.

| part | time |
|---|---:|
| pytest, 418 tests, ngspice tests included | 6 min 15 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 5 min 34 s |
| Python environment, `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | about 50 s together |

The deck costs below were printed by `tavis budget config/ci.toml` in that run. The load and per
transient figures come from a straight-line fit of deck time over transients per deck at each supply. The
fit is rough because decks mix short and long transients, and loading the device models dominates.

| supply (V) | decks | from cache | transients | deck seconds | load (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 34 | 0 | 1693 | 288 | 7.1 | 0.027 | 80 |
| 1.00 | 41 | 0 | 1642 | 342 | 7.3 | 0.027 | 80 |

Five cells (inv_1, nand2_1, buf_8, nor3_2, mux2i_1) at two corners gave 3,335 transients in 75 decks. The
largest worker used 80 MB, against 1 GB. This is ngspice's own peak, recorded by GNU time. The figure of
106 MB in the earlier run came from the child's `ru_maxrss`, which also counts the parent's resident
memory at the fork. Loading the models takes about 7 s per deck and is most of the deck time, so a sample
with more corners gains most from fewer, larger decks.

## Run of e393b68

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

## Run of 1b1b645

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

## Run of c2b6e4c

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
