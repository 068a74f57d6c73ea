# CI budget on two cores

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
