# Scaled corners against direct runs and the kit

The release flow's anchors (all eight cells at 1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V and at -40, 25,
75 and 125 C) and its direct runs at the four held-out corners were characterised by
`tavis build config/release.toml --workers 6` at commit efa9d41, and recorded again from the cache with
the records' build fields at commit 9746f8c. The corners were judged by `tavis heldout
config/release.toml` and `signoff run signoff/tavis.toml` at commit d5d9a23, which wrote the same tables.
`make build WORKERS=6` on a clean clone of commit 7514b34 characterised everything afresh and printed the
same held-out figures, kit medians and signoff verdict.
The CI flow's figure comes from `tavis heldout config/ci.toml` on its own anchors of inv_1, nand2_1 and
nor3_2 at the same commit.

## 1. Held-out corners

Every point of every table of every cell is compared with the direct run at the same point. The bound is
5 % of the direct value or 2 ps, whichever is larger. The worst point of each corner is listed in the
following table, beside the worst point of Liberty's linear k-factors fitted on the same anchors.

| corner | points | scaler, worst point | scaler, share of the bound | k-factors, worst point | k-factors, share of the bound |
|---|---:|---|---:|---|---:|
| tt_000C_1v65 | 6000 | buf_8 A rise_transition (5 ns, 0.5 fF), +1.61 % | 32 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -160.0 % | 3201 % |
| tt_100C_1v35 | 6000 | mux2i_1 A1 rise_transition (0.651 ns, 0.5 fF), -3.89 % | 78 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -121.4 % | 2429 % |
| tt_060C_1v05 | 5160 | buf_8 A fall_transition (1.202 ns, 0.5 fF), -4.53 % | 91 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +149.6 % | 2992 % |
| tt_060C_1v05, mux2i_1 | 840 | A1 rise_transition (0.651 ns, 0.5 fF), -5.92 % | 118 %, left out | | |
| tt_n15C_1v18 | 3796 | nor3_2 C rise_transition (1.075 ns, 2.85 fF), -4.00 % | 80 %, not written | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +184.7 % | 3694 % |
| tt_n15C_1v18, four cells | 2204 | mux2i_1 A1 rise_transition (0.282 ns, 0.5 fF), +11.12 % | 222 %, left out | | |
| tt_000C_1v65 (CI) | 1876 | nand2_1 B cell_fall (1.5 ns, 0.5 fF), +1.39 % | 28 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -155.8 % | 3116 % |

At tt_n15C_1v18 buf_8 (145 %), nand2_1 (109 %) and inv_1 (105 %) miss as well as mux2i_1. The other four
cells are still judged there, but a library without inv_1 and nand2_1 cannot be mapped, so the corner is
not written (`write = false`). The k-factors (k_volt_cell_rise
-3.37 /V, k_temp_cell_rise -0.00283 /K, k_volt_rise_transition -3.20 /V and so on) scale a whole table by
one factor, so they cannot follow a delay whose sign changes with the input slew, and miss by 24 to 37
times the bound. The percentiles of the scaler's error per arc class over all four held-out corners
(24,000 points, left-out cells included) are listed in the following table, from
`tavis histograms config/release.toml --signoff build/signoff/tavis` at commit d5d9a23, which also wrote
the histograms to `build/release/histograms/`.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 1732 | 0.16 | 0.48 | 0.79 | 0.98 | +0.15 |
| positive_unate rise slew | 1732 | 0.16 | 0.57 | 1.14 | 2.02 | +0.15 |
| positive_unate fall delay | 1732 | 0.15 | 0.43 | 0.76 | 0.99 | +0.14 |
| positive_unate fall slew | 1732 | 0.13 | 0.55 | 3.38 | 7.26 | +0.11 |
| negative_unate rise delay | 4268 | 0.18 | 0.46 | 0.82 | 1.26 | +0.15 |
| negative_unate rise slew | 4268 | 0.17 | 0.82 | 4.51 | 11.12 | +0.13 |
| negative_unate fall delay | 4268 | 0.10 | 0.29 | 0.54 | 1.39 | +0.09 |
| negative_unate fall slew | 4268 | 0.14 | 0.71 | 2.27 | 4.48 | +0.10 |

## 2. Kit corners and signoff

signoff judged tt_025C_1v80 (an anchor), tt_100C_1v80 (scaled between the 75 C and 125 C anchors), the
near-threshold corner and the three written held-out corners. Its arcs check passed 1,297 of 1,297 items,
and its median error against the kit's tables was 6.98 % at tt_025C_1v80 and 6.06 % at tt_100C_1v80
(bound 10 % for extracted netlists). The percentiles against the kit at tt_100C_1v80 are listed in the
following table, from the same `tavis histograms` run.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 433 | 8.68 | 16.35 | 27.44 | 58.87 | +2.04 |
| positive_unate rise slew | 433 | 15.44 | 21.20 | 22.47 | 22.55 | +5.28 |
| positive_unate fall delay | 433 | 7.39 | 13.00 | 22.53 | 32.18 | +3.16 |
| positive_unate fall slew | 433 | 6.42 | 14.07 | 15.80 | 15.93 | -2.59 |
| negative_unate rise delay | 1067 | 6.88 | 21.36 | 44.46 | 79.70 | +5.72 |
| negative_unate rise slew | 1067 | 5.42 | 22.71 | 50.32 | 65.38 | +3.85 |
| negative_unate fall delay | 1067 | 3.91 | 12.01 | 38.15 | 2173.88 | -1.90 |
| negative_unate fall slew | 1067 | 5.69 | 17.79 | 27.97 | 36.94 | +1.99 |

The largest negative_unate fall delay error is nor3_2 C cell_fall at the slowest input slew and the
smallest load, where the kit holds -0.86 ps and the scaled corner -19.5 ps. A kit delay that near zero
makes any difference a large share of it.

## 3. Time

`tavis scale config/release.toml --vdd 1.30 --temp 50` wrote one corner of eight cells in 4.9 s in the
release flow on a clean clone of commit 7514b34, including reading the 12.8 MB reference corner, and
`tavis scale config/release.toml` wrote the six configured corners in 8.5 s while other characterisation
ran on the machine. The budget for one corner of
eight cells is 10 s, and each flow runs `tavis scale CONFIG --vdd 1.30 --temp 50 --budget 10`, which fails
past it.
