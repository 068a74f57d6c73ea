# Scaled corners against direct runs and the kit

The release flow's anchors (all eight cells at 1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70 and
1.80 V and at -40, 0, 50, 100 and 125 C, 50 anchors) and its direct runs at the four held-out corners were
characterised by `tavis build config/release.toml --workers 6` at commit b3d74fb, in a tree that held
the records of the 24-anchor flow, so 1,178 of 3,398 decks came from the cache (3,160 s of
characterisation on six workers). The same run then ran `tavis heldout config/release.toml`,
`tavis scale`, `tavis map`, `signoff run signoff/tavis.toml` and `tavis histograms`, whose figures are
given here. `make build WORKERS=8` on a clean clone of commit 440132c characterised everything afresh
(2,466 s on eight workers) and printed the same held-out figures, kit medians and signoff verdict. The CI flow's figure comes from `tavis heldout config/ci.toml` on its 24 anchors of inv_1,
nand2_1, buf_8 and nor3_2, in `.ci/run` on a clean clone of commit ceec0f7.

## 1. Held-out corners

Every point of every table of every cell is compared with the direct run at the same point. The bound is
5 % of the direct value or 2 ps, whichever is larger. The worst point of each corner is listed in the
following table, beside the worst point of Liberty's linear k-factors fitted on the same anchors
(derating the anchor at 1.80 V and 0 C).

| corner | points | scaler, worst point | scaler, share of the bound | k-factors, worst point | k-factors, share of the bound |
|---|---:|---|---:|---|---:|
| tt_000C_1v65 | 6000 | buf_8 A fall_transition (5 ns, 10.8 fF), -0.99 % | 20 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -159.9 % | 3199 % |
| tt_060C_1v05 | 6000 | buf_8 A fall_transition (2.58 ns, 0.5 fF), -1.65 % | 33 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +165.8 % | 3315 % |
| tt_100C_1v35 | 6000 | mux2i_1 A1 rise_transition (0.651 ns, 1.1 fF), -1.04 % | 21 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -121.2 % | 2424 % |
| tt_n15C_1v18 | 5160 | xor2_4 B fall_transition (1.5 ns, 0.5 fF), -1.51 % | 30 % | nand2_1 B rise_transition (1.075 ns, 0.5 fF), +216.0 % | 4319 % |
| tt_n15C_1v18, mux2i_1 | 840 | A0 rise_transition (1.5 ns, 0.5 fF), +6.60 % | 132 %, left out | | |
| tt_n20C_1v27 | 3864 | nand2_1 B rise_transition (0.651 ns, 0.5 fF), +2.14 % | 43 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +249.2 % | 4984 % |
| tt_n20C_1v27, mux2i_1 | 840 | A0 rise_transition (0.467 ns, 0.5 fF), +7.38 % | 148 %, left out | | |
| tt_n20C_1v27, xor2_4 | 936 | B fall_transition (1.5 ns, 0.5 fF), +6.83 % | 137 %, left out | | |
| tt_n20C_1v27, buf_8 | 360 | A fall_transition (1.20 ns, 0.5 fF), +5.48 % | 110 %, left out | | |

tt_n20C_1v27 (1.27 V, -20 C) lies between the anchor temperatures -40 C and 0 C, the widest gap in 1/T.
It joined the release flow at commit fe2bbdf, characterised by `tavis build config/release.toml --workers
6` on the code of c51b089 with the other records in the cache, and checked by `tavis heldout`. 22 points
miss there: 17 of mux2i_1 A0 and A1 rise_transition, 3 of xor2_4 B fall_transition at 1.5 ns and 2 of
buf_8 A fall_transition at 1.20 ns. The three cells are left out, and without buf_8 the corner cannot be
mapped, so it is compared but not written; its row in `signoff/pending` gives the figures. `make build
WORKERS=8` on a clean clone of commit 2c8d6f4 characterised everything afresh and printed the same
held-out figures for all five corners, the same kit medians, and signoff OPEN with arcs 1,519 of 1,519.
mux2i_1 misses at tt_n15C_1v18 and is left out of that corner; `signoff/pending` holds its figures. The
anchors around it sweep different side states of A1 (both at 0 C and 1.20 V, A1 = 1 alone at 0 C and
1.15 V and at the direct run), and the slower of two states bends the slow-input end of the table at some
anchors only. The k-factors (k_volt_cell_rise -4.00 /V, k_temp_cell_rise -0.00310 /K,
k_volt_rise_transition -3.94 /V and so on) scale a whole table by one factor, so they cannot follow a
delay whose sign changes with the input slew, and miss by 24 to 43 times the bound.

