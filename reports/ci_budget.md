# CI budget on two cores

Run: `.ci/run` on a clean clone of commit 2fde823 with an empty HOME, under `taskset -c 0,1`, so that the
run had two cores. The whole run took 16 min 15 s, against 45 min for CI on two cores (specification:
60 min). Its parts are listed in the following table.

| part | time |
|---|---:|
| Python environment (pip, from an empty cache) | about 1 min |
| pytest, 254 tests, ngspice tests included | 7 min 23 s |
| `tavis build config/ci.toml --workers 2` (characterisation) | 7 min 13 s |
| `tavis budget`, `tavis map`, `tavis pending`, `signoff run signoff/ci.toml` | under 1 min |

The deck costs below were printed by `tavis budget config/ci.toml` after that run. The load and per
transient figures come from a straight-line fit of deck time over transients per deck at each supply. The
fit is rough because decks mix short and long transients, and loading the device models dominates.

| supply (V) | decks | from cache | transients | deck seconds | load (s) | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.80 | 34 | 0 | 1693 | 383 | 10.0 | 0.026 | 106 |
| 1.00 | 41 | 0 | 1642 | 438 | 10.3 | 0.009 | 106 |

Five cells (inv_1, nand2_1, buf_8, nor3_2, mux2i_1) at two corners gave 3,335 transients in 75 decks,
an average of 0.23 s (1.80 V) and 0.27 s (1.00 V) per transient with the model load included. The largest
worker used 106 MB, against 1 GB. Loading the models takes about 10 s per deck and is about 90 % of the
deck time, so a sample with more corners gains most from fewer, larger decks.
