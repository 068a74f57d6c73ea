# Scaled corners against direct runs and the kit

The release flow's anchors (all eight cells at 1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70 and
1.80 V and at -40, 0, 50, 100 and 125 C, 50 anchors), its direct runs at the five held-out corners and
at the two mode corners, and the points between index points at all eight configured corners were
characterised by `make build WORKERS=8` on a clean clone of commit a34f9bc, with nothing from the cache
and nothing else running on the machine. Its grid holds the points of `config/refinement.toml` as written
by `tavis refine config/release.toml --share 0.8` (method, section 4.1). The anchors of each arc shared
their side states, and the scaler scaled each state apart (method, section 5). The same `make build` then
ran `tavis heldout config/release.toml`, `tavis scale`, `tavis map`, `signoff run signoff/tavis.toml` and
`tavis histograms`, whose figures are given here, with the release flow's step along 1/T, `makima`. The
CI flow's figure comes from `tavis heldout config/ci.toml` in `.ci/run` (the CI budget report).

## 1. Held-out corners

Every point of every table of every cell is compared with the direct run at the same point. The bound is
5 % of the direct value or 2 ps, whichever is larger. The worst point of each corner is listed in the
following table, beside the worst point of Liberty's linear k-factors fitted on the same anchors
(derating the anchor at 1.80 V and 0 C).

| corner | points | scaler, worst point | scaler, share of the bound | k-factors, worst point | k-factors, share of the bound |
|---|---:|---|---:|---|---:|
| tt_000C_1v65 | 7032 | mux2i_1 A1 rise_transition (1.075 ns, 0.5 fF), -1.41 % | 28 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -159.3 % | 3186 % |
| tt_060C_1v05 | 7032 | buf_8 A fall_transition (2.58 ns, 0.5 fF), -2.11 % | 42 % | mux2i_1 A1 rise_transition (1.5 ns, 0.5 fF), +166.4 % | 3327 % |
| tt_100C_1v35 | 7032 | mux2i_1 A1 rise_transition (0.651 ns, 1.1 fF), -1.02 % | 20 % | inv_1 A cell_fall (1.5 ns, 0.5 fF), -121.0 % | 2420 % |
| tt_n15C_1v18 | 7032 | xor2_4 B rise_transition (0.651 ns, 0.5 fF), -0.80 % | 16 % | nand2_1 B rise_transition (1.075 ns, 0.5 fF), +216.6 % | 4332 % |
| tt_n20C_1v27 | 7032 | xor2_4 B fall_transition (1.5 ns, 0.5 fF), +4.55 % | 91 % | mux2i_1 A1 rise_transition (1.075 ns, 0.5 fF), +252.1 % | 5042 % |

Every cell is written at every held-out corner. Against the build of commit c74d575 on the grid before
this refinement, the worst points moved at tt_000C_1v65 (20 % there) and tt_n15C_1v18 (40 % there, the
mux2i_1 A0 rise_transition point at 1.5 ns and 0.5 fF that the method, section 5, gives state by state).
At tt_n15C_1v18 that point now lies beside the added slew 1.075 ns, and at tt_000C_1v65 the new worst is
an added point.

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
three columns are the 50 anchors with the polynomial in 1/T (commit b3d74fb), the build of commit c74d575,
and this run.

| corner | 24 anchors, points alone | 24 anchors, slew model | 50 anchors, slew model | 50 anchors, makima, states apart | the same, refined grid |
|---|---:|---:|---:|---:|---:|
| tt_000C_1v65 | 32 % | 38 % | 20 % | 20 % | 28 % |
| tt_100C_1v35 | 78 % | 53 % | 21 % | 21 % | 20 % |
| tt_060C_1v05 | 91 %, mux2i_1 118 % | 79 % | 33 % | 42 % | 42 % |
| tt_n15C_1v18 | 80 %; mux2i_1 222 %, buf_8 145 %, nand2_1 109 %, inv_1 105 % | 96 %; mux2i_1 237 % | 30 %; mux2i_1 132 % | 40 % | 16 % |
| tt_000C_1v65 (CI) | 28 %, before buf_8 joined CI's anchor cells | 38 %, buf_8 the worst | | | 38 %; 62 % between index points |

The percentiles of the scaler's error per arc class at tt_n20C_1v27, the corner nearest the bound, are
listed in the following table (460 and 1,298 points a class). At tt_000C_1v65, tt_060C_1v05,
tt_100C_1v35 and tt_n15C_1v18 no class has a point beyond 2.11 %. All five tables and histograms are in
`build/release/histograms/`.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 460 | 0.13 | 0.20 | 0.31 | 0.49 | +0.13 |
| positive_unate rise slew | 460 | 0.10 | 0.13 | 0.27 | 0.31 | +0.09 |
| positive_unate fall delay | 460 | 0.12 | 0.22 | 0.52 | 0.55 | +0.12 |
| positive_unate fall slew | 460 | 0.06 | 0.21 | 2.67 | 4.55 | +0.04 |
| negative_unate rise delay | 1298 | 0.16 | 0.26 | 0.50 | 0.73 | +0.16 |
| negative_unate rise slew | 1298 | 0.09 | 0.15 | 0.43 | 1.12 | +0.09 |
| negative_unate fall delay | 1298 | 0.03 | 0.05 | 0.10 | 0.17 | +0.03 |
| negative_unate fall slew | 1298 | 0.05 | 0.25 | 0.56 | 0.79 | +0.02 |

