# Reduced model include against the full section

The reduced include (the model files a cell's devices need, with the section's own `.param` lines) was
paired with the full `tt` section on the CI characterisation. The code was that of commit 93cc2cf, run
from a copy of the tree with the extracted netlists of `signoff extract signoff/ci.toml` in place.

## 1. Time

Each run was one cold `tavis build config/ci.toml --workers 2 --quiet` (the cache and run folders
removed first) with `--models reduced` (A) or `--models full` (B). The runs were paired by
a benchmark harness of this machine that timed each run as a whole process, three pairs in turn (A B A B)
with no warm-up, on cores 0 and 1, with other jobs on the remaining cores. `run_one.sh MODE` removed `build/cache` and
`build/runs` and ran `tavis build` with `--models MODE`. The figures are listed in the following table.

| figure | reduced (A), median | full (B), median | A/B, median (min to max) |
|---|---:|---:|---:|
| wall seconds | 110.1 | 419.3 | 0.262 (0.249 to 0.305) |
| CPU seconds | 198.5 | 798.8 | 0.247 (0.241 to 0.289) |
| peak MiB | 100.5 | 100.5 | |

The CI characterisation ran 3.8 times faster with the reduced include (3.3 times at the least
favourable pair), against the goal of three times.

`tavis budget config/ci.toml` after a reduced run on four workers gave the following costs, measured
inside each deck by its first and last `rusage`. Model load is now about 0.3 s a deck and the
transients take most of the time.

| supply (V) | decks | from cache | transients | deck seconds | model load (s) | transients (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 34 | 0 | 1721 | 103.3 | 10.1 | 92.7 | 0.0539 | 38 |
| 1.00 | 40 | 0 | 1552 | 108.6 | 11.7 | 96.5 | 0.0622 | 39 |

## 2. Equality

The libraries written by the last full run and by a reduced run of the same code were compared with
`cmp` and are identical byte for byte at both corners (tt_025C_1v80 and tt_025C_1v00).
`tavis include-check config/ci.toml --workers 3` at commit 69d3f02 ran the four table corners of every
arc, both output edges and every side state of every CI cell at both corners with each include. The
worst difference of each pair is listed in the following table. Its bound is 0.01 %.

| corner | cell | values | worst point | quantity | reduced (s) | full (s) | difference (%) |
|---|---|---:|---|---|---:|---:|---:|
| tt_025C_1v80 | inv_1 | 16 | a0fr0_0_0 | crossing | 2.20432e-11 | 2.20432e-11 | 0.00000 |
| tt_025C_1v80 | nand2_1 | 32 | a0fr0_0_0 | crossing | 3.06973e-11 | 3.06973e-11 | 0.00000 |
| tt_025C_1v80 | buf_8 | 16 | a0ff0_0_0 | crossing | 9.41412e-11 | 9.41412e-11 | 0.00000 |
| tt_025C_1v80 | nor3_2 | 48 | a0fr0_0_0 | crossing | 2.54479e-11 | 2.54479e-11 | 0.00000 |
| tt_025C_1v80 | mux2i_1 | 96 | a0fr0_0_0 | crossing | 3.77892e-11 | 3.77892e-11 | 0.00000 |
| tt_025C_1v00 | inv_1 | 16 | a0fr0_0_0 | crossing | 5.20503e-11 | 5.20503e-11 | 0.00000 |
| tt_025C_1v00 | nand2_1 | 32 | a0fr0_0_0 | crossing | 1.13257e-10 | 1.13257e-10 | 0.00000 |
| tt_025C_1v00 | buf_8 | 16 | a0ff0_0_0 | crossing | 1.00601e-09 | 1.00601e-09 | 0.00000 |
| tt_025C_1v00 | nor3_2 | 48 | a0fr0_0_0 | crossing | 5.71575e-11 | 5.71575e-11 | 0.00000 |
| tt_025C_1v00 | mux2i_1 | 96 | a0fr0_0_0 | crossing | 1.2507e-10 | 1.2507e-10 | 0.00000 |

No cell needed the full section, so the fallback of one persistent ngspice process a cell and corner
was not built.
