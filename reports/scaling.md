# Scaled corners against direct runs and the kit

The release flow's anchors (all eight cells at 1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70 and
1.80 V and at -40, 0, 50, 100 and 125 C, 50 anchors) and its direct runs at the five held-out corners
were characterised by `make build WORKERS=8` on a clean clone of commit c74d575, with nothing from the
cache and nothing else running on the machine. The anchors of each arc shared their side states there,
and the scaler scaled each state apart (method, section 5). The same `make build` then ran `tavis heldout
config/release.toml`, `tavis scale`, `tavis map`, `signoff run signoff/tavis.toml` and `tavis histograms`,
whose figures are given here, with the release flow's step along 1/T, `makima`. The CI flow's figure
comes from `tavis heldout config/ci.toml` in `.ci/run` (the CI budget report).

## 1. Held-out corners

Every point of every table of every cell is compared with the direct run at the same point. The bound is
5 % of the direct value or 2 ps, whichever is larger. The worst point of each corner is listed in the
following table, beside the worst point of Liberty's linear k-factors fitted on the same anchors
(derating the anchor at 1.80 V and 0 C).

| corner | points | scaler, worst point | scaler, share of the bound | k-factors, worst point | k-factors, share of the bound |
|---|---:|---|---:|---|---:|
| tt_000C_1v65 | 6000 | buf_8 A fall_transition (5 ns, 10.8 fF), -0.99 % | 20 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -159.9 % | 3199 % |
| tt_060C_1v05 | 6000 | buf_8 A fall_transition (2.58 ns, 0.5 fF), -2.11 % | 42 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +165.8 % | 3315 % |
| tt_100C_1v35 | 6000 | mux2i_1 A1 rise_transition (0.651 ns, 1.1 fF), -1.04 % | 21 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -121.2 % | 2424 % |
| tt_n15C_1v18 | 6000 | mux2i_1 A0 rise_transition (1.5 ns, 0.5 fF), +1.98 % | 40 % | nand2_1 B rise_transition (1.075 ns, 0.5 fF), +216.0 % | 4319 % |
| tt_n20C_1v27 | 6000 | xor2_4 B fall_transition (1.5 ns, 0.5 fF), +4.55 % | 91 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +249.2 % | 4984 % |

Every cell is written at every held-out corner. Only tt_n15C_1v18 moved against the earlier records of
commit 2c8d6f4 scaled at commit d0c0e54, where the slowest table was scaled as one: its worst point, the
same mux2i_1 point, was +3.22 % (64 %) there. The method (section 5) gives that point state by state.

With the polynomial in 1/T that the release flow used before, on the records of commit 2c8d6f4, mux2i_1
missed at tt_n15C_1v18 (A0 rise_transition at 1.5 ns and 0.5 fF, +6.60 %, 132 % of the bound), and at tt_n20C_1v27 (1.27 V, -20 C, between the anchor temperatures -40 C
and 0 C) 22 points missed: mux2i_1 A0 rise_transition at 0.467 ns and 0.5 fF, +7.38 % (148 %), xor2_4 B
fall_transition at 1.5 ns and 0.5 fF, +6.83 % (137 %), and buf_8 A fall_transition at 1.20 ns and
0.5 fF, +5.48 % (110 %). Those cells were left out, and the corner could not be mapped without buf_8.
The anchor study report gives the cause and the choice of step. The following table gives the worst
share of the bound of each cell at the two cold corners with every step, from the same records (a
script outside the project that runs the held-out comparison once per step, at commit d0c0e54).

| corner | polynomial | pchip | akima | makima |
|---|---:|---:|---:|---:|
| tt_n15C_1v18 | mux2i_1 132 % | mux2i_1 61 % | mux2i_1 66 % | mux2i_1 64 % |
| tt_n20C_1v27 | mux2i_1 148 %, xor2_4 137 %, buf_8 110 % | xor2_4 92 % | xor2_4 91 % | xor2_4 91 % |
| tt_060C_1v05 | buf_8 33 % | buf_8 44 % | mux2i_1 29 % | buf_8 42 % |

The k-factors (k_volt_cell_rise -4.00 /V, k_temp_cell_rise -0.00310 /K, k_volt_rise_transition -3.94 /V
and so on) scale a whole table by one factor, so they cannot follow a delay whose sign changes with the
input slew, and miss by 24 to 50 times the bound.

Before this run, the same check on the 24 anchors (1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75
and 125 C) gave the following worst shares of the bound, first with every table point interpolated on
its own (commit d5d9a23) and then with the slew tables read along input slew (commit fadd64b). The last
two columns are the 50 anchors with the polynomial in 1/T (commit b3d74fb) and this run.