Before this run, the same check on the 24 anchors (1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75
and 125 C) gave the following worst shares of the bound, first with every table point interpolated on
its own (commit d5d9a23) and then with the slew tables read along input slew (commit fadd64b).

| corner | 24 anchors, points alone | 24 anchors, slew model | 50 anchors, slew model |
|---|---:|---:|---:|
| tt_000C_1v65 | 32 % | 38 % | 20 % |
| tt_100C_1v35 | 78 % | 53 % | 21 % |
| tt_060C_1v05 | 91 %, mux2i_1 118 % | 79 % | 33 % |
| tt_n15C_1v18 | 80 %; mux2i_1 222 %, buf_8 145 %, nand2_1 109 %, inv_1 105 % | 96 %; mux2i_1 237 % | 30 %; mux2i_1 132 % |
| tt_000C_1v65 (CI) | 28 %, before buf_8 joined CI's anchor cells | 38 %, buf_8 the worst | |

The percentiles of the scaler's error per arc class at tt_n15C_1v18, the corner furthest from the bound,
are listed in the following table (433 and 1,067 points a class, mux2i_1 included). At the other three
corners no class has a point beyond 1.65 %. All four tables and histograms are in
`build/release/histograms/`.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 433 | 0.11 | 0.14 | 0.18 | 0.20 | -0.11 |
| positive_unate rise slew | 433 | 0.13 | 0.17 | 0.26 | 0.61 | -0.13 |
| positive_unate fall delay | 433 | 0.08 | 0.13 | 0.29 | 0.34 | -0.08 |
| positive_unate fall slew | 433 | 0.07 | 0.23 | 1.20 | 1.51 | -0.06 |
| negative_unate rise delay | 1067 | 0.12 | 0.15 | 0.29 | 0.59 | -0.11 |
| negative_unate rise slew | 1067 | 0.13 | 0.60 | 2.55 | 6.60 | -0.13 |
| negative_unate fall delay | 1067 | 0.04 | 0.06 | 0.07 | 0.13 | -0.04 |
| negative_unate fall slew | 1067 | 0.07 | 0.18 | 0.39 | 0.80 | -0.04 |

## 2. Kit corners and signoff

signoff judged tt_025C_1v80 (scaled between the 0 C and 50 C anchors), tt_100C_1v80 (an anchor), the
near-threshold corner tt_025C_1v00 (scaled) and the four held-out corners. Its arcs check passed 1,519
of 1,519 items, its logic check 55 of 55, and its median error against the kit's tables was 6.98 % at
tt_025C_1v80 and 6.07 % at tt_100C_1v80 (bound 10 % for extracted netlists). The only open item was
mux2i_1 at tt_n15C_1v18. After tt_n20C_1v27 joined (commit c9cd2ca, `signoff run signoff/tavis.toml` on
the libraries of the code of c51b089), the figures were the same, with arcs 1,519 of 1,519 and logic 55
of 55, and the open items were mux2i_1 at tt_n15C_1v18 and the unwritten corner tt_n20C_1v27. The percentiles against the kit at the scaled tt_025C_1v80 are listed in the
following table, from the same `tavis histograms` run.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 433 | 9.44 | 17.17 | 34.68 | 190.18 | +2.66 |
| positive_unate rise slew | 433 | 17.01 | 19.36 | 20.25 | 20.51 | +5.51 |
| positive_unate fall delay | 433 | 7.96 | 13.18 | 22.65 | 29.91 | +4.16 |
| positive_unate fall slew | 433 | 7.48 | 16.07 | 17.79 | 18.33 | -2.39 |
| negative_unate rise delay | 1067 | 8.05 | 20.43 | 38.94 | 60.12 | +7.34 |
| negative_unate rise slew | 1067 | 7.31 | 23.21 | 41.34 | 54.31 | +6.29 |
| negative_unate fall delay | 1067 | 4.07 | 11.39 | 40.49 | 4686.67 | -1.54 |
| negative_unate fall slew | 1067 | 6.33 | 20.24 | 32.40 | 43.65 | +2.79 |

The largest negative_unate fall delay error is nor3_2 C cell_fall at the slowest input slew and the
smallest load, where the kit's delay lies near zero, so any difference is a large share of it. The
rising slews differ from the kit most; the stress-distance row of `signoff/pending` gives one measured
reason.

## 3. Time

`tavis scale config/release.toml --vdd 1.30 --temp 50` wrote one corner of eight cells in 4.1 s in the
same run and in 2.6 s in the clean-clone run, including reading the 12.8 MB reference corner. The budget for one corner of eight cells is
10 s, and each flow runs `tavis scale CONFIG --vdd 1.30 --temp 50 --budget 10`, which fails past it.