## 2. Between index points

STA reads a table between its index points linearly in each axis. Every written table of every
configured corner is read there, by `tavis heldout`, at every point midway along slew on a load line,
midway along load on a slew line and at every grid-cell centre, and at the flow's listed points, and
compared with the direct run there, in every side state the corner sweeps. The scaled corners compare
the scaler's tables, and the anchor tt_100C_1v80 its own. The worst point of each corner is listed in the
following table, with the same bound.

| corner | points | worst point | place | error | share of the bound |
|---|---:|---|---|---:|---:|
| tt_025C_1v80 | 17876 | nor3_2 C cell_fall (1.288 ns, 4.82 fF) | grid-cell centre | -4.05 % | 81 % |
| tt_100C_1v80 | 17876 | or4_1 C cell_rise (1.075 ns, 2.40 fF) | grid-cell centre | -3.92 % | 78 % |
| tt_025C_1v00 | 17884 | a222oi_1 A1 fall_transition (1.075 ns, 1.13 fF) | midway along slew | +4.09 % | 82 % |
| tt_060C_1v05 | 17884 | nand2_1 A fall_transition (0.202 ns, 0.5 fF) | midway along slew | +3.88 % | 78 % |
| tt_n15C_1v18 | 17876 | xor2_4 B fall_transition (0.202 ns, 3.80 fF) | midway along slew | +4.12 % | 82 % |
| tt_100C_1v35 | 17876 | inv_1 A rise_transition (0.088 ns, 0.92 fF) | grid-cell centre | +3.99 % | 80 % |
| tt_000C_1v65 | 17876 | nand2_1 A rise_transition (0.088 ns, 0.91 fF) | grid-cell centre | +3.76 % | 71 % |
| tt_n20C_1v27 | 17876 | xor2_4 B fall_transition (1.5 ns, 0.94 fF) | midway along load | +4.43 % | 89 % |

Every cell is written at every corner. The point that first showed the miss, mux2i_1 A0 rise_transition
at tt_060C_1v05, 1.075 ns and 0.5 fF, read 402.5 ps in the build of commit 6dd69a7 against 375.6 ps
direct (+7.2 %). The refinement made 1.075 ns an index point, and there this run wrote 375.5 ps against
376.0 ps direct (-0.15 %). At 1.20 ns, where the chord from 0.65 to 1.5 ns was furthest off, it wrote
391.5 ps against 383.1 ps (+2.19 %, 44 % of the bound). Both are listed points of the release flow.

## 3. Kit corners and signoff

signoff judged tt_025C_1v80 (scaled between the 0 C and 50 C anchors), tt_100C_1v80 (an anchor), the
near-threshold corner tt_025C_1v00 (scaled) and the five held-out corners, tt_n20C_1v27 among them as a
corner of the project's own. In the run of commit a34f9bc it printed SIGNOFF PASS: lock 2 of 2, liberty
224 of 224 items, logic 64 of 64, arcs 1,776 of 1,776, and a median error against the kit's tables of
6.81 % at tt_025C_1v80 and 5.82 % at tt_100C_1v80 (bound 10 % for extracted netlists), against 6.98 % and
6.07 % on the grid before this refinement (commit c74d575). The percentiles against the kit at the scaled
tt_025C_1v80 are listed in the following table, from the same `tavis histograms` run.

| class | points | median abs (%) | 90th abs (%) | 99th abs (%) | largest abs (%) | signed median (%) |
|---|---:|---:|---:|---:|---:|---:|
| positive_unate rise delay | 460 | 9.39 | 17.13 | 34.57 | 201.87 | +2.24 |
| positive_unate rise slew | 460 | 16.86 | 19.24 | 20.25 | 20.51 | +5.09 |
| positive_unate fall delay | 460 | 7.88 | 12.98 | 21.76 | 29.97 | +3.94 |
| positive_unate fall slew | 460 | 7.70 | 16.73 | 17.79 | 18.24 | -2.45 |
| negative_unate rise delay | 1298 | 7.82 | 20.19 | 36.77 | 60.20 | +7.26 |
| negative_unate rise slew | 1298 | 7.24 | 22.89 | 42.43 | 54.54 | +6.34 |
| negative_unate fall delay | 1298 | 3.94 | 9.43 | 28.91 | 4667.47 | -1.21 |
| negative_unate fall slew | 1298 | 6.07 | 19.64 | 34.64 | 45.06 | +2.28 |

The largest negative_unate fall delay error is nor3_2 C cell_fall at the slowest input slew and the
smallest load, where the kit's delay lies near zero, so any difference is a large share of it. The
rising slews differ from the kit most; the stress-distance row of `signoff/pending` gives one measured
reason.

## 4. Time

`make build WORKERS=8` on the clean clone of commit a34f9bc took 2,686 s (44 min 46 s) from the start of
its round trip to the end of its histograms, against the release flow's limit of 60 min on eight cores.
Its characterisation took 2,336.5 s for 477,575 transients, of which the pass of shared side states ran
9,971 and the pass between index points 112,965, at 0.028 to 0.036 s a transient (`tavis budget`). The
build of commit c74d575, on the grid before this
refinement and with no points between index points, characterised 305,665 transients in 1,348.7 s, on
the same machine on an earlier day. `tavis scale config/release.toml --vdd 1.30 --temp 50 --budget 10`
wrote one corner of eight cells in 2.8 s in this build, reading the 12.8 MB reference corner included,
against the budget of 10 s for one corner of eight cells.