| corner | 24 anchors, points alone | 24 anchors, slew model | 50 anchors, slew model | 50 anchors, makima, states apart |
|---|---:|---:|---:|---:|
| tt_000C_1v65 | 32 % | 38 % | 20 % | 20 % |
| tt_100C_1v35 | 78 % | 53 % | 21 % | 21 % |
| tt_060C_1v05 | 91 %, mux2i_1 118 % | 79 % | 33 % | 42 % |
| tt_n15C_1v18 | 80 %; mux2i_1 222 %, buf_8 145 %, nand2_1 109 %, inv_1 105 % | 96 %; mux2i_1 237 % | 30 %; mux2i_1 132 % | 40 % |
| tt_000C_1v65 (CI) | 28 %, before buf_8 joined CI's anchor cells | 38 %, buf_8 the worst | | |

The percentiles of the scaler's error per arc class at tt_n20C_1v27, the corner nearest the bound, are
listed in the following table (433 and 1,067 points a class). At tt_000C_1v65, tt_060C_1v05 and
tt_100C_1v35 no class has a point beyond 2.11 %, and at tt_n15C_1v18 none beyond 1.98 %. All five tables
and histograms are in `build/release/histograms/`.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 433 | 0.13 | 0.20 | 0.31 | 0.49 | +0.13 |
| positive_unate rise slew | 433 | 0.09 | 0.13 | 0.28 | 0.31 | +0.09 |
| positive_unate fall delay | 433 | 0.12 | 0.22 | 0.52 | 0.55 | +0.12 |
| positive_unate fall slew | 433 | 0.06 | 0.22 | 2.83 | 4.55 | +0.04 |
| negative_unate rise delay | 1067 | 0.16 | 0.26 | 0.50 | 0.73 | +0.16 |
| negative_unate rise slew | 1067 | 0.09 | 0.17 | 1.14 | 2.03 | +0.09 |
| negative_unate fall delay | 1067 | 0.03 | 0.05 | 0.09 | 0.17 | +0.03 |
| negative_unate fall slew | 1067 | 0.05 | 0.27 | 0.56 | 0.79 | +0.02 |

## 2. Kit corners and signoff

signoff judged tt_025C_1v80 (scaled between the 0 C and 50 C anchors), tt_100C_1v80 (an anchor), the
near-threshold corner tt_025C_1v00 (scaled) and the five held-out corners, tt_n20C_1v27 among them as a
corner of the project's own. In the run of commit c74d575 it printed SIGNOFF PASS: liberty 224 of 224 items, logic
64 of 64, arcs 1,776 of 1,776, and a median error against the kit's tables of 6.98 % at tt_025C_1v80 and
6.07 % at tt_100C_1v80 (bound 10 % for extracted netlists), the same medians as at commit d0c0e54,
before the side states were shared. The percentiles against the kit at the scaled tt_025C_1v80 are listed in the following table,
from the same `tavis histograms` run.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 433 | 9.49 | 17.18 | 36.04 | 201.87 | +2.66 |
| positive_unate rise slew | 433 | 17.02 | 19.34 | 20.26 | 20.51 | +5.48 |
| positive_unate fall delay | 433 | 7.97 | 13.17 | 22.68 | 29.97 | +4.07 |
| positive_unate fall slew | 433 | 7.44 | 15.96 | 17.77 | 18.24 | -2.38 |
| negative_unate rise delay | 1067 | 8.04 | 20.40 | 38.96 | 60.20 | +7.33 |
| negative_unate rise slew | 1067 | 7.32 | 23.21 | 41.56 | 54.55 | +6.26 |
| negative_unate fall delay | 1067 | 4.07 | 11.26 | 40.06 | 4667.47 | -1.53 |
| negative_unate fall slew | 1067 | 6.28 | 20.24 | 32.31 | 43.49 | +2.79 |

The largest negative_unate fall delay error is nor3_2 C cell_fall at the slowest input slew and the
smallest load, where the kit's delay lies near zero, so any difference is a large share of it. The
rising slews differ from the kit most; the stress-distance row of `signoff/pending` gives one measured
reason.

## 3. Time

`make build WORKERS=8` on the clean clone of commit c74d575 took 1,587 s (26 min 27 s) from the start of
its round trip to the end of its histograms, against the release flow's limit of 60 min on eight cores.
Its characterisation took 1,348.7 s for 305,665 transients (0.028 to 0.032 s each, `tavis budget`), of
which the pass of shared side states ran 7,970. On an earlier day the same machine ran a clean build of
commit 2c8d6f4, before the states were shared, at 0.0758 s a transient, and its characterisation took
3,342 s, so the gain between the two runs is mostly the machine's, not the method's. `tavis scale
config/release.toml --vdd 1.30 --temp 50 --budget 10` wrote one corner of eight cells in 2.0 s in that
build, reading the 12.8 MB reference corner included, against the budget of 10 s for one corner of eight
cells.
